Iliref op-amp: open loop on its own bias, with the core's input pair and the mirror gates on VG
.include corner.inc
.include ../cells/iliref.sp
.include ../cells/iliref_amp.sp
.include ../cells/iliref_bias.sp
.include ../cells/iliref_mirror.sp

* INPUT PAIR
* Same device lines as the pair drawn in the core
.subckt input_pair A B TAIL DP DN
XPB_1 DP B TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
XPB_2 DP B TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
XPA_1 DN A TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
XPA_2 DN A TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
XPD_1 TAIL TAIL TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
XPD_2 TAIL TAIL TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
.ends input_pair

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
vss vss 0 0
vamp vdd vdd_amp 0   $ ammeter for the op-amp alone

* BLOCKS
xamp vdd_amp vss vbp vbn vcn tail dp dn vg iliref_amp
xpair a b tail dp dn input_pair
xbias vdd vss vbp vbn vcp vcn vg iliref_bias
xmirror vdd vg vcp mirror_a mirror_b mirror_c mirror_ref er iliref_mirror
xwires vss mirror_a mirror_b mirror_c vss vss vss vss tail dp dn vg vcp vbp vbn vcn mirror_ref iliref_wires

* MIRROR LOADS
* The A unit drives a D1 copy beside R1, as node A does in the core, so it carries the
* core's unit current at every corner. B and VREF sit near their tt voltages.
xd1_load vss vss mirror_a vss sg13_lv_pmos w=20u l=2u ng=4
rmirror_a mirror_a vss 181k
rmirror_b mirror_b vss 59k
rmirror_c mirror_c vss 200k
rmirror_ref mirror_ref vss 193k

* INVERTING INPUT
* A D1 copy at the PTAT D1 current holds A at the core's node voltage at every corner
bcommon 0 common i = 0.85u * (temper + 273.15) / 300.15
xd1 vss vss common vss sg13_lv_pmos w=20u l=2u ng=4
ccommon common vss 1
vin drive common dc 0 ac 1
rin drive a 1k

* DC FEEDBACK TO THE NON-INVERTING INPUT
* B is the non-inverting input (VG rises with B). In the core a higher VG lowers the unit
* current, and B falls faster than A with it (about 57 against 34 kOhm per unit at tt), so
* the core loop is negative through B. Here the DC loop runs from VG through the A mirror
* unit and its load back into B. The mirror inverts, so this loop is negative too, and VG
* settles where the unit carries the core's current. Tying VG to A instead would force VG
* down to the input common mode. The inductor opens the loop at every analysis frequency
* and the capacitor holds B at AC ground.
lfeedback mirror_a b 1g
cfeedback b vss 1

.options method=gear reltol=1e-4
.control
set num_threads=1
op

* OPERATING POINT
let vg_v = v(vg)
let offset_mv = 1000 * (v(b) - v(a))
let idd_ua = 1e6 * i(vamp)
let tail_v = v(tail)
let bias_rs = v(xbias.rs)
echo "vg = $&vg_v"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "tail = $&tail_v"
if bias_rs < 10m
  echo "bias at zero current: RS at $&bias_rs V"
end

* SATURATION
* Margin is vds - vdsat, both as magnitudes; the least one is printed and every device
* under zero is listed.
let sat_min_mv = 1e6
set sat_min_device = none
foreach device xamp.xt xamp.xbp xamp.xbp2 xamp.xlp xamp.xln xamp.xo xpair.xpb_1 xpair.xpa_1
  let vds = @n.{$device}.nsg13_lv_pmos[vds]
  let vdsat = @n.{$device}.nsg13_lv_pmos[vdss]
  let margin_mv = 1000 * (vds - vdsat)
  if margin_mv < sat_min_mv
    let sat_min_mv = margin_mv
    set sat_min_device = $device
  end
  if margin_mv < 0
    echo "out of saturation: $device vds = $&vds vdsat = $&vdsat"
  end
end
foreach device xamp.xsp xamp.xsn xamp.xncp xamp.xncn xamp.xosc xamp.xos
  let vds = @n.{$device}.nsg13_lv_nmos[vds]
  let vdsat = @n.{$device}.nsg13_lv_nmos[vdss]
  let margin_mv = 1000 * (vds - vdsat)
  if margin_mv < sat_min_mv
    let sat_min_mv = margin_mv
    set sat_min_device = $device
  end
  if margin_mv < 0
    echo "out of saturation: $device vds = $&vds vdsat = $&vdsat"
  end
end
echo "sat_min_mv = $&sat_min_mv"
echo "sat_min_device: $sat_min_device"

* OPEN LOOP
ac dec 20 0.1 1g
let gain = -v(vg) / (v(a) - v(b))
let mag = db(gain)
let phase = 180 / pi * cph(gain)
let dc_gain_db = mag[0]
echo "dc_gain_db = $&dc_gain_db"
if dc_gain_db > 0
  meas ac unity_hz when mag=0 fall=1
  meas ac phase_unity find phase at=unity_hz
  let pm_deg = 180 + phase_unity
  echo "unity_hz = $&unity_hz"
  echo "pm_deg = $&pm_deg"
else
  echo "no gain: no unity-gain crossing"
end
.endc
.end
