Iliref datasheet
================

Iliref is a trimmed 426 mV voltage reference macro for the 1.2 V core rail of IHP SG13G2.
It keeps working with the rail down to 1.05 V. The core is a current-mode (Banba-type)
reference whose diodes are DTMOSTs (sg13_lv_pmos with gate, drain and own n-well tied),
which conduct 0.1 to 1.2 uA at 200 to 350 mV and so leave room for cascoded current
sources. An op-amp holds the diode nodes A and B equal, one source unit of the cascoded
PMOS set drives the output resistor ROUT, and a third pair of dense DTMOST fingers at node
C takes part of the diodes' curvature out. Each source unit sits on its own rppd
degeneration resistor of 44.2 kOhm (about 0.1 V), which halves the units' current
mismatch without loading VG. A 5-bit gain trim switches matched rppd ladders in R1, R2
and RP from static pins. The diodes, the op-amp's input pair and the ladders form one
drawn core of 222.8 x 255.1 um; the other blocks are hand-written SPICE.

Pins
----

==============  =============  ============================================================
pin             type           function
==============  =============  ============================================================
VDD             supply         1.05 to 1.32 V core rail
VSS             ground
VREF            output         reference, about 193 kOhm source resistance, rated into 1 pF
TRIM0 to TRIM4  static inputs  trim code, TRIM4 the MSB, VDD and VSS levels; the output
                               falls as the code rises
==============  =============  ============================================================

Block diagram
-------------

::

    VDD ──┬──────────────────┬───────────────────────────┐
          │                  │                           │
    iliref_bias        iliref_amp ── VG ──────────  iliref_mirror
    beta multiplier    folded first stage,          4.5 cascoded PMOS units, each
    and its start-up   CS second stage, 3.5 pF      on its own rppd degeneration,
          │                  │ DP DN TAIL           into A, B (two), C (half), VREF
          │                  │                           │A  │B  │C         │VREF
          │            iliref_core (drawn) ◄── TRIM0..4  │   │   │          │
    iliref_start ─A──  D1, 8 x D2, 2 x D3, pair, ────────┘───┘───┘          │
    hold on VG and DP  trim ladders of R1, R2, RP                           │
    kick on DN         iliref_res: fixed parts of R1, R2, RP, R3, R3/2, ROUT ┘
    VSS ─────────────────────────────────────────────────────────────────────

Operating conditions
--------------------

==========================  ======================
supply VDD                  1.05 to 1.32 V
junction temperature        -40 to 105 C
load on VREF                1 pF, no DC current
trim pins                   static, at VDD or VSS
==========================  ======================

Sources of the figures
----------------------

Every figure below names its run. All transistor figures come from the whole macro with
the drawn core's extracted netlist (capacitance only) inside the schematic blocks; model
figures come from the fitted Verilog-A model.

======  ==========================================================================  =========
run     command                                                                     netlist
======  ==========================================================================  =========
[S]     ``signoff run signoff/iliref.toml`` on this tree, SIGNOFF PASS, figures in  extracted
        build/signoff/iliref/spec/values.csv
[D]     ``make datasheet`` on this tree: codes, drift, psrr, startup and noise      extracted
        benches at tt, slow and fast with ``--samples 0`` (build/datasheet/runs,
        summary in build/datasheet/figures.txt), and drift at the untrimmed code
        16 (build/datasheet/untrimmed)
[B]     ``make noise-breakdown``, tt, on the tree before the cascode bias copy      extracted
        and the start-up timer
[R]     the steps of ``make model-grid`` and ``make model-mismatch``, as recorded   model
        in the design notes (Records on the model), on the tree before the
        cascode bias copy and the start-up timer
[P]     ``make process-drift`` on this tree: 40 trimmed parts at tt and 1.2 V       extracted
        drawn from the kit's statistical process models with mismatch
======  ==========================================================================  =========

The corners are tt (1.2 V, 27 C), slow (ss, 1.05 V, -40 C, rppd and capacitors wcs) and
fast (ff, 1.32 V, 105 C, bcs). Trim and code figures are taken at 27 C and 1.2 V on each
corner's models, which is where the production trim runs. The [D] runs repeat the [S]
figures they share to the last printed digit.

