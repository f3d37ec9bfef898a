Iliref design review
====================

The plan was reviewed before design work by reading and hand calculation; nothing was
simulated in the review. A second reading of the plan and the specification added the
cases S1 to S3. Each finding below names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A PTAT trim turns the DTMOST corner shift (30 to 40 mV, constant) into a slope of
       230 to 360 ppm/C.
     - serious
     - Gain trim: matched ladders in R1, R2 and RP on the same five pins, so R1/RP is
       fixed and only ROUT/R1 moves. The DTMOST run measured the shift as +37.8 and
       -39.8 mV with under 0.6 mV of PTAT part.
     - drift row at every corner; ``make dtmost``
   * - R2
     - With the 1:8 split each D2 unit runs at ID/8, 53 nA at slow, -40 C, code 31.
     - serious
     - Branch B is fed by two source units and R2 = R1/2, so each D2 unit runs at ID1/4.
     - diode_current_min and diode_current_max rows
   * - R3
     - A PMOS pair on an NMOS load forces an NMOS second stage; its Miller capacitor ties
       VG to ground and rejection falls to 18 to 25 dB at 10 kHz.
     - serious
     - Folded first stage on a PMOS mirror, PMOS common-source second stage from VDD,
       Miller capacitor between them, so VG follows VDD.
     - psrr row at every corner
   * - R4
     - The 1/R ladder is lopsided around code 16 and its first step reaches 3.98 mV.
     - serious
     - Law sized with its log term, target at the middle of the typical span, and the
       procedure reports an unreachable target as an error.
     - codes bench (function and trim_step rows); trim rows; ``tests/test_trim.py``
   * - R5
     - Op-amp offset reaches VREF about 5.4 times and 100 um2 sources give 6 mV sigma.
     - serious
     - Source units of 128 um2 near gm/I of 10 /V, input pair of 300 um2 a side. The
       devices behind the pair turned out to dominate (8.5 mV of sigma from the op-amp
       alone), so the tail went to 2 uA and the folded sinks were degenerated.
     - mismatch_yield row (40 samples at slow); the runs in the design notes
   * - R6
     - Cc of 2 pF and a 2 uA second stage cross at 2.5 MHz near the node-B pole, 35 degrees.
     - serious
     - Second stage at 5 uA, Miller capacitor with a zero resistor.
     - loop_phase_margin and loop_gain_margin rows at every corner
   * - R7
     - Switches sized at their easiest corner reach 0.14 to 0.28 of a segment at 105 C and
       1.05 V with low rppd.
     - serious
     - Switches sized at the crossing (ss, 1.05 V, 105 C, bcs), on-switches of one ladder
       together under 0.2 unit.
     - switch_ron row at every corner; ``benches/ladder_alone.sp`` at the crossing
   * - R8
     - About 700 whole-circuit runs would be needed by per-code runs and faults.
     - serious
     - All codes in one transient, each trim's reads in two runs, faults aimed at the
       function bench.
     - CI wall time in the README
   * - R9
     - The DTMOST curvature bows about 4 mV at VREF against 3.0 mV allotted.
     - minor
     - Drift budget rebalanced. The DTMOST run measured 4.66 mV of bow on VA with PTAT
       bias.
     - drift row; ``make dtmost``
   * - R10
     - The diode current range was misquoted.
     - minor
     - Superseded by R2.
     - diode rows
   * - S1
     - With a 40 mV DTMOST shift and crossed rppd corners the span leaves at most 5 mV of
       cover against 9 mV of three-sigma mismatch, and neither the function row (no
       mismatch) nor mismatch_yield (slow only) shows it.
     - serious
     - Held in the first circuit: its 40 slow samples spread 9 mV in sigma and some fell
       beyond code 31. The op-amp was reworked to 3.0 mV of sigma and the target placed
       between the slow and fast ranges, which leaves 12.1 and 13.1 mV of cover at 27 C
       and 1.2 V. The project row cover_mismatch holds the cover to 9 mV, three sigma at
       the budget's 3 mV, at tt, slow and fast. Still open at the resistor crossings, which
       are not run.
     - cover_mismatch and mismatch_yield rows; the crossings are on the pending list
   * - S2
     - The whole-circuit rows judge the schematic, so a 0.5 pF coupling from VDD to node B
       in the drawn core (6 mV/V at 10 kHz) or the wire resistance around the RP units
       would pass unseen.
     - serious
     - Not built yet: once the core is drawn, its extracted netlist goes inside the top
       for every row but mismatch_yield, and each figure names its source.
     - listed on the pending list (the core is not drawn)
   * - S3
     - The gain trim flattens constant errors only. A PTAT mismatch error keeps part of
       its value as drift, and a mirror error of 6 mV at 27 C falls to 5 mV over the range
       because gm/I of the sources changes, leaving 2 mV of slope.
     - serious
     - Still open. A first look, ``signoff sim signoff/iliref.toml drift --corner CORNER
       --samples 10``, trimmed ten mismatch samples and gave 72.9 to 86.1 ppm/C at tt
       (77.5 without mismatch) and 69.9 to 84.8 ppm/C at slow (77.1), so mismatch adds up
       to about 0.6 mV of slope here rather than 2 mV. The fast corner, which misses the
       drift row without mismatch, was not run with it.
     - listed on the pending list
