Iliref bias generator: 10 us supply ramp from zero, 200 us run, top-level gate loads
.include corner.inc
.include ../cells/iliref.sp
.include ../cells/iliref_bias.sp

* SUPPLY
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
csup vdd vss 10p   $ supply decoupling beside the macro
vss vss 0 0

xbias vdd vss vbp vbn vcp vcn vg iliref_bias

* SOURCE UNIT
* A diode-connected copy of one mirror unit on its own degeneration, at the unit current
* of the typical corner, holds VG where the core's loop puts it.
iunit vg vss 2.2u
xunit vg vg eunit vdd sg13_lv_pmos w=16u l=8u ng=2
xrunit vdd eunit vdd rppd w=2u l=337.5u b=0
xwires vss vss vss vss vss vss vss vss vss vss vss vss vcp vbp vbn vcn vss iliref_wires

* GATE LOADS
* Copies of the devices each line drives in the top level, with drain, source and bulk on
* their own rail so that they draw no current from the line. The sizes follow the op-amp,
* mirror and start-up cells and must be kept in step with them.
xload_vbp_tail vdd vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4       $ op-amp tail
xload_vbp_bp vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1          $ op-amp sink bias
xload_vbp_bp2 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1         $ op-amp cascode bias
xload_vbp_off vdd vbp vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1      $ start-up XOFF
xload_vbp_ct vdd vbp vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1        $ start-up XCT
xload_vbp_lp vdd vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1        $ start-up XLP
xload_vbn_os vss vbn vss vss sg13_lv_nmos w=40u l=2u ng=10        $ op-amp second-stage sink
xload_vbn_ib vss vbn vss vss sg13_lv_nmos w=24u l=2u ng=6         $ start-up kick
xload_vbn_ibd vss vbn vss vss sg13_lv_nmos w=24u l=2u ng=6        $ start-up kick dummy
xload_vcp_ca vdd vcp vdd vdd sg13_lv_pmos w=10u l=1u ng=1         $ mirror cascodes
xload_vcp_cb1 vdd vcp vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xload_vcp_cb2 vdd vcp vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xload_vcp_cr vdd vcp vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xload_vcn_osc vss vcn vss vss sg13_lv_nmos w=20u l=1u ng=4        $ second-stage cascode

* RS REPLICA
* A copy of the source resistor at the design current gives its value at this corner and
* temperature, so the branch current can be read from the RS voltage.
irs_replica vss rs_replica 0.5u
xrs_replica1 rs_replica rs_replica_mid vss rppd w=2u l=423u b=0
xrs_replica2 rs_replica_mid vss vss rppd w=2u l=423u b=0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xbias.rs) v(rs_replica) v(vbp) v(vbn) v(vcp) v(vcn)
tran 0.1u 200u

* BRANCH CURRENT
meas tran rs_end avg v(xbias.rs) from=190u to=200u
meas tran replica_end avg v(rs_replica) from=190u to=200u
let rs_ohm = replica_end / 0.5u
let ibias_ua = 1e6 * rs_end / rs_ohm
echo "ibias_ua = $&ibias_ua"

* SETTLING
* A bias stuck at zero current also sits still, so the band is only drawn round a
* running end value and a stuck run reports the run length.
let settle_us = 200
let left_zero = 0
if ibias_ua > 0.05
  let left_zero = 1
  let outside = abs(v(xbias.rs) - rs_end) gt 0.01 * rs_end
  let settle_us = 1e6 * vecmax(time * outside)
end
echo "settle_us = $&settle_us"
echo "left_zero = $&left_zero"

* BIAS LINES
meas tran vbp_end avg v(vbp) from=190u to=200u
meas tran vbn_end avg v(vbn) from=190u to=200u
meas tran vcp_end avg v(vcp) from=190u to=200u
meas tran vcn_end avg v(vcn) from=190u to=200u
echo "vbp = $&vbp_end"
echo "vbn = $&vbn_end"
echo "vcp = $&vcp_end"
echo "vcn = $&vcn_end"

* SATURATION AT THE END OF THE RUN
* Only the devices with a free drain are checked. The diode-connected ones cannot leave
* saturation.
let sat_min_mv = 1e6
set sat_min_device = none
foreach device xbias.xp2 xbias.xpcn xbias.xsu xbias.xsn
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
foreach device xbias.xn2a xbias.xncp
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
.endc
.end
