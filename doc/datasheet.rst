Iliref datasheet
================

Iliref is a trimmed 426 mV voltage reference macro for the 1.2 V core rail of IHP SG13G2.
It keeps working with the rail down to 1.05 V. The core is a current-mode (Banba-type)
reference whose diodes are DTMOSTs (sg13_lv_pmos with gate, drain and own n-well tied),
which conduct 0.1 to 1.2 uA at 200 to 350 mV and so leave room for cascoded current
sources. An op-amp holds the diode nodes A and B equal, one source unit of the cascoded
PMOS set drives the output resistor ROUT, and a third pair of dense DTMOST fingers at node
C takes part of the diodes' curvature out. A 5-bit gain trim switches matched rppd ladders
in R1, R2 and RP from static pins. The diodes, the op-amp's input pair and the ladders
form one drawn core of 210.1 x 251.1 um; the other blocks are hand-written SPICE.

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
    beta multiplier    folded first stage,          4.5 cascoded PMOS units
    and its start-up   CS second stage, 3.5 pF      into A, B (two), C (half), VREF
          │                  │ DP DN TAIL                │A  │B  │C         │VREF
          │            iliref_core (drawn) ◄── TRIM0..4  │   │   │          │
    iliref_start ─A──  D1, 8 x D2, 2 x D3, pair, ────────┘───┘───┘          │
    kick on DN         trim ladders of R1, R2, RP                           │
                       iliref_res: fixed parts of R1, R2, RP, R3, R3/2, ROUT ┘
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
[S]     ``signoff run signoff/iliref.toml`` in ``.ci/run`` on a clean clone of      extracted
        this tree, figures in build/signoff/iliref/spec/values.csv
[D]     ``make datasheet``: codes, drift, psrr, startup and noise benches at tt,    extracted
        slow and fast (build/datasheet/runs, summary in build/datasheet/figures.txt),
        and drift at the untrimmed code 16 (build/datasheet/untrimmed)
[M]     ``signoff sim signoff/iliref.toml model --corner tt,slow,fast``             extracted
[R]     ``make model-grid`` and ``make model-mismatch``                             model
======  ==========================================================================  =========

The corners are tt (1.2 V, 27 C), slow (ss, 1.05 V, -40 C, rppd and capacitors wcs) and
fast (ff, 1.32 V, 105 C, bcs). Trim and code figures are taken at 27 C and 1.2 V on each
corner's models, which is where the production trim runs.

Electrical characteristics
--------------------------

=====================================  ============  =====================  =====
parameter                              tt            worst corner           run
=====================================  ============  =====================  =====
VREF after trim, 27 C, 1.2 V           425.36 mV     427.27 mV (fast)       [S]
trim error                             -0.64 mV      +1.27 mV (fast)        [S]
drift after trim, box, -40 to 105 C    78.4 ppm/C    91.2 ppm/C (fast)      [S]
line, 1.05 to 1.32 V                   0.095 mV      0.117 mV (fast)        [S]
supply rejection at 10 kHz, 1 pF       55.4 dB       50.6 dB (slow)         [S]
supply current                         21.3 uA       29.3 uA (fast)         [S], [D]
start-up, VREF within 1%               10.9 us       12.8 us (slow)         [S]
start-up overshoot over the end value  205 mV        541 mV (slow)          [D]
output noise, 0.1 to 10 Hz             93.5 uV rms   95.7 uV rms (fast)     [D]
output noise, 10 Hz to 100 kHz         302 uV rms    310 uV rms (fast)      [D]
loop phase margin                      63.7 deg      62.0 deg (slow)        [S]
loop gain margin                       19.7 dB       18.9 dB (fast)         [S]
=====================================  ============  =====================  =====

Errors before and after trim
----------------------------

Untrimmed output
  At the default code 16 the output is 425.36 mV at tt, 457.64 mV at slow and
  392.31 mV at fast (27 C, 1.2 V, [D] codes bench), a corner spread of +32.3 and
  -33.0 mV, almost all of it the DTMOSTs' level shift, which the gain trim removes
  without adding slope. The 40 mismatch samples of the trim row at slow [S] read
  484.0 mV at code 8 with 4.21 mV of sigma, about 3.7 mV at the 426 mV level, above the
  3 mV of the mismatch budget; their trimmed codes ran from 25 to 30.

Trimmed output
  The production trim lands 0.64 mV under the target at tt, 0.24 mV under at slow and
  1.27 mV over at fast [S]. All 40 mismatch samples at slow landed within 3 mV [S]. On
  the model, 300 drawn samples a corner landed within +-1.6 mV, except one at slow and
  one at fast whose target lay outside the code range [R].

