Iliref loop gain: broken at VG by double injection, code 16
.include ../cells/iliref.sp

* SUPPLY AND PINS
vsup vdd 0 {vdd}
vss vss 0 0
rt4 t4 vdd 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* CIRCUIT WITH VG BROKEN
* VGA is the op-amp output, VG the mirror and start-up side of the break
xcore vdd vss a b c k2 lp l1 l2 tail dp dn t0 t1 t2 t3 t4 iliref_core
xamp vdd vss vbp vbn vcn tail dp dn vga iliref_amp
xmirror vdd vg vcp a b c vref er iliref_mirror
xbias vdd vss vbp vbn vcp vcn iliref_bias
xstart vdd vss vg a vbp vbn dp dn er iliref_start
xres a b c k2 l1 l2 lp vref vss iliref_res
xwires vss a b c k2 lp l1 l2 tail dp dn vg vcp vbp vbn vcn vref iliref_wires
cload vref vss 1p

vinj vga vg dc 0 ac 1
iinj 0 vg dc 0 ac 0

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
let k2_op = v(k2)
echo "vref_op_mv = $&vref_op_mv"
set k2_op = $&k2_op
ac dec 20 10 1g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 1g

* Middlebrook's double injection: voltage run ac1, current run ac2
let tv = -ac1.v(vga) / ac1.v(vg)
let ti = -ac2.i(vinj) / (1 + ac2.i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
let dc_db = mag[0]
echo "dc_gain_db = $&dc_db"

* A stuck core has no D2 current and gives no figure
if $k2_op > 10m
  meas ac fc when mag=0 fall=1
  meas ac phase_c find phase at=fc
  let pm_deg = 180 + phase_c
  echo "unity_hz = $&fc"
  echo "pm_deg = $&pm_deg"
  meas ac f180 when phase=-180 fall=1
  meas ac mag180 find mag at=f180
  let gm_db = -mag180
  echo "gm_db = $&gm_db"
  meas ac g10k find mag at=10k
  echo "gain_10k_db = $&g10k"
else
  echo "no D2 current: K2 at $k2_op V"
end
.endc
.end
