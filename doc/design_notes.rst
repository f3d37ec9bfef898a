Iliref design notes
===================

DTMOST characterisation
-----------------------

The diode unit is an sg13_lv_pmos of w=20u, l=2u, ng=4 (40 um2) with gate, drain and
n-well tied. ``make dtmost`` runs ``benches/dtmost.sp`` at tt, ss and ff: D1 at 0.85 uA
and a D2 unit at a quarter of that, both PTAT (scaled by T / 300.15 K), from -40 to
105 C, and the same unit at a constant 0.85 uA. The figures below are from that run
(``tools/dtmost_summary.py``).

=======  ===============  =============  ==============  ===============  ===============  =====
corner   VA at 25 C (mV)  dVA/dT (mV/K)  bow, PTAT (mV)  bow, const (mV)  dV at 25 C (mV)  n
=======  ===============  =============  ==============  ===============  ===============  =====
tt       286.7            -0.515         4.66            5.49             42.13            1.183
ss       325.1            -0.513         4.68            5.53             42.21            1.185
ff       246.7            -0.516         4.63            5.45             42.06            1.181
=======  ===============  =============  ==============  ===============  ===============  =====

dV is the voltage of D1 minus that of a D2 unit at a quarter of its current, and
n = dV / (UT ln 4). The corner shift of VA is almost purely constant: +37.8 mV at ss
(PTAT part +0.6 mV at 300 K) and -39.8 mV at ff (PTAT part -0.2 mV). A gain trim
removes it without adding slope, which is why the three ladders share the trim pins.

The unit keeps an exponential law over the whole window: n stays within 1.178 and
1.190 from -40 to 105 C at all three corners, where a w=10u, l=1u, ng=2 unit reached
n = 1.6 above 2 uA in a first sweep. The 40 um2 area halves the unit's threshold
mismatch against the 10 um2 of that first sweep (kit sigma 2.2 mV um / sqrt(WL)).

Core sizing
-----------

The first circuit was sized from the tt figures at 25 C:

- RP = dV / (2 ID1) = 42.1 mV / 1.7 uA = 24.8 kOhm.
- The CTAT slope of VA is cancelled when (R1 / 2RP) d(dV)/dT = -dVA/dT, that is
  R1 / 2RP = 0.515 / 0.142 = 3.63, so R1 = 7.25 RP = 181 kOhm and R2 = 90.5 kOhm.
- VA + (R1 / 2RP) dV = 0.440 V, so VREF = 420 mV needs ROUT / R1 = 0.955 and
  ROUT = 173 kOhm.
- Each source unit carries VA / R1 + ID1 = 1.58 + 0.85 = 2.43 uA.

The bow left after the linear match is 4.66 mV on VA, about 4.5 mV at VREF, or
74 ppm/C of the 100 ppm/C box before any other contribution. The PTAT bias of the
diodes removes 0.8 mV of the bow a constant bias would give.

The present core adds the curvature correction below. R1 stays at 181 kOhm, RP is
26.59 kOhm (R1 / 2RP = 3.40), R3 is 120 kOhm from A to C with 60 kOhm from B to C, and
ROUT is 192.7 kOhm. At tt and 27 C, ID1 is about 0.79 uA (sizing runs below) and each
source unit carries VREF / ROUT, 2.2 uA.

Curvature correction
--------------------

We chose the third-diode correction of the plan (after the 1 V curvature-compensated
bandgap of Malcovati and others, IEEE JSSC, 2001). Two single DTMOST fingers (XD3_1 and
XD3_2, w=5u, l=2u) sit on opposite sides of the array's ring and take half a source unit
at node C. R3 runs from A to C and R3/2 from B to C, so D2 stays at ID1/4. The fingers run
about 1.7 times denser than D1, so C sits 17 to 21 mV above A and the correction pulls
little PTAT slope. The correction current (VC - VA) / R3 carries the difference between a
diode at a near-constant current and one at a PTAT current, a T ln T term of the opposite
sign to the DTMOST's bow.

The other two options were set aside:

- A DTMOST of another size. ``make dtmost-geometry`` runs eight sizes at tt at the D1
  current with a quarter-current partner, nulls the slope of VA + (R1 / 2RP) dV and prints
  the box. The unit in use (w=20u, l=2u) gave 4.62 mV (72.5 ppm/C) and a w=20u, l=1u unit
  4.73 mV. Short units bow less on VA (3.66 mV at l=0.13u), but their dV is no longer
  PTAT at low current and hot, so the box grows to 6.4 to 25 mV.
- A hot-side correction. Its onset would have to track the device's own threshold at ff
  and ss, and we found no such drive, so it was not simulated.

The correction was sized by scratch runs (not kept) of the whole macro at code 16, with
each fixed resistor as one rppd element and the tt ends (VREF at 105 C less VREF at
-40 C) tilted by RP. In box terms (fixed code, ppm/C of the 27 C level):

=====================================================  ======  ======  ======  =============
variant, tt ends tilted to -0.55 mV                    tt      slow    fast    least D2 (uA)
=====================================================  ======  ======  ======  =============
no correction                                          73.7    77.3    87.4    0.150
two 40 um2 units on half a source unit, R3 150 kOhm    69.8    74.7    85.7    0.127
two 10 um2 fingers on half a source unit, R3 200 kOhm  69.2    76.0    86.8    0.144
two 10 um2 fingers on half a source unit, R3 120 kOhm  69.7    75.5    86.5    0.140
two 10 um2 fingers on half a source unit, R3 80 kOhm   70.7    75.1    86.0    0.137
=====================================================  ======  ======  ======  =============

A stronger correction gives little. The PTAT share must shrink as R3 falls, which raises
ROUT / R1 from 0.96 to 1.06 and scales the DTMOST's own bow with it, so the bow at tt
only falls from about 4.2 to 3.7 mV. At slow and fast the ends set the box: the rppd
sheet moves ID1 by 10% and so VA by n UT ln 1.1, a PTAT slope of about 2.8 mV over the
range at VREF, against 1.3 to 1.4 mV the other way from the ss and ff cards. We kept
the dense fingers at 120 kOhm, which leaves the least D2 unit 0.13 uA and costs half a
source unit (about 1.1 uA) of supply current.

R3 is not trimmed. Its ladder switches would sit near the diode voltage with 0.6 V of
gate drive at slow and a body effect, where the ground-referenced ladders have 0.95 V.
A fixed R3 changes the correction's slope with the code by 0.09 to 0.14 mV of ends per
code, and the RP step takes that out with the rest of the code slope: with RP stepping
0.52% a code against 0.65% for R1 and R2, the ends at fixed codes 4 and 26 differ by
0.32 mV at tt, 0.04 mV at slow and 0.52 mV at fast (``make drift-codes`` on the present
tree, extracted core):

======  ==================  ==================  ==================
corner  code 4              code 15             code 26
======  ==================  ==================  ==================
tt      76.8 ppm/C, -0.80   78.6 ppm/C, -0.96   80.5 ppm/C, -1.12
slow    84.9 ppm/C, -2.75   86.6 ppm/C, -2.74   88.7 ppm/C, -2.78
fast    91.2 ppm/C, +1.32   88.3 ppm/C, +0.98   86.7 ppm/C, +0.81
======  ==================  ==================  ==================

(box drift and ends in mV, VREF at 105 C less VREF at -40 C)

Trim ladders
------------

The ladders and fixed resistors are typed out by ``tools/gen_res.py`` from one standard
rppd element (w=2u, l=19.85u, 2.6 kOhm). The present files were generated with
``--rp 26590 --r1 181000 --rout 192675 --r3 120000 --unit 0.0065 --rp-unit 0.0052``.
R1 and R2 step by 0.65% of their code-16 value per code and RP by 0.52%, so R1/RP rises
from 6.65 at code 0 to 6.93 at code 31. The rise puts back PTAT in step with the code,
because a higher code lowers the DTMOST current and so steepens VA's slope. R3 and R3/2
are fixed parts of ``iliref_res``.

The target is 426 mV, between codes 16 and 17 of the typical sweep. The slow range at
27 C and 1.2 V reaches down to 415.2 mV and the fast range up to 440.5 mV, so both leave
10.8 and 14.5 mV of cover. The crossings narrow the window to 425.0 to 427.6 mV (table
below), and 426 mV is the value inside every range. With the lower level of the corrected
core the span of the 1/R law is short: the steps reach 3.81 mV at slow and 3.95 mV at ss
with low-resistance rppd, so a larger unit is not open to us, and a ladder linear in the
code is the remaining cure.

Op-amp
------

The first stage is the PMOS pair in the drawn core (600 um2 a side, 1 uA each from a 2 uA
tail) folded into NMOS sinks of 1.5 uA through NMOS cascodes, ending on a PMOS mirror of
0.5 uA a side. The second stage is a PMOS common-source device of five bias units from
VDD with a cascoded 5 uA NMOS sink, and a 3.5 pF MIM capacitor with a 30 kOhm zero resistor
sits between OUT1 and VG. The devices behind the pair set the offset, so:

- the sinks (w=42u, l=17u, 714 um2) run close to weak inversion and are degenerated by
  30 kOhm of rppd, and their gate comes from a one-third copy with its own resistor;
- the cascode gate comes from a double-width sink copy in triode under a cascode copy at
  about 22 times the density of the cascodes (w=48u, l=1u). The copy is drawn at
  w=0.75u, l=0.35u, so its higher threshold adds to the density step. DP then leaves the
  sinks and the core's pair 53 mV or more above their saturation voltage at every case of
  ``make blocks`` (Input pair margin);
- the loads are long (w=11.2u, l=14u, 157 um2) and carry only 0.5 uA.

The sinks and loads, and their bias copies, were doubled in area with W and L scaled
together, for the offset's share of the trimmed spread and for flicker noise (Drift of
trimmed parts, Noise).

``make blocks`` runs ``benches/amp.sp`` (open loop on the real bias, the core's pair and the
mirror gates on VG) at tt, slow and fast and at five crossings. The last run, with the
3.5 pF Miller capacitor, gave 94 to 106 dB of gain, 0.60 to 0.95 MHz unity gain and 45 to
62 degrees of open-loop phase margin, with 9.6 uA of supply current at tt. The least
margin over saturation is 53.9 mV (the sink XSP at ff, 105 C, 1.05 V with low-resistance
rppd), and the core's pair keeps 54.1 mV or more.

The Miller capacitor was 6 pF in the first cut of this op-amp, with 80 kOhm under each
sink, which gave 47.1 dB of supply rejection at slow. At 4 pF, also with 80 kOhm, the
rejection rose to 52.5 dB but the phase margin fell to 55.6 degrees at slow. 5 pF with the
former 60 kOhm sinks gave 49.3 dB and 63.0 degrees there in the last whole run. With the
present sinks, ``signoff sim`` of the psrr and loop benches at slow gave 49.5 dB and
62.8 degrees. The curvature network shunts A and B and took 3.5 dB of loop gain at
10 kHz (31.4 to 28.1 dB at slow), so the rejection fell to 45.5 dB there with 5 pF.
At 3.5 pF the last schematic run (``signoff sim ... --schematic``) gives 50.6 dB and
62.4 degrees at slow.

Input pair margin
-----------------

The margin bench judges the core's input pair beside the op-amp, bias and mirror devices.
The extraction merges the pair's fingers and renumbers them, so the bench carries a copy
of one finger pair (XPA, XPB: w=28u, l=10.7u, ng=2, n-well on its source) whose gate,
source and drain follow the pair's own nets through voltage-controlled sources. It loads
nothing, and its VDS and VDSAT are the pair's. On the schematic core at tt and fast the
copy read the same margin as XPA_1 and XPB_1 themselves (49.837 against 49.837 mV at fast,
a scratch run of ``signoff sim signoff/iliref.toml margin --schematic`` with both reads).

DP sits one cascode VGS below the cascode bias NC, so the pair and the sinks share the
room between TAIL and the sinks' sources. The pair is tightest at ff, 105 C and 1.32 V,
where TAIL falls with A, and the sinks at ff with 1.05 V, hot and cold. In scratch runs of
``benches/amp.sp`` at the eight cases of ``make blocks`` (not kept) a shorter cascode copy
lifted the cold sinks more than it cost the hot pair, and a wider one moved margin from
the sinks to the pair about 1 mV for 1 mV. A smaller resistor under the sink copy (70 to
50 kOhm) or a wider sink copy moved both by about the same amount, so only the cascode
copy was changed. Its least margins in ``make blocks``, before (w=0.5u, l=0.5u) and after
(w=0.75u, l=0.35u):

===========================  ==================  ==================
case                         before              after
===========================  ==================  ==================
tt                           76.0 mV, XSP        71.2 mV, XSP
ss, -40 C, 1.05 V, wcs       66.4 mV, XOS        66.4 mV, XOS
ff, 105 C, 1.32 V, bcs       47.8 mV, pair       58.4 mV, pair
ss, 105 C, 1.05 V, wcs       83.5 mV, XSP        71.8 mV, XSP
ff, -40 C, 1.05 V, bcs       57.1 mV, XSP        59.3 mV, XSP
ff, 105 C, 1.05 V, bcs       60.0 mV, pair       53.9 mV, XSP
ss, -40 C, 1.05 V, bcs       77.7 mV, XOS        77.0 mV, XSP
ff, 105 C, 1.32 V, wcs       45.3 mV, pair       54.1 mV, pair
===========================  ==================  ==================

