# Iliref build and test targets

PYTHON ?= python3
NGSPICE ?= ngspice
SPICEINIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK = ihp-sg13g2

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = function codes trim drift model diode line psrr startup loop ladder margin noise

.PHONY: all model model-fit model-grid model-mismatch test pytest signoff dtmost dtmost-geometry drift-codes drift-samples attribution attribution-bias sheet-sensitivity process-drift crossings noise-breakdown datasheet blocks tt layout extracted rules plot clean

all: model

# VERILOG-A MODEL
model: build/model/iliref.osdi

build/model/iliref.osdi: model/iliref.va
	mkdir -p build/model
	openvaf model/iliref.va -o $@

# SIGN-OFF AND TESTS
test: all pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: model layout extracted
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# MAIN JOB: EVERY BENCH AT TT
tt:
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim signoff/iliref.toml $$bench --corner tt || exit 1; \
	done

# LAYOUT
# The kit's PCells draw inside KLayout itself, one run for the whole core. The kit's PCell
# library writes a fixed file name in the temporary folder while it loads, so two trees
# drawn at once (the planted faults' builds) collide there. Each tree gets its own folder.
layout: build/gds/iliref_core.gds

build/gds/iliref_core.gds: layout/iliref_core.py cells/iliref_core.sp cells/iliref_ladders.sp
	mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/iliref_core.py

# Magic's extraction of the core, reduced for the whole-macro benches
extracted: build/gds/iliref_core.gds
	signoff extract signoff/iliref_core.toml iliref_core
	$(PYTHON) -m iliref.reduce_netlist build/extracted/iliref_core.spice build/extracted/iliref_core.reduced.spice

rules: build/gds/iliref_core.gds
	$(PYTHON) -m iliref.layout_rules build/gds/iliref_core.gds iliref_core

plot: build/gds/iliref_core.gds
	$(PYTHON) layout/plot_core.py build/gds/iliref_core.gds doc/iliref_core_layout.png

# DTMOST CHARACTERISATION
dtmost:
	@for corner in tt ss ff; do \
	  mkdir -p build/dtmost/$$corner; \
	  cp $(SPICEINIT) build/dtmost/$$corner/; \
	  echo ".lib cornerMOSlv.lib mos_$$corner" > build/dtmost/$$corner/corner.inc; \
	  (cd build/dtmost/$$corner && $(NGSPICE) -b ../../../benches/dtmost.sp > run.log 2>&1) || exit 1; \
	  grep '^temp =' build/dtmost/$$corner/run.log > build/dtmost/$$corner.log; \
	done
	$(PYTHON) tools/dtmost_summary.py build/dtmost

# RECORDS OUTSIDE CI
# Drift at fixed codes 4, 15 and 26; the whole circuit at the crossings of the
# specification's ranges.
drift-codes:
	signoff sim runs/records.toml drift_codes --corner tt,slow,fast -j 3 --out build/records/drift_codes

# Drift of twenty trimmed samples at tt, slow and fast, beyond the row's ten at slow and fast
drift-samples:
	signoff sim signoff/iliref.toml drift --corner tt,slow,fast --samples 20 -j 4 --out build/records/drift_samples

# Ten trimmed samples at slow and fast with the mismatch of one group of devices kept at a
# time, and of all of them. signoff sim exits with 1 when a stretch row misses.
ATTRIBUTION_GROUPS = mirror opamp dtmost pair resistors bias all
attribution:
	@mkdir -p build/records
	@for group in $(ATTRIBUTION_GROUPS); do \
	  MISMATCH_GROUPS=$$group signoff sim signoff/iliref.toml drift --corner slow,fast --samples 10 -j 3 \
	    --out build/records/attribution/$$group > build/records/attribution_$$group.log 2>&1; \
	  [ $$? -le 1 ] || { echo "attribution: the $$group run failed"; exit 1; }; \
	done
	$(PYTHON) -m iliref.attribution build/records/attribution > build/records/attribution.txt
	@cat build/records/attribution.txt

