Iliref trim ladders alone: switch on-resistance against each segment
* The corner comes from corner.inc, written beside the deck by `make blocks`
.include corner.inc

.include ../cells/iliref_res.sp
.include ../cells/iliref_ladders.sp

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

* BRANCH CURRENTS AT TT, 27 C
irp 0 k2 1.7u
ir1 0 a 1.6u
ir2 0 b 3.2u
iout 0 vref 2.4u

xres a b c k2 l1 l2 lp vref 0 iliref_res
xlad vdd 0 l1 l2 lp t0 t1 t2 t3 t4 iliref_ladders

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
let fullrp = vector(8)
let fullr1 = vector(8)
let fullr2 = vector(8)
let outv = vector(8)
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
  let segrp[i + 4] = v(lp) - v(xlad.rp_n1)
  let segrp[i + 3] = v(xlad.rp_n1) - v(xlad.rp_n2)
  let segrp[i + 2] = v(xlad.rp_n2) - v(xlad.rp_n3)
  let segrp[i + 1] = v(xlad.rp_n3) - v(xlad.rp_n4)
  let segrp[i] = v(xlad.rp_n4)
  let segr1[i + 4] = v(l1) - v(xlad.r1_n1)
  let segr1[i + 3] = v(xlad.r1_n1) - v(xlad.r1_n2)
  let segr1[i + 2] = v(xlad.r1_n2) - v(xlad.r1_n3)
  let segr1[i + 1] = v(xlad.r1_n3) - v(xlad.r1_n4)
  let segr1[i] = v(xlad.r1_n4)
  let segr2[i + 4] = v(l2) - v(xlad.r2_n1)
  let segr2[i + 3] = v(xlad.r2_n1) - v(xlad.r2_n2)
  let segr2[i + 2] = v(xlad.r2_n2) - v(xlad.r2_n3)
  let segr2[i + 1] = v(xlad.r2_n3) - v(xlad.r2_n4)
  let segr2[i] = v(xlad.r2_n4)
  let toprp[const.run] = v(lp)
  let topr1[const.run] = v(l1)
  let topr2[const.run] = v(l2)
  let fullrp[const.run] = v(k2)
  let fullr1[const.run] = v(a)
  let fullr2[const.run] = v(b)
  let outv[const.run] = v(vref)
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

* LADDER RESISTANCE AT CODES 0, 16 AND 31
let rp_ladder_code0_ohm = toprp[6] / 1.7u
let rp_ladder_code16_ohm = toprp[7] / 1.7u
let rp_ladder_code31_ohm = toprp[0] / 1.7u
let r1_ladder_code0_ohm = topr1[6] / 1.6u
let r1_ladder_code16_ohm = topr1[7] / 1.6u
let r1_ladder_code31_ohm = topr1[0] / 1.6u
let r2_ladder_code0_ohm = topr2[6] / 3.2u
let r2_ladder_code16_ohm = topr2[7] / 3.2u
let r2_ladder_code31_ohm = topr2[0] / 3.2u

* TOTALS AT CODE 16
let rp_code16_ohm = fullrp[7] / 1.7u
let r1_code16_ohm = fullr1[7] / 1.6u
let r2_code16_ohm = fullr2[7] / 3.2u
let rout_ohm = outv[7] / 2.4u
let r1_over_rp_code0 = (fullr1[6] / 1.6u) / (fullrp[6] / 1.7u)
let r1_over_rp_code16 = r1_code16_ohm / rp_code16_ohm
let r1_over_rp_code31 = (fullr1[0] / 1.6u) / (fullrp[0] / 1.7u)

* R1 OVER RP AT EVERY CODE
* Gate tunnelling of the on-switches flows down through the off segments below them,
* so R1 / RP is checked at every code, not only at 0, 16 and 31.
let ratios = vector(32)
let c = 0
while c < 32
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
  let ratios[const.c] = (v(a) / 1.6u) / (v(k2) / 1.7u)
  let const.c = const.c + 1
end
setplot const
let r1_over_rp_spread = vecmax(ratios) / vecmin(ratios) - 1

print ron_ratio_max ron_sum_units_max
print ron_sum_units_rp ron_sum_units_r1 ron_sum_units_r2
print rp_ladder_code0_ohm rp_ladder_code16_ohm rp_ladder_code31_ohm
print r1_ladder_code0_ohm r1_ladder_code16_ohm r1_ladder_code31_ohm
print r2_ladder_code0_ohm r2_ladder_code16_ohm r2_ladder_code31_ohm
print rp_code16_ohm r1_code16_ohm r2_code16_ohm rout_ohm
print r1_over_rp_code0 r1_over_rp_code16 r1_over_rp_code31 r1_over_rp_spread
.endc
.end
