Iliref codes: all 32 trim codes at 27 C and 1.2 V in one transient
.include ../cells/iliref.sp
.include target.inc

* SUPPLY
* The row sets 27 C and 1.2 V; the supply ramps up once and then stays
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
csup vdd vss 10p   $ supply decoupling beside the macro
vss vss 0 0
xdut vdd vss vref t0 t1 t2 t3 t4 iliref
cload vref vss 1p

* TRIM PINS AS A BINARY COUNTER
* Code c holds from 150u + c * 25u for 25 us; 100 ns edges through 1 kOhm
vt0 t0s 0 pulse(0 {vdd} 175u 100n 100n 24.9u 50u)
vt1 t1s 0 pulse(0 {vdd} 200u 100n 100n 49.9u 100u)
vt2 t2s 0 pulse(0 {vdd} 250u 100n 100n 99.9u 200u)
vt3 t3s 0 pulse(0 {vdd} 350u 100n 100n 199.9u 400u)
vt4 t4s 0 pulse(0 {vdd} 550u 100n 100n 399.9u 800u)
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

* target as a node, so the control block can read the project's one value
vtarget target 0 {vref_target_mv}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) v(target) v(xdut.k2)
tran 0.1u 950u
let target_mv = v(target)[0]
let readings = vector(32)
let code = 0
let lowest_k2 = 1
while code < 32
  let t_end = 150u + (code + 1) * 25u
  let t_start = t_end - 3u
  meas tran vcode avg v(vref) from=$&t_start to=$&t_end
  meas tran k2code avg v(xdut.k2) from=$&t_start to=$&t_end
  let readings[code] = 1000 * vcode
  let lowest_k2 = min(lowest_k2, k2code)
  let reading = readings[code]
  echo "code $&code: $&reading mV"
  let code = code + 1
end
echo "target_mv = $&target_mv"

* A stuck core has no D2 current and gives no figure
if lowest_k2 > 10m
  let steps = abs(readings[1,31] - readings[0,30])
  let step_max_mv = vecmax(steps)
  let cover_mv = min(readings[0] - target_mv, target_mv - readings[31])
  let span_mv = readings[0] - readings[31]
  let vref_0_mv = readings[0]
  let vref_16_mv = readings[16]
  let vref_31_mv = readings[31]
  echo "step_max_mv = $&step_max_mv"
  echo "cover_mv = $&cover_mv"
  echo "span_mv = $&span_mv"
  echo "vref_0_mv = $&vref_0_mv"
  echo "vref_16_mv = $&vref_16_mv"
  echo "vref_31_mv = $&vref_31_mv"
else
  echo "no D2 current: K2 down to $&lowest_k2 V"
end
.endc
.end