Drift
  ==========  ===================  ==================  ======================================
  corner      untrimmed, code 16   trimmed (code)      trimmed model samples, mean, sigma, max
  ==========  ===================  ==================  ======================================
  tt          78.4 ppm/C           78.4 ppm/C (16)     79.1, 6.0, 101.4 ppm/C
  slow        86.9 ppm/C           88.8 ppm/C (27)     89.3, 7.5, 113.7 ppm/C
  fast        90.3 ppm/C           91.2 ppm/C (4)      97.7, 8.9, 125.8 ppm/C
  ==========  ===================  ==================  ======================================

  The untrimmed and trimmed columns are transistor runs ([D], [S]); the last column is
  [R], 300 samples a corner. The model's own nominal card gives 96.3 ppm/C at fast
  against the transistors' 91.2, so its fast samples read about 5 ppm/C high; the ten
  trimmed transistor samples a corner of ``make drift-mismatch`` (design notes, Drift
  records) spread 69.8 to 101.9, 72.8 to 111.5 and 80.7 to 110.0 ppm/C. The curves
  after trim:

  .. image:: datasheet_drift.png

Line and supply rejection
  The output moves 0.095 mV at tt and 0.117 mV at fast over 1.05 to 1.32 V [S]; the
  static part alone, from the model bench's core run at 27 C, is about 0.03 mV [M].
  Supply rejection at code 16 into 1 pF [D]:

  =======  ========  ========  ========  ========
  corner   10 Hz     1 kHz     10 kHz    1 MHz
  =======  ========  ========  ========  ========
  tt       83.1 dB   74.8 dB   55.4 dB   9.4 dB
  slow     65.7 dB   64.5 dB   50.6 dB   8.0 dB
  fast     78.4 dB   75.7 dB   59.0 dB   11.3 dB
  =======  ========  ========  ========  ========

  .. image:: datasheet_psrr.png

Start-up
  From a 10 us supply ramp the output is within 1% in 10.9 us at tt and 12.8 us at slow
  [S]. While the start-up kick holds VG low near the end of the ramp, VREF overshoots its
  end value by 205 mV at tt (peak at 6.4 us), 541 mV at slow (10.0 us, about 1.0 V, close
  to VDD) and 79 mV at fast (4.9 us) [D]. A load that cannot take twice its reference at
  power-up must be held off for the first 15 us.

  .. image:: datasheet_startup.png

Supply current
  21.3 uA at tt once settled [S], within the 24 uA that the specification states at
  typical. The start-up bench reads 16.4 uA at slow and 29.3 uA at fast [D], where the
  DTMOST and bias currents are at their largest.

Noise
  Output noise at code 16 into 1 pF from ``.noise`` on the Sparse solver [D]:

  =======  ===============  ===============  ==============  ================
  corner   10 Hz            1 kHz            0.1 to 10 Hz    10 Hz to 100 kHz
  =======  ===============  ===============  ==============  ================
  tt       13.8 uV/rtHz     1.61 uV/rtHz     93.5 uV rms     302 uV rms
  slow     13.8 uV/rtHz     1.60 uV/rtHz     93.5 uV rms     299 uV rms
  fast     14.1 uV/rtHz     1.66 uV/rtHz     95.7 uV rms     310 uV rms
  =======  ===============  ===============  ==============  ================

  Flicker noise dominates up to about 10 kHz, above which the density levels off near
  0.9 uV/rtHz. A per-device reading at tt and 1 kHz (a scratch run of the noise deck, not
  kept) put the op-amp's input pair, D1 and the source units first, and the rppd elements
  at about 6% of the noise power. A lone rppd element in the same
  deck gives exactly its 4kTR (ratio 1.0000 at every corner), so the resistors' noise is
  present in these figures. The specification sets no noise limit.

  .. image:: datasheet_noise.png

Trim
----

The code sets the gain ROUT / R1 by switching the same five segments in R1, R2 and RP,
so R1 / RP and with it the slope stay fixed. The output falls as the code rises.

=======  ==========  ==========  ==========  ===========  ==============
corner   code 0      code 16     code 31     span         step, least to
                                                          largest
=======  ==========  ==========  ==========  ===========  ==============
tt       477.32 mV   425.36 mV   385.74 mV   91.58 mV     2.39 to 3.58 mV
slow     513.33 mV   457.64 mV   415.17 mV   98.16 mV     2.56 to 3.81 mV
fast     440.49 mV   392.31 mV   355.60 mV   84.89 mV     2.21 to 3.41 mV
=======  ==========  ==========  ==========  ===========  ==============

All at 27 C and 1.2 V [D]. The target of 426 mV lies 10.8 mV inside the range at slow
and 14.5 mV at fast.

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
model). Trimmed as the transistors are, it agrees with them over -40 to 105 C within
0.074 mV at tt, 0.285 mV at slow and 0.817 mV at fast [M], against 1.5 mV allowed. It
carries no noise, dynamics or start-up.

Layout
------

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
- VREF overshoots during power-up (Start-up above).
- There is no power-down or enable pin.
