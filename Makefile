# -----------------------------------------------------------------------------
# Makefile    build, test and sign-off targets of lifra
# -----------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all gmid
all: gmid logic

gmid: build/gmid/.done
build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid
	touch $@

# -----------------------------------------------------------------------------
# Logic as kit cells
# -----------------------------------------------------------------------------

KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC     := lifra_sequencer lifra_counter

.SECONDARY:

.PHONY: logic
logic: $(LOGIC:%=build/logic/%.sp)

LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# the counter's gated clocks come from lifra_clock_gate
build/logic/lifra_counter.json: rtl/lifra_clock_gate.sv

build/logic/%.json: rtl/%.sv tools/synth.ys
	mkdir -p build/logic
	sed -e 's|$${TOP}|$*|g' -e 's|$${SOURCES}|$(filter %.sv,$^)|g' -e 's|$${OUT}|build/logic|g' \
	    -e 's|$${LIBERTY}|$(LIBERTY)|g' tools/synth.ys > build/logic/$*.ys
	TMPDIR=/tmp yosys -q -s build/logic/$*.ys -l build/logic/$*.log

build/logic/%.sp: build/logic/%.json tools/json2spice.py
	$(PYTHON) tools/json2spice.py $< $* --kit $(KIT_CELLS) --liberty $(LIBERTY) --out $@

# -----------------------------------------------------------------------------
# Tests and runs
# -----------------------------------------------------------------------------

.PHONY: setup test converter
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

converter: logic
	signoff sim signoff/lifra.toml top --corner typical

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

PYTHON_EXE ?= $(PYTHON)

.PHONY: gds layout-plot
all: gds

gds: build/gds/lifra_amp.gds
build/gds/lifra_amp.gds: layout/lifra_amp.py
	$(PYTHON) layout/lifra_amp.py --gds $@

# the klayout module lives in the EDA tools' own Python
layout-plot: doc/lifra_amp_layout.png
doc/lifra_amp_layout.png: build/gds/lifra_amp.gds
	$(PYTHON_EXE) layout/lifra_amp.py --gds $< --plot $@
