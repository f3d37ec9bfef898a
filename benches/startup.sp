Iliref start-up: supply ramp from zero, 10 us unless set, 1 ms run, code 16
.include ../cells/iliref.sp

.param ramp=10u

* SUPPLY AND PINS
vsup vsrc 0 pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 10
csup vdd vss 10p   $ supply decoupling beside the macro
vss vss 0 0
xdut vdd vss vref t0 t1 t2 t3 t4 iliref
cload vref vss 1p

vt4 t4s 0 pwl(0 0 {ramp} {vdd})
rt4 t4s t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) v(vsrc) v(vdd) v(xdut.k2) v(xdut.xbias.rs)
tran 0.1u 1m

* IDLE CURRENT
let drop = v(vsrc) - v(vdd)
meas tran vdrop avg drop from=900u to=1m
let idd_ua = vdrop / 10 * 1e6
echo "idd_ua = $&idd_ua"

* OUTPUT SETTLING
* The band is centred on the end value only when D2 carries current there, so a stuck
* core, whose output also sits still, reports the run length instead.
meas tran vend avg v(vref) from=950u to=1m
meas tran vk2 avg v(xdut.k2) from=950u to=1m
let settle_us = 1000
if vk2 > 10m
  let outside = abs(v(vref) - vend) gt 0.01 * vend
  let settle_us = 1e6 * vecmax(time * outside)
end
echo "settle_us = $&settle_us"

* BIAS SETTLING
* The drop on the beta multiplier's source resistor carries its branch current; zero current
* is the stuck state, which also reports the run length.
meas tran bend avg v(xdut.xbias.rs) from=950u to=1m
let bias_settle_us = 1000
if bend > 10m
  let boutside = abs(v(xdut.xbias.rs) - bend) gt 0.01 * bend
  let bias_settle_us = 1e6 * vecmax(time * boutside)
end
echo "bias_settle_us = $&bias_settle_us"

* OVERSHOOT
* Peak of the output over its end value, and when the peak is reached
let vpeak = vecmax(v(vref))
let overshoot_mv = 1000 * (vpeak - vend)
let overshoot_pct = 100 * (vpeak - vend) / vend
let peak_us = 1e6 * vecmax(time * (v(vref) ge vpeak))
echo "overshoot_mv = $&overshoot_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "peak_us = $&peak_us"

* WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vref) v(vdd)
.endc
.end
