PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CONFIG := signoff/colwear.toml
BENCH ?= function
# a macro run takes about 4.9 GB, so at most four run at once
JOBS ?= 4
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists sim block signoff test clean benches check

all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder under HOME, and memory undo when many runs start together
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1
	@test -s $@ || { cat build/cells/$*.log; exit 1; }

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

block:
	scripts/blocksim.sh benches/block/$(BENCH).sp $(CORNER)

signoff: netlists
	signoff run -j $(JOBS) $(CONFIG)

test:
	python3 -m pytest -q tests

clean:
	rm -rf build

benches:
	python3 scripts/gen_benches.py

# tests, then every configuration through signoff, then the open items
check: netlists
	python3 scripts/gen_benches.py --out build/benches
	python3 -m pytest -q tests
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run -j $(JOBS) $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status
