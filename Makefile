# ============================================================================
# Makefile : build, main power-cycle run and tests
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CYCLE_RUN := build/signoff/nvsram.sim.cycle_checker/spec/cycle_checker/typ

.PHONY: all netlists cycle test pytest signoff clean

all: build/rnvm.osdi

build/rnvm.osdi: devices/rnvm.va
	mkdir -p build
	openvaf devices/rnvm.va -o $@

# generated netlists and benches, checked against the committed ones by pytest
netlists:
	$(PYTHON) cells/make_array.py
	$(PYTHON) benches/make_cycle.py

# whole power cycle at typical, and the restore plot from that run
cycle: all
	$(SIGNOFF) sim signoff/nvsram.toml cycle_checker --corner typ
	$(PYTHON) -m nvsram.plot_restore $(CYCLE_RUN)/restore.txt doc/restore_typ.png \
		--run "cycle_checker, typ, schematic"

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
