PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# python of the build, for every recipe and the sign-off's benches
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := python3

HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CELLS := sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__clkbuf_16
CASES := $(wildcard tests/cases/*.seq)
VECTORS := $(patsubst tests/cases/%.seq,build/vectors/%.vec,$(CASES))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := $(patsubst scripts/draw_%.py,build/gds/sram_%.gds,$(wildcard scripts/draw_*.py))
CORE := build/gds/sram16x16_core.gds
CORE_LEF := build/lef/sram16x16_core.lef

# The macro's benches simulate copies of the core's and the blocks' extraction whose wiring is scaled for
# the crossings: make wiring WIRE_SCALE=1.2, then signoff sim ... -D wiring=1.2
WIRE_SCALE ?= 1.0
WIRING := $(patsubst build/gds/%.gds,build/wiring/$(WIRE_SCALE)/%.spice,$(DRAWN) $(CORE))

all: build/cosim/flip_ctrl build/kit/hd_cells.sp cells/sram16x16_core.sp $(VECTORS) $(DRAWN) $(CORE) $(CORE_LEF) $(WIRING)

# python packages the measurements and tests import
# A half-made environment is removed first, because its own python3 would otherwise come first on PATH.
build/venv/setup.stamp:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir --quiet --disable-pip-version-check numpy pytest klayout
	touch $@

# controller for d_cosim (simulation="ivlng")
build/cosim/flip_ctrl: rtl/flip_ctrl_cosim.sv rtl/flip_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -s flip_ctrl_cosim -o $@ $^

# kit hd cells that the benches use
build/kit/hd_cells.sp: scripts/kit_cells.py $(HD_SPICE) Makefile | build/venv/setup.stamp
	mkdir -p $(@D)
	$(PYTHON) scripts/kit_cells.py $(HD_SPICE) $(KIT_CELLS) -o $@

# layouts, one drawing script a block, every one on the kit module
build/gds/sram_%.gds: scripts/draw_%.py scripts/layout_kit.py | build/venv/setup.stamp
	$(PYTHON) $< -o $@

# the core, assembled from the drawn blocks, and its abstract for the flow
$(CORE): scripts/assemble_core.py scripts/layout_kit.py $(DRAWN) | build/venv/setup.stamp
	$(PYTHON) scripts/assemble_core.py --blocks build/gds -o $@

$(CORE_LEF): $(CORE) scripts/write_lef.py cells/sram16x16_core.sp
	mkdir -p $(@D)
	$(PYTHON) scripts/write_lef.py $< -o $@ --outputs 'dout[0-9]+' \
		--order "$$(sed -n 's/^\.subckt sram16x16_core //p' cells/sram16x16_core.sp | tr ' ' ',' | sed 's/vdd/VDD/;s/vss/VSS/')"

# extracted netlists that the macro's benches simulate, with the wiring scaled for the crossings
build/wiring/$(WIRE_SCALE)/%.spice: build/gds/%.gds signoff/%.toml scripts/scale_wiring.py | build/venv/setup.stamp
	signoff extract signoff/$*.toml $* > /dev/null
	$(PYTHON) scripts/scale_wiring.py build/extracted/$*.spice --scale $(WIRE_SCALE) -o $@

wiring: $(WIRING)

# structural core, typed out by its script
cells/sram16x16_core.sp: scripts/gen_core.py | build/venv/setup.stamp
	$(PYTHON) scripts/gen_core.py $@

# bench stimulus
build/vectors/%.vec: tests/cases/%.seq sram/sequence.py | build/venv/setup.stamp
	$(PYTHON) -m sram.sequence $< $@

# sign-off of every configuration; SIGNOFF OPEN passes, SIGNOFF FAIL does not
# The script gives each configuration as many jobs as the machine's cores and free memory hold,
# counted at the peak memory of one of its runs, and prints the wall and CPU time of all runs.
signoff: build/venv/setup.stamp all
	$(PYTHON) scripts/signoff_all.py

# unit tests, then sign-off
test: build/venv/setup.stamp all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# controller through the kit's stock OpenROAD flow, figures on stdout
flow: | build/venv/setup.stamp
	$(PYTHON) -m sram.flow build/flow

clean:
	rm -rf build

.PHONY: all wiring signoff test flow clean
