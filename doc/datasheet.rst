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
[B]     ``make noise-breakdown`` on this tree, tt                                   extracted
[R]     the steps of ``make model-grid`` and ``make model-mismatch``, as recorded   model
        in the design notes (Records on the model)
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
VREF after trim, 27 C, 1.2 V              425.29 mV     427.04 mV (fast)       [S]
trim error                                -0.71 mV      +1.04 mV (fast)        [S]
drift after trim, box, -40 to 105 C       79.0 ppm/C    91.2 ppm/C (fast)      [S]
drift of ten trimmed samples a corner     slow, fast    97.9 ppm/C (fast)      [S]
line, 1.05 to 1.32 V, code 16             0.065 mV      0.100 mV (fast)        [S]
supply rejection at 10 kHz, 1 pF          58.9 dB       51.9 dB (slow)         [S]
supply current                            21.4 uA       29.4 uA (fast)         [S], [D]
start-up, VREF within 1%                  13.2 us       26.3 us (slow)         [S]
start-up overshoot over the end value     0.000015%     0.0019% (slow)         [S]
output noise, 0.1 to 10 Hz                67.0 uV rms   72.0 uV rms (fast)     [S]
output noise, 10 Hz to 100 kHz            274 uV rms    287 uV rms (fast)      [D]
loop phase margin                         70.7 deg      69.3 deg (fast)        [S]
loop gain margin                          23.2 dB       21.3 dB (fast)         [S]
DTMOST unit current, least (a D2 unit)    0.142 uA      0.128 uA (slow)        [S]
DTMOST unit current, largest (D1)         1.085 uA      1.216 uA (fast)        [S]
========================================  ============  =====================  =======

Every figure that a row judges meets its limit. The supply current is judged at tt only,
where the specification states it. The stretch aims of 50 ppm/C, 55 dB and 50 uV rms are
not met.

Errors before and after trim
----------------------------

Untrimmed output
  At the default code 16 the output is 425.29 mV at tt, 457.67 mV at slow and
  392.10 mV at fast (27 C, 1.2 V, [D] codes bench), a corner spread of +32.4 and
  -33.2 mV, almost all of it the DTMOSTs' level shift, which the gain trim removes
  without adding slope. The target lies 10.8 mV inside the code range at slow, the
  tightest corner, which covers three sigma of untrimmed mismatch (at least 9 mV) [S].

Trimmed output
  The production trim lands 0.71 mV under the target at tt, 0.20 mV under at slow and
  1.04 mV over at fast [S]. All 40 mismatch samples of the yield row at slow landed
  within 3 mV [S]. On the model, 300 drawn samples a corner all landed within 3 mV, with
  errors within +-1.47, +-1.36 and +-1.61 mV and codes 13 to 18, 24 to 30 and 2 to 7
  at tt, slow and fast [R].

Drift
  ======  ============  ==============  ===============  ==================  ============
  corner  untrimmed,    trimmed         ten trimmed      model samples,      model
          code 16 [D]   (code) [S]      samples [S]      mean, sigma, max    samples
                                                         [R]                 over 100
  ======  ============  ==============  ===============  ==================  ============
  tt      79.0 ppm/C    79.0 ppm/C      not run          77.1, 4.8, 92.9     0 of 300
                        (16)
  slow    87.5 ppm/C    89.3 ppm/C      82.8 to 96.0     88.9, 5.0, 105.4    3 of 300
                        (27)            ppm/C
  fast    90.3 ppm/C    91.2 ppm/C      84.3 to 97.9     95.5, 4.3, 106.5    49 of 300
                        (4)             ppm/C
  ======  ============  ==============  ===============  ==================  ============

  The ten trimmed samples a corner are mismatch seeds 1 to 10, each trimmed by the
  production procedure and held to 100 ppm/C (row drift_samples), and all twenty meet
  it. The model samples are 300 cards a corner drawn with the spread of ten fitted
  samples at tt. The model's own nominal card, trimmed, gives 96.0 ppm/C at fast against
  the transistors' 92.7 ppm/C on the same 17-temperature curve (design notes, Records on
  the model), so its fast samples read about 3.3 ppm/C high and their 49 over 100 ppm/C
  overstate the transistors. The nominal curves after trim [D]:

  .. image:: datasheet_drift.png

