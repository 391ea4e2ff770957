# Caval build

XSCHEM_RC := xschem/xschemrc
LEAVES := caval_ladder caval_string caval_mux2 caval_codebuf caval_rail caval_ota caval_bias caval_filter
LEVELS := caval_tree caval_core
NETLISTS := $(LEAVES:%=build/%.spice) $(LEVELS:%=build/%.spice)
XSCHEM := HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
  --tcl 'set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
FLOW_SOURCES := flow/run.sh flow/config.mk flow/caval_ctrl.sdc flow/post_cts.tcl rtl/caval_ctrl.sv


BENCHES := taps codes psrr noise settle loop startup current function rewrite logic flow
# One signoff job a core, and no more whole-DAC runs than memory holds at 4 GB each (4,000,000 kB
# of MemTotal): a whole-DAC run peaks at 3,720,644 kB (VmHWM of the startup bench at tt)
CORES := $(shell nproc)
MEMORY_JOBS := $(shell awk '/^MemTotal/ {print int($$2 / 4000000)}' /proc/meminfo)
SIGNOFF_JOBS ?= $(shell jobs=$(CORES); [ $(MEMORY_JOBS) -lt $$jobs ] && jobs=$(MEMORY_JOBS); [ $$jobs -lt 1 ] && jobs=1; echo $$jobs)

.PHONY: all jobs netlists layout flow layout-plot plots sim test diagnostics smoke dips crossings model clean

all: netlists layout flow

netlists: $(NETLISTS)

jobs:
	@echo $(SIGNOFF_JOBS)

# leaf cells
$(LEAVES:%=build/%.spice): build/%.spice: xschem/%.sch xschem/%.sym | build/xschem-home/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^.subckt $* ' $@

# bus levels keep their own subcircuit only, because signoff supplies the leaves
$(LEVELS:%=build/%.spice): build/%.spice: xschem/%.sch xschem/%.sym $(LEAVES:%=xschem/%.sym) | build/xschem-home/.xschem
	$(XSCHEM) -o build/levels -N $*.spice $<
	awk '{print} /^\.ends/{exit}' build/levels/$*.spice > $@
	@grep -q '^.subckt $* ' $@

build/xschem-home/.xschem:
	mkdir -p $@ build/levels

# drawn blocks, one Magic script each: GDS and the script's reports (placement, jumps)
DRAWN := caval_string caval_ota caval_filter caval_bias
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout && rm -f build/layout/$*.*
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -5 $*.log; exit 1; }
	@sed -n '/^\(jump\|area\)/p' build/layout/$*.log
	@test -s $@ || { tail -5 build/layout/$*.log; echo "layout: magic wrote no GDS for $*"; exit 1; }

# caval_ctrl through the stock OpenROAD flow, then its routed netlist as SPICE with wire loads
flow: build/caval_ctrl.spice build/caval_ctrl_ones.ic build/caval_ctrl_untrimmed.ic

build/flow/caval_ctrl.v: $(FLOW_SOURCES)
	flow/run.sh

build/caval_ctrl.spice build/caval_ctrl_ones.ic build/caval_ctrl_untrimmed.ic &: flow/netlist_to_spice.py build/flow/caval_ctrl.v
	python3 flow/netlist_to_spice.py build/flow/caval_ctrl.v build/flow/caval_ctrl.def build/flow/caval_ctrl.spef \
	  $(KIT_SPICE) build/caval_ctrl.spice --ones build/caval_ctrl_ones.ic --untrimmed build/caval_ctrl_untrimmed.ic

# plots of the drawn blocks, committed
layout-plot: layout
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/plot_layout.py build/layout/$$cell.gds doc/img/$$cell.png || exit 1; \
	done

# datasheet curves from a signoff run folder, committed
RUN ?= build/signoff/caval
plots:
	python3 doc/plots.py $(RUN)

# quick look: benches at the typical corner without mismatch, then the table
sim: netlists layout flow
	signoff sim signoff/caval.toml $(BENCHES) --corner tt --samples 0 -j $(SIGNOFF_JOBS) --out build/signoff/sim
	cat build/signoff/sim/spec/table.md

# runs kept outside CI: rail coupling at tt, the tree path at codes 0, 512 and 1023, the tree
# against vsw at code 0, and the power-up release of the bias and rail at three ramps
diagnostics: netlists layout
	signoff sim benches/diagnostics/diagnostics.toml rail --corner tt -j $(SIGNOFF_JOBS) --out build/signoff/diagnostics
	signoff sim benches/diagnostics/diagnostics.toml path --corner tt,ss_cold,ff_hot -j $(SIGNOFF_JOBS) --out build/signoff/path
	signoff sim benches/diagnostics/diagnostics.toml vsw_sweep --corner tt,ss_cold,ff_hot -j $(SIGNOFF_JOBS) --out build/signoff/vsw-sweep
	signoff sim benches/diagnostics/diagnostics.toml trim_switches --corner tt,ss_cold,ff_hot -j $(SIGNOFF_JOBS) --out build/signoff/trim-switches
	signoff sim benches/diagnostics/diagnostics.toml release --corner tt,ss_cold,ff_hot --at ramp_us=1,1000,20000 \
	  -j $(SIGNOFF_JOBS) --out build/signoff/release

# outside CI: the caval top at tt, where the routed logic writes two codes into caval_dac
smoke: netlists layout flow
	signoff sim benches/diagnostics/smoke.toml smoke --corner tt --out build/signoff/smoke

# outside CI: caval at code 1023 through supply dips of 100 us to four levels, at three corners
dips: netlists layout flow
	signoff sim benches/diagnostics/smoke.toml dip --corner tt,ss_cold,ff_hot --at dip_v=1.2,0.9,0.6,0 \
	  -j $(SIGNOFF_JOBS) --out build/signoff/dips

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ff_hot_low,ss_cold_passives_low,ff_hot_passives_high,ss_cold_high,ss_hot_low
crossings: netlists layout flow
	signoff sim benches/diagnostics/crossings.toml taps loop psrr noise function --corner $(CROSSINGS) \
	  --samples 0 -j $(SIGNOFF_JOBS) --out build/signoff/crossings
	signoff sim benches/diagnostics/crossings.toml startup --corner $(CROSSINGS) --at ramp_us=1 \
	  -j $(SIGNOFF_JOBS) --out build/signoff/crossings-startup
	cat build/signoff/crossings/spec/table.md build/signoff/crossings-startup/spec/table.md

# codes bench at the three corners with two samples each, then the model's figures, outside CI
MODEL_RUN := build/signoff/model
model: netlists layout
	signoff sim signoff/caval.toml codes --corner tt,ss_cold,ff_hot --samples 2 -j 2 --out $(MODEL_RUN)
	python3 -m caval_model.report $(MODEL_RUN) --layout build/layout --out doc/model.md \
	  --run-name "Run M is \`make model\` on commit $$(git describe --always --dirty): the codes bench at tt, ss_cold and ff_hot with mismatch samples 1 and 2, in $(MODEL_RUN)."

# what CI runs: the unit tests, both sign-offs whole, then the open items
test: netlists layout flow
	python3 -m pytest -q
	status=0; signoff run signoff/caval.toml -j $(SIGNOFF_JOBS) || status=$$?; \
	  for block in $(DRAWN); do \
	    signoff run signoff/$$block.toml -j $(SIGNOFF_JOBS) || status=$$?; \
	  done; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
