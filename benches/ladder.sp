Iliref ladder switches: on-resistance against each segment, in the core

* SUPPLY AND TRIM PINS
vsup vdd 0 {vdd}
vtrim0 t0s 0 0
vtrim1 t1s 0 0
vtrim2 t2s 0 0
vtrim3 t3s 0 0
vtrim4 t4s 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

* CORE WITH ITS LADDERS FED AT THE TOP
* The diode, pair and fixed-resistor ports are held at VSS; the ladders take their
* branch currents at 27 C, tt, straight into LP, L1 and L2.
irp 0 lp 1.7u
ir1 0 l1 1.6u
ir2 0 l2 3.2u
xcore vdd 0 0 0 0 0 lp l1 l2 0 0 0 t0 t1 t2 t3 t4 iliref_core

.csparam vhigh={vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1

* Code 31 puts every segment in series. Codes 30, 29, 27, 23 and 15 turn one switch on
* with the rest off, so each switch sits at its highest source voltage.
setplot const
let segrp = vector(40)
let segr1 = vector(40)
let segr2 = vector(40)
let toprp = vector(8)
let topr1 = vector(8)
let topr2 = vector(8)
let run = 0

foreach code 31 30 29 27 23 15 0 16
  let c = $code
  let b0 = vhigh * (c - 2 * floor(c / 2))
  let b1 = vhigh * (floor(c / 2) - 2 * floor(c / 4))
  let b2 = vhigh * (floor(c / 4) - 2 * floor(c / 8))
  let b3 = vhigh * (floor(c / 8) - 2 * floor(c / 16))
  let b4 = vhigh * floor(c / 16)
  alter vtrim0 dc = $&b0
  alter vtrim1 dc = $&b1
  alter vtrim2 dc = $&b2
  alter vtrim3 dc = $&b3
  alter vtrim4 dc = $&b4
  op
  let i = 5 * const.run
  * segments stored by bit, bit 4 at the top of each ladder
  let segrp[i + 4] = v(lp) - v(xcore.xladders.rp_n1)
  let segrp[i + 3] = v(xcore.xladders.rp_n1) - v(xcore.xladders.rp_n2)
  let segrp[i + 2] = v(xcore.xladders.rp_n2) - v(xcore.xladders.rp_n3)
  let segrp[i + 1] = v(xcore.xladders.rp_n3) - v(xcore.xladders.rp_n4)
  let segrp[i] = v(xcore.xladders.rp_n4)
  let segr1[i + 4] = v(l1) - v(xcore.xladders.r1_n1)
  let segr1[i + 3] = v(xcore.xladders.r1_n1) - v(xcore.xladders.r1_n2)
  let segr1[i + 2] = v(xcore.xladders.r1_n2) - v(xcore.xladders.r1_n3)
  let segr1[i + 1] = v(xcore.xladders.r1_n3) - v(xcore.xladders.r1_n4)
  let segr1[i] = v(xcore.xladders.r1_n4)
  let segr2[i + 4] = v(l2) - v(xcore.xladders.r2_n1)
  let segr2[i + 3] = v(xcore.xladders.r2_n1) - v(xcore.xladders.r2_n2)
  let segr2[i + 2] = v(xcore.xladders.r2_n2) - v(xcore.xladders.r2_n3)
  let segr2[i + 1] = v(xcore.xladders.r2_n3) - v(xcore.xladders.r2_n4)
  let segr2[i] = v(xcore.xladders.r2_n4)
  let toprp[const.run] = v(lp)
  let topr1[const.run] = v(l1)
  let topr2[const.run] = v(l2)
  let const.run = const.run + 1
end

setplot const

* ON-RESISTANCE OVER SEGMENT
* Von = I (Ron || Rseg) and Voff = I Rseg, so Ron / Rseg = Von / (Voff - Von).
let ron_ratio_max = 0
let ron_sum_units_max = 0
let k = 0
while k < 5
  let offrp = segrp[k]
  let offr1 = segr1[k]
  let offr2 = segr2[k]
  let onrp = segrp[5 * (k + 1) + k]
  let onr1 = segr1[5 * (k + 1) + k]
  let onr2 = segr2[5 * (k + 1) + k]
  let ratiorp = onrp / (offrp - onrp)
  let ratior1 = onr1 / (offr1 - onr1)
  let ratior2 = onr2 / (offr2 - onr2)
  echo "bit $&k ratio rp $&ratiorp r1 $&ratior1 r2 $&ratior2"
  if ratiorp > ron_ratio_max
    let ron_ratio_max = ratiorp
  end
  if ratior1 > ron_ratio_max
    let ron_ratio_max = ratior1
  end
  if ratior2 > ron_ratio_max
    let ron_ratio_max = ratior2
  end
  let k = k + 1
end

* CODE-0 SWITCH TOTAL IN UNITS
* I Ron = Von Voff / (Voff - Von), and one unit carries a 31st of the code-31 drop.
let sumrp = 0
let sumr1 = 0
let sumr2 = 0
let k = 0
while k < 5
  let onrp = segrp[30 + k]
  let onr1 = segr1[30 + k]
  let onr2 = segr2[30 + k]
  let sumrp = sumrp + onrp * segrp[k] / (segrp[k] - onrp)
  let sumr1 = sumr1 + onr1 * segr1[k] / (segr1[k] - onr1)
  let sumr2 = sumr2 + onr2 * segr2[k] / (segr2[k] - onr2)
  let k = k + 1
end
let ron_sum_units_rp = 31 * sumrp / toprp[0]
let ron_sum_units_r1 = 31 * sumr1 / topr1[0]
let ron_sum_units_r2 = 31 * sumr2 / topr2[0]
let ron_sum_units_max = ron_sum_units_rp
if ron_sum_units_r1 > ron_sum_units_max
  let ron_sum_units_max = ron_sum_units_r1
end
if ron_sum_units_r2 > ron_sum_units_max
  let ron_sum_units_max = ron_sum_units_r2
end

print ron_ratio_max ron_sum_units_max
print ron_sum_units_rp ron_sum_units_r1 ron_sum_units_r2
.endc
.end
