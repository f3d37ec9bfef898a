# Iliref build and test targets

PYTHON ?= python3
NGSPICE ?= ngspice
SPICEINIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK = ihp-sg13g2

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = function codes trim drift diode line psrr startup loop ladder margin

.PHONY: all test pytest signoff dtmost blocks tt clean

all:
	@echo "nothing to compile: the cells are hand-written SPICE"

# SIGN-OFF AND TESTS
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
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

# BLOCK BENCHES
# A case is MOS corner, resistor and capacitor corner, temperature, supply and name. The two
# decks of one case run side by side, so no more than two simulations run at once.
blocks:
	@status=0; \
	for spec in tt:typ:27:1.2:tt ss:wcs:-40:1.05:ss_cold ff:bcs:105:1.32:ff_hot \
	            ss:wcs:105:1.05:ss_hot ff:bcs:-40:1.05:ff_cold; do \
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
