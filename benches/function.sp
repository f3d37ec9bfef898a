Iliref function: untrimmed output at code 16 after power-up
.include ../cells/iliref.sp

* SUPPLY AND PINS
* 10 us ramp from zero through the supply's own 10 Ohm
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
csup vdd vss 10p   $ supply decoupling beside the macro
vss vss 0 0
xdut vdd vss vref t0 t1 t2 t3 t4 iliref
cload vref vss 1p

* code 16: TRIM4 high, the rest low, each pin through 1 kOhm
vt4 t4s 0 pwl(0 0 10u {vdd})
rt4 t4s t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref)
* A step limit keeps the solver from stepping across the start-up's kick edges, which a
* circuit with its op-amp inputs swapped fires every microsecond or so
tran 0.1u 200u 0 0.05u
meas tran vref_end avg v(vref) from=180u to=200u
let vref_mv = 1000 * vref_end
echo "vref_mv = $&vref_mv"
.endc
.end