Electrical characteristics
--------------------------

========================================  ============  =====================  =======
parameter                                 tt            worst corner           run
========================================  ============  =====================  =======
VREF after trim, 27 C, 1.2 V              425.27 mV     427.01 mV (fast)       [S]
trim error                                -0.73 mV      +1.01 mV (fast)        [S]
drift after trim, box, -40 to 105 C       79.8 ppm/C    90.7 ppm/C (fast)      [S]
drift of ten trimmed samples a corner     slow, fast    97.2 ppm/C (fast)      [S]
drift of 40 parts over the process        mean 83.6     104.1 ppm/C (worst)    [P]
line, 1.05 to 1.32 V, code 16             0.067 mV      0.090 mV (fast)        [S]
supply rejection at 10 kHz, 1 pF          58.9 dB       52.4 dB (slow)         [S]
supply current                            21.7 uA       29.2 uA (fast)         [S], [D]
start-up, VREF within 1%, 10 us ramp      18.0 us       32.0 us (slow)         [S]
start-up, VREF within 1%, 1 us ramp       20.8 us       37.1 us (slow)         [S]
start-up overshoot, 10 us ramp            0.12%         0.12% (tt)             [S]
start-up overshoot, 1 us ramp             0.07%         0.20% (fast)           [S]
output noise, 0.1 to 10 Hz                67.2 uV rms   72.0 uV rms (fast)     [S]
output noise, 10 Hz to 100 kHz            276 uV rms    289 uV rms (fast)      [D]
loop phase margin                         69.1 deg      67.4 deg (fast)        [S]
loop gain margin                          19.2 dB       17.9 dB (fast)         [S]
DTMOST unit current, least (a D2 unit)    0.142 uA      0.128 uA (slow)        [S]
DTMOST unit current, largest (D1)         1.085 uA      1.216 uA (fast)        [S]
========================================  ============  =====================  =======

Every figure that a row judges meets its limit. The supply current is judged at tt only,
where the specification states it. The stretch aims of 50 ppm/C, 55 dB and 50 uV rms are
not met, and neither is the process record's budget (below, Drift).

Errors before and after trim
----------------------------

Untrimmed output
  At the default code 16 the output is 425.27 mV at tt, 457.65 mV at slow and
  392.07 mV at fast (27 C, 1.2 V, [D] codes bench), a corner spread of +32.4 and
  -33.2 mV, almost all of it the DTMOSTs' level shift, which the gain trim removes
  without adding slope. The target lies 10.8 mV inside the code range at slow, the
  tightest corner, which covers three sigma of untrimmed mismatch (at least 9 mV) [S].

Trimmed output
  The production trim lands 0.73 mV under the target at tt, 0.23 mV under at slow and
  1.01 mV over at fast [S]. All 40 mismatch samples of the yield row at slow landed
  within 3 mV [S]. On the model, 300 drawn samples a corner all landed within 3 mV, with
  errors within +-1.47, +-1.36 and +-1.61 mV and codes 13 to 18, 24 to 30 and 2 to 7
  at tt, slow and fast [R].

