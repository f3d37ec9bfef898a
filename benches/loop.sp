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
xbias vdd vss vbp vbn vcp vcn vg iliref_bias
xstart vdd vss vg a vbp vbn dp dn er iliref_start
xres a b c k2 l1 l2 lp vref vss iliref_res
xwires vss a b c k2 lp l1 l2 tail dp dn vg vcp vbp vbn vcn vref iliref_wires
cload vref vss 1p

vinj vga vg dc 0 ac 1
iinj 0 vg dc 0 ac 0

* NEWTON SEEDS
* Set from the power-up in the control block, so the Newton operating point starts from the
* running state. The blocks' ports and the inner nets of the op-amp, bias, mirror and
* start-up that fix their state are seeded, and the rest follow them.
.param ns_vref=0 ns_a=0 ns_b=0 ns_c=0 ns_k2=0 ns_tail=0 ns_dp=0 ns_dn=0 ns_vg=0 ns_vga=0
+ ns_vbp=0 ns_vbn=0 ns_vcp=0 ns_vcn=0 ns_xamp_out1=0 ns_xamp_mid=0 ns_xamp_nb=0
+ ns_xamp_nc=0 ns_xbias_su=0 ns_xbias_xn=0 ns_xbias_rs=0 ns_xbias_rsm=0
+ ns_xbias_xh=0 ns_xmirror_sa=0 ns_xmirror_sb1=0 ns_xmirror_sb2=0 ns_xmirror_sc=0
+ ns_xmirror_sr=0 ns_xstart_cd=0 ns_xstart_ct=0 ns_xstart_ds=0 ns_xstart_ib=0
+ ns_xstart_ibd=0 ns_xstart_kick=0 ns_xstart_run=0 ns_xstart_stuck=0
+ ns_er=0 ns_xmirror_ea=0 ns_xmirror_eb1=0 ns_xmirror_eb2=0 ns_xmirror_ec=0 ns_xbias_xd=0
+ ns_xstart_qs=0 ns_xstart_sup=0 ns_xstart_hold=0 ns_xstart_holdb=0 ns_xstart_kp=0
+ ns_xstart_supb=0 ns_xstart_hn=0 ns_xstart_bon=0 ns_xstart_boff=0 ns_xstart_tm=0
.nodeset v(vref)={ns_vref} v(a)={ns_a} v(b)={ns_b} v(c)={ns_c} v(k2)={ns_k2}
+ v(tail)={ns_tail} v(dp)={ns_dp} v(dn)={ns_dn} v(vg)={ns_vg} v(vga)={ns_vga}
+ v(vbp)={ns_vbp} v(vbn)={ns_vbn} v(vcp)={ns_vcp} v(vcn)={ns_vcn}
+ v(xamp.out1)={ns_xamp_out1} v(xamp.mid)={ns_xamp_mid} v(xamp.nb)={ns_xamp_nb}
+ v(xamp.nc)={ns_xamp_nc} v(xbias.su)={ns_xbias_su} v(xbias.xn)={ns_xbias_xn}
+ v(xbias.rs)={ns_xbias_rs} v(xbias.rsm)={ns_xbias_rsm} v(xbias.xh)={ns_xbias_xh}
+ v(xmirror.sa)={ns_xmirror_sa} v(xmirror.sb1)={ns_xmirror_sb1}
+ v(xmirror.sb2)={ns_xmirror_sb2} v(xmirror.sc)={ns_xmirror_sc}
+ v(xmirror.sr)={ns_xmirror_sr} v(xstart.cd)={ns_xstart_cd}
+ v(xstart.ct)={ns_xstart_ct} v(xstart.ds)={ns_xstart_ds}
+ v(xstart.ib)={ns_xstart_ib} v(xstart.ibd)={ns_xstart_ibd}
+ v(xstart.kick)={ns_xstart_kick} v(xstart.run)={ns_xstart_run}
+ v(xstart.stuck)={ns_xstart_stuck}
+ v(er)={ns_er} v(xmirror.ea)={ns_xmirror_ea}
+ v(xmirror.eb1)={ns_xmirror_eb1} v(xmirror.eb2)={ns_xmirror_eb2}
+ v(xmirror.ec)={ns_xmirror_ec} v(xbias.xd)={ns_xbias_xd}
+ v(xstart.qs)={ns_xstart_qs} v(xstart.sup)={ns_xstart_sup}
+ v(xstart.hold)={ns_xstart_hold} v(xstart.holdb)={ns_xstart_holdb}
+ v(xstart.kp)={ns_xstart_kp} v(xstart.supb)={ns_xstart_supb}
+ v(xstart.hn)={ns_xstart_hn} v(xstart.bon)={ns_xstart_bon}
+ v(xstart.boff)={ns_xstart_boff} v(xstart.tm)={ns_xstart_tm}