Gain, unity-gain frequency, phase margin and offset moved by less than 0.3 dB, 0.2%, 0.1
degree and 2 uV. On the whole macro (``signoff sim signoff/iliref.toml margin loop psrr
function --corner tt,slow,fast -j 2``, extracted core) the sat_margin row now reads 71.2,
66.9 and 60.4 mV at tt, slow and fast (XSP, XOS and the pair's XPA), against 75.9, 66.9
and 49.8 mV with the former copy and the pair judged; psrr, loop and function did not move
(50.59 dB and 62.00 degrees at slow, VREF 388.45 against 388.47 mV at fast).

``signoff sim runs/crossings.toml margin`` at the four crossings of ``make crossings`` gave
53.2 mV (XSP) at ff, 105 C, 1.05 V with bcs, 77.0 mV (XSP) at ss, -40 C, 1.05 V with bcs,
64.5 mV (XCR) at ss, 105 C, 1.05 V with bcs, and 46.9 mV for the pair at ff, 105 C,
1.32 V with wcs. The whole macro holds A lower at that crossing than the block bench's D1
copy does, because the high-resistance RP lowers ID1. A copy of w=0.85u, l=0.35u gave
51.5 mV for the pair there and 48.5 mV for the sinks at ff, 105 C, 1.05 V, and w=0.95u,
l=0.3u 50.1 and 49.6 mV: the two cases add to about 100 mV whatever the copy, so that
crossing needs more room between TAIL and VSS (sink degeneration, or sinks or a pair with a
lower VDSAT) and stays on the pending list.

The sinks' degeneration then went from 30 to 27 kOhm, and the resistors under the sink
copy and the cascode bias copy from 90 to 81 kOhm, so SP, NB and DP fall together. The
pair reads 55.7 mV at ff, 105 C, 1.32 V with wcs, and the sinks keep 52.0 mV at ff,
105 C, 1.05 V with bcs. The cost, from a scratch Monte Carlo of ``benches/amp.sp`` at tt
(16 seeds, the same for both): input offset sigma 0.194 to 0.199 mV, about 1.95 mV at
VREF, and noise at fast 72.04 to 72.25 uV rms. 25 kOhm gave the pair 60.2 mV but 5% more
offset and 72.42 uV, so 27 kOhm was kept.

Cascode bias of the source units
--------------------------------

The mirror cascodes' gate VCP lies one cascode VSG below XD, where XPCP is a copy at the
cascodes' density, so the drop from VDD to XD less the units' own degeneration drop sets
the source units' VSD. Each source unit sits on its own rppd (44.2 kOhm, 17 standard
elements, twice that under the half unit), which drops about 0.1 V, VREF times R over
ROUT, so that drop is flat over temperature and the rppd corners. The resistors are drawn
over an n-well on VDD.

The replica's drop now comes from a copy of the units' own current. XSU (w=1.6u, l=8u,
gate on VG) is a tenth of a source unit on ten times its resistor (XRU, 442 kOhm), so it
carries a tenth of the units' current, about 0.23 uA at tt, and drops what they drop.
XNU and XNCP (4u/10u, long because XNCP sees up to 0.6 V more VDS than XNU) mirror it into
the replica, where XRD (1.44 MOhm, 3.26 times XRU) drops the units' drop and their VSD
together. The units' VSD is then 0.23 to 0.29 V at every corner and crossing. A flat VSD
suits both ends of the range: the units' VDSAT is 0.15 V at slow, and at ss, 105 C and
1.05 V (0.22 V) the VREF cascode needs the rest of the room. The cascodes and XPCP have
their n-wells on their own sources, which takes about 50 mV of body effect off their VSG
and lifts VCP clear of XNCP's saturation voltage. In the layout each cascode then needs a
well of its own, 1.8 um from its neighbours.

XSU follows VG, so the replica carries nothing while the start-up holds VG at VDD. VCP
then floats high with the cascodes off and falls as soon as the loop pulls VG down; no
start-up, dip or trim run has stopped there.

The NMOS cascode bias sets the second-stage sink's VDS under a cascode that has only VG
above it (0.39 V at ss, 105 C and 1.05 V). Its former triode device gave 0.13 V cold and
0.28 V hot, which squeezed XOSC when hot. XRN (364 kOhm) now carries XPCN's PTAT current
and a flat part from XSN, a sixteenth of a source unit on sixteen times its resistor, so
XN runs from 0.12 V cold to 0.19 V hot.

Before, the replica took the units' drop through XRD (640 kOhm) on the bias generator's
PTAT current, which doubled from -40 to 105 C while the units' drop stayed flat, and
behind it a strongly inverted XPCR and a clamp diode XPCL held the drop at 0.29 to
0.35 V. At ss, 105 C and 1.05 V with low-resistance rppd the VCP sink XNCP fell to
-67.3 mV of margin, the VREF cascode to -52.9 mV and the second stage's cascode to
-48.7 mV. ``signoff sim runs/crossings.toml margin --corner
ff_hot_low,ss_bcs,ff_wcs,ss_hot_bcs`` (extracted core), least VDS over VDSAT in mV:

=================  ====================  ==============  ==============  ==============
crossing           least                 XNCP            XCR             XOSC
=================  ====================  ==============  ==============  ==============
ff, 105 C, 1.05 V  -11.0 -> 50.0 (XSR)   -5.0 -> 260.0   -11.0 -> 167.9  100.8 -> 185.4
ss, -40 C, 1.05 V  73.6 -> 58.9 (XOS)    83.6 -> 129.0   141.6 -> 144.0  96.7 -> 111.6
ff, 105 C, 1.32 V  49.0 -> 55.7 (pair)   199.5 -> 520.1  205.8 -> 427.8  406.8 -> 470.1
ss, 105 C, 1.05 V  -67.3 -> 40.0 (XSR)   -67.3 -> 122.7  -52.9 -> 61.1   -48.7 -> 45.1
=================  ====================  ==============  ==============  ==============

Two pairs stay short at ss, 105 C and 1.05 V with low-resistance rppd. XSR and XCR are in
series between ER and VREF, 1.05 - 0.105 - 0.466 = 0.479 V, and their VDSATs add to
0.38 V, so about 100 mV is left to share (61.1 mV to XCR, 40.0 mV to XSR). XOSC and XOS
share VG = 0.386 V, and their VDSATs (0.148 and 0.145 V) are at the weak-inversion floor,
which leaves about 94 mV (45.1 and 50.8 mV). Both need devices with a smaller VDSAT or
more rail, and stay on the pending list. At the corners sat_margin reads 63.5, 58.7 and
61.3 mV at tt, slow and fast (XOS, XOS and XSP, in the clean-clone CI run of the final
tree), from 70.3, 63.1 and 60.6; the new copies
cost 0.27 uA at tt and about 4 dB of the loop's gain margin (17.9 dB at fast), since VG
now also reaches VCP and VCN through XSU and XSN.

Start-up of the core loop
-------------------------

The core has a second state besides its operating point: both diodes off, A and B held at
the same low voltage by R1 and R2, and no error at the op-amp. A comparator in
``iliref_start`` compares A with DS, a DTMOST finger fed by 1/80 of a source unit. In the
running core A sits tens of mV above DS (63 mV at fast and 105 C); with the diodes off A
lies far below it. While A is below DS, 0.25 uA is drawn from the op-amp's folding node DN.
The pair can return that much, so the kick acts as an input offset of several mV and the
op-amp integrates VG down on its Miller capacitor until the diodes conduct. An identical
path hangs on DP, so the leakage of the two off switches cancels in the running state.

Below a supply of about 0.6 to 0.9 V, depending on the corner, the op-amp cannot regulate:
its pair has no room above A, and its second stage cannot lift VG against its own sink.
A supply detector (XQD and XQP against a 30 nA copy of the bias) holds the core off until
then. While it holds, VG is tied to VDD and the path on DP draws its 0.25 uA, so OUT1 sits
low and VG does not fall when the hold ends. The kick waits for the end of the hold.

The hold also waits for the op-amp's own bias. After a fast supply ramp its sink gate NB
(about 6 pF, charged from one bias copy) takes several microseconds, and until then its
cascode gate NC sits near VDD, DP and DN ride up to TAIL and the pair has no gain. A timer
TM (a sixteenth of a PMOS bias unit into 0.4 pF) starts when the bias carries current
(BON, a 1/32 copy, through an inverter to the reset XTR), and HOLD is the NAND of SUP and
TM. On a 10 us ramp the count is mostly over before the supply detector releases; on a
1 us ramp the timer ends the hold. TM always charges to VDD, so the timer adds no stuck
state, and a dip restarts it.

Start-up overshoot
~~~~~~~~~~~~~~~~~~

The former start-up drew 3 uA from DN, more than the pair's 2 uA tail. During the 10 us
supply ramp it drove VG to VSS, and it went on for 0.4 us at tt and 1.4 us at slow after
A had crossed DS, because the comparator's 40 nA tail made it slow. With the op-amp out of
its range, VG stayed low until the supply was high enough for the pair, and VREF followed
the ramp: at slow it reached 0.995 V at the end of the ramp. Two more causes showed once the kick was
made small:

- The bias start-up fed VBN through XS for the whole ramp at slow, since its 30 nA bias
  copy XH1 barely kept up with the ramp on XC. Every bias copy ran about 2.4 times its
  current, and the op-amp's second-stage sink held VG near VSS (13% overshoot at slow
  with the kick removed). XH1 is now half a PMOS bias unit.
- At fast the second stage alone cannot hold VG up below about 0.6 V, so even with no
  kick the core followed the ramp to 16% over its settled value.

The fix is the hold described above, the 0.25 uA kick, a comparator tail of about
0.13 uA, and the faster end of the bias start-up. The startup bench now prints the peak as
a percentage of the settled value (overshoot_pct), and the project row startup_overshoot
holds it to 10% at every corner.

Before and after, from ``signoff sim signoff/iliref.toml startup --corner tt,slow,fast``
on the former and the present cells:

======  =================  ================  ==============  ===================
corner  overshoot, before  overshoot, after  startup (us)    bias_startup (us)
======  =================  ================  ==============  ===================
tt      205 mV, 48.1%      5.3 mV, 1.25%     10.95 -> 10.97  9.48 -> 9.50
slow    541 mV, 118.9%     7.2 mV, 1.59%     12.76 -> 14.74  10.56 -> 13.36
fast    79 mV, 20.4%       8.3 mV, 2.13%     10.84 -> 10.87  9.45 -> 9.50
======  =================  ================  ==============  ===================

These runs were on the start-up before the source units' degeneration, the larger op-amp
devices and the two filter capacitors (Design failures, Solver stalls on the start-up's
edges) joined it. The whole ``signoff run signoff/iliref.toml`` of the tree before the
start-up timer gave an overshoot under 0.002% at every corner, start-up in 13.2, 26.3 and 12.5 us and the
bias in 9.5, 21.9 and 9.5 us at tt, slow and fast, and dip_recovery up to 13.9 us (tt).

At slow the hold ends at 8.3 us, and the core settles 2 us and the bias 2.8 us later than
before, against the 100 us rows. The supply current at tt went from 21.32
to 21.49 uA (comparator tail and detector). ``signoff sim signoff/iliref.toml startup dip
loop line function margin --corner tt,slow,fast`` on the present cells met every row it
judges: dip_recovery 3.29, 3.44 and 2.39 us, phase margin 62.1 degrees at slow, gain
margin 19.0 dB at fast, line 0.116 mV at fast, sat_margin 66.9 mV at slow, and the same
untrimmed VREF as before (425.36, 454.65 and 388.47 mV).

Ten mismatch samples a corner (``signoff sim signoff/iliref.toml startup --corner slow
--samples 10``, and the same at fast) all reached their operating point, with overshoot
0.93 to 2.78% at slow and 1.69 to 2.80% at fast and start-up within 16.2 us. At the
crossings (``signoff sim runs/crossings.toml startup --corner ff_hot_low,ss_bcs,ff_wcs``)
the overshoot was 2.90% (11.3 mV), 3.78% (17.5 mV) and 2.29% (8.6 mV), with start-up
within 14.0 us. The 40 trimmed samples of the mismatch_yield row (``signoff sim
signoff/iliref.toml trim --corner slow --samples 40``) all landed, with codes 25 to 30 and
errors of -1.37 to +1.35 mV.

A 1 us ramp
~~~~~~~~~~~

A supply that comes up in 1 us overshot by 35% at slow (VREF 614 mV at 4 us against
454.7 mV): the detector released the hold at 1.3 us, the op-amp came alive only at about
4.5 us, and in between its second-stage sink pulled VG down to 0.29 V. At the crossings the
same ramp gave 102% at ff, 105 C, 1.05 V with bcs and 60% at ss, -40 C, 1.05 V with bcs.
The timer above mends it. The startup bench takes its ramp as a deck parameter
(``ramp``, 10 us by default), and the project rows startup_fast, startup_fast_overshoot
and bias_startup_fast run it at 1 us at every corner. Before (the tree without the timer)
and after, from ``signoff sim signoff/iliref.toml startup --corner tt,slow,fast`` and
``signoff sim runs/crossings.toml startup --corner ff_hot_low,ss_bcs,ff_wcs`` on the
schematic blocks with the extracted core:

