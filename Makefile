PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PDK_ROOT

HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CELLS := sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2
CASES := $(wildcard tests/cases/*.seq)
VECTORS := $(patsubst tests/cases/%.seq,build/vectors/%.vec,$(CASES))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := $(patsubst scripts/draw_%.py,build/gds/sram_%.gds,$(wildcard scripts/draw_*.py))

all: build/cosim/flip_ctrl build/kit/hd_cells.sp cells/sram16x16_core.sp $(VECTORS) $(DRAWN)

# python packages the measurements and tests import
build/setup.stamp:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check numpy pytest klayout
	mkdir -p $(@D) && touch $@

# controller for d_cosim (simulation="ivlng")
build/cosim/flip_ctrl: rtl/flip_ctrl_cosim.sv rtl/flip_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -s flip_ctrl_cosim -o $@ $^

# kit hd cells that the benches use
build/kit/hd_cells.sp: scripts/kit_cells.py $(HD_SPICE)
	mkdir -p $(@D)
	$(PYTHON) scripts/kit_cells.py $(HD_SPICE) $(KIT_CELLS) -o $@

# layouts, one drawing script a block; the others take the array's geometry from the column's
build/gds/sram_%.gds: scripts/draw_%.py scripts/draw_column.py scripts/layout_kit.py | build/setup.stamp
	$(PYTHON) $< -o $@

# structural core, typed out by its script
cells/sram16x16_core.sp: scripts/gen_core.py
	$(PYTHON) scripts/gen_core.py $@

# bench stimulus
build/vectors/%.vec: tests/cases/%.seq sram/sequence.py
	$(PYTHON) -m sram.sequence $< $@

# sign-off of every configuration; SIGNOFF OPEN passes, SIGNOFF FAIL does not
# The macro's whole-macro runs hold 3.2 GB each, so six of them fill the memory. The column's
# own runs are small and take the other two cores at the same time.
MACRO_CONFIG := signoff/sram16x16.toml
OTHER_CONFIGS := $(filter-out $(MACRO_CONFIG),$(CONFIGS))

signoff: build/setup.stamp all
	@status=0; pids=""; \
	for config in $(OTHER_CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		signoff run $$config -j 2 > $$log 2>&1 & pids="$$pids $$!:$$log"; \
	done; \
	signoff run $(MACRO_CONFIG) -j 6 || status=1; \
	for entry in $$pids; do \
		wait $${entry%%:*} || status=1; \
		echo "== $${entry#*:}"; cat $${entry#*:}; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# unit tests, then sign-off
test: build/setup.stamp all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# controller through the kit's stock OpenROAD flow, figures on stdout
flow:
	$(PYTHON) -m sram.flow build/flow

clean:
	rm -rf build

.PHONY: all signoff test flow clean