Line and supply rejection
  At code 16 the output moves 0.065 mV at tt, 0.090 mV at slow and 0.100 mV at fast over
  1.05 to 1.32 V [S]. At other codes the gate current of the ladder switches adds a line
  term that grows with temperature. On the model grid it is largest at code 7 at fast and
  105 C, 0.53 mV, and a transistor read there agreed (design notes, Records on the model)
  [R]. Fast parts trim to low codes, so this is the line a fast part can see when hot.
  Supply rejection at code 16 into 1 pF [D]:

  =======  ========  ========  ========  ========
  corner   10 Hz     1 kHz     10 kHz    1 MHz
  =======  ========  ========  ========  ========
  tt       80.1 dB   77.1 dB   58.9 dB   19.5 dB
  slow     64.8 dB   64.1 dB   51.9 dB   18.6 dB
  fast     80.1 dB   78.8 dB   62.9 dB   20.6 dB
  =======  ========  ========  ========  ========

  .. image:: datasheet_psrr.png

Start-up
  The macro holds itself off until the supply reaches about 0.87 V at slow, 0.68 V at tt
  and 0.56 V at fast (design notes, Start-up of the core loop and Design failures). While
  the hold lasts, VG is tied to VDD and the core carries nothing. After it, the start-up
  draws 0.25 uA from the op-amp's folding node DN for as long as A lies below its
  reference diode. The op-amp takes this as an input offset of a few mV, so the core
  comes up at the rate of the Miller capacitor.

  From a 10 us supply ramp the output is within 1% in 13.2 us at tt, 26.3 us at slow and
  12.5 us at fast, and the bias current within 9.5, 21.9 and 9.5 us [S]. The output
  peaks under 0.002% over its end value at every corner (0.0019% at slow, the largest)
  [S], so there is no overshoot to speak of. On its way up VREF can rise and fall once
  below its end value: about 0.1 V at fast while the supply passes 0.49 V, and 0.25 V at
  tt near 7.5 us [D].

  .. image:: datasheet_startup.png

Supply current
  21.4 uA at tt once settled [S], within the 24 uA that the specification states at
  typical. The start-up bench reads 16.4 uA at slow and 29.4 uA at fast [D], where the
  DTMOST and bias currents are at their largest.

Noise
  Output noise at code 16 into 1 pF from ``.noise`` on the Sparse solver. The noise row
  holds the 0.1 to 10 Hz figure to 75 uV rms at every corner, and it reads 67.0, 62.6
  and 72.0 uV rms at tt, slow and fast [S]. The stretch aim of 50 uV rms is not met. A
  lone rppd element in the same deck gives its 4kTR (ratio 1.00 at every corner, row
  noise_rppd [S]), so the resistors' noise is present in these figures. Densities and the
  wide band [D]:

  =======  ===============  ===============  ==============  ================
  corner   10 Hz            1 kHz            0.1 to 10 Hz    10 Hz to 100 kHz
  =======  ===============  ===============  ==============  ================
  tt       9.90 uV/rtHz     1.27 uV/rtHz     67.0 uV rms     274 uV rms
  slow     9.25 uV/rtHz     1.20 uV/rtHz     62.6 uV rms     264 uV rms
  fast     10.64 uV/rtHz    1.35 uV/rtHz     72.0 uV rms     287 uV rms
  =======  ===============  ===============  ==============  ================

  Flicker noise dominates up to about 10 kHz, above which the density levels off near
  0.85 uV/rtHz. ``make noise-breakdown`` integrates each device group's spectrum over
  0.1 to 10 Hz at tt. On this tree [B] it puts D1 first with 41.4% of the power, then the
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
tt       477.25 mV   425.29 mV   385.69 mV   91.55 mV     2.39 to 3.58 mV
slow     513.36 mV   457.67 mV   415.21 mV   98.14 mV     2.56 to 3.81 mV
fast     440.25 mV   392.10 mV   355.41 mV   84.84 mV     2.21 to 3.41 mV
=======  ==========  ==========  ==========  ===========  ==============

All at 27 C and 1.2 V [D]. The target of 426 mV lies 10.8 mV inside the range at slow
and 14.3 mV at fast [S].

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
Trimmed as the transistors are, it agrees with them over -40 to 105 C within 0.070 mV at
tt, 0.309 mV at slow and 0.426 mV at fast [S], against 1.5 mV allowed. It carries no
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
  up to 26.3 us after the start of a 10 us ramp at slow.
- There is no power-down or enable pin.
