Iliref output noise: noise of VREF from 0.1 Hz to 100 kHz, 1 pF on VREF, code 16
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

* LONE RPPD ELEMENT
* One standard ladder element with no current through it and no tie to the macro. Its
* noise is compared with 4kTR, because the kit's rppd is an OSDI device inside a
* subcircuit and such a device can be silent in .noise.
xlone lone 0 0 rppd w=2u l=19.85u b=0
ilone 0 lone dc 0 ac 1
btemp temp_c 0 v=temper

* BREAKDOWN SWITCH
* Set to 1 from the command line (--at breakdown=1) for the per-device spectra of the low
* band, which make noise-breakdown sorts into groups
.param breakdown=0
vbreakdown breakdown_flag 0 {breakdown}

* ngspice 45 here is built with KLU, which has no noise analysis. Sparse 1.3 is its
* default, and is named here so that no init file can switch the solver.
.options method=gear reltol=1e-4 sparse
.control
set num_threads=1

* OPERATING POINT
* As in the supply rejection bench: a 100 us power-up from zero (the transient op) in
* place of gmin and source stepping, which fail here. Every noise run below takes its
* operating point the same way.
optran 0 0 0 0.1u 100u 0
op
let vref_op_mv = 1000 * v(vref)
let k2_op = v(xdut.k2)
let temp_k = v(temp_c) + 273.15
set temp_k = $&temp_k
echo "vref_op_mv = $&vref_op_mv"
set k2_op = $&k2_op
let breakdown_op = v(breakdown_flag)
set breakdown_op = $&breakdown_op

* RPPD NOISE CHECK
* The test source is 1 A into the lone element, so output over input noise is its
* resistance. A ratio near 1 means rppd makes its thermal noise in .noise.
noise v(lone) ilone lin 1 1k 1k
let lone_ohm = onoise_spectrum / inoise_spectrum
let thermal = 4 * 1.380649e-23 * $temp_k * lone_ohm
let rppd_noise_ratio = onoise_spectrum^2 / thermal
echo "rppd_lone_ohm = $&lone_ohm"
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* A stuck core has no D2 current and gives no figure
if $k2_op > 10m

  * LOW BAND, 0.1 TO 10 HZ
  * A run of several points leaves its integrated noise as the current plot, and its
  * spectrum as the plot before it
  if $breakdown_op > 0.5
    noise v(vref) vsup dec 20 0.1 10 1
  else
    noise v(vref) vsup dec 20 0.1 10
  end
  let noise_low_uv = 1e6 * onoise_total
  echo "noise_low_uv = $&noise_low_uv"
  setplot previous
  wrdata noise_low.dat onoise_spectrum

  * Per-device spectra are densities in V/rtHz like the total, so their squares add up to
  * the total's square at each point. The per-device integrals ngspice prints do not, so
  * the breakdown integrates the spectra itself.
  if $breakdown_op > 0.5
    set filetype=ascii
    write noise_devices.raw
  end

  * HIGH BAND, 10 HZ TO 100 KHZ
  * At 20 points a decade from 10 Hz, index 0 is 10 Hz and index 40 is 1 kHz
  noise v(vref) vsup dec 20 10 100k
  let noise_high_uv = 1e6 * onoise_total
  echo "noise_high_uv = $&noise_high_uv"
  setplot previous
  wrdata noise_high.dat onoise_spectrum
  let spot_frequency = frequency[40]
  let noise_10_nv = 1e9 * onoise_spectrum[0]
  let noise_1k_nv = 1e9 * onoise_spectrum[40]
  if abs(spot_frequency - 1k) < 1
    echo "noise_10_nv = $&noise_10_nv"
    echo "noise_1k_nv = $&noise_1k_nv"
  else
    echo "spot point at $&spot_frequency Hz, not 1 kHz"
  end
else
  echo "no D2 current: K2 at $k2_op V"
end

.endc
.end
