Iliref supply rejection: AC on VDD, 1 pF on VREF, code 16
.include ../cells/iliref.sp

* SUPPLY AND PINS
vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vdd 10
csup vdd vss 10p   $ supply decoupling beside the macro
vss vss 0 0
xdut vdd vss vref t0 t1 t2 t3 t4 iliref
cload vref vss 1p
rt4 t4 vdd 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

.options method=gear reltol=1e-4
.control
set num_threads=1

* OPERATING POINT
* Skip gmin and source stepping and take the operating point from a 100 us power-up from
* zero (the transient op). Stepping converges or fails on small details of the circuit
* and can end in the zero state.
optran 0 0 0 0.1u 100u 0
op
let vref_op_mv = 1000 * v(vref)
let k2_op = v(xdut.k2)
echo "vref_op_mv = $&vref_op_mv"
set k2_op = $&k2_op
ac dec 20 10 100meg
let rejection = -db(v(vref) / v(vsrc))

* A stuck core has no D2 current and gives no figure
if $k2_op > 10m
  meas ac at_10k find rejection at=10k
  meas ac at_1k find rejection at=1k
  meas ac at_1meg find rejection at=1meg
  echo "db_10k = $&at_10k"
  echo "db_1k = $&at_1k"
  echo "db_1meg = $&at_1meg"
  wrdata psrr.dat rejection
else
  echo "no D2 current: K2 at $k2_op V"
end
.endc
.end