==================  ===============  ===================  ==================
case, ramp          settle (us)      overshoot (%)        bias settle (us)
==================  ===============  ===================  ==================
tt, 10 us           13.25 -> 17.89   0.00001 -> 0.077     9.54 -> 14.41
slow, 10 us         26.26 -> 31.30   0.0019 -> 0.0013     21.93 -> 27.03
fast, 10 us         12.45 -> 12.65   0.00001 -> 0.00002   9.46 -> 9.50
tt, 1 us            12.91 -> 19.71   0.004 -> 0.041       9.33 -> 16.24
slow, 1 us          9.52 -> 35.64    35.49 -> 0.0021      3.09 -> 31.35
fast, 1 us          10.93 -> 14.17   0.00001 -> 0.105     1.12 -> 1.12
ff_hot_low, 1 us    8.67 -> 13.23    102.3 -> 0.057       1.11 -> 1.12
ss_bcs, 1 us        8.38 -> 24.59    59.97 -> 0.137       2.44 -> 21.63
ff_wcs, 1 us        16.41 -> 19.18   0 -> 0               1.21 -> 1.21
==================  ===============  ===================  ==================

The 10 us ramp settles about 5 us later at tt and slow, and dip_recovery rose to 16.4,
24.1 and 6.5 us at tt, slow and fast, since the timer restarts after a dip. Ten mismatch
samples at ff, 105 C, 1.05 V with bcs and a 1 us ramp (``signoff sim runs/crossings.toml
startup --corner ff_hot_low --samples 10 --at ramp=1u``) all powered up, with overshoot
0.036 to 0.076% and settling in 11.7 to 13.9 us. The whole-macro figures after the cascode
bias change are in the README.

Ports that differ from the plan
-------------------------------

=============  ==============================================  ===============================================
block          ports                                           reason
=============  ==============================================  ===============================================
iliref_core    VDD VSS A B C K2 LP L1 L2 TAIL DP DN TRIM0..4   C, the anode of the curvature diodes
iliref_mirror  VDD VG VCP A B C VREF ER                        half a source unit into C; ER, the VREF unit's
                                                               degeneration node, for the start-up replica
iliref_res     A B C K2 L1 L2 LP VREF VSS                      R3 and R3/2 into C
iliref_amp     VDD VSS VBP VBN VCN TAIL DP DN VG               no VCP, since the first stage has no PMOS cascodes
iliref_bias    VDD VSS VBP VBN VCP VCN VG                      VG, for the copies of the source-unit current
                                                               in the cascode bias
iliref_start   VDD VSS VG A VBP VBN DP DN ER                   bias for the comparator, detector and kick, and
                                                               the folding nodes the kick and the hold act on
=============  ==============================================  ===============================================

The trim ladders are their own schematic cell, ``iliref_ladders``, drawn inside the core.
Both configurations read the two files as the core's schematic, and the ladders are no
cell of their own in the whole-macro configuration.

Drawn core
----------

The core is drawn by ``layout/iliref_core.py``, a klayout.db script that places the kit's
PCells one by one and writes ``build/gds/iliref_core.gds`` (``make layout``). It reads the
DTMOST and pair instances from ``cells/iliref_core.sp`` and every ladder element, switch and
driver from ``cells/iliref_ladders.sp``, so a regenerated ladder netlist is drawn as it is.
The devices sit in tiers, each with a channel of Metal2 tracks above and below it. Every
device terminal goes up or down to its channel on a straight Metal3 strap, and nets that
reach more than one channel, or are ports, meet on Metal3 verticals at the left edge, where
the ports are labelled. The core is 222.8 um wide and 255.1 um tall (56,838 um2 in the
last ``signoff run signoff/iliref_core.toml``).

.. image:: iliref_core_layout.png

=================  ==========================================================================
part               arrangement
=================  ==========================================================================
DTMOST array       5 x 5 from a character map: D1 in the centre, the eight D2 units around
                   it, XD3_1 and XD3_2 in the middle of the left and right edges and 14
                   dummies. Every unit has its own n-well, tied above its gate bar, and the
                   rows keep one pitch so the D2 and D3 centroids fall on D1.
input pair         XPD_1, XPA_1, XPB_1, XPB_2, XPA_2, XPD_2 in one n-well on TAIL, beside
                   the top row of the array
trim ladders       four rows of about 75 elements with a dummy at each end; the segments of
                   RP, R1 and R2 are dealt bit by bit to the emptiest row whose last segment
                   is of another ladder; each segment is a serpentine strapped on Metal1
switches           under their own segment, split into up to three stacked pieces of equal
                   fingers, over a substrate tie strip that also bounds LU.b
drivers            five inverters under the ladders, between a VSS rail over a substrate
                   tie and a VDD rail over an n-well tie
=================  ==========================================================================

The script prints nothing of the row assignment; with the present ladders (302 elements)
the four rows hold about 75 elements each.

``signoff run signoff/iliref_core.toml`` finds no violation in the kit's DRC deck, matches
342 devices and 17 ports in LVS, and measures the switch_ron row on the extracted core at
0.0146 at fast (0.0123 at tt), against 0.1. It extracts 3.2 pF of wiring capacitance over
all nets. The run takes about 24 s on this machine, the planted fault included, and
``make layout`` takes about 3 s. ``make rules`` runs the project's own LU.b and wide-line
spacing checks on the GDS, and ``make plot`` redraws the picture above.

The planted fault ``dtmost_well_tie_open`` leaves out the Metal1 link from each DTMOST
unit's n-well tie to its gate bar, so every well floats. The script still builds, the
kit's deck finds nothing, and LVS reports the wells as nets of their own. A first fault
inverted the parity of each ladder segment's bottom strap. With the ladders regenerated
for the corrected core the script itself refused it (two straps of different nets within
0.3 um on Metal3), and a fault that does not build is no catch, so it was replaced.

Extraction in the whole macro
-----------------------------

Every whole-macro row is simulated on the extracted core (capacitance only) inside the
schematic blocks. mismatch_yield is among them, because signoff keeps no single row on the
schematic once the core has a layout. The specification states that row on the schematic,
so a second configuration carries it there (Mismatch yield on the schematic). ``make
extracted`` runs ``signoff extract`` on the core and ``iliref/reduce_netlist.py`` on
Magic's netlist, and ``signoff/iliref.toml`` names the result as the core's extracted
netlist. The reduction merges the parallel fingers of each device into one multi-finger
device (1,150 MOS lines become 32) and moves each coupling capacitor under 0.1 fF to
ground at both ends (816 of 1,694 capacitors, 49 fF of the 3,180 fF). Magic's netlist as
it stood made the function bench run 140 s at tt against 11 s, with the same 4,783 Newton
iterations: the tiny couplings fill in the circuit matrix. Without them and with merged
fingers it runs in 11.6 s.

The wire-load estimates of ``iliref_wires`` now cover only the runs between the core and
the other blocks; the ladder tops LP, L1 and L2 lost theirs.

The thin rows moved little from the schematic to the extracted core (tt, slow and fast
runs of the same tree, ``signoff sim ... --schematic`` against the whole ``signoff run``):

=====================  ============  ==============
row, worst corner      schematic     extracted core
=====================  ============  ==============
psrr, slow             50.61 dB      50.60 dB
loop_phase_margin      62.38 deg     62.01 deg
drift, fast            91.13 ppm/C   91.17 ppm/C
trim_step, slow        3.8144 mV     3.8145 mV
=====================  ============  ==============

The review's case of 0.5 pF from VDD to node B does not arise in this floorplan: Magic's
extraction holds no capacitor between VDD and B.

Mismatch yield on the schematic
-------------------------------

``signoff/iliref_schematic.toml`` is a configuration of kind models with the
specification's three corners, no layout keys and one project row,
mismatch_yield_schematic: the trim bench on 40 mismatch samples at slow, at 27 C and
1.2 V, mean of trim.landed at least 0.975, as mismatch_yield is written. Every block, the
core with its ladders included, is simulated from its schematic. It includes no limits
file, so the locked rows are not run twice, and CI runs it with the other configurations.

The first ``signoff run signoff/iliref_schematic.toml -j 2`` gave SIGNOFF PASS with 40 of
40 samples landed (codes 24 to 30, errors -1.37 to +1.20 mV), the same as the former hand
run. It took 621 s on two cores of this machine while other work shared it.

Supply dip
----------

The dip bench (``benches/dip.sp``) settles the macro, drops VDD to a low level for 20 us
with 1 us edges and counts the time from the end of the dip until VREF stays within 1% of
its value before. It also reports the beta multiplier's return. A sweep of levels
(``signoff sim signoff/iliref.toml dip --at dip_level=0,0.3,0.5,0.7``, schematic core)
gave:

=======  ==============================  ==============================  ==============================
level    tt: VREF (us)                   slow: VREF, bias (us)           fast: VREF, bias (us)
=======  ==============================  ==============================  ==============================
0 V      3.4                             3.9, 2.5                        3.8, 1.6
0.3 V    3.0                             4.4, 2.8                        3.1, 1.4
0.5 V    2.8                             2.8, 0.8                        2.7, 1.2
0.7 V    1.9                             1.6, 0.1                        2.6, 0.6
=======  ==============================  ==============================  ==============================

The tt sweep ran before the bench printed the bias's return. 0.3 V took longest at slow,
for the bias as well as for VREF, so the project row
dip_recovery uses it at every corner. No run left the bias or the core stuck.

Operating points of the AC benches
----------------------------------

