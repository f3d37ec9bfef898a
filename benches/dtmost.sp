DTMOST characterisation: VA against temperature at the planned unit currents
* The corner comes from corner.inc, written beside the deck by `make dtmost`
.include corner.inc

* D1 at the PTAT unit current, D2 unit at a quarter of it
B1 0 a1 i = 0.85u * (temper + 273.15) / 300.15
X1 0 0 a1 0 sg13_lv_pmos w=20u l=2u ng=4
B2 0 a2 i = 0.2125u * (temper + 273.15) / 300.15
X2 0 0 a2 0 sg13_lv_pmos w=20u l=2u ng=4

* same units at a constant current, for the curvature the PTAT bias removes
I3 0 a3 0.85u
X3 0 0 a3 0 sg13_lv_pmos w=20u l=2u ng=4

.options method=gear reltol=1e-4
.control
set num_threads=1
dc temp -40 105 5
let tk = "temp-sweep" + 273.15
let va_mv = 1000 * v(a1)
let dv_mv = 1000 * (v(a1) - v(a2))
let n = (v(a1) - v(a2)) / (8.617333e-5 * tk * ln(4))
let vconst_mv = 1000 * v(a3)
let k = 0
while k < length(tk)
  let tc = tk[k] - 273.15
  let a = va_mv[k]
  let d = dv_mv[k]
  let s = n[k]
  let c = vconst_mv[k]
  echo "temp = $&tc va_mv = $&a dv_mv = $&d n = $&s vconst_mv = $&c"
  let k = k + 1
end
.endc
.end
