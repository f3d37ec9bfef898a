# Iliref build and test targets

PYTHON ?= python3
NGSPICE ?= ngspice
SPICEINIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK = ihp-sg13g2

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = function codes trim drift diode line psrr startup loop ladder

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

clean:
	rm -rf build spec
