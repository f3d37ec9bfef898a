Iliref diode currents: D1 and the D2 units from -40 to 105 C at codes 0 and 31
.include ../cells/iliref.sp

* SUPPLY AND PINS
vsup vdd 0 {vdd}
vss vss 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* CIRCUIT WITH AMMETERS AT THE CORE PORTS
* D1 carries the A source current less the R1 current; D2 carries all of K2
xcore vdd vss a b c k2 lp l1 l2 tail dp dn t0 t1 t2 t3 t4 iliref_core
xamp vdd vss vbp vbn vcn tail dp dn vg iliref_amp
xmirror vdd vg vcp asrc b c vref iliref_mirror
xbias vdd vss vbp vbn vcp vcn iliref_bias
xstart vdd vss vg a vbp vbn dp dn iliref_start
xres ares b c k2res l1 l2 lp vref vss iliref_res
xwires vss a b c k2 lp l1 l2 tail dp dn vg vcp vbp vbn vcn vref iliref_wires
cload vref vss 1p
vsrca asrc a 0
vresa a ares 0
vk2 k2 k2res 0

.options method=gear reltol=1e-4
.control
set num_threads=1

* Accumulators live in the const plot, which every analysis can see
op
let supply = v(vdd)
set supply = $&supply
setplot const
let imin = 1
let imax = 0
let stuck = 0
foreach code 0 31
  if $code = 31
    alter vt4 dc = $supply
    alter vt3 dc = $supply
    alter vt2 dc = $supply
    alter vt1 dc = $supply
    alter vt0 dc = $supply
  end

  * Two sweeps out from 27 C, where the operating point is found, so each step
  * starts from its neighbour
  foreach sweep 1 2
    if $sweep = 1
      dc temp 25 -40 -5
    else
      dc temp 30 105 5
    end
    let id1 = i(vsrca) - i(vresa)
    let id2 = i(vk2) / 8
    let lo = vecmin(id2)
    let hi = vecmax(id1)
    let k2min = vecmin(v(k2))
    echo "code $code, sweep $sweep: D2 unit from $&lo A, D1 up to $&hi A, K2 down to $&k2min V"
    let const.imin = min(const.imin, lo)
    let const.imax = max(const.imax, hi)
    if k2min < 10m
      let const.stuck = 1
    end
  end
end

* A stuck core has no D2 current and gives no figure
setplot const
if stuck = 0
  let i_min_ua = imin * 1e6
  let i_max_ua = imax * 1e6
  echo "i_min_ua = $&i_min_ua"
  echo "i_max_ua = $&i_max_ua"
else
  echo "no D2 current in a sweep"
end
.endc
.end
