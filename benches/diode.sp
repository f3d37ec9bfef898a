Iliref diode currents: D1 and the D2 units from -40 to 105 C at codes 0 and 31
.include ../cells/iliref.sp

* SUPPLY AND PINS
* Each reading is the end of a 100 us power-up: DC sweeps over temperature restart their
* operating point from nothing, which lands in the zero state on the extracted core.
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
csup vdd vss 10p   $ supply decoupling beside the macro
vss vss 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* CIRCUIT WITH AMMETERS AT THE CORE PORTS
* D1 carries the A source current less the R1 and R3 currents; D2 carries all of K2
xcore vdd vss a b c k2 lp l1 l2 tail dp dn t0 t1 t2 t3 t4 iliref_core
xamp vdd vss vbp vbn vcn tail dp dn vg iliref_amp
xmirror vdd vg vcp asrc b c vref er iliref_mirror
xbias vdd vss vbp vbn vcp vcn vg iliref_bias
xstart vdd vss vg a vbp vbn dp dn er iliref_start
xres ares b c k2res l1 l2 lp vref vss iliref_res
xwires vss a b c k2 lp l1 l2 tail dp dn vg vcp vbp vbn vcn vref iliref_wires
cload vref vss 1p
vsrca asrc a 0
vresa a ares 0
vk2 k2 k2res 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsrca) i(vresa) i(vk2) v(k2) v(vsrc)

* The trim pins are static, so code 31 holds them at the settled supply
let imin = 1
let imax = 0
let stuck = 0
foreach code 0 31
  foreach celsius -40 -20 0 27 60 85 105
    option temp=$celsius
    tran 0.1u 100u
    meas tran isource avg i(vsrca) from=90u to=100u
    meas tran iresistors avg i(vresa) from=90u to=100u
    meas tran idk2 avg i(vk2) from=90u to=100u
    meas tran k2 avg v(k2) from=90u to=100u
    meas tran supply avg v(vsrc) from=90u to=100u
    let id1 = isource - iresistors
    let id2 = idk2 / 8
    echo "code $code, $celsius C: D2 unit $&id2 A, D1 $&id1 A, K2 $&k2 V"
    let imin = min(imin, id2)
    let imax = max(imax, id1)
    if k2 < 10m
      let stuck = 1
    end
    set supply = $&supply
    destroy
  end
  if $code = 0
    alter vt4 dc = $supply
    alter vt3 dc = $supply
    alter vt2 dc = $supply
    alter vt1 dc = $supply
    alter vt0 dc = $supply
  end
end

* A stuck core has no D2 current and gives no figure
if stuck = 0
  let i_min_ua = imin * 1e6
  let i_max_ua = imax * 1e6
  echo "i_min_ua = $&i_min_ua"
  echo "i_max_ua = $&i_max_ua"
else
  echo "no D2 current in a reading"
end
.endc
.end
