Iliref design review
====================

The plan was reviewed before design work by reading and hand calculation; nothing was
simulated in the review. A second reading of the plan and the specification added the
cases S1 to S3. The first circuit was then reviewed on its netlists and waveforms (V1 to
V7), and the plan's curvature correction by hand calculation (C1 to C5). The drawn core,
the model and the datasheet were reviewed on a clean clone and extra runs (W1 to W9), and
the plan's stages 4 and 5 by hand calculation (P1 to P6). The trimmed parts, noise and
start-up were reviewed on a clean clone and extra runs (T1 to T7), and the plan's stages 5
to 7 by hand calculation (Q1 to Q5). Each finding below names the run or test that covers
it.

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
     - switch_ron row at every corner, on the extracted core too; the ladder bench at the
       crossing in ``make crossings``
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
       the budget's 3 mV, at tt, slow and fast. With the curvature correction the cover is
       10.8 and 14.5 mV at slow and fast. The crossings were run (see V4): at the passive
       crossings the cover is 1.0 and 1.5 mV, so this stays open.
     - cover_mismatch and mismatch_yield rows; ``make crossings``; pending list
   * - S2
     - The whole-circuit rows judge the schematic, so a 0.5 pF coupling from VDD to node B
       in the drawn core (6 mV/V at 10 kHz) or the wire resistance around the RP units
       would pass unseen.
     - serious
     - Built: the drawn core's extracted netlist goes inside the top for every row (see
       V7), and the README names the source of each figure. Resistance is not extracted
       (capacitance only), so the wire resistance around the RP units is still unseen.
     - every row of signoff/iliref.toml
   * - S3
     - The gain trim flattens constant errors only. A PTAT mismatch error keeps part of
       its value as drift, and a mirror error of 6 mV at 27 C falls to 5 mV over the range
       because gm/I of the sources changes, leaving 2 mV of slope.
     - serious
     - Still open. On the first circuit ten trimmed samples gave 72.9 to 86.1 ppm/C at tt
       and 69.9 to 84.8 ppm/C at slow. On the present tree ``make drift-mismatch`` gives
       69.8 to 101.9, 72.8 to 111.5 and 80.7 to 110.0 ppm/C at tt, slow and fast, with
       1.2 to 1.6 mV of sigma in the ends; the mirror and the op-amp carry most of it.
     - ``make drift-mismatch``; pending list
   * - V1
     - Drift misses at fast (107.3 ppm/C) with a 4.7 mV DTMOST bow, ends that move with the
       corner and the code, and trimmed mismatch samples spreading about +-8 ppm/C.
     - serious
     - Third-diode curvature correction (two dense fingers on half a source unit, fixed
       R3 of 120 kOhm), RP step 0.52% for a flat code slope, and the tt ends tilted so fast
       and slow balance. The nominal drift is 78.4, 88.8 and 91.2 ppm/C at tt, slow and
       fast on the extracted core. The aim of 85 ppm/C is missed at slow and fast, and
       trimmed mismatch samples reach past 100 ppm/C at slow (pending list).
     - drift row at every corner; ``make drift-mismatch`` and ``make drift-codes``
   * - V2
     - The folded sinks sit 7 to 21 mV inside VDSAT and the bias's XNCP keeps 16 mV at ss,
       105 C, 1.05 V.
     - serious
     - Sinks moved toward weak inversion on less degeneration, a denser cascode copy, and
       a clamp diode in the VCP drop. The least margin is 57 mV or more over five cases.
     - project row sat_margin at every corner; ``make blocks`` at the crossings
   * - V3
     - VREF overshoots to about 0.9 V near the end of the ramp at slow.
     - minor
     - Not bounded. The start-up bench prints the overshoot: 205 mV at tt, 541 mV at slow
       (VREF near 1.0 V at the end of the ramp) and 79 mV at fast. The datasheet gives the
       figures and asks a sensitive load to wait 15 us.
     - ``make datasheet`` (startup bench, overshoot_mv); datasheet, Start-up
   * - V4
     - The whole circuit never ran at the crossings.
     - serious
     - ``make crossings`` runs function, codes, startup and loop at ff 105 C 1.05 V, ss with
       low-resistance rppd and ff with high-resistance rppd, and the ladder and diode
       benches there and at ss 105 C 1.05 V; ``make blocks`` runs the op-amp and bias. The
       target moved to 426 mV, the one value inside every range; three sigma of cover is
       not reached at the passive crossings (pending list).
     - the crossing table in the design notes; pending list
   * - V5
     - A dip could leave the one-shot bias start-up off.
     - minor
     - Held: the project row dip_recovery drops VDD to 0.3 V (the level that took longest
       to return at slow in a sweep of 0, 0.3, 0.5 and 0.7 V) for 20 us; VREF returns in
       under 5 us at every corner.
     - project row dip_recovery at every corner
   * - V6
     - The psrr bench linearised at a fallback operating point.
     - minor
     - The psrr, loop and diode benches take their operating point from a 100 us power-up
       (the transient op) with no stepping, and the AC benches print its VREF, equal to the
       function bench's at tt (425.36 mV). signoff still notes the transient op for psrr
       and loop, so a Newton operating point of the running state stays open.
     - psrr, loop and diode benches; pending list
   * - V7
     - Every whole-circuit row judged the schematic core.
     - serious
     - The core is drawn, clean in DRC and LVS, and every whole-macro row runs on its
       extraction, mismatch_yield too (signoff keeps no single row on the schematic; its
       schematic run stands beside it). Magic's netlist holds no VDD to B coupling,
       and the thin rows moved by under 0.4 degrees and 0.04 ppm/C.
     - signoff/iliref_core.toml; every row of signoff/iliref.toml
   * - C1
     - A third diode as dense as D1 or sparser breaks the D2 floor or the supply budget.
     - serious
     - D3 runs 1.7 times denser than D1 on half a source unit. The least D2 unit is
       0.128 uA at slow and the supply current 21.3 uA at tt. R3 is not trimmed, because
       its switches would float near the diode voltage; the RP step takes out its code
       slope instead.
     - diode_current_min and supply_current rows; ``make drift-codes``
   * - C2
     - Any T ln T correction shrinks the trim span at fast.
     - serious
     - The span held at slow and fast (cover 10.8 and 14.5 mV at 27 C and 1.2 V, steps up to
       3.81 mV). At ss with low-resistance rppd and ff with high-resistance rppd the cover
       is 1.0 and 1.5 mV; a wider 1/R span would break the 4 mV step at ss, so the cure is a
       ladder linear in the code, not built.
     - function, cover_mismatch and trim_step rows; pending list for the crossings
   * - C3
     - A hot-side correction sized at tt fails at fast.
     - serious
     - Not kept. Tried on the new sizes in its threshold-tracking form (small DTMOSTs from
       A and B into a tap of ROUT): it lifts fast about 2.5 times as much as slow, because
       VA falls to about 0.16 V at ff and 105 C and the device sits near zero bias (fast
       99.4 ppm/C at a 0.10 V tap).
     - the curvature notes; Drift of trimmed parts, Nominal drift
   * - C4
     - Retuning the RP step alone leaves the ends above the aim.
     - minor
     - The tt ends were tilted to about -0.95 mV by RP, which balances slow (-2.78 mV) and
       fast (+1.32 mV).
     - ``make drift-codes``; drift row
   * - C5
     - The trim law used one step for all three ladders.
     - minor
     - The procedure fits the 1/R law to its two first readings and then reads the
       neighbours. Its tests now also land on a ladder with R1 and R2 stepping 0.65% and RP
       0.52% a code, the law of the ladders as built. The model fits each ladder on its
       own (base and unit of R1, R2 and RP) from the resistor block run.
     - ``tests/test_trim.py`` (gain_trim_ladder); model bench
   * - W1
     - Drift holds only for the nominal part: ten trimmed mismatch samples a corner put 4 of
       30 over 100 ppm/C (111.5 at slow), with 1.2 to 1.6 mV of ends sigma.
     - serious
     - Attribution on the landed tree (mirror first, op-amp second), then the source units
       degenerated by rppd and the op-amp's sinks and loads doubled in area. Ends sigma
       (all mismatch, ten samples) 0.42 mV at slow and 0.58 mV at fast, from 1.21 and
       1.60; the nominal aim of 85 ppm/C is missed after three attempts (89 at slow,
       91 at fast) and stays pending.
     - drift_samples row (ten trimmed samples at slow and fast, each at most 100 ppm/C);
       ``make attribution``; ``make drift-samples``
   * - W2
     - Output noise 93.5 uV rms from 0.1 to 10 Hz, about one LSB rms of a 12-bit converter.
     - serious
     - Breakdown by device (D1, the pair, the source units and the op-amp's loads led), then
       the pair at 600 um2 a side, the op-amp's sinks and loads at twice their area, and the
       source units' degeneration, which takes their share to a few percent. The row reads
       67.0, 62.6 and 72.0 uV rms at tt, slow and fast; the 50 uV stretch row is missed.
     - noise row (75 uV rms at every corner) and its 50 uV stretch row; noise_rppd row;
       ``make noise-breakdown``
   * - W3
     - VREF rides the supply ramp to about 1.0 V at slow (541 mV over its settled value).
     - serious
     - A supply detector holds VG at VDD until the op-amp can lift it, the kick is smaller
       than the pair's tail and waits for the hold, and the bias start-up copy charges its
       capacitor faster. The row reads under 0.002% at every corner, and the start-up takes
       26.3 us at slow.
     - startup_overshoot row (10% at every corner); startup, bias_startup and dip_recovery
       rows; the 40 trimmed samples of mismatch_yield
   * - W4
     - The trim cover at the passive crossings is 1.0 and 1.5 mV against 9 mV.
     - minor
     - None: no series 5-bit gain trim reaches it under the 4 mV step row. The analysis and
       three recorded attempts are in the design notes.
     - pending row trim_cover_mismatch; ``make crossings``
   * - W5
     - Drift was never run at the crossings.
     - serious
     - ``make crossings`` runs the drift bench at ss with low-resistance rppd and ff with
       high-resistance rppd. It reads 82.9 ppm/C at ss with bcs and 128.9 ppm/C at ff with
       wcs, where the rppd sheet's slope adds to the ff card's; that miss is listed with
       its figure, as are the margin misses at three crossings.
     - ``make crossings``; the crossings record in the design notes
   * - W6
     - The schematic stand-in for mismatch_yield ran once, by hand.
     - minor
     - A second configuration, signoff/iliref_schematic.toml, simulates every block from
       its schematic and carries the 40 trimmed samples at slow as a project row.
     - mismatch_yield_schematic row in CI
   * - W7
     - The drift read dominates CI at about 6 minutes a run.
     - minor
     - 11 temperatures and 50 us power-ups: the same box within 0.05 ppm/C at tt, slow and
       fast, in about a third of the time.
     - bench time table in the README
   * - W8
     - The model misses the ladder switches' gate leakage (0.46 mV high at code 4 at fast).
     - minor
     - The model gains the switches' gate-current lift on each ladder, fitted from a
       ladder block run, and its source-unit run now includes the start-up replica's
       draw. model_agreement reads 0.070, 0.309 and 0.426 mV, and the model trims to the
       transistors' code at fast. Its nominal fast drift still reads 3.35 ppm/C above the
       transistors, a bow that the term does not explain.
     - model_agreement row; the model's mismatch record
   * - W9
     - Only the core is drawn; the source units, whose ratio errors lead the trimmed
       spread, have no layout.
     - serious
     - Open: the whole macro is drawn in the next stage of the plan.
     - pending list
   * - P1
     - The trimmed-sample budget did not add up, and re-tilting alone leaves about
       90 ppm/C at slow and fast.
     - serious
     - Ends sigma 0.42 mV at slow and 0.58 mV at fast against the 0.55 mV budget; at
       fast the bias and start-up group leads (0.43 mV). Options 2 and 3 of the plan were
       tried at ff and ss on the new sizes and neither took 0.3 mV off the box at fast, so
       the nominal aim stays pending with its figures.
     - drift_samples row; drift row; Drift of trimmed parts in the design notes
   * - P2
     - More mirror area breaks another row.
     - serious
     - The mirror's share was cut by degeneration, which loads no node; the loop gained
       phase margin (62.0 to 79.6 degrees at slow). Each step's phase margin, rejection and
       supply current is tabled in the design notes.
     - loop, psrr, supply_current and sat_margin rows
   * - P3
     - The drift sizing does not reach the noise aim.
     - serious
     - Sizes from the noise breakdown. The 75 uV row is met; the 50 uV stretch row is not.
     - noise and noise_stretch rows; ``make noise-breakdown``
   * - P4
     - Two of the plan's trim-law forms cannot be built.
     - serious
     - The crossing cover stays pending as out of reach, with the analysis.
     - pending row trim_cover_mismatch; ``make crossings``
   * - P5
     - The CI time did not add up (33 to 48 min).
     - serious
     - Crossings stay recorded runs, trimmed samples run at slow and fast only, the drift
       read is a third of its former cost. The last clean-clone CI took 606 s on 8
       cores with all three configurations.
     - CI wall time and the bench time table in the README
   * - P6
     - Drift at the crossings was not estimated.
     - minor
     - Run, see W5.
     - ``make crossings``
   * - T1
     - Drift holds at the three corners but not over the process: 40 trimmed parts from
       the kit's statistical models with mismatch at 1.2 V put 5 of 40 over 100 ppm/C
       (mean plus three sigma 112.6), and their ends follow the rppd sheet at -31.8 mV
       per unit of ln R.
     - serious
     - Measured first: ``make process-drift`` reproduced the review's figures on the tree
       before this stage (5 of 40 over, mean 83.2, sigma 9.8, worst 101.3, -30.8 mV per
       unit of ln R). ``make sheet-sensitivity`` puts all of it in the core's ratio
       resistors, and a probe of the inner nodes splits it into VA's own term (-19.3 mV
       at VREF, D1's slope factor near 1.3) and the PTAT voltage growing with the current
       level (-10.1 mV through ROUT/2RP). Three attempts (lower-density DTMOSTs, a dense
       D3 against them, lower-density D2 units alone) took it to -20 mV at best and each
       cost a row; VA's own term stays near -15 mV for any density. On the final tree
       2 of 40 are over 100 ppm/C (worst 104.1), mean 83.6, sigma 9.4, mean plus three
       sigma 111.7, and -30.2 mV per unit of ln R. Pending with these figures.
     - ``make process-drift`` and ``make sheet-sensitivity``; pending row process_drift;
       Drift over the process in the design notes
   * - T2
     - Cascodes leave saturation at hot, 1.05 V crossings (-67.3 mV at ss, 105 C, 1.05 V
       with bcs).
     - serious
     - The cascode replica takes its drop from a tenth of a source unit on ten times its
       resistor, the cascodes' wells sit on their sources, and the NMOS cascode bias gains
       a flat part. XNCP reads 122.7 mV and XCR 61.1 mV there, and the least margin at
       every crossing is 40.0 mV (XSR) or more; XOSC keeps 45.1 mV and XSR 40.0 mV at
       that crossing, where the rail leaves about 100 mV for each stacked pair. Those two
       stay pending.
     - ``make crossings`` (margin); sat_margin row; pending row sat_margin_crossings
   * - T3
     - A 1 us supply ramp overshoots VREF by 35% at slow.
     - serious
     - The hold also waits for a timer that starts when the bias carries current, so the
       op-amp's own bias has settled before the loop is released. A 1 us ramp now
       overshoots by 0.19% at most at the corners and at the crossings.
     - startup_fast, startup_fast_overshoot and bias_startup_fast rows at every corner;
       ``make crossings`` (startup at both ramps)
   * - T4
     - The model has no planted fault of its own.
     - minor
     - A patch to the model that takes ROUT at its 27 C value at every temperature, so
       that ROUT/R1 no longer tracks. model_agreement reads 5.93 mV at tt with it.
     - the faults check (model_rout_no_tc)
   * - T5
     - Drift at ff with high-resistance rppd reads 128.9 ppm/C.
     - minor
     - Follows T1: the same sheet term at three sigma, unchanged by this stage
       (130.2 ppm/C). Pending.
     - ``make crossings`` (drift); pending row drift_crossings
   * - T6
     - The bias and start-up group leads the trimmed spread at fast (0.43 mV).
     - minor
     - ``make attribution-bias`` names the off kick and hold switches XIS and XISD
       (0.385 mV of the group's 0.506 mV at fast; the switches alone 0.332 mV): their
       leakage difference at 105 C reads as op-amp offset. At w=1u, l=8u from 2u/2u they
       give 0.054 mV, with the nominal fast drift, start-up, dip and mismatch_yield
       unchanged.
     - ``make attribution-bias``
   * - T7
     - The model's nominal drift at fast reads 3.35 ppm/C above the transistors.
     - minor
     - The model bench now prints both curves' box and ends. At fast the model reads 93.95 against 90.57 ppm/C (3.38 apart),
       at tt 79.20 against 79.92 and at slow 91.00 against 90.32. The model less the
       transistors at fast rises from +0.07 mV at -40 C to +0.32 mV at 10 C, falls to
       +0.21 mV at 80 C and rises again to +0.42 mV at 105 C; the level part is the
       code-dependent offset already noted, and the hot rise was not traced to a term.
     - model bench (transistor_ppm_per_c, model_ppm_per_c); Verilog-A model in the design
       notes
   * - Q1
     - The supply row cannot hold a full-unit replica or the buffer.
     - serious
     - The replica copies a tenth of a source unit and the NMOS cascode bias a sixteenth,
       0.27 uA together. The supply current at tt reads
       21.68 uA (21.41 before), under the 23 uA aim. The buffer and the chopped mode get their own rows
       when they are built.
     - supply_current row
   * - Q2
     - The power-down header's drop binds at ss, 105 C, 1.05 V, not at fast.
     - serious
     - The margins there are 40.0 mV (XSR) and 45.1 mV (XOSC) before any header; the
       header of stage 7 needs those devices' VDSAT lowered first. Open for stage 7.
     - margin bench at the crossings with the header in place (stage 7); pending row
       sat_margin_crossings
   * - Q3
     - One static code cannot trim both the plain and the chopped mode.
     - serious
     - Open for stage 7, which builds the chopped mode.
     - trim rows in the chopped mode (stage 7)
   * - Q4
     - Removing the unknown half of the sheet term is not enough.
     - serious
     - Confirmed by the attempts of T1: VA's own term alone is near -15 mV per unit of ln
       R for any DTMOST density. No term of the other sign was found that does not bring
       a spread of its own; a slope trim needs pins and a forced-current test.
     - ``make process-drift``; pending row process_drift
   * - Q5
     - The core's input pair keeps 49.0 mV at ff, 105 C, 1.32 V with wcs.
     - serious
     - Less sink degeneration (27 kOhm from 30, the copies 81 kOhm from 90): 55.7 mV there,
       the sinks 52.0 mV at ff, 105 C, 1.05 V with bcs, for 2.7% more offset sigma and
       0.2 uV rms more noise at fast.
     - ``make crossings`` (margin); sat_margin row; noise row
