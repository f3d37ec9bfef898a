# Iliref

Iliref is a trimmed sub-1 V voltage reference macro for IHP SG13G2. It gives a 426 mV
output (VREF) from a 1.2 V core rail that may sag to 1.05 V, for the ADC reference and
sensor bias of a sensor-interface chip. The core is a current-mode (Banba-type) reference
whose diodes are DTMOSTs: sg13_lv_pmos devices with gate, drain and their own n-well tied.
An op-amp holds the two diode nodes A and B equal by driving the gates of a cascoded PMOS
source set, and a copy of the unit current into ROUT gives VREF. A third pair of dense
DTMOST fingers at node C, fed by half a source unit and tied to A and B through R3 and
R3/2, takes part of the DTMOST's curvature out. A 5-bit gain trim sets matched rppd
ladders in RP, R1 and R2 from static pins, and a Python procedure picks the code in
production. The diode array, the op-amp's input pair and the trim ladders are drawn as one
core by a klayout.db script; the other blocks are hand-written SPICE.

```
          VDD ──────────┬───────────────┬─────────────────────────┐
                        │               │                         │
                 ┌──────┴──────┐  ┌─────┴──────┐           ┌──────┴──────┐
                 │ iliref_bias │  │ iliref_amp │           │iliref_mirror│
                 │ beta mult.  │  │ folded +CS ├── VG ─────┤ 4.5 cascoded│
                 │ + start-up  │  │Miller 3.5pF│           │ PMOS units  │
                 └──┬──────────┘  └──┬────┬───┘           └─┬──┬──┬──┬──┘
          VBP VBN VCP VCN            │DP DN│TAIL             A│ B│ C│  │VREF
                    │          ┌─────┴────┴───┐             │  │  │  │
             ┌──────┴──────┐   │ iliref_core  ├──── A ──────┘  │  │  │
             │iliref_start ├─A─┤ (drawn) D1,  ├──── B ─────────┘  │  │
             │ kick on DN  │   │ 8 x D2, 2 x  ├──── C ────────────┘  │
             └─────────────┘   │ D3, pair,    │◄── TRIM0..TRIM4      │
                               │ trim ladders │                      │
                               └──────┬───────┘                      │
                               ┌──────┴───────┐                      │
                               │  iliref_res  │ R1, R2, RP, R3, ROUT ┘
                               └──────────────┘
          VSS ──────────────────────────────────────────────────────────
```

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.05 to 1.32 V core rail |
| VSS | supply | ground |
| VREF | output | reference output, rated into 1 pF |
| TRIM0 to TRIM4 | static inputs | trim code, TRIM4 the most significant bit, CMOS levels of VDD |

## Results

Every row of `signoff/iliref.toml` is judged with the drawn core's extracted netlist
(capacitance only) inside the schematic blocks, which carry junction areas and estimated
wire loads. That includes mismatch_yield, which the specification states on the schematic,
because signoff cannot keep one row on the schematic; its schematic run stands beside it.
The extracted columns come from the whole `signoff run signoff/iliref.toml` of this tree in
its last `.ci/run` on a clean clone, 2026-12-25; the schematic column comes from `signoff
sim signoff/iliref.toml ... --schematic --samples 0` of the same tree, and for
mismatch_yield from `signoff sim signoff/iliref.toml trim --corner slow --schematic`.
model_agreement compares the fitted Verilog-A model with the transistors; no other figure
here comes from the model. The limits are the specification's; dip_recovery, sat_margin
and cover_mismatch are project rows. doc/datasheet.rst gives every error before and after
trim, the noise, the start-up overshoot and the code table.

| row | limit | extracted, tt | extracted, worst corner | schematic, worst corner |
|---|---|---|---|---|
| function_tt: untrimmed VREF, code 16 | 400 to 500 mV | 425.36 mV | (tt only) | 425.36 mV |
| function: target inside the code range, 27 C, 1.2 V | at least 0 mV | 40.26 mV | 10.83 mV (slow) | 10.83 mV (slow) |
| cover_mismatch: the same cover | at least 9 mV | 40.26 mV | 10.83 mV (slow) | 10.83 mV (slow) |
| trim_error after the production trim | within 3 mV | -0.64 mV | 1.27 mV (fast) | 1.27 mV (fast) |
| trim_target | 400 to 500 mV | 426 mV | 426 mV | 426 mV |
| trim_step, largest step between codes | at most 4 mV | 3.58 mV | 3.81 mV (slow) | 3.81 mV (slow) |
| switch_ron, switch against its segment | at most 0.1 | 0.0123 | 0.0146 (fast) | 0.0147 (fast) |
| mismatch_yield, 40 trimmed samples | at least 0.975 | (slow only) | 1.0, 40 of 40 (slow) | 1.0, 40 of 40 (slow) |
| diode_current_min, a D2 unit | at least 0.1 uA | 0.142 uA | 0.128 uA (slow) | 0.128 uA (slow) |
| diode_current_max, D1 | at most 2 uA | 1.087 uA | 1.218 uA (fast) | 1.218 uA (fast) |
| drift, box method, -40 to 105 C | at most 100 ppm/C | 78.4 ppm/C | 91.2 ppm/C (fast) | 91.1 ppm/C (fast) |
| line, 1.05 to 1.32 V | at most 1.5 mV | 0.095 mV | 0.117 mV (fast) | 0.117 mV (fast) |
| psrr at 10 kHz into 1 pF | at least 45 dB | 55.4 dB | 50.6 dB (slow) | 50.6 dB (slow) |
| supply_current | at most 24 uA | 21.3 uA | (tt only) | 21.3 uA |
| startup, VREF within 1% | at most 100 us | 10.9 us | 12.8 us (slow) | 12.8 us (slow) |
| bias_startup | at most 100 us | 9.5 us | 10.6 us (slow) | 10.6 us (slow) |
| loop_phase_margin | at least 45 deg | 63.7 deg | 62.0 deg (slow) | 62.4 deg (slow) |
| loop_gain_margin | at least 10 dB | 19.7 dB | 18.9 dB (fast) | 19.0 dB (fast) |
| dip_recovery: VREF back within 1% after a 20 us dip to 0.3 V | at most 100 us | 4.0 us | 4.9 us (slow) | 4.8 us (slow) |
| sat_margin: least VDS over VDSAT in the op-amp, bias and mirror | at least 50 mV | 75.9 mV | 66.9 mV (slow) | 66.9 mV (slow) |
| model_agreement, model against transistors over temperature | at most 1.5 mV | 0.074 mV | 0.817 mV (fast) | |
| drift_stretch (gates nothing) | at most 50 ppm/C | 78.4 ppm/C | 91.2 ppm/C (fast) | 91.1 ppm/C (fast) |
| psrr_stretch (gates nothing) | at least 55 dB | 55.4 dB | 50.6 dB (slow) | 50.6 dB (slow) |

