Iliref supply dip: VDD falls for 20 us after settling and comes back, code 16
.include ../cells/iliref.sp

* The dip level was chosen as the one whose return took longest in a sweep of levels
.param dip_level=0.3

* SUPPLY AND PINS
* 10 us ramp, settled by 200 us; the dip starts at 200 us with 1 us edges
vsup vsrc 0 pwl(0 0 10u {vdd} 200u {vdd} 201u {dip_level} 221u {dip_level} 222u {vdd})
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

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) v(xdut.k2) v(xdut.xbias.rs)
tran 0.1u 500u

* RETURN AFTER THE DIP
* The band is the settled output before the dip, and the core must carry D2 current
* again at the end, so a circuit left stuck reports the whole time after the dip.
meas tran vbefore avg v(vref) from=180u to=200u
meas tran vk2 avg v(xdut.k2) from=480u to=500u
meas tran vafter avg v(vref) from=480u to=500u
let dip_end = 222u
let recover_us = 278
if vk2 > 10m
  let outside = abs(v(vref) - vbefore) gt 0.01 * vbefore
  let last = vecmax(time * outside)
  let recover_us = 1e6 * (last - dip_end)
  if recover_us < 0
    let recover_us = 0
  end
end
* The beta multiplier's source-resistor drop carries its branch current
meas tran bbefore avg v(xdut.xbias.rs) from=180u to=200u
let bias_recover_us = 278
if bbefore > 10m
  let boutside = abs(v(xdut.xbias.rs) - bbefore) gt 0.01 * bbefore
  let bias_recover_us = 1e6 * (vecmax(time * boutside) - dip_end)
end
let shift_mv = 1000 * (vafter - vbefore)
echo "bias_recover_us = $&bias_recover_us"
echo "recover_us = $&recover_us"
echo "shift_mv = $&shift_mv"
.endc
.end
