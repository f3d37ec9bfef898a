DTMOST geometry: unit voltage and its quarter-current partner over temperature for several sizes
* The corner comes from corner.inc, written beside the deck by `make dtmost-geometry`
.include corner.inc

* Each size carries the planned D1 current and a D2-like partner at a quarter of it, both PTAT
.subckt pair_units A B w=20u l=2u ng=4
B1 0 A i = 0.85u * (temper + 273.15) / 300.15
X1 0 0 A 0 sg13_lv_pmos w={w} l={l} ng={ng}
B2 0 B i = 0.2125u * (temper + 273.15) / 300.15
X2 0 0 B 0 sg13_lv_pmos w={w} l={l} ng={ng}
.ends pair_units

xg1 a1 b1 pair_units w=20u l=2u ng=4      $ the chosen unit
xg2 a2 b2 pair_units w=20u l=1u ng=4
xg3 a3 b3 pair_units w=100u l=0.5u ng=20
xg4 a4 b4 pair_units w=40u l=0.35u ng=8
xg5 a5 b5 pair_units w=40u l=0.25u ng=8
xg6 a6 b6 pair_units w=40u l=0.18u ng=10
xg7 a7 b7 pair_units w=20u l=0.13u ng=10
xg8 a8 b8 pair_units w=100u l=0.13u ng=50

.options method=gear reltol=1e-4
.control
set num_threads=1
dc temp -40 105 5
wrdata geometry.dat v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(a4) v(b4) v(a5) v(b5) v(a6) v(b6) v(a7) v(b7) v(a8) v(b8)
.endc
.end