Drift
  ======  ============  ==============  ===============  ==================  ============
  corner  untrimmed,    trimmed         ten trimmed      model samples,      model
          code 16 [D]   (code) [S]      samples [S]      mean, sigma, max    samples
                                                         [R]                 over 100
  ======  ============  ==============  ===============  ==================  ============
  tt      79.8 ppm/C    79.8 ppm/C      not run          77.1, 4.8, 92.9     0 of 300
                        (16)
  slow    88.2 ppm/C    90.3 ppm/C      84.0 to 96.8     88.9, 5.0, 105.4    3 of 300
                        (27)            ppm/C
  fast    89.8 ppm/C    90.7 ppm/C      84.6 to 97.2     95.5, 4.3, 106.5    49 of 300
                        (4)             ppm/C
  ======  ============  ==============  ===============  ==================  ============

  The ten trimmed samples a corner are mismatch seeds 1 to 10, each trimmed by the
  production procedure and held to 100 ppm/C (row drift_samples), and all twenty meet
  it. The model samples are 300 cards a corner drawn with the spread of ten fitted
  samples at tt, from the tree before the cascode bias copy and the start-up timer. The
  model's own nominal card, trimmed, gives 93.95 ppm/C at fast against the transistors'
  90.57 ppm/C on the same 17-temperature curve (model bench, design notes, Verilog-A
  model), so its fast samples read about 3.4 ppm/C high and their 49 over 100 ppm/C
  overstate the transistors. The nominal curves after trim [D]:

  .. image:: datasheet_drift.png

  Over the process the spread is wider than at the corners. 40 trimmed parts drawn from
  the kit's statistical process models with mismatch at 1.2 V give 68.0 to 104.1 ppm/C,
  mean 83.6 and sigma 9.4 ppm/C, with 2 of 40 over 100 ppm/C [P]. Their ends (VREF at
  105 C less VREF at -40 C, mean -1.22 mV, sigma 1.24 mV) follow the rppd sheet at
  -30.2 mV per unit of ln R, which no trim at 27 C sees (design notes, Drift over the
  process). That record is not yet within its budget, and the drift of a part over the
  whole process is not guaranteed at 100 ppm/C.

Line and supply rejection
  At code 16 the output moves 0.067 mV at tt, 0.088 mV at slow and 0.090 mV at fast over
  1.05 to 1.32 V [S]. At other codes the gate current of the ladder switches adds a line
  term that grows with temperature. On the model grid it is largest at code 7 at fast and
  105 C, 0.53 mV, and a transistor read there agreed (design notes, Records on the model)
  [R]. Fast parts trim to low codes, so this is the line a fast part can see when hot.
  Supply rejection at code 16 into 1 pF [D]:

  =======  ========  ========  ========  ========
  corner   10 Hz     1 kHz     10 kHz    1 MHz
  =======  ========  ========  ========  ========
  tt       77.8 dB   75.7 dB   58.9 dB   16.1 dB
  slow     65.3 dB   64.6 dB   52.4 dB   15.7 dB
  fast     83.9 dB   81.4 dB   63.3 dB   17.1 dB
  =======  ========  ========  ========  ========

  .. image:: datasheet_psrr.png

Start-up
  The macro holds itself off until the supply reaches about 0.87 V at slow, 0.68 V at tt
  and 0.56 V at fast, and until a timer that starts with the bias current has let the
  op-amp's own bias settle (design notes, Start-up of the core loop and Design failures).
  While the hold lasts, VG is tied to VDD and the core carries nothing. After it, the
  start-up draws 0.25 uA from the op-amp's folding node DN for as long as A lies below
  its reference diode. The op-amp takes this as an input offset of a few mV, so the core
  comes up at the rate of the Miller capacitor.

  ======  ==============================  ==============================
  corner  10 us ramp: settled, bias,      1 us ramp: settled, bias,
          overshoot                       overshoot
  ======  ==============================  ==============================
  tt      18.0 us, 14.7 us, 0.12%         20.8 us, 17.5 us, 0.07%
  slow    32.0 us, 27.9 us, 0.007%        37.1 us, 33.0 us, 0.007%
  fast    12.6 us, 9.5 us, 0%             15.0 us, 12.1 us, 0.20%
  ======  ==============================  ==============================

  The output settles within 1% and the bias current within 1% in those times from the
  start of the ramp, and the peak over the end value stays at 0.2% or less at both ramps [S].
  At the crossings of the ranges a 1 us ramp peaked 0.19% high at most (design notes,
  Crossings). On its way up at fast VREF can rise and fall once below its end value while
  the supply passes 0.5 V [D].

  .. image:: datasheet_startup.png

Supply current
  21.7 uA at tt once settled [S], within the 24 uA that the specification states at
  typical. The start-up bench reads 16.9 uA at slow and 29.2 uA at fast [D], where the
  DTMOST and bias currents are at their largest.

