# ============================================================================
# Makefile : build, main power-cycle run and tests
# ============================================================================
PYTHON  ?= python3
# KLayout's Python module lives in the EDA install's interpreter
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CYCLE_OUT := build/cycle
CYCLE_RUN := $(CYCLE_OUT)/spec/cycle_checker/typ
CELL := xdut.xarray.xt0_0

.PHONY: all tools netlists layout layout-png cosim cycle crossings records test pytest \
        signoff clean rtl seq-bench seq-reset seq-flow

all: tools build/rnvm.osdi layout rtl cosim

# ----------------------------------------------------------------------------
# set-up
# ----------------------------------------------------------------------------
# every tool is checked before any long run starts
TOOLS := ngspice openvaf signoff patch iverilog vvp verilator yosys openroad

tools: build/requirements.stamp
	@for tool in $(TOOLS); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool (see README, Tools)" >&2; exit 1; }; \
	done
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "missing tool: KLayout's Python module under $(PYTHON_EXE)" >&2; exit 1; }

build/requirements.stamp: requirements.txt
	@command -v $(PYTHON) >/dev/null || { echo "missing tool: $(PYTHON)" >&2; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

build/rnvm.osdi: devices/rnvm.va | tools
	mkdir -p build
	openvaf devices/rnvm.va -o $@

# drawn tile, and its picture for the docs
layout: build/layout/rnv8t_tile.gds

build/layout/rnv8t_tile.gds: layout/rnv8t_tile.py | tools
	$(PYTHON_EXE) layout/rnv8t_tile.py $@

layout-png:
	$(PYTHON_EXE) layout/rnv8t_tile.py build/layout/rnv8t_tile.gds --png doc/tile_layout.png

# generated netlists and benches, checked against the committed ones by pytest
netlists:
	$(PYTHON) cells/make_array.py
	$(PYTHON) benches/make_cycle.py

# whole power cycle at typical, with the sequencer's RTL in the loop through
# d_cosim, and the restore plot from that run: word 0 holds 0xAAAA, so bit 1
# restores a '1' and bit 0 a '0'; nv_restore rises at 1564.6 ns and pwr_en at
# 1615.6 ns, and the restore ends at 2815.6 ns. signoff sim ends with status
# 1 when a row is missed (store_hrs at typ, on signoff/pending), so its
# status is printed and the plot is drawn all the same; the plot fails unless
# the run reached the end of the restore
cycle: all
	rm -rf $(CYCLE_RUN)
	$(PYTHON) -m nvsram.progress --log $(CYCLE_RUN)/run.log --deck benches/cycle_checker.sp -- \
		$(SIGNOFF) sim signoff/nvsram.toml cycle_checker --corner typ --samples 0 \
		--out $(CYCLE_OUT) \
		|| echo "signoff sim ended with status $$?: a row above is missed or the run failed"
	$(PYTHON) -m nvsram.plot_restore $(CYCLE_RUN)/restore.txt doc/restore_typ.png \
		--run "cycle_checker, typ, schematic cells, extracted tile" --from-ns 1555 --to-ns 2826 \
		--vdda "v(xdut.vdda)" \
		--q1 "v($(CELL).xc0_1_q)" --qb1 "v($(CELL).xc0_1_qb)" \
		--q0 "v($(CELL).xc0_0_q)" --qb0 "v($(CELL).xc0_0_qb)" --bitline "v(xdut.bl0)"

# each block's shortest bench once at the crossings, outside CI; the
# results are recorded in doc/notes.rst
crossings: all
	$(SIGNOFF) run crossings/crossings.toml --out build/crossings

# ----------------------------------------------------------------------------
# records of the error model, outside CI
# ----------------------------------------------------------------------------
# the model bench at typ over the row's 40 seeds and at the other corners
# over 20, and the sense amplifier's offsets, then the plots and the table.
# The rows judge only their own corners, so a row missed at another corner
# does not stop the target; nvsram.records fails on any run without figures.
RECORDS_OUT     := build/records
RECORDS_CORNERS := ss_cold,ff_hot,sf_hot,fs_hot
RECORDS_JOBS    ?= 2
RECORDS_RUN     := make records, model bench 40 seeds at typ and 20 at the other corners, sa_offset 20 seeds a corner, schematic cells

records: all
	$(SIGNOFF) sim signoff/nvsram.toml model --corner typ -j $(RECORDS_JOBS) \
		--out $(RECORDS_OUT)/model_typ
	-$(SIGNOFF) sim signoff/nvsram.toml model --corner $(RECORDS_CORNERS) --samples 20 \
		-j $(RECORDS_JOBS) --out $(RECORDS_OUT)/model_corners
	-$(SIGNOFF) sim signoff/nvsram.toml sa_offset --corner typ,$(RECORDS_CORNERS) --samples 20 \
		-j $(RECORDS_JOBS) --out $(RECORDS_OUT)/sa_offset
	$(PYTHON) -m nvsram.records $(RECORDS_OUT)/model_typ $(RECORDS_OUT)/model_corners \
		$(RECORDS_OUT)/sa_offset doc --run "$(RECORDS_RUN)"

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

# ----------------------------------------------------------------------------
# sequencer
# ----------------------------------------------------------------------------
SEQ_RTL := rtl/nvsram_sequencer.sv
SEQ_OUT ?= build/seq

rtl: | tools
	verilator --lint-only -Wall $(SEQ_RTL)

# command benches: each builds from source into SEQ_OUT, so that parallel
# runs under signoff share no file
seq-bench:
	mkdir -p $(SEQ_OUT)
	iverilog -g2012 -Wall -o $(SEQ_OUT)/seq_bench.vvp $(SEQ_RTL) tb/nvsram_sequencer_tb.sv
	vvp -n $(SEQ_OUT)/seq_bench.vvp

seq-reset:
	mkdir -p $(SEQ_OUT)
	iverilog -g2012 -Wall -o $(SEQ_OUT)/seq_reset.vvp $(SEQ_RTL) tb/nvsram_sequencer_reset_tb.sv
	vvp -n $(SEQ_OUT)/seq_reset.vvp

seq-flow:
	flow/run.sh $(SEQ_OUT)/flow

# the sequencer for the cycle benches, run inside ngspice by d_cosim
cosim: build/sequencer_cosim.vvp

build/sequencer_cosim.vvp: benches/sequencer_cosim.sv $(SEQ_RTL) | tools
	mkdir -p build
	iverilog -g2012 -Wall -o $@ benches/sequencer_cosim.sv $(SEQ_RTL)