# The bias and start-up group split by function, ten trimmed samples at fast each. A
# part is a name and the devices whose mismatch it keeps.
BIAS_PARTS = beta=iliref_bias.xn1,iliref_bias.xn2a,iliref_bias.xn2b,iliref_bias.xn2c,iliref_bias.xn2d,iliref_bias.xrs1,iliref_bias.xrs2,iliref_bias.xp1,iliref_bias.xp2 \
             cascode=iliref_bias.xsu,iliref_bias.xru,iliref_bias.xnu,iliref_bias.xncp,iliref_bias.xpcp,iliref_bias.xrd,iliref_bias.xpcn,iliref_bias.xncn,iliref_bias.xsn,iliref_bias.xrsn,iliref_bias.xrn \
             bias_startup=iliref_bias.xs,iliref_bias.xh1,iliref_bias.xc,iliref_bias.xl \
             replica=iliref_start.xrep,iliref_start.xds,iliref_start.xoff \
             kick=iliref_start.xib,iliref_start.xis,iliref_start.xibd,iliref_start.xisd \
             start_logic=iliref_start.xct,iliref_start.xcd,iliref_start.xca,iliref_start.xmd,iliref_start.xma,iliref_start.xlp,iliref_start.xln,iliref_start.xcr,iliref_start.xqd,iliref_start.xqp,iliref_start.xqn,iliref_start.xcs,iliref_start.xqf,iliref_start.xhp,iliref_start.xhn,iliref_start.xbi,iliref_start.xbl,iliref_start.xop,iliref_start.xon,iliref_start.xtc,iliref_start.xtr,iliref_start.xtm,iliref_start.xnp1,iliref_start.xnp2,iliref_start.xnn1,iliref_start.xnn2,iliref_start.xbp,iliref_start.xbn,iliref_start.xhs,iliref_start.xkp1,iliref_start.xkp2,iliref_start.xkn1,iliref_start.xkn2 \
             bias=bias
attribution-bias:
	@mkdir -p build/records
	@for part in $(BIAS_PARTS); do \
	  name=$${part%%=*}; devices=$${part#*=}; \
	  MISMATCH_GROUPS=$$devices signoff sim signoff/iliref.toml drift --corner fast --samples 10 -j 4 \
	    --out build/records/attribution_bias/$$name > build/records/attribution_bias_$$name.log 2>&1; \
	  [ $$? -le 1 ] || { echo "attribution-bias: the $$name run failed"; exit 1; }; \
	done
	$(PYTHON) -m iliref.attribution build/records/attribution_bias \
	  --groups beta,cascode,bias_startup,replica,kick,start_logic,bias > build/records/attribution_bias.txt
	@cat build/records/attribution_bias.txt

# signoff sim exits with 1 when a row misses, which the crossings record lists, so only a
# higher status stops the target.
crossings:
	signoff sim runs/crossings.toml function codes startup loop margin noise --corner ff_hot_low,ss_bcs,ff_wcs -j 4 \
	  --out build/records/crossings; [ $$? -le 1 ]
	signoff sim runs/crossings.toml ladder diode --corner ss_hot_bcs,ff_hot_low,ss_bcs,ff_wcs -j 4 \
	  --out build/records/crossings_ladder; [ $$? -le 1 ]
	signoff sim runs/crossings.toml margin --corner ss_hot_bcs --out build/records/crossings_hot; [ $$? -le 1 ]
	signoff sim runs/crossings.toml drift --corner ss_bcs,ff_wcs --samples 0 -j 2 \
	  --out build/records/crossings_drift; [ $$? -le 1 ]

# Output noise from 0.1 to 10 Hz at tt split by device group. signoff sim exits with 1 while
# the noise rows miss, so only a higher status stops the target.
noise-breakdown: layout extracted
	signoff sim signoff/iliref.toml noise --corner tt --at breakdown=1 --out build/records/noise_breakdown; \
	  status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) -m iliref.noise_breakdown build/records/noise_breakdown/spec/noise/tt_breakdown_1.0

# Ends of the trimmed part at tt against the rppd sheet (260 Ohm/sq times exp(+-0.05)),
# deterministic, with one block's resistors held at the nominal sheet at a time, with
# every resistor of the core's ratios held together (ratios) and with none held. The held
# block is a deck parameter (--at hold=...), so each run's folder names it.
SHEET_HOLDS = none,r1r2,rp,r3,rout,mirror,opamp,bias,ratios
sheet-sensitivity:
	signoff sim runs/records.toml sheet --corner tt --at hold=$(SHEET_HOLDS) -j 3 --out build/records/sheet; \
	  status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) -m iliref.sheet_table build/records/sheet/spec/sheet > build/records/sheet_sensitivity.txt
	@cat build/records/sheet_sensitivity.txt

# Drift of forty trimmed parts at tt drawn with the kit's global statistical process and
# mismatch. signoff's corners carry no statistical process, so this is a record and no row.
process-drift:
	signoff sim runs/records.toml process_drift --corner tt --samples 40 -j 3 --out build/records/process_drift; \
	  status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) -m iliref.process_record build/records/process_drift/spec/process_drift > build/records/process_drift.txt
	@cat build/records/process_drift.txt

# RECORDS ON THE MODEL
# The model fitted at the three corners, then VREF over every code, supply and temperature;
# and 300 model samples a corner drawn with the spread of fits at ten mismatch samples at
# tt, each trimmed by the production procedure and run over temperature.
MODEL_CARDS = --card tt=build/records/model_fit/spec/model_fit/tt \
              --card slow=build/records/model_fit/spec/model_fit/slow \
              --card fast=build/records/model_fit/spec/model_fit/fast