Noise
  Output noise at code 16 into 1 pF from ``.noise`` on the Sparse solver. The noise row
  holds the 0.1 to 10 Hz figure to 75 uV rms at every corner, and it reads 67.2, 62.7
  and 72.0 uV rms at tt, slow and fast [S]. The stretch aim of 50 uV rms is not met. A
  lone rppd element in the same deck gives its 4kTR (ratio 1.00 at every corner, row
  noise_rppd [S]), so the resistors' noise is present in these figures. Densities and the
  wide band [D]:

  =======  ===============  ===============  ==============  ================
  corner   10 Hz            1 kHz            0.1 to 10 Hz    10 Hz to 100 kHz
  =======  ===============  ===============  ==============  ================
  tt       9.93 uV/rtHz     1.27 uV/rtHz     67.2 uV rms     276 uV rms
  slow     9.27 uV/rtHz     1.21 uV/rtHz     62.7 uV rms     265 uV rms
  fast     10.64 uV/rtHz    1.35 uV/rtHz     72.0 uV rms     289 uV rms
  =======  ===============  ===============  ==============  ================

  Flicker noise dominates up to about 10 kHz, above which the density levels off near
  0.85 uV/rtHz. ``make noise-breakdown`` integrates each device group's spectrum over
  0.1 to 10 Hz at tt. On the tree before the cascode bias copy [B] it puts D1 first with 41.4% of the power, then the
  input pair (23.6%, both sides), the four full source units (13.9%), the op-amp's loads
  (12.7%) and sinks (4.7%), and the D2 array (3.0%). Every resistor group stays under
  0.1%.

  .. image:: datasheet_noise.png

Trim
----

The code sets the gain ROUT / R1 by switching the same five segments in R1, R2 and RP,
so R1 / RP and with it the slope stay fixed. The output falls as the code rises.

=======  ==========  ==========  ==========  ===========  ==============
corner   code 0      code 16     code 31     span         step, least to
                                                          largest
=======  ==========  ==========  ==========  ===========  ==============
tt       477.22 mV   425.27 mV   385.67 mV   91.56 mV     2.39 to 3.58 mV
slow     513.34 mV   457.65 mV   415.19 mV   98.15 mV     2.56 to 3.81 mV
fast     440.23 mV   392.07 mV   355.38 mV   84.85 mV     2.21 to 3.41 mV
=======  ==========  ==========  ==========  ===========  ==============

All at 27 C and 1.2 V [D]. The target of 426 mV lies 10.8 mV inside the range at slow
and 14.2 mV at fast [S].

.. image:: datasheet_codes.png

The production procedure (``iliref/trim.py``) runs at 27 C and 1.2 V:

- read codes 8 and 24, fit the law 1/VREF = a + b code through them and solve it for the
  target;
- read the nearest code and its two neighbours, and keep the one closest to the target;
- report the target as out of range when it lies more than half a step beyond code 0 or
  code 31.

Verilog-A model
---------------

``model/iliref.va`` gives VREF against temperature, supply and code from the core's
equations, with parameters fitted from block runs at each corner (design notes, Verilog-A
model). It includes the lift of each ladder by the gate current of its on switches.
Trimmed as the transistors are, it agrees with them over -40 to 105 C within 0.069 mV at
tt, 0.296 mV at slow and 0.418 mV at fast [S], against 1.5 mV allowed. It carries no
noise, dynamics, start-up or mismatch.

Layout
------

The drawn core is 222.8 x 255.1 um (``make plot``).

.. image:: iliref_core_layout.png

Integration notes
-----------------

- VREF is the drain of one source unit into ROUT, so its source resistance is ROUT,
  about 193 kOhm at 27 C (173 kOhm with bcs rppd). A DC load of 1 nA moves it by about
  0.19 mV, and any resistive load must be buffered.
- The rated load is 1 pF. A switched load (an ADC's sampling capacitor) takes charge that
  ROUT returns with a time constant of about 0.2 us per pF; the macro has no buffer for
  such a load yet.
- The trim pins drive static inverters inside the core and must be held at VDD or VSS,
  never left floating. Code 16 (TRIM4 high, the rest low) is the untrimmed default.
- VREF is not valid until the supply has passed the hold level and the core has settled,
  up to 32.0 us after the start of a 10 us ramp at slow, and 37.1 us after a 1 us ramp.
- There is no power-down or enable pin.
