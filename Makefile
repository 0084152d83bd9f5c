PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CONFIG := signoff/colwear.toml
BENCH ?= function
# a macro run with the extracted column takes about 5.4 GB, so at most three run at once
JOBS ?= 3
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists sim block signoff test clean benches check venv

# pytest and numpy go in a virtual environment, because a distribution Python refuses pip (PEP 668)
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python3

all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder under HOME, and memory undo when many runs start together
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1
	@test -s $@ || { cat build/cells/$*.log; exit 1; }

sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

block:
	scripts/blocksim.sh benches/block/$(BENCH).sp $(CORNER)

signoff: netlists layout
	signoff run -j $(JOBS) $(CONFIG)

venv: $(VENV_PYTHON)

$(VENV_PYTHON):
	python3 -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

test: venv
	$(VENV_PYTHON) -m pytest -q tests

clean:
	rm -rf build

benches:
	python3 scripts/gen_benches.py

# tests, then every configuration through signoff, then the open items; python3 is the environment's
check: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
check: venv netlists layout
	python3 scripts/gen_benches.py --out build/benches
	python3 -m pytest -q tests
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run -j $(JOBS) $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# records outside CI, each in its own folder under build/
PHASES ?= 8
SWEEP_CORNER ?= ss_cold
SAMPLES ?= 30
# simulations at once; the wake-up sweep runs one macro at a time unless SWEEP_FLAGS says --jobs
RECORD_JOBS ?= 3

.PHONY: crossings wakeup-sweep spread bitline-cap energy

crossings: netlists
	python3 scripts/crossings.py --out build/crossings --jobs $(RECORD_JOBS)

wakeup-sweep: netlists
	python3 scripts/wakeup_sweep.py --out build/sweep --phases $(PHASES) --corner $(SWEEP_CORNER) $(SWEEP_FLAGS)

spread: netlists
	python3 scripts/spread.py --out build/spread --samples $(SAMPLES) --jobs $(RECORD_JOBS)

# bitline capacitance on the schematic, then on the drawn column as signoff extracts it
bitline-cap: netlists layout
	scripts/blocksim.sh benches/block/bitline_cap.sp $(CORNER)
	signoff run signoff/column.toml --only pex >build/block/pex.log 2>&1 || { cat build/block/pex.log; exit 1; }
	sed 's|$$ROOT/build/cells/column_flat.spice|$$ROOT/build/signoff/column/netlists/column.spice|; 1s/$$/, drawn column as extracted/; s/xdut\.xr\([0-9]*\)\.q/xdut.xr\1_q/g' \
	  benches/block/bitline_cap.sp >build/block/bitline_cap_drawn.sp
	scripts/blocksim.sh build/block/bitline_cap_drawn.sp $(CORNER)

# energy a cycle by block on the power bench, schematic column and then extracted, one macro run at a time
energy: netlists layout
	python3 scripts/energy.py --schematic --out build/energy --corner $(CORNER)
	python3 scripts/energy.py --out build/energy --corner $(CORNER)

# column layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
COLUMN_CELLS = $(shell awk 'tolower($$1) ~ /^x/ {print $$NF}' spice/column.spice | sort -u)

.PHONY: layout layout-png

layout: build/layout/column.gds build/cells/column_flat.spice build/extracted/column_merged.spice

build/layout/column.gds: layout/column.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl >build/layout/column.log 2>&1 || { cat build/layout/column.log; exit 1; }
	@grep -E '^column ' build/layout/column.log

build/cells/column_flat.spice: spice/column.spice $(NETLISTS)
	cat $(addprefix build/cells/,$(addsuffix .spice,$(COLUMN_CELLS))) $< >$@

# Magic writes each finger as a device, so the simulated netlist has the parallel fingers merged; the
# configurations name the merged file, so the extraction reads a configuration of its own
build/extracted/column_merged.spice: build/layout/column.gds build/cells/column_flat.spice scripts/merge_fingers.py
	printf 'include = "signoff/column.limits.toml"\n[library]\ncells = ["column"]\nlayout = "build/layout/{cell}.gds"\nschematic = "build/cells/column_flat.spice"\n' >build/layout/extract.toml
	signoff extract build/layout/extract.toml column >build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	python3 scripts/merge_fingers.py build/extracted/column.spice $@

# picture height in pixels, which keeps the file under about 100 KB
HEIGHT ?= 800

layout-png: build/layout/column.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/column.gds doc/column_layout.png --height $(HEIGHT)

# model inputs, long records, plots and the sequencer's flow, outside CI
ARRAYS ?= 100000

.PHONY: model-inputs records plots flow logic

model-inputs: netlists layout
	python3 scripts/model_inputs.py --out build/model_inputs --jobs $(RECORD_JOBS)

records:
	python3 scripts/records.py --out build/records --arrays $(ARRAYS) --jobs $(RECORD_JOBS)

# monitor and separation plots read the model-inputs runs
plots: netlists layout
	python3 scripts/plot_results.py monitor --out doc/monitor_frequency.png
	python3 scripts/plot_results.py separation --out doc/separation.png
	python3 scripts/plot_results.py read --out doc/read_waveform.png
	python3 scripts/plot_results.py wakeup --out doc/wakeup_waveform.png

flow:
	python3 scripts/flow.py

logic:
	python3 scripts/logic.py
