PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PDK_ROOT

HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CELLS := sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2
CASES := $(wildcard tests/cases/*.seq)
VECTORS := $(patsubst tests/cases/%.seq,build/vectors/%.vec,$(CASES))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := $(patsubst scripts/draw_%.py,build/gds/sram_%.gds,$(wildcard scripts/draw_*.py))

# The macro's benches simulate copies of the drawn blocks' extraction whose wiring is scaled for
# the crossings: make wiring WIRE_SCALE=1.2, then signoff sim ... -D wiring=1.2 --at wire_scale=1.2
WIRE_SCALE ?= 1.0
WIRING := $(patsubst build/gds/%.gds,build/wiring/$(WIRE_SCALE)/%.spice,$(DRAWN))

all: build/cosim/flip_ctrl build/kit/hd_cells.sp cells/sram16x16_core.sp $(VECTORS) $(DRAWN) $(WIRING)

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

# extracted netlists that the macro's benches simulate, with the wiring scaled for the crossings
build/wiring/$(WIRE_SCALE)/%.spice: build/gds/%.gds signoff/%.toml scripts/scale_wiring.py
	signoff extract signoff/$*.toml $* > /dev/null
	$(PYTHON) scripts/scale_wiring.py build/extracted/$*.spice --scale $(WIRE_SCALE) -o $@

wiring: $(WIRING)

# structural core, typed out by its script
cells/sram16x16_core.sp: scripts/gen_core.py
	$(PYTHON) scripts/gen_core.py $@

# bench stimulus
build/vectors/%.vec: tests/cases/%.seq sram/sequence.py
	$(PYTHON) -m sram.sequence $< $@

# sign-off of every configuration; SIGNOFF OPEN passes, SIGNOFF FAIL does not
# A whole-macro run holds up to 4.2 GB, and so does a block bench that loads the 16 extracted
# columns, so every configuration takes as many jobs as the free memory holds and the cores allow.
# The block configurations run first, one at a time, and the macro's after them.
MACRO_CONFIG := signoff/sram16x16.toml
BLOCK_CONFIGS := $(filter-out $(MACRO_CONFIG),$(CONFIGS))
RUN_MB := 4200
CORES := $(shell nproc)
FREE_MB := $(shell awk '/^MemAvailable:/ {print int($$2 / 1024)}' /proc/meminfo)
JOBS := $(shell n=$$(( $(FREE_MB) / $(RUN_MB) )); [ $$n -gt $(CORES) ] && n=$(CORES); [ $$n -lt 1 ] && n=1; echo $$n)

signoff: build/setup.stamp all
	@echo "sign-off on $(CORES) cores and $(FREE_MB) MB free: $(JOBS) jobs at a time"
	@status=0; start=$$(date +%s); \
	for config in $(BLOCK_CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		signoff run $$config -j $(JOBS) > $$log 2>&1 || status=1; \
		echo "== $$log"; cat $$log; \
	done; \
	signoff run $(MACRO_CONFIG) -j $(JOBS) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	times | tail -n 1 | awk '{print "sign-off CPU time of all runs (user, system):", $$1, $$2}'; \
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

.PHONY: all wiring signoff test flow clean