.options method=gear reltol=1e-4
.control
set num_threads=1

* POWER-UP
* Gmin and source stepping fail at slow, so the running state is first reached by a 100 us
* power-up from zero (the transient op).
optran 0 0 0 0.1u 100u 0
op
let vref_power_up_mv = 1000 * v(vref)
echo "vref_power_up_mv = $&vref_power_up_mv"
set vref_power_up_mv = $&vref_power_up_mv

* NEWTON OPERATING POINT
* The power-up's voltages become the nodesets, and the operating point is solved again by
* Newton alone, with stepping and the transient op switched off, so a Newton that does not
* converge stops the run with an error. Both AC runs solve their operating point the same way.
set nets = ( vref a b c k2 tail )
set seeds = ( ns_vref ns_a ns_b ns_c ns_k2 ns_tail )
set nets = ( $nets dp dn vg vga vbp vbn )
set seeds = ( $seeds ns_dp ns_dn ns_vg ns_vga ns_vbp ns_vbn )
set nets = ( $nets vcp vcn xamp.out1 xamp.mid xamp.nb xamp.nc )
set seeds = ( $seeds ns_vcp ns_vcn ns_xamp_out1 ns_xamp_mid ns_xamp_nb ns_xamp_nc )
set nets = ( $nets xbias.su xbias.xn xbias.rs xbias.rsm xbias.xh xmirror.sa )
set seeds = ( $seeds ns_xbias_su ns_xbias_xn ns_xbias_rs ns_xbias_rsm ns_xbias_xh ns_xmirror_sa )
set nets = ( $nets xmirror.sb1 xmirror.sb2 xmirror.sc xmirror.sr xstart.cd xstart.ct )
set seeds = ( $seeds ns_xmirror_sb1 ns_xmirror_sb2 ns_xmirror_sc ns_xmirror_sr ns_xstart_cd ns_xstart_ct )
set nets = ( $nets xstart.ds xstart.ib xstart.ibd xstart.kick xstart.run xstart.stuck )
set seeds = ( $seeds ns_xstart_ds ns_xstart_ib ns_xstart_ibd ns_xstart_kick ns_xstart_run ns_xstart_stuck )
set nets = ( $nets er xmirror.ea xmirror.eb1 xmirror.eb2 xmirror.ec xbias.xd )
set seeds = ( $seeds ns_er ns_xmirror_ea ns_xmirror_eb1 ns_xmirror_eb2 ns_xmirror_ec ns_xbias_xd )
set nets = ( $nets xstart.qs xstart.sup xstart.hold xstart.holdb xstart.kp )
set seeds = ( $seeds ns_xstart_qs ns_xstart_sup ns_xstart_hold ns_xstart_holdb ns_xstart_kp )
set nets = ( $nets xstart.supb xstart.hn xstart.bon xstart.boff xstart.tm )
set seeds = ( $seeds ns_xstart_supb ns_xstart_hn ns_xstart_bon ns_xstart_boff ns_xstart_tm )
let index = 1
foreach net $nets
  set seed = $seeds[$&index]
  let value = v($net)
  alterparam $seed = $&value
  let index = index + 1
end
reset
optran 1 0 0 0 100u 0
op
let vref_op_mv = 1000 * v(vref)
let k2_op = v(k2)
echo "vref_op_mv = $&vref_op_mv"
let op_moved_mv = abs(vref_op_mv - $vref_power_up_mv)
set k2_op = $&k2_op
set op_moved_mv = $&op_moved_mv
ac dec 20 10 1g
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 1g
set current_run = $curplot

* Middlebrook's double injection
let tv = -{$voltage_run}.v(vga) / {$voltage_run}.v(vg)
let ti = -{$current_run}.i(vinj) / (1 + {$current_run}.i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
let dc_db = mag[0]
echo "dc_gain_db = $&dc_db"

* A stuck core has no D2 current and gives no figure, nor does a Newton operating point
* away from the power-up's
if $k2_op < 10m
  echo "no D2 current: K2 at $k2_op V"
else
  if $op_moved_mv > 0.1
    echo "the Newton operating point left the power-up's: VREF moved $op_moved_mv mV"
  else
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
  end
end
.endc
.end
