PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL := rtl/tuner_search.sv rtl/tuner_phase.sv rtl/tuner_logic.sv
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# The first Python on PATH that has pytest, looked up when the unit tests
# run, so that a setup in the same make call counts
PYTEST = $(shell for p in $(PYTHON) /usr/bin/python3; do $$p -m pytest --version >/dev/null 2>&1 && { echo $$p -m pytest; break; }; done)
LOGIC := build/logic/tuner_search.vvp build/logic/tuner_phase.spice build/logic/tuner_logic_cells.spice \
         build/logic/tuner_phase_gates_tt.spice

.PHONY: all setup logic layout layout-png burst tune-cells flow unit test signoff datasheet-plots fine-sweep clean

all: logic

setup:
	bash scripts/setup.sh

logic: $(LOGIC)

build/logic:
	mkdir -p $@

build/logic/tuner_search.vvp: rtl/tuner_search_cosim.sv rtl/tuner_search.sv | build/logic
	iverilog -g2012 -o $@ $^

build/logic/%.json: $(RTL) scripts/synth.tcl | build/logic
	TMPDIR=/tmp yosys -q -l build/logic/$*.synth.log -c scripts/synth.tcl -- $* $@ build/logic/$*.v

build/logic/tuner_phase.spice: build/logic/tuner_phase.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< --top tuner_phase --cells $(CELL_SPICE) --out $@

build/logic/tuner_logic_cells.spice: build/logic/tuner_logic.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< --top tuner_logic --cells $(CELL_SPICE) --out $@

# The phase gating as digital gates with delays measured at tt, for the
# offset deck; the command benches measure their own at each corner
build/logic/tuner_phase_gates_tt.spice: build/logic/tuner_phase.json benches/phase_gates.py benches/bench_run.py
	$(PYTHON) benches/phase_gates.py build/logic

layout: build/layout/cap_array.gds

build/layout:
	mkdir -p $@

build/layout/cap_array.gds: layout/cap_array.tcl | build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cap_array.tcl </dev/null >build/layout/cap_array.log 2>&1 || { tail -20 build/layout/cap_array.log; exit 1; }
	@test -s $@

layout-png: doc/cap_array.png

doc/cap_array.png: build/layout/cap_array.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# One tuning burst at the typical corner, 0, 5 and 10 pF
burst: logic layout
	signoff sim signoff/gistank_tuner.toml tune --corner tt

# The tune bench with the phase cells as the kit's transistor cells, at
# 5 pF, for the equivalence runs against the digital phase gates
CORNER ?= tt
tune-cells: logic layout
	TUNE_PHASE=cells signoff sim signoff/gistank_tuner.toml tune --corner $(CORNER) --at coffset=5p

# The stock OpenROAD flow on the logic in build/flow, and its three figures
flow:
	$(PYTHON) benches/flow_bench.py

# Datasheet plots, results table and the model's fine sweep at every corner,
# read from the last `make signoff`; RUN names that run in the table
RUN ?= this tree
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/gistank_tuner doc
	$(PYTHON) scripts/results_table.py build/signoff/gistank_tuner "$(RUN)" doc/results.rst

fine-sweep:
	$(PYTHON) scripts/fine_sweep.py build/signoff/gistank_tuner

# The bench runners' tests read the synthesised phase cells
unit: logic
	@test -n "$(PYTEST)" || { echo "unit: no Python with pytest; run make setup" >&2; exit 1; }
	$(PYTEST) -q tests

signoff: logic layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
