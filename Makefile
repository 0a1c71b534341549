# sokami receiver slice

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/sokami.toml

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists subcircuits layout merged channel logic lane test pytest signoff crossed front-offset clean

all: netlists subcircuits layout merged channel logic

# Leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# The same cells as subcircuits, for the benches of a drawn cell, whose
# configuration lists that cell alone
subcircuits: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: build/xschem/%.spice
	@mkdir -p build/cells
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< >$@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit line"; exit 1; }

# Drawn cells
# Each script places the kit's PCells and draws the wires between them.
LAYOUTS := $(basename $(notdir $(wildcard layout/rx_*.py)))
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(LAYOUTS:%=build/gds/%.gds)

# The kit's PCell library writes its preprocessed sources under TMPDIR by
# fixed names, so two KLayout runs at once need a folder each.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds/$*.tmp
	TMPDIR=$(CURDIR)/build/gds/$*.tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd output=$@ >build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; exit 1; }

# Drawn cells with their switches merged
# Magic extracts a multi-finger MOSFET as one device a finger. The benches
# simulate these netlists instead (extracted in each drawn cell's entry), with
# every switch one device of the summed width, gate count and junctions.
merged: $(LAYOUTS:%=build/merged/%.spice)

.PRECIOUS: build/magic/%.spice

build/magic/%.spice: build/gds/%.gds build/xschem/%.spice layout/extract.toml
	@mkdir -p build/magic
	signoff extract layout/extract.toml $* --to build/magic --out build/magic/$*.run >build/magic/$*.log 2>&1 || { cat build/magic/$*.log; exit 1; }
	@test -s $@ || { cat build/magic/$*.log; exit 1; }

build/merged/%.spice: build/magic/%.spice sokami/merge_fingers.py
	$(PYTHON) -m sokami.merge_fingers $< --out $@

# Pictures of the drawn stages, for the documents
.PHONY: layout-png

layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/png.py
	@mkdir -p build/gds/$*.tmp
	TMPDIR=$(CURDIR)/build/gds/$*.tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# Channel models
# front_step takes the lowest code through the 3 dB channel, because through
# 14 dB its lone bit is lost to ISI before compression is tested
channel: build/channel/channel.spice build/channel/channel_3db.spice

build/channel/channel.spice: sokami/channel.py
	$(PYTHON) -m sokami.channel --out $@

build/channel/channel_3db.spice: sokami/channel.py
	$(PYTHON) -m sokami.channel --loss 3 --name channel_3db --out $@

.PHONY: channel-check plots

channel-check: build/channel/channel.spice
	$(PYTHON) -m sokami.channel_check --channel $< --folder build/channel/check

# Plots
plots: doc/channel_loss.png

doc/channel_loss.png: sokami/channel.py
	$(PYTHON) -m sokami.channel --plot $@

# Margin scan of the model at slow, from the blocks bench's parameter file
SLOW_PARAMS := build/signoff/sokami.sim.blocks/spec/blocks/slow/params.txt

.PHONY: margin

margin: all
	signoff sim $(CONFIG) blocks --corner slow
	$(PYTHON) -m model.budget $(SLOW_PARAMS) --plot doc/margin_slow.png

# One training of the logic on the model at typical, traced and plotted
TRACE_PARAMS := tests/cases/model_params_typical.txt
TRACE := build/trace/training_typical.txt

.PHONY: training-plot

training-plot: logic
	@mkdir -p build/trace
	SIGNOFF_DIR=build/trace model/bench/run.sh +params=$(TRACE_PARAMS) +trace=$(TRACE)
	$(PYTHON) -m model.plot_training $(TRACE) --params $(TRACE_PARAMS) --out doc/training_typical.png

# Logic benches
# Built once from source: the logic bench, the characterisation and the lane's
# training at every corner run the same Verilator program, and the reset test
# the same Icarus image.
RTL_SOURCES := $(wildcard rtl/*.sv)

logic: build/logic/logic_bench build/logic/reset.vvp

build/logic/logic_bench: model/bench/build.sh $(RTL_SOURCES) $(wildcard model/rnm/*.sv) $(wildcard model/bench/*.sv)
	model/bench/build.sh $@

build/logic/reset.vvp: tests/logic/reset_test.sh tests/logic/reset_bench.sv $(RTL_SOURCES)
	tests/logic/reset_test.sh --build $@

# Typical lane
lane: all
	signoff sim $(CONFIG) lane --corner typical

# Tests
pytest: all
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# The front end's offset over its 20 mismatch samples, outside CI. A sample
# that fails still leaves its line in the table.
OFFSET_CONFIG := benches/offset/front_offset.toml

front-offset: all
	@rm -rf build/offset && mkdir -p build/offset
	signoff sim $(OFFSET_CONFIG) front_offset --corner typical --samples 20 --out build/offset/run \
	    >build/offset/run.log 2>&1; status=$$?; \
	    cp build/offset/run/spec/table.md build/offset/table.md 2>/dev/null; \
	    cat build/offset/table.md 2>/dev/null || tail -20 build/offset/run.log; exit $$status

# Short benches at the crossed corners, outside CI
CROSSED_CONFIG := benches/crossed/crossed.toml
CROSSED_BENCHES := frontend_ac return_loss front_step sampler pi_step deser
CROSSED_CORNERS := cold fast_hot_low slow_devices_fast_passives fast_devices_slow_passives \
	slow_devices_fast_passives_hot fast_devices_slow_passives_cold

# The sampler runs its nominal sample only (--samples 0), so its mismatch row
# is not judged here. A run that fails still gets its line in the table.
crossed: all
	@rm -rf build/crossed && mkdir -p build/crossed
	@printf '| Bench | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|---|\n' >build/crossed/table.md
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    echo "crossed: $$bench at $$corner"; \
	    log=build/crossed/$$bench.$$corner.log; \
	    table=build/signoff/sokami_crossed.sim.$$bench/spec/table.md; \
	    rm -f $$table; \
	    if ! signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner --samples 0 >$$log 2>&1; then \
	        status=1; echo "| $$bench | run failed | | | | $$corner | | | see $$log |" >>build/crossed/table.md; fi; \
	    grep "^$$bench $$corner:" $$log >>build/crossed/figures.txt \
	        || echo "$$bench $$corner: no figures, see $$log" >>build/crossed/figures.txt; \
	    mkdir -p build/crossed/runs/$$bench; \
	    cp -r build/signoff/sokami_crossed.sim.$$bench/spec/$$bench/$$corner build/crossed/runs/$$bench/ 2>/dev/null; \
	    if [ -s $$table ]; then tail -n +3 $$table | sed "s/^|/| $$bench |/" >>build/crossed/table.md; \
	    else echo "| $$bench | no row judged | | | | $$corner | | | see figures.txt |" >>build/crossed/table.md; fi; \
	done; done; cat build/crossed/figures.txt build/crossed/table.md; exit $$status

clean:
	rm -rf build
