Iliref saturation margins: VDS over VDSAT of the op-amp, its input pair, bias and mirror after power-up, code 16
.include ../cells/iliref.sp

* SUPPLY AND PINS
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
csup vdd vss 10p   $ supply decoupling beside the macro
vss vss 0 0
xdut vdd vss vref t0 t1 t2 t3 t4 iliref
cload vref vss 1p

vt4 t4s 0 pwl(0 0 10u {vdd})
rt4 t4s t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* INPUT PAIR PROBES
* The extraction merges the pair's fingers and renumbers them, so the pair cannot be read
* by instance name. Each probe is one finger pair of the drawn device, driven from copies
* of its own gate, source and drain voltages, so it sits at the pair's bias and loads
* nothing. Its VDS is the pair's, and its VDSAT is that of the same geometry at that bias.
epa_g pa_g 0 xdut.a 0 1
epa_s pa_s 0 xdut.tail 0 1
epa_d pa_d 0 xdut.dn 0 1
xpa pa_d pa_g pa_s pa_s sg13_lv_pmos w=28u l=10.7u ng=2
epb_g pb_g 0 xdut.b 0 1
epb_s pb_s 0 xdut.tail 0 1
epb_d pb_d 0 xdut.dp 0 1
xpb pb_d pb_g pb_s pb_s sg13_lv_pmos w=28u l=10.7u ng=2

.options method=gear reltol=1e-4
.control
set num_threads=1

* CHECKED DEVICES
* Exempt:
*   xamp.xbt    triode reference of the folded cascode bias
*   xbias.xs    start-up kick, off in the running state
*   xbias.xh1   start-up bias copy, only charges XC
*   xbias.xl    start-up leak, off in the running state
*   diodes      VDS equals VGS, so they cannot leave saturation (printed below, not judged)
set nmos = ( xamp.xsp xamp.xsn xamp.xncp xamp.xncn xamp.xosc xamp.xos )
set pmos = ( xamp.xt xamp.xbp xamp.xbp2 xamp.xlp xamp.xo )
set nmos = ( $nmos xbias.xn2a xbias.xn2b xbias.xn2c xbias.xn2d xbias.xncp )
set pmos = ( $pmos xbias.xp2 xbias.xpcn xbias.xsu xbias.xsn )

* One line for each mirror unit: its source and its cascode
set pmos = ( $pmos xmirror.xsa xmirror.xca )
set pmos = ( $pmos xmirror.xsb1 xmirror.xcb1 )
set pmos = ( $pmos xmirror.xsb2 xmirror.xcb2 )
set pmos = ( $pmos xmirror.xsc xmirror.xcc )
set pmos = ( $pmos xmirror.xsr xmirror.xcr )

* The core's input pair, read through its probes XPA and XPB
set probes = ( xpa xpb )

* DIODE-CONNECTED DEVICES
* In weak inversion at 105 C a diode's VGS can fall below the model's VDSAT of about 4.5 UT,
* which says nothing about the diode.
set nmos_diodes = ( xamp.xbd xamp.xbc xbias.xn1 xbias.xncn xbias.xnu )
set pmos_diodes = ( xamp.xln xbias.xp1 xbias.xpcp )

* POWER-UP
save v(vref) v(xdut.k2)
foreach device $nmos $nmos_diodes
  save @n.xdut.{$device}.nsg13_lv_nmos[vds] @n.xdut.{$device}.nsg13_lv_nmos[vdss]
end
foreach device $pmos $pmos_diodes
  save @n.xdut.{$device}.nsg13_lv_pmos[vds] @n.xdut.{$device}.nsg13_lv_pmos[vdss]
end
foreach probe $probes
  save @n.{$probe}.nsg13_lv_pmos[vds] @n.{$probe}.nsg13_lv_pmos[vdss]
end
tran 0.1u 150u

* RUNNING STATE
* A failed or stuck power-up prints no figure, so the row fails rather than passing on a
* circuit at zero current.
meas tran vref_end avg v(vref) from=140u to=150u
meas tran vref_early avg v(vref) from=110u to=120u
meas tran k2_end avg v(xdut.k2) from=140u to=150u
let running = 0
let vref_mv = 1000 * vref_end
let drift_mv = 1000 * abs(vref_end - vref_early)
echo "vref_mv = $&vref_mv"
let running = (k2_end gt 10m) and (vref_end gt 0.35) and (vref_end lt 0.5) and (drift_mv lt 0.5)
if running = 0
  echo "not in the running state: VREF $&vref_mv mV, K2 $&k2_end V, VREF moved $&drift_mv mV in 30 us"
else

* MARGINS
* Read at the last time point, where the circuit has settled. Margin is |vds| - |vdsat|.
  let last = length(time) - 1
  let sat_min_mv = 1e6
  set sat_min_device = none
  set under = ""
  foreach device $nmos
    let vds = abs(@n.xdut.{$device}.nsg13_lv_nmos[vds][last])
    let vdsat = abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss][last])
    let margin_mv = 1000 * (vds - vdsat)
    echo "device $device: margin $&margin_mv mV, vds $&vds V, vdsat $&vdsat V"
    if margin_mv < sat_min_mv
      let sat_min_mv = margin_mv
      set sat_min_device = $device
    end
    if margin_mv < 50
      set under = "$under $device"
    end
  end
  foreach device $pmos
    let vds = abs(@n.xdut.{$device}.nsg13_lv_pmos[vds][last])
    let vdsat = abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss][last])
    let margin_mv = 1000 * (vds - vdsat)
    echo "device $device: margin $&margin_mv mV, vds $&vds V, vdsat $&vdsat V"
    if margin_mv < sat_min_mv
      let sat_min_mv = margin_mv
      set sat_min_device = $device
    end
    if margin_mv < 50
      set under = "$under $device"
    end
  end
  foreach probe $probes
    set device = xcore.$probe
    let vds = abs(@n.{$probe}.nsg13_lv_pmos[vds][last])
    let vdsat = abs(@n.{$probe}.nsg13_lv_pmos[vdss][last])
    let margin_mv = 1000 * (vds - vdsat)
    echo "device $device: margin $&margin_mv mV, vds $&vds V, vdsat $&vdsat V"
    if margin_mv < sat_min_mv
      let sat_min_mv = margin_mv
      set sat_min_device = $device
    end
    if margin_mv < 50
      set under = "$under $device"
    end
  end
  foreach device $nmos_diodes
    let vds = abs(@n.xdut.{$device}.nsg13_lv_nmos[vds][last])
    let vdsat = abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss][last])
    let margin_mv = 1000 * (vds - vdsat)
    echo "diode $device: margin $&margin_mv mV, vds $&vds V, vdsat $&vdsat V"
  end
  foreach device $pmos_diodes
    let vds = abs(@n.xdut.{$device}.nsg13_lv_pmos[vds][last])
    let vdsat = abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss][last])
    let margin_mv = 1000 * (vds - vdsat)
    echo "diode $device: margin $&margin_mv mV, vds $&vds V, vdsat $&vdsat V"
  end
  echo "sat_min_mv = $&sat_min_mv"
  echo "sat_min_device: $sat_min_device"
  echo "under 50 mV:$under"
end
.endc
.end