The slow corner is ss, 1.05 V, -40 C with high-resistance rppd; the fast corner is ff,
1.32 V, 105 C with low-resistance rppd. Rows with a stated condition (27 C and 1.2 V for
the trim and code rows) are run at that condition on each corner's models.

The drawn core (`signoff run signoff/iliref_core.toml`) is 210.1 x 251.1 um, clean in the
kit's DRC deck, matched in LVS, and gives switch_ron of 0.0146 at fast on its own
extraction. Its planted fault, an open n-well tie in every DTMOST unit, is caught by LVS.
`make rules` measures LU.b and the wide-line spacing rules on its GDS with the project's
own script, and passes.

Two planted circuit faults are caught: the op-amp's inputs swapped (function_tt) and the
R1 ladder's bit-4 segment short by three elements (trim_step 28.5 mV at slow), which also
moves the model's fitted R1 step from 0.648% to 0.492% a code.

What is still open stands in `signoff/pending`, printed by every CI run: the drift of
trimmed mismatch samples, the trim cover at the passive crossings, the input pair's margin
at fast, the AC benches' operating point, and mismatch_yield running on the extraction
where the specification asks for the schematic.

## Set-up and use

The project needs ngspice 45, KLayout with its Python module, Magic and Netgen (through
`signoff`), OpenVAF, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3
with NumPy, pytest and matplotlib, GNU make, and `signoff`, the sign-off command of this workplace, which the
project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything still failing is on the pending list.

    make test    # what CI runs: pytest, the layout rules, then signoff run on each configuration in signoff/
    make tt      # every bench of the whole macro at tt, one row a line

`bash .ci/run` installs what the tests need and calls `make test`. Its last run on a clean
clone took 830 s on 8 cores: 191 pytest cases passed, the layout rules passed, and both
configurations gave `SIGNOFF PASS` (the whole macro with 21 of 21 rows and both circuit
faults caught; the drawn core with DRC, LVS, its row and its layout fault). The project's
own open items stay on the pending list, which every run prints.

| target | what it does |
|---|---|
| `make model` | compiles model/iliref.va with OpenVAF into build/model/iliref.osdi |
| `make datasheet` | the datasheet's runs at tt, slow and fast, then its plots in doc/ |
| `make model-fit`, `make model-grid` | the model fitted at the corners, then VREF over every code, supply and temperature |
| `make model-mismatch` | 300 model samples a corner drawn from fits at ten mismatch samples, trimmed and run over temperature |
| `make layout` | draws the core, build/gds/iliref_core.gds |
| `make extracted` | extracts the core with `signoff extract` and reduces the netlist for the whole-macro benches |
| `make rules` | the project's own LU.b and wide-line spacing checks on the core's GDS |
| `make plot` | redraws doc/iliref_core_layout.png |
| `make blocks` | op-amp and bias generator alone at the corners and crossings |
| `make crossings` | the whole macro's function, codes, startup, loop, ladder and diode benches at the crossings |
| `make drift-codes` | drift at fixed codes 4, 15 and 26 at tt, slow and fast |
| `make drift-mismatch` | drift of ten trimmed mismatch samples at tt, slow and fast |
| `make dtmost`, `make dtmost-geometry` | DTMOST characterisation and the size study |

Their results are recorded in doc/design_notes.rst, failures too.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; `iliref_res.sp` and `iliref_ladders.sp` are generated by `tools/gen_res.py` |
| model/ | the Verilog-A model |
| layout/ | the core's klayout.db script and its plot |
| benches/ | ngspice decks, one a bench, and `target.inc` with the trim target |
| iliref/ | production trim, the command benches, the model's block runs, fit and records, the layout rule script and the netlist reduction |
| tools/ | resistor netlist generator, DTMOST summaries and the datasheet's plot script |
| signoff/ | sign-off configurations, locked limits and the pending list |
| runs/ | configurations for the records kept outside CI (crossings, drift at fixed codes, the model's fits, the datasheet) |
| tests/ | pytest cases, planted faults |
| doc/ | datasheet with its plots, design notes, the design review and the layout plot |
