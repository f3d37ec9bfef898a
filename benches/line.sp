Iliref line regulation: output over a 1.05 to 1.32 V supply at code 16
.include ../cells/iliref.sp

* SUPPLY
* Power up at the corner's supply, sag to 1.05 V, then a slow ramp to 1.32 V so the
* output follows quasi-statically
vsup vsrc 0 pwl(0 0 10u {vdd} 100u {vdd} 120u 1.05 150u 1.05 450u 1.32 500u 1.32)
rsup vsrc vdd 10
csup vdd vss 10p   $ supply decoupling beside the macro
vss vss 0 0
xdut vdd vss vref t0 t1 t2 t3 t4 iliref
cload vref vss 1p

* code 16
vt4 t4s 0 pwl(0 0 10u {vdd} 100u {vdd} 120u 1.05 150u 1.05 450u 1.32 500u 1.32)
rt4 t4s t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) v(vdd) v(xdut.k2)
tran 0.2u 500u
meas tran vmax max v(vref) from=140u to=500u
meas tran vmin min v(vref) from=140u to=500u
meas tran vlow avg v(vref) from=130u to=150u
meas tran vhigh avg v(vref) from=480u to=500u
meas tran vk2 min v(xdut.k2) from=140u to=500u

* A stuck core has no D2 current and gives no figure
let vlow_mv = 1000 * vlow
let vhigh_mv = 1000 * vhigh
echo "vref_1v05_mv = $&vlow_mv"
echo "vref_1v32_mv = $&vhigh_mv"
if vk2 > 10m
  let delta_mv = 1000 * (vmax - vmin)
  echo "delta_mv = $&delta_mv"
else
  echo "no D2 current: K2 at $&vk2 V"
end
.endc
.end