Gmin and source stepping fail at slow on the present cells, and the transient op alone
leaves the circuit at the last point of a transient rather than at a converged operating
point. The psrr and loop benches therefore first power up for 100 us (the transient op,
``optran`` with stepping skipped) and print that VREF as vref_power_up_mv. The blocks'
ports and 22 inner nets of the op-amp, bias, mirror and start-up (35 nets, 36 in the loop
bench with the break's second side) then get a ``.nodeset`` from the power-up's voltages
through ``alterparam`` and ``reset``, and the operating point is solved again by Newton
alone, with stepping and the transient op switched off (``optran 1 0 0 0``). The AC
analyses solve their own operating point the same way. A Newton that does not converge
stops the run with an ngspice error, and a Newton VREF more than 0.1 mV from the
power-up's gives no figure.

The Newton operating point converged at tt, slow and fast in both benches (one transient
op in each log, the power-up). Its VREF, printed as vref_op_mv, is 425.36, 454.65 and
388.45 mV, equal to the power-up's and to the function bench's. The figures did not move
(``signoff sim signoff/iliref.toml psrr loop --corner tt,slow,fast -j 2``, before and
after):

=====================  ================================  ================================
figure                 transient op                      Newton operating point
=====================  ================================  ================================
psrr at 10 kHz         55.367, 50.591, 58.990 dB         55.367, 50.591, 58.990 dB
loop phase margin      63.648, 62.004, 65.261 deg        63.648, 62.004, 65.261 deg
loop gain margin       19.698, 19.670, 19.010 dB         19.698, 19.670, 19.010 dB
=====================  ================================  ================================

Attempts on the way, on hand-run copies of the psrr bench's decks (not kept): Newton alone
with no nodesets gave NaN on every node at slow; nodesets on 21 nets (the blocks' ports,
the op-amp's OUT1 and MID, three bias and three start-up nets) converged at tt but failed
at slow and fast (the mirror's source nodes went to NaN at slow and to 0.97 V at fast);
all 1,261 nets and a set of 45 converged at slow, and the 35 nets above at all three. In a
scratch ``signoff sim`` at slow, the deck without ``reset``, so that every nodeset stayed
at zero, failed with 'The operating point could not be simulated successfully', as it
should. After ``reset`` the loop bench's two AC plots are no longer named ac1 and ac2, so
it now reads them by the names ngspice gives them. The diode bench still reads every
temperature from its own power-up.

Crossings
---------

The crossings of the specification's ranges were run outside CI, ``make crossings`` for
the whole macro (extracted core), on a copy of the tree before the kick switches' resize
(Attribution), after which the start-up at the three crossings was run again with the
same results to within 1.2 us and 0.02%. The
passive crossings keep the slow and fast corners' temperature and supply. The untrimmed
level is at code 16; drift is trimmed by the production procedure first. Start-up is
given at the 10 us and the 1 us ramp.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - case
     - whole macro
   * - ff, 105 C, 1.05 V, bcs
     - untrimmed 388.0 mV; codes cover 14.2 mV, step 3.41 mV; start-up 12.5 and 13.2 us,
       overshoot 0 and 0.14%; loop 67.9 deg, 18.0 dB; noise 72.4 uV rms; switch ratio
       0.018; least margin 50.0 mV (XSR)
   * - ss, -40 C, 1.05 V, bcs
     - untrimmed 463.3 mV; codes 425.2 to 526.5 mV, step 3.95 mV, 0.78 mV of cover;
       start-up 23.2 and 24.6 us, overshoot 0.18 and 0.19%; loop 66.7 deg, 18.1 dB;
       noise 63.7 uV rms; switch ratio 0.017; least margin 58.9 mV (XOS); drift
       82.0 ppm/C (code 31, ends +2.24 mV)
   * - ff, 105 C, 1.32 V, wcs
     - untrimmed 373.8 mV; codes 345.5 to 427.3 mV, step 3.31 mV, 1.29 mV of cover;
       start-up 15.7 and 19.1 us, overshoot 0.04 and 0%; loop 72.3 deg, 20.4 dB; noise
       71.1 uV rms; switch ratio 0.012; least margin 55.7 mV (the core's pair); drift
       130.2 ppm/C (code 0, ends -5.04 mV)
   * - ss, 105 C, 1.05 V, bcs
     - switch ratio 0.021; least margin 40.0 mV (XSR; the other source units 41 to
       42 mV, XOSC 45.1 mV, XCR 61.1 mV, XNCP 122.7 mV) at code 16, VREF 466.2 mV

Every block works at every crossing and the ladder switches stay near a fifth of their
limit. These miss a project figure or a row, and stand on the pending list:

- The trim cover at the passive crossings (0.78 and 1.29 mV against 9 mV; Trim range at
  the passive crossings).
- Drift at ff with high-resistance rppd: 130.2 ppm/C, the sheet term of Drift over the
  process at three sigma, which at ff with wcs adds to the ff card's slope instead of
  cancelling it as at the fast corner (ends -5.04 mV against +1.13 mV there). At ss with
  bcs the two parts cancel again (82.0 ppm/C).
- The sat_margin row at ss, 105 C, 1.05 V with bcs: 40.0 mV (Cascode bias of the source
  units). Before the replica followed the source units it read -67.3 mV there and
  -11.0 mV at ff, 105 C, 1.05 V with bcs.

Trim range at the passive crossings
-----------------------------------

The code range at 27 C and 1.2 V is narrowest at the passive crossings, where the rppd
sheet and the MOS cards pull the level apart. The ``make crossings`` runs gave, on the
tree before this stage and on the final tree:

=======================  ==============  ===================  ==========  ==============
crossing                 untrimmed       codes 0 to 31        step, max   cover at 426 mV
=======================  ==============  ===================  ==========  ==============
ss, -40 C, 1.05 V, bcs   463.3 mV        526.5 to 425.0 mV    3.95 mV     1.0 mV
ss, final tree           463.3 mV        526.5 to 425.3 mV    3.95 mV     0.74 mV
ff, 105 C, 1.32 V, wcs   374.2 mV        427.6 to 345.7 mV    3.32 mV     1.5 mV
ff, final tree           373.9 mV        427.3 to 345.5 mV    3.31 mV     1.30 mV
=======================  ==============  ===================  ==========  ==============

The untrimmed levels are at the crossings' own temperature and supply. At 27 C and 1.2 V
the code-16 output is about 470 mV at ss with bcs and 381 mV at ff with wcs. With 9 mV of
cover on both sides of the target the gain must reach from 0.888 to 1.142 of its code-16
value, a ratio of 1.29, and the output at ss with bcs must then run from 417 to 536 mV.

No 5-bit gain trim in the PTAT resistor that we can build reaches that under the 4 mV
step row:

- A series ladder, whatever its segment values, moves the output by each segment times
  VREF squared over a constant. Its steps at the two ends then differ by (536/417)
  squared, 1.65, so with every step at 4 mV or less it spans at most about 100 mV against
  the 119 mV needed. The recorded ss crossing, 101.5 mV with a 3.95 mV step, is at that
  bound.
- A switched conductance with linear steps needs an LSB branch of about 21 MOhm in R1,
  about 26,000 standard rppd elements for the three ladders, far over the area.
- A tap-selecting ladder with a one-hot decoder could give any law, but needs 32 large
  switches a ladder, static logic, and off switches whose gate and junction leakage at
  105 C lands on the ladder nodes.

The recorded attempts within the series ladder:

1. A larger unit, ``--unit 0.0069 --rp-unit 0.005575`` (Drift at the fast corner,
   attempt 2): the first step at slow grew to 4.12 mV, over the 4 mV row.
2. The present unit (0.65% a code in R1 and R2, 0.52% in RP): the steps reach 3.81 mV at
   slow and 3.95 mV at ss with bcs, so no larger unit is open.
3. The target moved from 428 to 426 mV, the one value inside the range of every corner
   and crossing: the function row holds there with 1.0 and 1.5 mV of cover, and the
   cover_mismatch row (9 mV) holds at tt, slow and fast (10.83 mV at slow).

So the cover at the crossings stays on the pending list as out of reach for this trim. A
smaller untrimmed sigma widens the share of real parts that trim at the crossings.

Drift of trimmed parts
----------------------

The drift row judges the nominal circuit. A real part carries its own mismatch, and the
trim at 27 C removes its level error but not the part of it that changes with
temperature, so the project row drift_samples runs the drift bench on ten mismatch samples
at slow and at fast (seeds 1 to 10, each trimmed by the production procedure) and every
sample must stay at or under 100 ppm/C. ``make drift-samples`` runs twenty a corner at tt,
slow and fast.

Drift read
~~~~~~~~~~

Twenty drift runs in CI needed a cheaper read. The box needs the ends and the peak, which
lies between 10 and 45 C at every corner, so the grid went from 17 temperatures to 11
(-40, -20, 0, 10, 20, 27, 35, 45, 60, 80 and 105 C). Every corner settles within 1% by
13 us, and at 50 us on a 0.2 us step the reads gave the same VREF as at 150 us on a 0.1 us
step to 0.1 uV at all nine temperatures tried at tt, slow and fast. The settle check moved
with the read (40 us, within 0.5 mV). The model keeps the 17-point grid for its fit and
its agreement bench. ``signoff sim signoff/iliref.toml drift --corner tt,slow,fast -j 3``
on the landed tree, the three corners side by side:

==========================  =====  =====  =====  =========  ========
read                        tt     slow   fast   wall time  CPU time
==========================  =====  =====  =====  =========  ========
17 temperatures, 150 us     78.44  88.83  91.17  162 s      471 s
11 temperatures, 50 us      78.44  88.83  91.22  51 s       138 s
==========================  =====  =====  =====  =========  ========

Attribution
~~~~~~~~~~~

``make attribution`` runs ten trimmed samples at slow and fast with the mismatch of one
group of devices kept and every other device's switched off (mm_ok=0), and with all of
it. The core's devices are told apart by their nets, since the extraction renames them
(``iliref/mismatch_groups.py``). On the landed tree it gave, as ends sigma (VREF at 105 C
less VREF at -40 C) in mV:

==========  ======  ======
group       slow    fast
==========  ======  ======
mirror      0.643   0.594
op-amp      0.283   0.359
DTMOSTs     0.156   0.226
pair        0.092   0.142
resistors   0.166   0.208
bias        0.068   0.384
all         1.214   1.601
==========  ======  ======

The single groups sum in squares to 0.75 and 0.86 mV, about half of the whole, as the
earlier attribution did. The mirror leads at both corners and the op-amp follows. The bias
group's 0.38 mV at fast includes the start-up's replica source, whose share of the VREF
unit's current was later found to tilt VREF (below).

``make attribution`` on the final tree (a copy of it, the mirror to pair groups by the
make target and the resistors, bias and all groups by the same command run beside it):

==========  ======  ======
group       slow    fast
==========  ======  ======
mirror      0.121   0.160
op-amp      0.242   0.312
DTMOSTs     0.157   0.206
pair        0.054   0.121
resistors   0.166   0.205
bias        0.071   0.426
all         0.422   0.584
==========  ======  ======

The single groups now sum in squares to 0.37 and 0.64 mV, close to the whole. The ends
sigma meets the 0.55 mV budget at slow and misses it at fast by 0.03 mV, where the bias
group leads. That group holds the bias generator and the start-up, whose kick and hold
switches on DN and DP leak several nA at 105 C and whose replica draws from the VREF
unit; which of them carries the 0.43 mV was not run down.

``make attribution-bias`` splits that group by function at fast (ten trimmed samples each,
on a copy of the final tree before the change below), as ends sigma in mV:

==========================================================  ======
part (devices whose mismatch is kept)                        fast
==========================================================  ======
beta multiplier (XN1, XN2A to XN2D, XRS1, XRS2, XP1, XP2)    0.022
cascode bias (XSU to XRN)                                    0.002
bias start-up (XS, XH1, XC, XL)                              0.000
start-up replica (XREP, XDS, XOFF)                           0.001
kick and hold paths (XIB, XIS, XIBD, XISD)                   0.385
comparator, detector, timer and hold logic                   0.001
the whole group                                              0.506
==========================================================  ======

The kick and hold paths lead, and within them the off switches XIS and XISD (0.332 mV,
against 0.018 mV for the current sources XIB and XIBD, from ``signoff sim
signoff/iliref.toml drift --corner fast --samples 10`` with MISMATCH_GROUPS naming each
pair). While the core runs both switches are off, and the difference of their leakage at
105 C, set by their threshold mismatch, reaches the folding nodes DN and DP as an op-amp
offset. At w=1u, l=8u in place of w=2u, l=2u each switch has an eighth of the former W/L,
for less subthreshold leakage, and twice the gate area, for less threshold spread; the
same run gives 0.054 mV, and the nominal fast drift stays at 90.7 ppm/C. The start-up and dip rows at tt, slow and fast and the start-up at
the crossings at both ramps still hold (``signoff sim signoff/iliref.toml startup dip
--corner tt,slow,fast`` and ``signoff sim runs/crossings.toml startup --corner
ff_hot_low,ss_bcs,ff_wcs`` on the changed copy: settled within 32.0 us at slow, 37.1 us
after a 1 us ramp, overshoot 0.20% at most), and the 40 trimmed samples at slow all landed (``signoff sim
signoff/iliref.toml trim --corner slow --samples 40``: codes 25 to 29, errors -1.32 to
+1.15 mV).

Sizing
~~~~~~

Area on VG costs the loop, so the source units were degenerated instead (Cascode bias of
the source units). Ten samples with the mirror's mismatch alone then gave 0.12 mV of ends
sigma at slow, against 0.64 mV, and the loop gained margin, since the units' VG-to-current
gain fell. The op-amp's sinks and loads sit on internal nodes, and a scratch run with the
op-amp's mismatch kept in the sinks alone or the loads alone put the sinks ahead (the run
straddled a change of the start-up replica, so only the order is taken from it). Both
were doubled in area, W and L scaled together, which also serves the noise row. What each
step cost, from ``signoff sim`` of the whole macro at tt, slow and fast:

==============================  ==================  ==================  ===========
step                            phase margin (deg)  psrr 10 kHz (dB)    supply, tt
==============================  ==================  ==================  ===========
landed tree                     63.7, 62.0, 65.3    55.4, 50.6, 59.0    21.3 uA
source units degenerated        78.6, 79.6, 77.7    55.0, 49.9, 58.7    21.24 uA
pair 600 um2 a side             74.6, 76.2, 73.3    54.4, 49.4, 58.0    21.24 uA
op-amp sinks and loads x2       70.6, 72.5, 69.2    58.9, 51.9, 62.9    21.24 uA
==============================  ==================  ==================  ===========

The start-up replica XREP drew 1/80 of a unit's current from the VREF unit's degeneration
node. That share changed with temperature and tilted VREF by about +1 mV of ends at tt
(drift 71.2, 82.9 and 105.7 ppm/C at tt, slow and fast). At 1/800 the tilt is gone (78.1,
88.7 and 91.3 ppm/C).

Ten trimmed samples a corner (``signoff sim signoff/iliref.toml drift --corner slow,fast
--samples 10``), ppm/C:

=================================  ==============  ==============  =================
tree                               slow            fast            ends sigma (mV)
=================================  ==============  ==============  =================
landed tree                        72.8 to 111.5   80.7 to 110.0   1.21, 1.60
source units degenerated           80.5 to 96.5    83.7 to 100.6   0.54, 0.73
op-amp sinks and loads x2          83.9 to 97.5    83.2 to 96.8    0.43, 0.64
=================================  ==============  ==============  =================

The start-up's hold and the filter capacitors on its detector and RUN node came in after
these runs. The whole ``signoff run signoff/iliref.toml`` of the tree before the cascode
bias copy and the start-up timer (SIGNOFF PASS) gave, for the drift_samples row, samples 1 to 10 in ppm/C:

======  ===================================================================  =====
corner  samples 1 to 10                                                      worst
======  ===================================================================  =====
slow    95.96 82.84 90.82 85.80 89.46 90.81 88.86 87.17 92.92 93.89          95.96
fast    84.30 97.89 89.25 93.77 88.88 90.78 92.00 90.85 89.22 85.10          97.89
======  ===================================================================  =====

The nominal drift in the same run is 79.0, 89.3 and 91.2 ppm/C at tt, slow and fast, so
the worst fast sample sits 6.7 ppm/C above the nominal and 2.1 ppm/C under the row.

Nominal drift
~~~~~~~~~~~~~

The nominal box stays near 89 ppm/C at slow and 91 at fast against the aim of 85. The
corner ends set it: at fixed code the rppd sheet moves ID1 by 10% and VA with it, and the
ss and ff cards tilt the other way, so slow ends at -2.8 mV and fast at +1.2 mV, and no
common tilt brings both under 5.25 mV (85 ppm/C) while the fast bow is near 5 mV. Three
attempts on the new sizes, nominal drift from ``signoff sim signoff/iliref.toml drift
--corner tt,slow,fast --samples 0`` on scratch copies of the tree:

================================================  =====  =====  =====  =====================
attempt                                           tt     slow   fast   ends, mV
================================================  =====  =====  =====  =====================
new sizes, as kept                                78.1   89.3   91.2   -0.90, -2.81, +1.23
hot-side DTMOSTs from A and B into a ROUT tap     76.7   87.0   92.0   -0.80, -2.64, +1.39
at 0.17 V (1/20 units)
the same at a tap of 0.10 V                       69.2   76.6   99.4   +0.23, -1.76, +2.51
third diode on a whole source unit, R3 80 kOhm,   70.9   83.3   93.1   -0.52, -2.65, +1.88
RP and ROUT retuned
================================================  =====  =====  =====  =====================

The hot-side correction is the convex option of the plan: a DTMOST run a fixed voltage
below D1's own, with the fixed voltage a tap of the trimmed VREF. VA falls to about 0.16 V
at ff and 105 C, so a device 0.1 to 0.17 V below it sits within a few UT of zero bias,
where its current no longer follows exp(-delta / n UT) and the ff shift of VA acts on it
in full. It lifts fast about 2.5 times as much as slow, and re-tilting its result leaves
fast near 90 ppm/C. The stronger third diode takes about 0.2 mV off the slow and fast bows
and costs 1.1 uA, and with the best common tilt it also leaves fast near 90 ppm/C. We
kept the new sizes without either, and the nominal aim stays on the pending list.

Drift over the process
----------------------

The three corners hold the kit's ss or ff cards with the rppd corner that is worst for
headroom, and the drift rows judge those. Real parts spread over the kit's statistical
models instead, with global process and mismatch drawn together. ``make process-drift``
runs the drift bench through ``iliref/bench_process.py`` on 40 parts at tt and 1.2 V
(samples 1 to 40 of ``signoff sim runs/records.toml process_drift --corner tt``, extracted
core). The bench writes its own header from signoff's: the lv MOS and rppd corner lines
are replaced by the ``.param`` lines of the kit's ``mos_tt_stat`` and ``res_typ_stat``
blocks and the statistical and mismatch model files, read from the kit at run time. A lone
rppd element (w=2u, l=100u, mm_ok=0) sits after the macro in every deck of the part, fed
with 10 uA, so the part's sheet is read at 27 C from the same draw as the trim and the
drift. ``iliref/process_record.py`` summarises the folders.

Sheet sensitivity
~~~~~~~~~~~~~~~~~

Every current of the core scales as 1/R, so a sheet k times its typical value moves VA
by about -n UT ln k at every temperature, a PTAT error that the trim at 27 C cannot see.
``make sheet-sensitivity`` trims the typical part (no mismatch) at 260 x exp(-0.05) and
260 x exp(+0.05) Ohm/sq with one block's rppd elements held at the typical sheet (their
lengths scaled by 260/rsh_rppd), and reads the ends (VREF at 105 C less VREF at -40 C):

=========================  ===========  =========  ==========  =========  =========
held at the typical sheet  codes        ends, low  ends, high  trimmed    code 16
                           (low/high)   (mV)       (mV)        (mV/ln R)  (mV/ln R)
=========================  ===========  =========  ==========  =========  =========
none                       17/15        +0.408     -2.399      -28.06     -28.18
R1 and R2                  12/20        +4.220     -6.211      -104.31    -103.19
RP                         13/19        -4.461     +2.498      +69.59     +70.49
R3 and R3/2                17/15        +0.204     -2.190      -23.94     -24.06
ROUT                       24/8         +0.288     -2.304      -25.92     -28.16
source-unit degeneration   17/15        +0.408     -2.400      -28.08     -28.20
op-amp resistors           17/15        +0.406     -2.398      -28.04     -28.16
bias and start-up          17/15        +0.393     -2.384      -27.77     -27.89
R1, R2, RP, R3, ROUT       16/16        -0.960     -0.990      -0.30      -0.30
=========================  ===========  =========  ==========  =========  =========

The single blocks' shares (the none-held slope less the held one) add to -27.98 against
-28.06 mV per unit of ln R, so the step is in the linear range. This table ran on the
tree before the cascode bias and start-up changes of this stage, whose resistors sit in
the last two single rows.

The core's ratio resistors carry all of it: held together (R1, R2, RP, R3 and ROUT) they
leave -0.30 mV per unit of ln R, and the mirror's degeneration, the op-amp's and the bias
generator's resistors add -0.3 mV between them. Held one at a time, R1 with R2 and RP
show large shares of opposite sign, because holding one side of the ratio changes the mix
of PTAT and CTAT current, so those two are no sensitivities of their own. The trim's
reaction adds little (-28.06 trimmed against -28.18 at code 16).

The split inside the core comes from the inner nodes at code 16 (a scratch run of the
function reads at -40, 27 and 105 C with A, K2 and C probed, both sheets, not kept):

===============================  ======================  ========  ===================
term                             ends per unit of ln R   gain      at VREF
===============================  ======================  ========  ===================
VA, D1 at its own level          -18.1 mV                1.07      -19.3 mV
PTAT voltage V(K2) at its level  -2.8 mV (1.4% of span)  3.6       -10.1 mV
R3/2 branch (VC - VB)            -0.71 mV                          +1.1 mV
===============================  ======================  ========  ===================

So VA moves more than the 1.18 UT ln k of weak inversion (D1's slope factor near 1.3 at
its density), and the PTAT voltage that sets ID1 grows with the current level by 13.7% per
unit of ln I, because D1 and the D2 units sit at different densities on a curved law.
Both are the DTMOSTs' own departure from weak inversion, and the PTAT part reaches VREF
through the large ROUT/2RP gain.

Record
~~~~~~

``make process-drift`` on the final tree (a copy of it), 40 parts:

====================================  ======================================
figure                                value
====================================  ======================================
parts over 100 ppm/C                  2 of 40 (worst 104.1, sample 21)
drift mean, sigma                     83.6, 9.4 ppm/C
mean plus three sigma                 111.7 ppm/C
least drift                           68.0 ppm/C
ends mean, sigma                      -1.22, 1.24 mV
rppd sheet sigma                      3.74% in ln R
ends on ln(sheet)                     -30.2 mV per unit of ln R, r = -0.91
ends sigma without the sheet          0.52 mV
====================================  ======================================

Before the kick switches' resize (Attribution) the same record gave 3 of 40 over 100,
mean 83.5, sigma 10.1 and 0.63 mV of ends sigma without the sheet. The tree before this
stage gave 5 of 40 over 100, mean 83.2, sigma 9.8, worst 101.3
(sample 21) and -30.8 mV per unit of ln R, the review's figures to within the sheet's
regression. Against the budget (none over 100, mean plus three sigma at most 100, ends
sigma 0.7 mV, sheet term 11 mV) every figure misses, and the row is pending.

Attempts
~~~~~~~~

The first two levers of the plan were tried, and the third sized, on scratch copies of the
tree (schematic blocks, each fixed resistor as one rppd element of the same value; the
baseline reads 78.9 ppm/C at tt there, and the extracted core -28.2 mV per unit of ln R
at code 16):

#. D1, the D2 units, the dummies and D3 at a quarter of their density (w=40u, l=1u, eight
   fingers, the same area), RP and ROUT re-proportioned for the tilt (RP 19.1 kOhm at code
   16, ROUT 184.7 kOhm). The sheet sensitivity fell to -20.5 mV per unit of ln R and tt to
   74.5 ppm/C, but VA fell by 31 mV at 27 C and the PTAT gain rose by a third. On that
   copy ``signoff sim signoff/iliref.toml drift --corner tt,slow,fast --samples 0
   --schematic`` gave 73.4, 84.4 and 109.3 ppm/C, and ``noise margin --corner tt,fast
   --schematic`` noise of 70.0 and 75.9 uV rms and sat_margin 70.4 and 21.8 mV (the
   input pair at fast, with A lower). The RP ladder's 0.52% unit would be 99
   Ohm, a twenty-sixth of the standard element, which ``tools/gen_res.py`` cannot build.
#. A term of the other sign through the curvature branch: the same low-density D1 and D2
   with D3 kept dense (w=5u, l=2u), so that VA - VC moves with the sheet. It gave
   -19.9 mV per unit of ln R, 0.6 mV better, because the hot-cold difference of dV/d ln I
   is nearly the same for every DTMOST density we tried (12.6 to 13.4 mV from lone devices).
#. D1 kept, with VA and the pair's headroom, and only the D2 units at a quarter density
   (RP 48 kOhm, ROUT 200 kOhm, tilt re-centred): -26.5 mV per unit of ln R and a tt bow
   of 5.07 mV against 4.87.

VA's own term stays near ROUT/R1 n k/q x 145 K, about -15 mV, for any DTMOST density,
since ROUT/R1 is fixed by the output level over the DTMOST's extrapolated gap voltage.
That alone is above the 11 mV budget, so no re-proportioning reaches it, as the plan
foresaw. A term of the other sign needs a current that does not scale with the rppd
sheet, which only a MOS-defined or another resistor's current gives, and those trade the
sheet's 3.3% for a spread of their own (rhigh 8.3%, MOS mobility and threshold). The bow
(lever 3) did not move: R3 at 100 and 85 kOhm re-tilted tt by +0.75 and +1.4 mV and took
less than 0.1 mV off the bow. A slope trim from an absolute test reading (lever 4) needs
new pins, a forced-current test and a second ladder, so it is left for a later stage.
The row stays on the pending list with the record's figures.

Verilog-A model
---------------

``model/iliref.va`` is a static model of the whole macro with the macro's pins. It solves
the core as the architecture writes it: D1 at A, eight D2 units in series with RP at B,
two D3 fingers at C fed by half a source unit and by R3 from A and R3/2 from B, the op-amp
holding VA - VB at its input error, and one source unit into ROUT. Each DTMOST follows

  V(I, T) = a + b T + c T ln(T/T0) + UT (n(T) x + k(T) x^2),  x = ln(I / Iref(T)),

with Iref proportional to T. The x^2 term carries the move towards moderate inversion
(k is 0.12 for D1, 0.04 for a D2 unit and 0.16 for a D3 finger at tt), and the law runs
on in a straight line beyond e^2 either side of Iref so that it keeps rising. Resistors
have a quadratic temperature law, and each ladder is its base plus a unit per code.

The ladder switches are thin-oxide sg13_lv_nmos devices whose gates sit at VDD while
they are on, so each on switch passes gate current into its ladder. The current of an on
switch of bit b flows to VSS through the segments below it, so it lifts the ladder's top
by I(b) x unit x (code mod 2^b). Bit 0 sits on VSS and is left out. The model adds this
lift to L1, L2 and LP, with

  I(b) = I0(b) exp(k dT + k2 dT^2 + v dV + v2 dV^2 + kv dT dV)

about 27 C and 1.2 V. The fitted currents follow the gate area within 2% for every switch
of the three ladders. Since the switch widths scale with each ladder's conductance, the
three tops rise by the same voltage at any code:

======  ================  ================  ================  ===============
corner  current per gate  -40 C and 105 C   1.05 V and 1.32   LP at code 4,
        area, 27 C,       against 27 C      V against 1.2 V   27 C, 1.2 V
        1.2 V (nA/um2)                                        (uV)
======  ================  ================  ================  ===============
tt      0.25              0.64, 1.47        0.42, 1.88        6.2
slow    0.062             0.66, 1.45        0.41, 1.93        1.7
fast    1.01              0.64, 1.49        0.44, 1.84        22.3
======  ================  ================  ================  ===============

At fast, 105 C and 1.32 V the lift reaches 63 uV at code 4, and it is zero at codes 0, 16
and 31. The law leaves at most 2.2 uV unexplained there, which is the on-resistance of the
switches below. That part is not modelled.

The model finds the operating point by nested bisection with fixed counts (60 steps each) on
the D1 current between 20 nA and 20 uA, which keeps the zero state out of reach and needs
no event or timer that OpenVAF lacks. A residual that never changes sign leaves the
output at zero. ``make model`` compiles it with OpenVAF; the .osdi stays in build/.
``iliref/model.py`` holds the same solution in Python for the records and tests, and a
test holds the compiled model to it within 0.1 uV.

The model bench (``iliref/bench_model.py``) fits the card at its corner from four block
runs on the same netlists as the other benches (the extracted core in signoff):

==========  ===============================================  ==================================
run         circuit                                          fitted
==========  ===============================================  ==================================
DTMOSTs     the core alone, A, B and C swept together in     level, slope, T ln T term, n and
            voltage, read at 2, 1 and 0.5 times a PTAT       k of D1, a D2 unit and a D3
            current, 17 temperatures                         finger
resistors   iliref_res alone, and the core with L1, L2 and   each fixed part, each ladder's
            LP held at 0 V and at their excitation at        base and unit, their temperature
            codes 0, 1, 2, 4, 8, 16 and 31, five             laws
            temperatures
switch      the core with L1, L2 and LP held at 0 V and at   each switch's gate current and
gate        their excitation at codes 0, 4, 8, 15, 16, 23,   its law in temperature and
current     27, 29 and 31, five temperatures, 1.05, 1.2      supply
            and 1.32 V and the corner supply
core        the macro at code 16 after a power-up, five      op-amp input error VA - VB
            temperatures, and 1.05, 1.2 and 1.32 V at 27 C   against temperature; line
source      mirror, bias and start-up with VDD, VG, DP, DN   ratios of the B, C and VREF
units       and every output held at the core run's          units to the A unit
            voltages
==========  ===============================================  ==================================

It then trims the transistors (production procedure at 27 C and 1.2 V), runs them over
the drift bench's 17 temperatures at the corner supply, trims the model the same way,
runs the model at the transistors' code, and prints the largest difference. The last run
(the clean-clone CI run of the final tree, extracted core; the fit errors are from the
model bench before the kick switches' resize):

======  ============  ===========  ==========  ===============
corner  temp_error    code,        code,       largest fit
        (mV)          transistors  model       error (mV)
======  ============  ===========  ==========  ===============
tt      0.069         16           16          0.059 (D3)
slow    0.296         27           27          0.091 (D2)
fast    0.418         4            4           0.112 (D2)
======  ============  ===========  ==========  ===============

What is left is mostly a level offset that changes with the code. We ran the transistors'
read (``spice.measure`` on the model run's own netlists, a scratch run that was not kept)
at codes 0, 4, 8, 16, 24, 27 and 31, at 27 C and at 105 C. Against it the fitted card
reads +0.35 to +0.02 mV from code 0 to 31 at fast, and -0.02 to -0.26 mV at slow. That is
about 0.3 mV too much code slope over the range, with a step of 0.1 mV between codes 24
and 27 at fast. The lift is zero at codes 0, 16 and 24, so this is not the switches' gate
current. The ladder fits leave 0.02 units, and that part is not yet explained. The model
also leaves out noise, every dynamic behaviour (start-up, supply rejection) and mismatch,
which the records below draw.

The second planted circuit fault (``tests/faults/r1_segment_short.patch``) leaves three
of the six single elements out of the R1 ladder's bit-4 segment, so it holds about 9.4
units instead of 16. The drawn ladders follow the netlist, so the fault's build remakes
the layout and the extraction. signoff's faults check finds trim_step at 28.5 mV at slow
(21.6 to 28.5 mV over the corners). The model's fit on the patched tree (``make layout
extracted`` and ``signoff sim runs/records.toml model_fit --corner tt`` on a copy, not
kept) moved the R1 ladder's fit error from 0.021 to 3.91 units, its step from 0.648% to
0.492% a code, and R1/2RP at code 16 from 3.404 to 3.321.

The model has a planted fault of its own, since the R1 segment fault moves the block runs
and the model re-fits from them. ``tests/faults/model_rout_no_tc.patch`` takes ROUT at its
27 C value at every temperature in ``model/iliref.va``, while R1 and the other fixed parts
keep the rppd temperature coefficient, so ROUT/R1 stops tracking and the fit cannot
absorb it. model_agreement reads 5.93 mV at tt with it (``make model layout extracted``
and ``signoff sim signoff/iliref.toml model --corner tt`` on a patched copy), and the
faults check runs it at every corner.

The model bench also prints the box and the ends of both curves at the transistors' code
(``signoff sim signoff/iliref.toml model --corner tt,slow,fast -j 3`` on the tree with
the new cascode bias and the start-up of before, extracted core):

======  =====================  =====================
corner  transistors: box,      model: box, ends
        ends
======  =====================  =====================
tt      79.92 ppm/C, -1.056    79.20 ppm/C, -0.962
slow    90.32 ppm/C, -2.895    91.00 ppm/C, -2.912
fast    90.57 ppm/C, +1.125    93.95 ppm/C, +1.473
======  =====================  =====================

The fast gap of 3.38 ppm/C is the model's extra tilt. Its curve less the transistors' at
code 4 rises from +0.07 mV at -40 C to +0.32 mV at 10 to 27 C, falls to +0.21 mV at
80 C and rises again to +0.42 mV at 105 C. The level part is the code-dependent offset
above. The op-amp input error of the core run (VA - VB, -9 to -29 uV from -40 to 105 C)
is small and smooth, so its quadratic fit is not the cause, and we have not found the
term behind the hot rise.

Records on the model
--------------------

``make model-fit`` fits the model at tt, slow and fast (``runs/records.toml``, bench
model_fit: the model bench's block runs without the transistor curve). ``make
model-grid`` then runs the compiled model over every code, 1.05, 1.2 and 1.32 V, and -40
to 105 C in 5 C steps with 27 C, and writes build/records/model_grid/grid_CORNER.csv. We
ran the targets' steps by hand with two simulations at a time (``signoff sim
runs/records.toml model_fit --corner tt,slow,fast -j 2``, then ``python3 -m
iliref.model_records grid``), which gave:

======  ==========  ==========  ===============  ==============  ===========================
corner  code 0      code 31     step, least to   line, largest   VREF span over temperature,
        (27 C,      (27 C,      largest          over the grid   least to largest code
        1.2 V)      1.2 V)
======  ==========  ==========  ===============  ==============  ===========================
tt      477.53 mV   385.67 mV   2.43 to 3.64 mV  0.124 mV        4.50 to 5.14 mV
slow    513.35 mV   415.08 mV   2.60 to 3.87 mV  0.051 mV        5.42 to 6.21 mV
fast    440.83 mV   355.60 mV   2.22 to 3.48 mV  0.529 mV        4.66 to 6.33 mV
======  ==========  ==========  ===============  ==============  ===========================

The largest line now comes from the switches' gate current. It lies at code 7 and 105 C,
where the switches of bits 3 and 4 are on above 7 units, and their current grows about
4.2 times from 1.05 to 1.32 V. The transistors agree. A power-up read of the macro at fast
and 105 C (``spice.measure`` on the model run's netlists, a scratch run that was not kept)
gave -0.522 mV from 1.05 to 1.32 V at code 7 and -0.022 mV at code 16, against -0.529 and
+0.016 mV from the model. The line row runs at code 16, so it does not see this. Without
the lift the grid's line was 0.016 to 0.048 mV. The line bench's 0.095 to 0.117 mV comes
from a supply sag and ramp in a transient.

``make model-mismatch`` fits the model at ten mismatch samples at tt (seeds 1 to 10), and
draws 300 cards a corner about each corner's nominal card with the covariance of those
ten fits (the fitted parameters move together, so no parameter is drawn on its own). Each
card is trimmed by the production procedure on the compiled model and run over the drift
bench's 17 temperatures at the corner supply. We ran its steps by hand at two simulations
at a time (``signoff sim runs/records.toml model_fit --corner tt --samples 10 -j 2``,
then ``python3 -m iliref.model_records mismatch ... --count 300 --workers 2``, seed
20261225):

======  ===============  =========  ==================  ============  ================
corner  landed within    codes      trim error          drift, mean   over 100 ppm/C,
        3 mV                                            sigma, max    over 85
======  ===============  =========  ==================  ============  ================
tt      300 of 300       13 to 18   -1.47 to +1.44 mV   77.1, 4.8,    0, 19
                                                        92.9
slow    300 of 300       24 to 30   -1.36 to +1.36 mV   88.9, 5.0,    3, 226
                                                        105.4
fast    300 of 300       2 to 7     -1.61 to +1.61 mV   95.5, 4.3,    49, 298
                                                        106.5
======  ===============  =========  ==================  ============  ================

The spread covers only the ten directions of the fitted samples and takes the tt spread to
every corner. It is narrower than before the source units were degenerated (codes 10 to
21 and 6.0 to 8.9 ppm/C of sigma), and the fitted samples now carry the lift as well. The
model's own nominal card, trimmed, gives 77.1, 89.2 and 96.0 ppm/C at tt, slow and fast.
The transistors give 77.8, 88.4 and 92.7 ppm/C on the model bench's 17-point curves at
their codes. The gate-current term took only 0.3 ppm/C off the fast gap (96.3 before).
What is left at fast is a bow. The model sits 0.08 mV above the transistors at -40 C and
0.32 mV above them at 10 C, and it did so by the same 0.25 mV before the term. The D2
law's fit error at fast (0.11 mV, carried to VREF with a gain near 3.6) is large enough to
cause it, but we have not checked that. The fast samples inherit the bow, so the 49 over
100 ppm/C overstate the transistors.

Noise
-----

The noise bench (``benches/noise.sp``) runs ``.noise`` on the whole macro at code 16 with
1 pF on VREF, on the Sparse solver because ngspice's KLU has no noise analysis. It prints
the output noise integrated from 0.1 to 10 Hz, which the noise row holds to 75 uV rms at
every corner (50 uV rms as its stretch row), and from 10 Hz to 100 kHz for the datasheet.
A lone rppd element in the same deck is held to its 4kTR within 5% (row noise_rppd), so
the resistors' noise is known to be in the figures.

``make noise-breakdown`` runs the same bench at tt with ``--at breakdown=1``. The low band
then also writes the spectrum of every device, and ``iliref/noise_breakdown.py`` sorts
them into groups, integrates each group's power over 0.1 to 10 Hz and fails unless the
squares of the device spectra add up to the total's square at every point and the groups'
sum agrees with the printed figure within 1%. Note that ngspice's own per-device
integrals do not add up here: in a trial run at tt their root sum of squares came to
34 mV against the total's 93.5 uV, so the script integrates the spectra itself. Core devices are
grouped by their nets in the run's netlist, since the extraction renames them.

The breakdown of the landed tree (``make noise-breakdown``, extracted core, tt, 93.53 uV
rms printed and summed):

==========================  ==========  =====
group                       uV rms      share
==========================  ==========  =====
input pair, A side          32.4        12.0%
input pair, B side          32.4        12.0%
D1                          43.1        21.2%
D2 array                    11.7        1.6%
D3 fingers                  5.5         0.3%
source unit A (XSA)         33.5        12.8%
source unit B1 (XSB1)       27.1        8.4%
source unit B2 (XSB2)       27.1        8.4%
source unit VREF (XSR)      22.7        5.9%
half unit C (XSC)           2.8         0.1%
op-amp loads                33.3        12.6%
op-amp sinks                20.1        4.6%
every other group           2.2         0.1%
==========================  ==========  =====

Flicker noise sets every large share. The pair, D1, the four full source units and the
op-amp's loads and sinks carry 97.9% of the power. Reaching 75 uV rms means taking 35.7%
of the power out (3,123 of 8,748 uV2), more than the pair's whole 24%.

The pair's share falls with its gate area, and the area loads A and B. We scaled W and L
of the pair together, so its current density, VSG and margin over VDSAT stay put. Making
it wider alone gave more (85.0 uV at tt for twice the area, because the higher gm also
divides the loads' and sinks' noise referred to the input) but dropped the pair's margin
at fast from 49.8 to 19.8 mV and to 8.5 mV at ff, 105 C, 1.32 V with high-resistance
rppd (scratch runs of the margin deck on the pair alone, schematic, not kept). Three
times the width lost the operating point of the AC benches at tt and slow. The scaled
variants, each drawn and extracted (``signoff sim signoff/iliref.toml noise loop psrr
--corner tt,slow,fast -j 2``, scratch runs):

==========================  ==============  =============  =============  =============  ============
pair, a side                noise tt, fast  phase margin   gain margin    psrr at 10     core (um)
                            (uV rms)        slow (deg)     slow, fast     kHz, slow
                                                           (dB)           (dB)
==========================  ==============  =============  =============  =============  ============
300 um2 (w=20u, l=7.5u)     93.5, 95.7      62.0           19.7, 18.9     50.6           210.1 x 251.1
450 um2 (w=24.5u, l=9.2u)   89.8, 91.2      58.0           15.4, 15.4     50.4           210.1 x 253.4
600 um2 (w=28u, l=10.7u)    87.9, 89.0      54.2           12.9, 13.2     50.1           222.8 x 255.1
==========================  ==============  =============  =============  =============  ============

Each instance has two fingers. The first row's noise at slow and fast comes from the
datasheet runs of the landed tree. We took 600 um2 a side. It costs 7.8 degrees of phase
margin and 6.7 dB of gain margin at slow (5.7 dB at fast), 0.5 dB of rejection at slow,
and 900 um2 more gate with the dummies, which grows the core to 222.8 x 255.1 um
(56,838 um2 against 52,754). The pair keeps 50.7 mV over VDSAT at fast and 38.9 mV at
ff, 105 C, 1.32 V with high-resistance rppd (49.8 and 38.1 mV before). More area would leave too little gain
margin for the larger source units that the mismatch budget asks on VG.

After the change (``signoff sim signoff/iliref.toml noise loop psrr function codes
--corner tt,slow,fast -j 2``, extracted core, ``signoff run signoff/iliref_core.toml``
SIGNOFF PASS):

======  ==========  ============  ==========  ==========  ===========  ==========  =========
corner  noise       noise         phase       gain        psrr at      VREF at     cover
        0.1-10 Hz   10 Hz-100kHz  margin      margin      10 kHz       code 16     (mV)
        (uV rms)    (uV rms)      (deg)       (dB)        (dB)         (mV)
======  ==========  ============  ==========  ==========  ===========  ==========  =========
tt      87.9        301           55.6        13.2        54.8         425.36      40.25
slow    88.9        299           54.2        12.9        50.1         454.65      10.82
fast    89.0        308           57.2        13.2        58.3         388.47      14.50
======  ==========  ============  ==========  ==========  ===========  ==========  =========

The drift bench at tt gives 78.5 ppm/C (78.4 before), the start-up bench 21.3 uA at tt
and a settling time of 11.1, 13.4 and 10.9 us at tt, slow and fast. ``make
noise-breakdown`` now puts each side of the pair at 23.0 uV rms (6.8%) and leaves the
other groups as they were.

The pair alone cannot reach 75 uV rms: without any pair noise the tt total would still be
81.7 uV. At tt the row needs 2,109 of the remaining 7,734 uV2 taken out, and at fast
2,293 of 7,918. What remains, in uV2 at tt: D1 1,857, the four full source units 3,103
(XSA 1,122, XSB1 and XSB2 733 each, XSR 515), the op-amp's loads 1,126 and sinks 411,
the pair 1,056. D1 alone cannot give enough. Halving the power of the source units and
of the op-amp's loads and sinks (about twice their gate area at the same gm/I) gives
73.6 uV at tt and about 74.4 uV at fast. Source units at 2.9 times their area alone
give about 75.5 uV at tt, and with the loads at twice their area 71.6 uV. The DTMOST
array was left as it is.

The source units' degeneration then took their share down without area on VG: each
unit's own noise current is divided by about (1 + gm R) squared, and the 44 kOhm
resistors add almost nothing. ``make noise-breakdown`` run at fast on that tree (a scratch
copy, the pair at 600 um2) gave 78.3 uV rms: D1 34.7%, the op-amp's loads 24.0%, the pair
20.8%, the sinks 7.4%, the four source units 9.7% and their degeneration under 0.1%. The
op-amp's loads and sinks were then doubled in area, W and L scaled together (Op-amp), and
the whole ``signoff run signoff/iliref.toml`` of that tree gave 67.0, 62.6 and
72.0 uV rms at tt, slow and fast (67.2, 62.7 and 72.0 in the clean-clone CI run of this
one), under the 75 uV row. The 50 uV stretch row is missed;
D1, now the largest share, would need the DTMOST array at several times its area.

Design failures
---------------

Stuck states of the first start-up
  The first start-up drew a replica of the source current and pulled VG down while it was
  small. Trim runs at slow with mismatch left VREF at 0.1 to 0.17 V in some samples, with
  the replica current just above its threshold and the core between its two states. Fix: compare node
  A itself against a DTMOST finger carrying a known fraction of the source current, so
  the decision is made on the diode voltage the core must reach.

Start-up overshoot with a smaller kick
  Scratch decks (not kept), built from the startup bench with the start-up and bias cells
  replaced, showed that a smaller kick alone does not bound the overshoot: with 0.5 uA
  VREF still peaked 17% over its settled value at slow and 18% at fast, and with no kick
  at all 13% at slow and 16% at fast. The causes were the bias start-up feeding VBN to the
  end of the ramp and the op-amp's second stage losing VG to its sink below about 0.6 V.
  With no kick the core also sat at 0.165 V for 45 us at slow before it left the zero
  state, so the kick stays. Fix: the hold, and XH1 at half a PMOS bias unit.

Traps under a weak kick
  A kick smaller than the pair can return leaves a second balance below the operating
  point, where the core's own error between A and B cancels the kick. If the comparator
  has not flipped there, the core stays with the kick on. A 60 nA kick held VREF at
  354 mV at slow, and the 0.25 uA kick with DS lowered by a four times larger XDS held it
  at 289 mV at ss with low-resistance rppd, in both cases with A 22 to 27 mV above DS and
  the comparator's output in mid-range. Fix: DS at its former density, the 0.25 uA kick,
  and a comparator tail of 0.13 uA instead of 40 nA. No run since has stopped short of
  its operating point, but no margin to such a trap has been measured.

Hold released too early
  A first detector, one long PMOS against the 30 nA sink, released at 0.69 to 0.71 V at
  every corner. One of ten mismatch samples at slow then overshot by 14.1%: at 0.7 V its
  first stage did not work yet (DP and DN near 0.54 V, OUT1 high through the hold although
  DP was drawn), and VG fell as soon as the hold ended. An NMOS diode of w=4u in series
  with the long PMOS released at 0.99 V at slow, and a stack of two diode-connected
  devices never released at 1.05 V. Fix: the wide NMOS diode XQD in series with the long PMOS, which releases at
  0.87 V at slow and 0.56 V at fast. Before the path on DP was switched with the hold, the
  release let VG fall at the rate of the second-stage sink, 8.4% at slow.

Relaxation oscillation of the VG pull-down
  The second start-up pulled VG down through an NMOS switch of about 70 uA. In the trim
  bench at slow with mismatch (40 samples, seeds 1 to 40), sample 5 oscillated with a
  period of about 2 us and read 0.86 V. While the switch held VG down, the op-amp saw B
  far above A and drove OUT1 to VSS, so its second stage fought the switch at full
  strength. On release VG ran to VDD before OUT1 recovered, the current collapsed, A fell
  below DS and the kick began again. Fix: the kick acts through the op-amp's folding node,
  so the op-amp is not wound up against it and the core leaves the kick carrying too much
  current rather than too little.

Injection into DP failed in the operating point
  The first folding-node kick pushed 3 uA into DP. In a transient it worked, but the
  operating point of the psrr and loop benches at slow came out in the zero state (VREF
  5 mV): DP rose above TAIL, the excess flowed back through the pair into DN, both
  cascodes turned off and OUT1 was left where it was. Fix: draw the current from DN
  instead, which can never lift the pair's drains.

Leakage of the off kick switch
  At fast and 105 C the off kick switch leaked 3 to 4 nA even at l=8u or as two stacked
  devices, which read as op-amp offset and lifted VREF by 1.3 to 7.6 mV at 105 C, so the
  fast drift reached 139 and then 188 ppm/C. Fix: the dummy path on DP described above;
  the fast drift went back to 107.7 ppm/C.

Op-amp offset spread
  With sinks of w=12u, l=2u and loads of w=2u, l=2u the fitted codes of the 40 slow
  samples ran up to 44, and long undegenerated sinks (w=7.5u, l=12u) still left
  8.8 mV of sigma in the untrimmed VREF at code 8. Scratch runs (not kept) of one code-16
  read on the headers of the first 12 slow trim samples, with mismatch switched off
  (mm_ok=0) in every block but one, gave 8.5 mV from the op-amp alone, 2.4 mV
  from the core, 1.8 mV from the mirror and 0.2 mV from the resistors; the sinks ran in
  moderate inversion with a gm three times the pair's. Fix: the 2 uA tail, the
  degenerated sinks and the light loads above. With 80 kOhm under each sink the 40
  samples gave 3.3 mV of sigma and needed codes 23 to 28, and with 60 kOhm 3.0 mV and
  codes 25 to 29. The present sinks (w=30u, 30 kOhm) give 2.9 mV and codes 25 to 28
  (``signoff sim signoff/iliref.toml trim --corner slow``, sigma of the code-8 read).

Indeterminate cascode bias
  The first local cascode bias stacked a cascode copy on a sink copy at exactly the sink
  current. Two current sources in series left the middle node to mismatch, DP rose to
  0.5 V at fast and 105 C and the pair left saturation. Fix: the sink copy is twice as
  wide, so it runs in triode at a defined VDS.

PMOS cascodes of the first stage out of saturation
  The op-amp's PMOS cascodes shared VCP with the source cascodes. At ff 105 C 1.32 V and at
  ss 105 C 1.05 V ``benches/amp.sp`` found them at 66 and 161 mV of VDS against 249 and
  184 mV of VDSAT, because OUT1 sits only one second-stage VSG below VDD. Fix: the
  cascodes were removed; the long loads alone keep the gain above 86 dB.

Simulator stops on the start-up edge
  ngspice stopped with 'timestep too small' on the edge of the start-up kick. Scratch
  batches (not kept) of single power-up reads, written by ``read_deck`` on the drift
  bench's tt, slow and fast headers with the start-up and op-amp of that time, stopped in
  2 of 45 reads on a 0.2 us step, all at -40 C. None of the options tried (rshunt, gmin,
  reltol, method, a supply capacitor of 1 pF to 1 nF) brought a batch to zero stops. A
  batch of 264 reads over the three corners, eight temperatures and eleven codes had no
  stop on a 0.1 us step, which the trim reader now uses; a batch that still stops is run
  once more on 0.05 us, with the same circuit and so the same mismatch draw, and a second
  stop is an error.

Sinks and cascodes at the edge of saturation
  The margin bench (``benches/margin.sp``: the whole macro at code 16 after a 10 us
  supply ramp, every device's VDS and VDSAT read at 150 us) was first run by hand on the
  former cells at the five cases of ``make blocks``. The folded sinks XSP and XSN sat 6 to
  21 mV inside their saturation voltage at every case. At ss, 105 C and 1.05 V the bias's
  XNCP kept 15 mV and the VREF cascode XCR 27 mV. There were two causes:

  - The 90 um2 sinks ran in moderate inversion (156 mV of VDSAT at tt) on 90 mV of
    degeneration, more room than the cascode bias gave. DP could not simply rise, because
    at fast and hot the core's pair kept only 14 mV over its own VDSAT.
  - XPCR set the source units' VSD on its own, and its drop doubled from -40 to 105 C
    (0.21 V at ss and -40 C, 0.42 V at ss and 105 C). At 1.05 V the hot end took the room
    of the cascodes and of XNCP.

  Fix: sinks of w=30u (VDSAT 123 mV at tt) on 30 kOhm, the sink copies and their
  resistors scaled to match, cascodes of w=48u, l=1u with a cascode copy of w=0.5u, l=0.5u
  (48 times their density), and the clamp diode XPCL in the PMOS cascode bias. The input
  offset did not grow. Scratch runs (not kept) of ``benches/amp.sp`` with the kit's
  mismatch sections and seeds 1 to 200 gave 0.300 mV of sigma against 0.308 mV for the
  former op-amp at tt (seeds 1 to 100 at slow: 0.313 against 0.325 mV). The op-amp draws
  0.09 uA more at tt (9.64 uA in ``make blocks``), because the sinks now carry their full
  current. The bias current is unchanged.

  The least margin of the judged devices, before (the same deck by hand on the former
  cells) and after (``signoff sim signoff/iliref.toml margin`` with ``--corner tt``,
  ``slow`` and ``fast``, and ``--at temp=105 --at vdd=1.05`` on slow and ``--at
  temp=-40 --at vdd=1.05`` on fast for the crossings):

  =========  ======  =========  =====  ======  ====================  ==================
  case       models  resistors  temp   supply  before                after
  =========  ======  =========  =====  ======  ====================  ==================
  tt         tt      typ        27 C   1.2 V   -7.4 mV, xamp.xsp     75.9 mV, xamp.xsp
  slow       ss      wcs        -40 C  1.05 V  -9.5 mV, xamp.xsp     66.7 mV, xamp.xos
  fast       ff      bcs        105 C  1.32 V  -10.5 mV, xamp.xsp    72.6 mV, xamp.xsp
  ss hot     ss      wcs        105 C  1.05 V  -21.0 mV, xamp.xsp    83.3 mV, xamp.xsp
  ff cold    ff      bcs        -40 C  1.05 V  -8.5 mV, xamp.xsp     57.1 mV, xamp.xsp
  =========  ======  =========  =====  ======  ====================  ==================

  The sat_margin row judges tt, slow and fast, so the two crossings are checked only by
  such hand runs. The least mirror margins are now 104 mV (XSR at slow) and 102 mV (XCR at ss hot), and
  the bias's XNCP keeps 103 mV at ss hot. Diode-connected devices are printed but not
  judged, since VDS equals VGS. At fast the beta multiplier's XN1 (VGS 137 mV) and the
  sink copy XBD sit 10 and 9 mV under the model's VDSAT, which is about 4.5 UT in weak
  inversion and says nothing about a diode. XN1 runs at the density of the NMOS bias unit
  that the start-up kick also uses.

  With these cells the operating point of ``benches/psrr.sp`` failed at slow: gmin and
  source stepping failed and the transient op stopped on 'timestep too small'. The psrr
  and loop benches now skip the stepping and take the operating point from a 100 us
  transient op, a power-up from zero, which gives the same figures as before on the former
  cells (49.3 dB and 63.0 degrees at slow). On the present cells they give 49.5 dB and
  62.8 degrees at slow, 53.1 dB and 65.0 degrees at tt.

  The former sinks had more systematic offset when hot (0.149 against 0.067 mV at ss hot
  in ``make blocks``), and the trimmed slow sweep now ends 0.55 mV lower at 105 C. On the
  core of that time, before the curvature correction, the drift of the nominal circuit
  (``signoff sim signoff/iliref.toml drift``) went to 76.0, 82.5 and 105.7 ppm/C at tt,
  slow and fast, against 77.5, 77.1 and 107.3 before. On the corrected core the same
  rework moved the tt ends by about -0.5 mV, which RP took back (see the drift entry).

Drift at the fast corner
  The first circuit missed the drift row at fast. Its three recorded attempts:

  1. ``--rp 24750 --rp-unit 0.00525`` with the old op-amp and a 420 mV target: 76.1, 88.3
     and 98.9 ppm/C at tt, slow and fast, but 3 of the 40 slow samples fell beyond code
     31 (mismatch_yield 0.925).
  2. ``--unit 0.0069 --rp-unit 0.005575`` and a 424 mV target: 75.7 ppm/C at tt and
     100.7 at fast; the slow run stopped in ngspice, and the first step at slow grew to
     4.12 mV.
  3. The ladders of that time with the op-amp of that time (60 kOhm sinks): 77.5, 77.1
     and 107.3 ppm/C at tt, slow and fast. At fast the trim landed on code 4 and VREF
     ended 3.1 mV higher at 105 C than at -40 C, against 0.6 mV at tt, on top of about
     4.8 mV of curvature.

  Cause: the DTMOST's bow (75 ppm/C alone) left about 1.5 mV for the corner and code
  slopes. Fix: the curvature correction above, the RP step retuned and the tt ends tilted.
  Three recorded attempts on the corrected core, each a ``signoff sim
  signoff/iliref.toml drift`` at tt, slow and fast:

  1. RP 26.65 kOhm, target 428 mV, the op-amp with 60 kOhm sinks (schematic core):
     74.5, 82.2 and 91.4 ppm/C, with ends of -0.68, -2.23 and +1.81 mV at the codes the
     trim chose.
  2. RP 26.79 kOhm to balance slow and fast (schematic core): 79.5, 87.3 and 85.5 ppm/C.
     Ten trimmed mismatch samples a corner gave 72.4 to 93.6 (tt), 76.6 to 107.5 (slow)
     and 77.1 to 97.7 ppm/C (fast), and the ends of the slow samples spread with 1.1 mV of
     sigma.
  3. After the saturation rework of the op-amp, which moved the tt ends by about
     -0.5 mV, RP 26.59 kOhm and the 426 mV target: 78.4, 88.8 and 91.2 ppm/C on the
     extracted core, the present figures.

  The drift row is met at every corner. The aim of 85 ppm/C is missed at slow and fast,
  and trimmed mismatch samples still reach past 100 ppm/C (Drift records); both are on
  the pending list. Drift at code 25 on the schematic of attempt 2 at slow, with mismatch
  kept in one block at a time (scratch runs, not kept, seeds 1 to 10), put the sigma of the
  ends at 0.51 mV from the mirror, 0.41 mV from the op-amp, 0.25 mV from the DTMOSTs,
  0.17 mV from the input pair and 0.14 mV from the rest. Larger source units are the next
  step.

Supply rejection lost to the curvature network
  With R3 and R3/2 between A, B and C, the psrr row at slow fell from 49.3 to 45.4 dB,
  0.4 dB over its limit. Cause: the network shunts A and B, and the loop gain at 10 kHz
  fell from 31.4 to 27.9 dB (loop bench at slow). Fix: the Miller capacitor went from 5 to
  3.5 pF, which gives 50.6 dB and 62.0 degrees at slow.

Whole-macro benches on Magic's netlist
  With Magic's netlist of the core as it stands, the codes bench ran 18 minutes at tt
  against 45 s on the schematic. Cause: 1,034 single switch fingers and 783 coupling
  capacitors under 0.1 fF, which fill in the circuit matrix (the same 4,783 Newton
  iterations took 140 s instead of 11 s in the function bench). Fix: ``make extracted``
  merges the fingers and grounds the tiny couplings (Extraction in the whole macro).

Diode bench in the zero state
  On the extracted core at slow, gmin and source stepping failed, the transient op took
  minutes, and each DC temperature sweep, which starts its own operating point, stopped on
  'timestep too small' or found the zero state. Fix: the bench reads every temperature
  from the end of its own 100 us power-up, at seven temperatures and codes 0 and 31.
  The least D2 unit and the largest D1 current agree with the former DC sweeps on the
  schematic (0.128 and 1.218 uA).

Crash of the ladder-alone deck
  ``benches/ladder_alone.sp`` stopped ngspice with a segmentation fault or an invalid
  pointer after about forty operating points once R3 and R3/2 were in ``iliref_res``,
  with or without a bleed resistor on C or the plots destroyed in its loop. It was removed.
  The ladder bench, which measures every switch against its segment inside the core,
  runs at the switches' worst case (ss, 105 C, 1.05 V, bcs) in ``make crossings``.

One slope factor for every DTMOST in the model
  The first model fitted one law to a lone sg13_lv_pmos of D1's size and one of a D3
  finger's, each at two PTAT currents, and used D1's law for D2 as well. Against the
  transistors at tt it was 1.05 mV off at 105 C. Reading D1, D2 and D3 in the core itself,
  still at two currents each, brought tt to 0.16 mV but left fast 2.2 mV off (scratch fits
  on the drift bench's headers of the same tree, not kept). Cause: a single slope factor
  taken between two currents misses the move towards moderate inversion, and at fast D1
  runs above its upper reading point. Fix: three currents (2, 1 and 0.5 times the working
  one) and the curvature term k. The worst errors went to 0.074, 0.285 and 0.817 mV.

Source unit ratios on an ideal supply
  The first source-unit block fed the mirror from the corner supply itself. Its units
  then gave 0.23% more current than in the macro at every temperature, because the macro's
  pin sits 0.2 mV lower behind its 10 Ohm source and the units run at a gm/I near 10 /V.
  Fix: the block is fed at the pin voltage that the core run reads.

Forced-current DTMOST operating points
  The first DTMOST run forced each unit's current with a current source and took an
  operating point at each temperature. At tt one of 68 points came out at -4.4e12 V with no
  error in the log. Fix: the units are swept in voltage and the voltage at each current is
  found on the sweep, and a missing crossing fails the run.

Fault builds colliding in the temporary folder
  A clean-clone CI run failed the faults check: the build of pair_inputs_swapped stopped
  in the kit's PCell library, which missed a file it had written to the temporary folder,
  while the build of r1_segment_short drew its own copy of the core at the same time (the
  run before it had passed). Cause: the library writes and removes that fixed file name in the temporary
  folder as it loads. Fix: ``make layout`` runs KLayout with a temporary folder inside
  its own tree's build/.

Per-device noise integrals that do not add up
  ngspice's integrated noise per device, for the kit's OSDI devices, came to a root sum
  of squares of 34 mV against a total of 93.5 uV at tt. The per-device spectra are correct: their
  squares add up to the total's square at every point. Fix: ``iliref/noise_breakdown.py``
  integrates the spectra itself and checks both sums.

Wide input pair
  Doubling the pair's width at l=7.5u took 8.5 uV off the low-band noise at tt but left
  the pair 20 mV over VDSAT at fast and 8.5 mV at ff, 105 C, 1.32 V with high-resistance
  rppd, because the lower current density lowers VSG and with it the pair's VSD. Three
  times the width gave VREF near 0.7 V at the end of the AC benches' 100 us power-up at tt
  and slow, while the function bench still read 425.3 mV at 200 us; the cause was not
  pursued. Fix: W and L scaled together, 600 um2 a side.

Model above the transistors at fast
  At fast the model trimmed to code 5 where the transistors chose code 4, and it read up to
  1.23 mV above them over temperature at code 4. At tt it read 0.46 mV above them at code
  16, level over temperature (``signoff sim signoff/iliref.toml model --corner
  tt,slow,fast -j 2``: 0.462, 0.125 and 1.234 mV). There were two causes:

  - The start-up's replica shares the VREF unit's degeneration resistor, and the
    source-unit run left the start-up out. In the macro the replica's draw lowers the
    VREF unit's ratio to the A unit by 0.10% at tt, 0.08% at slow and 0.12% at fast.
  - The ladder switches' gate current lifts each ladder's top by up to 63 uV (fast,
    105 C, 1.32 V, code 4), and the model had no term for it.

  Fix: the source-unit run places the start-up with DP and DN held at the core run's
  voltages, and the model has the lift term described above. With the lift alone the same
  run gave 0.463, 0.122 and 0.849 mV, and fast still trimmed to code 5. With both fixes it
  gives 0.072, 0.307 and 0.427 mV, with every code the same as the transistors'. At slow the
  error grew because the missing replica draw had been hiding the code slope noted above.

Replica drop absorbed by its own triode device
  The first cut put the cascode bias replica's degeneration resistor between XP and XPCP.
  VCP moved by only 10 mV, because XPCR's gate sits on VCP and its triode drop shrank by
  the rest, and at slow the source units fell into triode. Fix: the resistor between VDD
  and XPCR and XPCL, which moves the whole replica.

Start-up replica on the VREF unit
  With the source units degenerated, a replica source from VDD no longer tracked them: its
  VSG exceeded theirs by the 0.1 V drop, DS sat far above A, and at slow the kick held VG
  at VSS with VREF at 0.70 V. Moving its source to the VREF unit's degeneration node fixed
  that, but its 1/80 share changed with temperature and tilted the ends by about +1 mV
  (fast drift 105.7 ppm/C). Fix: the replica at 1/800, long and narrow.

Solver stalls on the start-up's edges
  With the supply detector and hold in the macro, three runs of the whole sign-off
  run stopped with 'timestep too small' a few microseconds into the ramp at slow (a trim
  sample, a drift sample, the diode bench), and the planted swapped-input fault, whose
  core loop relaxes with the kick firing about 150 times in 200 us, stopped the same way
  at tt. Any capacitance on the start-up's inner nodes let those runs through, which shows
  how close to the edge they were. Fix: 50 fF of MIM on the detector node SUP, which also
  filters it against supply steps, and 10 fF on RUN; the next whole run had no stall, and
  the fault reads 189.6 mV. 50 fF on RUN instead still stalled the fault run.

Records on a tree that changed under them
  The first attribution ran while the source units were being resized, and signoff reads
  the working tree at each run's start, so its later groups mixed two circuits. Fix: every
  long record here ran on a copy of the tree taken before it started.

Attribution cases hidden by the ignore file
  The attribution tests read run folders laid out as signoff writes them, with a spec/
  level, and the ignore file's spec/ line kept them out of git, so the tests passed in the
  working tree and would have failed on a clean clone. Fix: the line now ignores /spec/
  at the root only.

Newton operating point after the start-up's hold
  Once the start-up gained its supply detector and hold, the psrr and loop benches'
  Newton operating point failed at slow: the detector's latch and the hold's gates were
  not among the seeded nets, and neither were the source units' degeneration nodes. Fix:
  both benches seed them from the power-up as well.

Cascode replica copy with the former stack kept
  The first copy of the source-unit current ran at an eighth of a unit with XPCR and XPCL
  still in the replica. The flat copy current was 1.8 times the former PTAT current when
  cold, the replica stack stood too tall, and XNCP went into triode (VCP at 43 mV at ss,
  -40 C, 1.05 V with bcs). A strongly inverted narrow XPCP in their place made the units'
  VSD smallest when cold, the wrong way round, because its overdrive rose with
  temperature. Fix: the copy at a tenth, XPCR and XPCL removed, XPCP at the cascodes'
  density, and the whole drop in XRD.

Short mirror under the replica
  XNU and XNCP at 2u/2u ran in deep weak inversion, and at fast and 1.32 V XNCP, with VCP
  at 0.6 V against 0.12 V on XNU, carried 37% more than XNU, which inflated XRD's drop.
  Fix: both at 4u/10u.

PTAT drop under the second stage's cascode
  XRN on XPCN's PTAT current alone, in place of the triode XNCR, still rose too fast with
  temperature (XOSC 22 mV at ss, 105 C, 1.05 V with bcs, XOS at its limit at slow). Fix:
  a flat part from XSN, a sixteenth of a source unit.

Hold released before the op-amp's bias
  A 1 us ramp overshot by 35% at slow, 102% at ff, 105 C, 1.05 V with bcs and 60% at ss,
  -40 C, 1.05 V with bcs, because the supply detector released the hold while the
  op-amp's sink gate was still charging. Fix: the hold also waits for a timer that counts
  from the moment the bias carries current. Its first reset followed the supply detector,
  so the count began only at the release and the 10 us ramp settled 5 us later (tt 18.3,
  slow 31.2 us); it now resets while the bias is off.

Timer copies and supply rejection
  The timer's copy XTC (1u x 8u) couples supply ripple into VBP across TM's capacitor,
  and supply rejection at 1 MHz fell from 19.5 to 16.8 dB at tt (10 kHz did not move).
  Small copies (0.3u x 2.4u) gave most of it back but shortened the timer, and a 1 us
  ramp at ff, 105 C, 1.05 V with bcs then overshot by 39.5%, so the 1u x 8u copy stays and
  the 1 MHz loss with it. At 0.2 pF five of ten mismatch samples at that crossing
  overshot by 10 to 64% on a 1 us ramp; the timer runs on 0.4 pF.

Solver stall in the swapped-input fault after the timer and the bias copies
  The first clean-clone run of this tree failed its faults check: with the op-amp's inputs
  swapped the core relaxes with the kick firing about every 1.3 us, and the function
  bench stopped with 'timestep too small' at 136 us, so function_tt gave no value. The
  tree with only the new start-up, or only the new cascode bias, stalled the same way (at
  83 and 52 us), and so did 10 fF or 50 fF on KICK, 10 fF on STUCK or a larger RUN
  capacitor in one case or another (scratch copies of the fault's deck). Fix: the
  function bench limits the transient step to 0.05 us; that deck then ran through in
  every variant tried, the fault reading 189 to 191 mV.