model-fit: model
	signoff sim runs/records.toml model_fit --corner tt,slow,fast -j 3 --out build/records/model_fit

model-grid: model-fit
	$(PYTHON) -m iliref.model_records grid $(MODEL_CARDS) --out build/records/model_grid

model-mismatch: model-fit
	signoff sim runs/records.toml model_fit --corner tt --samples 10 -j 4 --out build/records/model_fit_samples
	$(PYTHON) -m iliref.model_records mismatch $(MODEL_CARDS) --samples build/records/model_fit_samples/spec/model_fit \
	  --count 300 --workers 4 --out build/records/model_mismatch

# DATASHEET
# Curves and figures at the three corners, outside CI, and drift at the untrimmed code 16. The PNGs in doc/ are generated by
# tools/datasheet_plots.py and committed with it. signoff sim exits with 1 when a row
# misses, and the stretch rows and the rows kept to tt miss here at some corner, so only a
# higher status stops the target. The script then refuses a run whose log shows an
# ngspice error or lacks a figure it uses. --samples 0 leaves out the drift_samples row,
# whose sample folders the script refuses and whose figures come from the sign-off run.
DATASHEET_RUNS = build/datasheet/runs

datasheet: layout extracted
	signoff sim runs/datasheet.toml codes drift psrr startup noise --corner tt,slow,fast --samples 0 -j 3 \
	  --out $(DATASHEET_RUNS); status=$$?; [ $$status -le 1 ] || exit $$status
	DRIFT_CODES=16 signoff sim runs/records.toml drift_codes --corner tt,slow,fast -j 3 --out build/datasheet/untrimmed
	$(PYTHON) tools/datasheet_plots.py $(DATASHEET_RUNS) --doc doc --figures build/datasheet/figures.txt

# DTMOST SIZES AT TT
dtmost-geometry:
	@mkdir -p build/dtmost_geometry
	@cp $(SPICEINIT) build/dtmost_geometry/
	@echo ".lib cornerMOSlv.lib mos_tt" > build/dtmost_geometry/corner.inc
	cd build/dtmost_geometry && $(NGSPICE) -b ../../benches/dtmost_geometry.sp > run.log 2>&1
	$(PYTHON) tools/dtmost_geometry.py build/dtmost_geometry/geometry.dat

# BLOCK BENCHES
# A case is MOS corner, resistor and capacitor corner, temperature, supply and name. The two
# decks of one case run side by side, so no more than two simulations run at once.
blocks:
	@status=0; \
	for spec in tt:typ:27:1.2:tt ss:wcs:-40:1.05:ss_cold ff:bcs:105:1.32:ff_hot \
	            ss:wcs:105:1.05:ss_hot ff:bcs:-40:1.05:ff_cold ff:bcs:105:1.05:ff_hot_low \
	            ss:bcs:-40:1.05:ss_bcs ff:wcs:105:1.32:ff_wcs; do \
	  set -- $$(echo $$spec | tr : ' '); \
	  for bench in amp bias; do \
	    dir=build/blocks/$${bench}_$$5; \
	    mkdir -p $$dir; \
	    cp $(SPICEINIT) $$dir/; \
	    printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerRES.lib res_%s\n.lib cornerCAP.lib cap_%s\n.temp %s\n.param vdd=%s\n' \
	      $$1 $$2 $$2 $$3 $$4 > $$dir/corner.inc; \
	    (cd $$dir && start=$$(date +%s%N) && \
	     { $(NGSPICE) -b ../../../benches/$$bench.sp > run.log 2>&1; echo $$? > rc; } && \
	     echo $$(( ($$(date +%s%N) - start) / 1000000 )) > run_ms) & \
	  done; \
	  wait; \
	  for bench in amp bias; do \
	    dir=build/blocks/$${bench}_$$5; \
	    if [ "$$(cat $$dir/rc)" != 0 ]; then \
	      echo "$$bench $$5: ngspice failed, see $$dir/run.log"; status=1; \
	    fi; \
	    printf '%-4s %-7s %s run_ms=%s\n' $$bench $$5 \
	      "$$(awk '/^[a-z_]+ = / { printf "%s=%s ", $$1, $$3 } \
	               /^sat_min_device:/ { printf "at=%s ", $$2 } \
	               /^out of saturation:/ { printf "OUT=%s ", $$4 } \
	               /^(bias at zero|no gain)/ { printf "[%s] ", $$0 }' $$dir/run.log)" \
	      "$$(cat $$dir/run_ms)"; \
	  done; \
	done; \
	exit $$status

clean:
	rm -rf build spec
