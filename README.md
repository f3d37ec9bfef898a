# Iliref

Iliref is a trimmed sub-1 V voltage reference macro for IHP SG13G2. It gives a 424 mV
output (VREF) from a 1.2 V core rail that may sag to 1.05 V, for the ADC reference and
sensor bias of a sensor-interface chip. The core is a current-mode (Banba-type) reference
whose diodes are DTMOSTs: sg13_lv_pmos devices with gate, drain and their own n-well tied.
An op-amp holds the two diode nodes A and B equal by driving the gates of a cascoded PMOS
source set, and a copy of the unit current into ROUT gives VREF. A 5-bit gain trim sets
matched rppd ladders in RP, R1 and R2 from static pins, and a Python procedure picks the
code in production.

```
          VDD ──────────┬───────────────┬─────────────────────────┐
                        │               │                         │
                 ┌──────┴──────┐  ┌─────┴──────┐           ┌──────┴──────┐
                 │ iliref_bias │  │ iliref_amp │           │iliref_mirror│
                 │ beta mult.  │  │ folded +CS ├── VG ─────┤ 4 cascoded  │
                 │ + start-up  │  │ Miller 5 pF│           │ PMOS units  │
                 └──┬──────────┘  └──┬────┬───┘           └─┬───┬───┬───┘
          VBP VBN VCP VCN            │DP DN│TAIL             A│  B│   │VREF
                    │          ┌─────┴────┴───┐             │   │   │
             ┌──────┴──────┐   │ iliref_core  ├──── A ──────┘   │   │
             │iliref_start ├─A─┤ D1, 8 x D2,  ├──── B ──────────┘   │
             │ kick on DN  │   │ input pair,  │                     │
             └─────────────┘   │ trim ladders │◄── TRIM0..TRIM4     │
                               └──────┬───────┘                     │
                               ┌──────┴───────┐                     │
                               │  iliref_res  │ R1, R2, RP, ROUT ───┘
                               └──────────────┘
          VSS ─────────────────────────────────────────────────────────
```

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.05 to 1.32 V core rail |
| VSS | supply | ground |
| VREF | output | reference output, rated into 1 pF |
| TRIM0 to TRIM4 | static inputs | trim code, TRIM4 the most significant bit, CMOS levels of VDD |

## Results at tt

Schematic figures of every block on transistors, with junction areas and estimated wire
loads, from the `signoff run signoff/iliref.toml` of the last `.ci/run` on a clean clone, 2026-12-25, on the circuits of this tree (tt corner: 27 C,
1.2 V, typical models). No figure here comes from an extracted layout or from the model,
since neither is built yet. The limits are the specification's.

| row | limit | tt | worst of tt, slow and fast |
|---|---|---|---|
| function_tt: untrimmed VREF, code 16 | 400 to 500 mV | 422.0 mV | (tt only) |
| function: target inside the code range, 27 C, 1.2 V | at least 0 mV | 41.0 mV | 12.1 mV (slow) |
| cover_mismatch (project row): the same cover | at least 9 mV | 41.0 mV | 12.1 mV (slow) |
| trim_error after the production trim | within 3 mV | 0.84 mV | 0.94 mV (slow) |
| trim_target | 400 to 500 mV | 424 mV | 424 mV |
| trim_step, largest step between codes | at most 4 mV | 3.52 mV | 3.74 mV (slow) |
| switch_ron, switch against its segment | at most 0.1 | 0.0123 | 0.0145 (fast) |
| mismatch_yield, 40 trimmed samples | at least 0.975 | (slow only) | 1.0, 40 of 40 (slow) |
| diode_current_min, a D2 unit | at least 0.1 uA | 0.154 uA | 0.139 uA (slow) |
| diode_current_max, D1 | at most 2 uA | 1.18 uA | 1.33 uA (fast) |
| drift, box method, -40 to 105 C | at most 100 ppm/C | 77.5 ppm/C | **107.3 ppm/C (fast), pending** |
| line, 1.05 to 1.32 V | at most 1.5 mV | 0.19 mV | 0.30 mV (fast) |
| psrr at 10 kHz into 1 pF | at least 45 dB | 53.1 dB | 49.3 dB (slow) |
| supply_current | at most 24 uA | 21.1 uA | (tt only) |
| startup, VREF within 1% | at most 100 us | 10.8 us | 11.9 us (slow) |
| bias_startup | at most 100 us | 9.5 us | 10.8 us (slow) |
| loop_phase_margin | at least 45 deg | 65.1 deg | 63.0 deg (slow) |
| loop_gain_margin | at least 10 dB | 20.8 dB | 19.4 dB (fast) |
| model_agreement | at most 1.5 mV | not built | not built, pending |
| drift_stretch (gates nothing) | at most 50 ppm/C | 77.5 ppm/C | 107.3 ppm/C (fast) |
| psrr_stretch (gates nothing) | at least 55 dB | 53.1 dB | 49.3 dB (slow) |

The slow corner is ss, 1.05 V, -40 C with high-resistance rppd; the fast corner is ff,
1.32 V, 105 C with low-resistance rppd. Rows with a stated condition (27 C and 1.2 V for
the trim and code rows) are run at that condition on each corner's models.

One run of each bench at tt (`signoff sim signoff/iliref.toml BENCH --corner tt`, the ten
benches side by side on 8 cores) took: function 13 s, codes 48 s, trim 155 s (with its
40 mismatch samples), drift 121 s, diode 36 s, line 16 s, psrr 19 s, startup 41 s, loop
26 s and ladder 2 s.

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`),
Python 3 with NumPy and pytest, GNU make, and `signoff`, the sign-off command of this
workplace. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything still failing is on the pending list.

    make tt      # every bench of the whole macro at tt, one row a line
    make test    # what CI runs: pytest, then signoff run on each configuration in signoff/

`bash .ci/run` installs what the tests need and calls `make test`. Its last run on a clean
clone took 221 s on 8 cores (SIGNOFF OPEN, with drift at fast and the model row on the pending list). Other targets: `make dtmost` (DTMOST characterisation, summary in
doc/design_notes.rst) and `make blocks` (op-amp and bias generator alone at the corners
and crossings).

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; `iliref_res.sp` and `iliref_ladders.sp` are generated by `tools/gen_res.py` |
| benches/ | ngspice decks, one a bench, and `target.inc` with the trim target |
| iliref/ | production trim (`trim.py`) and the trim and drift command benches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest cases for the trim and the log reader, planted faults |
| doc/ | design notes and the design review |
