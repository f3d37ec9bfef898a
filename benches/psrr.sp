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

* NEWTON SEEDS
* Set from the power-up in the control block, so the Newton operating point starts from the
* running state. The blocks' ports and the inner nets of the op-amp, bias, mirror and
* start-up that fix their state are seeded, and the rest follow them.
.param ns_vref=0 ns_a=0 ns_b=0 ns_c=0 ns_k2=0 ns_tail=0 ns_dp=0 ns_dn=0 ns_vg=0 ns_vbp=0
+ ns_vbn=0 ns_vcp=0 ns_vcn=0 ns_xamp_out1=0 ns_xamp_mid=0 ns_xamp_nb=0 ns_xamp_nc=0
+ ns_xbias_su=0 ns_xbias_xn=0 ns_xbias_rs=0 ns_xbias_rsm=0 ns_xbias_xh=0
+ ns_xmirror_sa=0 ns_xmirror_sb1=0 ns_xmirror_sb2=0 ns_xmirror_sc=0 ns_xmirror_sr=0
+ ns_xstart_cd=0 ns_xstart_ct=0 ns_xstart_ds=0 ns_xstart_ib=0 ns_xstart_ibd=0
+ ns_xstart_kick=0 ns_xstart_run=0 ns_xstart_stuck=0
+ ns_er=0 ns_xmirror_ea=0 ns_xmirror_eb1=0 ns_xmirror_eb2=0 ns_xmirror_ec=0 ns_xbias_xd=0
+ ns_xstart_qs=0 ns_xstart_sup=0 ns_xstart_hold=0 ns_xstart_holdb=0 ns_xstart_kp=0
+ ns_xstart_supb=0 ns_xstart_hn=0 ns_xstart_bon=0 ns_xstart_boff=0 ns_xstart_tm=0
.nodeset v(vref)={ns_vref} v(xdut.a)={ns_a} v(xdut.b)={ns_b} v(xdut.c)={ns_c}
+ v(xdut.k2)={ns_k2} v(xdut.tail)={ns_tail} v(xdut.dp)={ns_dp} v(xdut.dn)={ns_dn}
+ v(xdut.vg)={ns_vg} v(xdut.vbp)={ns_vbp} v(xdut.vbn)={ns_vbn}
+ v(xdut.vcp)={ns_vcp} v(xdut.vcn)={ns_vcn} v(xdut.xamp.out1)={ns_xamp_out1}
+ v(xdut.xamp.mid)={ns_xamp_mid} v(xdut.xamp.nb)={ns_xamp_nb}
+ v(xdut.xamp.nc)={ns_xamp_nc} v(xdut.xbias.su)={ns_xbias_su}
+ v(xdut.xbias.xn)={ns_xbias_xn} v(xdut.xbias.rs)={ns_xbias_rs}
+ v(xdut.xbias.rsm)={ns_xbias_rsm} v(xdut.xbias.xh)={ns_xbias_xh}
+ v(xdut.xmirror.sa)={ns_xmirror_sa} v(xdut.xmirror.sb1)={ns_xmirror_sb1}
+ v(xdut.xmirror.sb2)={ns_xmirror_sb2} v(xdut.xmirror.sc)={ns_xmirror_sc}
+ v(xdut.xmirror.sr)={ns_xmirror_sr} v(xdut.xstart.cd)={ns_xstart_cd}
+ v(xdut.xstart.ct)={ns_xstart_ct} v(xdut.xstart.ds)={ns_xstart_ds}
+ v(xdut.xstart.ib)={ns_xstart_ib} v(xdut.xstart.ibd)={ns_xstart_ibd}
+ v(xdut.xstart.kick)={ns_xstart_kick} v(xdut.xstart.run)={ns_xstart_run}
+ v(xdut.xstart.stuck)={ns_xstart_stuck}
+ v(xdut.er)={ns_er} v(xdut.xmirror.ea)={ns_xmirror_ea}
+ v(xdut.xmirror.eb1)={ns_xmirror_eb1} v(xdut.xmirror.eb2)={ns_xmirror_eb2}
+ v(xdut.xmirror.ec)={ns_xmirror_ec} v(xdut.xbias.xd)={ns_xbias_xd}
+ v(xdut.xstart.qs)={ns_xstart_qs} v(xdut.xstart.sup)={ns_xstart_sup}
+ v(xdut.xstart.hold)={ns_xstart_hold} v(xdut.xstart.holdb)={ns_xstart_holdb}
+ v(xdut.xstart.kp)={ns_xstart_kp} v(xdut.xstart.supb)={ns_xstart_supb}
+ v(xdut.xstart.hn)={ns_xstart_hn} v(xdut.xstart.bon)={ns_xstart_bon}
+ v(xdut.xstart.boff)={ns_xstart_boff} v(xdut.xstart.tm)={ns_xstart_tm}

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
* converge stops the run with an error. The AC analysis solves its operating point the same way.
set nets = ( vref xdut.a xdut.b xdut.c xdut.k2 xdut.tail )
set seeds = ( ns_vref ns_a ns_b ns_c ns_k2 ns_tail )
set nets = ( $nets xdut.dp xdut.dn xdut.vg xdut.vbp xdut.vbn xdut.vcp )
set seeds = ( $seeds ns_dp ns_dn ns_vg ns_vbp ns_vbn ns_vcp )
set nets = ( $nets xdut.vcn xdut.xamp.out1 xdut.xamp.mid xdut.xamp.nb xdut.xamp.nc xdut.xbias.su )
set seeds = ( $seeds ns_vcn ns_xamp_out1 ns_xamp_mid ns_xamp_nb ns_xamp_nc ns_xbias_su )
set nets = ( $nets xdut.xbias.xn xdut.xbias.rs xdut.xbias.rsm xdut.xbias.xh xdut.xmirror.sa xdut.xmirror.sb1 )
set seeds = ( $seeds ns_xbias_xn ns_xbias_rs ns_xbias_rsm ns_xbias_xh ns_xmirror_sa ns_xmirror_sb1 )
set nets = ( $nets xdut.xmirror.sb2 xdut.xmirror.sc xdut.xmirror.sr xdut.xstart.cd xdut.xstart.ct xdut.xstart.ds )
set seeds = ( $seeds ns_xmirror_sb2 ns_xmirror_sc ns_xmirror_sr ns_xstart_cd ns_xstart_ct ns_xstart_ds )
set nets = ( $nets xdut.xstart.ib xdut.xstart.ibd xdut.xstart.kick xdut.xstart.run xdut.xstart.stuck )
set seeds = ( $seeds ns_xstart_ib ns_xstart_ibd ns_xstart_kick ns_xstart_run ns_xstart_stuck )
set nets = ( $nets xdut.er xdut.xmirror.ea xdut.xmirror.eb1 xdut.xmirror.eb2 xdut.xmirror.ec xdut.xbias.xd )
set seeds = ( $seeds ns_er ns_xmirror_ea ns_xmirror_eb1 ns_xmirror_eb2 ns_xmirror_ec ns_xbias_xd )
set nets = ( $nets xdut.xstart.qs xdut.xstart.sup xdut.xstart.hold xdut.xstart.holdb xdut.xstart.kp )
set seeds = ( $seeds ns_xstart_qs ns_xstart_sup ns_xstart_hold ns_xstart_holdb ns_xstart_kp )
set nets = ( $nets xdut.xstart.supb xdut.xstart.hn xdut.xstart.bon xdut.xstart.boff xdut.xstart.tm )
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
let k2_op = v(xdut.k2)
echo "vref_op_mv = $&vref_op_mv"
let op_moved_mv = abs(vref_op_mv - $vref_power_up_mv)
set k2_op = $&k2_op
set op_moved_mv = $&op_moved_mv
ac dec 20 10 100meg
let rejection = -db(v(vref) / v(vsrc))

* A stuck core has no D2 current and gives no figure, nor does a Newton operating point
* away from the power-up's
if $k2_op < 10m
  echo "no D2 current: K2 at $k2_op V"
else
  if $op_moved_mv > 0.1
    echo "the Newton operating point left the power-up's: VREF moved $op_moved_mv mV"
  else
    meas ac at_10k find rejection at=10k
    meas ac at_1k find rejection at=1k
    meas ac at_1meg find rejection at=1meg
    echo "db_10k = $&at_10k"
    echo "db_1k = $&at_1k"
    echo "db_1meg = $&at_1meg"
    wrdata psrr.dat rejection
  end
end
.endc
.end
