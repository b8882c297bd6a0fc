PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON ?= python3
CONFIG ?= signoff/lesam.toml
CORNER ?= tt
JOBS ?= 2

comma := ,
CROSSINGS := slow_hot,fast_rc_high,slow_rc_low
CROSSING_BENCHES := blk_nonoverlap blk_bias blk_core blk_trimdac blk_lpf blk_strongarm blk_ctrl stability startup step

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists ctrl logic main test clean crossings heldcode gain-sweep core-only step-before weights

all: netlists ctrl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

clean:
	rm -rf build

ctrl: build/ctrl/lesam_ctrl.vvp build/ctrl/lesam_ms_ctrl.vvp

build/ctrl/lesam_ctrl.vvp: rtl/lesam_ctrl.sv rtl/lesam_ctrl_cosim.sv
	mkdir -p build/ctrl
	iverilog -g2012 -s lesam_ctrl_cosim -o $@ $^

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

main: setup all
	signoff sim signoff/lesam.toml function --corner tt

test: setup all
	$(PYTHON) -m pytest -q tests

logic: build/tb/lesam_ctrl_tb.vvp
	vvp -n build/tb/lesam_ctrl_tb.vvp

build/tb/lesam_ctrl_tb.vvp: rtl/lesam_ctrl.sv tb/lesam_ctrl_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -s lesam_ctrl_tb -o $@ $^

# the multi-site logic, lesam_ctrl inside lesam_ms_ctrl; its gate netlist takes the cell
# settings of the one-site gates below
.PHONY: logic-ms

build/ctrl/lesam_ms_ctrl.vvp: rtl/lesam_ctrl.sv rtl/lesam_ms_ctrl.sv rtl/lesam_ms_ctrl_cosim.sv
	mkdir -p build/ctrl
	iverilog -g2012 -s lesam_ms_ctrl_cosim -o $@ $^

logic-ms: build/tb/lesam_ms_ctrl_tb.vvp
	vvp -n build/tb/lesam_ms_ctrl_tb.vvp

build/tb/lesam_ms_ctrl_tb.vvp: rtl/lesam_ctrl.sv rtl/lesam_ms_ctrl.sv tb/lesam_ms_ctrl_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -s lesam_ms_ctrl_tb -o $@ $^

gates: build/gates/lesam_ms_ctrl.spice build/gates/lesam_ms_ctrl_cells.spice

# a clkbuf_8 drives the gated clock, because the and2_0 that abc picks for the clock gate, with every
# flip-flop on it, gave edges slow enough for the settle count to run 7 cycles early at transistor level
build/gates/lesam_ms_ctrl.json: rtl/lesam_ctrl.sv rtl/lesam_ms_ctrl.sv
	mkdir -p build/gates
	yosys -q -l build/gates/lesam_ms_ctrl_yosys.log -p "read_slang $^ --top lesam_ms_ctrl; synth -flatten -top lesam_ms_ctrl; \
	    read_liberty -lib $(CELL_LIB); dfflibmap -liberty $(CELL_LIB) $(DONT_USE); \
	    setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK; clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A; \
	    abc -liberty $(CELL_LIB) $(DONT_USE); opt_clean -purge; \
	    tee -o build/gates/lesam_ms_ctrl_stat.txt stat -liberty $(CELL_LIB); write_json $@"
	@grep -q sky130_fd_sc_hd__clkbuf_8 build/gates/lesam_ms_ctrl_stat.txt || { echo "no clock buffer in $@"; rm -f $@; exit 1; }

build/gates/lesam_ms_ctrl.spice build/gates/lesam_ms_ctrl_cells.spice &: build/gates/lesam_ms_ctrl.json flow/gate_spice.py spice/lesam_ms_ctrl.spice
	$(PYTHON) flow/gate_spice.py --top lesam_ms_ctrl $< $(CELL_SPICE) spice/lesam_ms_ctrl.spice \
	    build/gates/lesam_ms_ctrl.spice build/gates/lesam_ms_ctrl_cells.spice

# gate netlist of the logic for the current bench, in the kit's cells
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
DONT_USE := -dont_use *lpflow* -dont_use *probe*

.PHONY: gates flow

all: gates

gates: build/gates/lesam_ctrl.spice build/gates/lesam_ctrl_cells.spice

build/gates/lesam_ctrl.json: rtl/lesam_ctrl.sv
	mkdir -p build/gates
	yosys -q -l build/gates/yosys.log -p "read_slang $< --top lesam_ctrl; synth -flatten -top lesam_ctrl; \
	    dfflibmap -liberty $(CELL_LIB) $(DONT_USE); abc -liberty $(CELL_LIB) $(DONT_USE); opt_clean -purge; \
	    tee -o build/gates/stat.txt stat -liberty $(CELL_LIB); write_json $@"

# the netlist and the kit's cells it uses, which the current bench includes
build/gates/lesam_ctrl.spice build/gates/lesam_ctrl_cells.spice &: build/gates/lesam_ctrl.json flow/gate_spice.py spice/lesam_ctrl.spice
	$(PYTHON) flow/gate_spice.py $< $(CELL_SPICE) spice/lesam_ctrl.spice build/gates/lesam_ctrl.spice build/gates/lesam_ctrl_cells.spice

# the logic through the stock OpenROAD flow, as the flow bench runs it
flow:
	$(PYTHON) flow/run_flow.py

# one bench at one corner, for example make bench-gain CORNER=slow; block benches that probe
# devices of the core by name need SIM_FLAGS=--schematic, since the drawn core is renumbered
SIM_FLAGS ?=
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER) -j $(JOBS) $(SIM_FLAGS)

# each block's shortest bench at the corner crossings, outside sign-off; the low-pass has no
# supply, so fast and hot at low supply is the fast corner for it, and signoff runs it one
# corner at a time
crossings: all
	signoff sim benches/crossings.toml $(filter-out blk_lpf,$(CROSSING_BENCHES)) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --schematic
	signoff sim $(CONFIG) $(filter-out blk_lpf,$(CROSSING_BENCHES)) --corner fast --at vdd=1.62 --samples 0 -j $(JOBS) --schematic --out build/signoff/crossings.fast_low
	for corner in $(subst $(comma), ,$(CROSSINGS)); do \
	    signoff sim benches/crossings.toml blk_lpf --corner $$corner -j 1 --out build/signoff/crossings.lpf.$$corner || exit 1; \
	done

# reading change over the shift range at the three corners, recorded for the datasheet's gain plot
gain-sweep: all
	signoff sim benches/crossings.toml gain_sweep --corner tt,slow,fast -j 3 --out build/gain_sweep
	$(PYTHON) benches/gain_sweep.py --record build/gain_sweep doc/lesam_gain_sweep.csv

# the whole-circuit rows at tt with the core alone drawn, for the comparison with all four drawn
# blocks in doc/design_review.rst; the configuration is signoff/lesam.toml less the other three
# blocks' layouts
CORE_ONLY_BENCHES := function gain supply trim ripple enable current stress model

core-only: all
	awk 'BEGIN { RS = ""; ORS = "\n\n" } !/\[\[cell\]\]\nname = "lesam_(trimdac|lpf|strongarm)"/' signoff/lesam.toml > build/core_only.toml
	signoff sim build/core_only.toml $(CORE_ONLY_BENCHES) --corner tt --samples 5 -j $(JOBS) --out build/core_only

# the step's weights from the kit's pnp and nfet data at the three corners: the R3 segment count
# that makes the step equal at 0 and 70 C
weights: all
	signoff sim benches/crossings.toml weights --corner tt,slow,fast -j 3 --out build/weights

# the DAC step over temperature of the bias at commit STEP_BEFORE, whose step is PTAT, for the
# datasheet's plot of the step before and after the weighted reference; built in a worktree
STEP_BEFORE ?= a288a3f

step-before:
	rm -rf build/step_before build/step_before_run
	git worktree prune
	git worktree add --detach build/step_before $(STEP_BEFORE)
	$(MAKE) -C build/step_before netlists merged
	cd build/step_before && signoff sim signoff/lesam.toml step --corner tt,slow,fast -j 3 --out ../step_before_run
	$(PYTHON) benches/step_record.py build/step_before_run doc/lesam_step_before.csv "commit $(STEP_BEFORE)"
	git worktree remove --force build/step_before

# zero reading with a code trimmed at 27 C and held at 0 and 70 C
heldcode: all
	signoff sim benches/crossings.toml heldcode --corner tt -j $(JOBS) --samples 4

# drawn blocks, one Magic script a block, and their plot
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

.PHONY: layout plot

layout: $(LAYOUTS)

all: layout

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout/lesam_ms_sites.gds: build/layout/lesam_core.gds build/layout/lesam_site.gds

# the drawn blocks side by side, in the order of the signal path
PLOTTED := $(filter $(LAYOUTS),$(patsubst %,build/layout/%.gds,lesam_core lesam_trimdac lesam_lpf lesam_strongarm))

# the drawn trim DAC, low-pass and comparator as the whole circuit simulates them: Magic's extraction through
# signoff, with each array's parallel units merged into one device and the dummies dropped
MERGED := $(patsubst %,build/extracted/%.merged.spice,lesam_trimdac lesam_lpf lesam_strongarm)

.PHONY: merged

merged: $(MERGED)

all: merged

build/extracted/%.merged.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml benches/merge_units.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) benches/merge_units.py build/extracted/$*.spice $@

plot: doc/lesam_layout.png

doc/lesam_layout.png: $(PLOTTED) doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $@ $(PLOTTED)

# datasheet plots from the folder of a whole signoff run
RUN ?= build/signoff/lesam

.PHONY: plots

plots: setup
	$(PYTHON) doc/plot_datasheet.py $(RUN)

# model records too long for sign-off: the NBTI sweep and the held-code drift over temperature,
# written into doc/ from one model run and one step run at tt
MODEL_DIR := build/model

.PHONY: model-records

model-records: all
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_DIR)/model
	signoff sim $(CONFIG) step --corner tt -j 1 --out $(MODEL_DIR)/step
	$(PYTHON) model/nbti_sweep.py $(MODEL_DIR)/model/spec/model/tt/model_params.json doc/model_nbti.csv doc/model_nbti.png
	$(PYTHON) model/heldcode_drift.py $(MODEL_DIR)/model/spec/model/tt/model_params.json $(MODEL_DIR)/step/spec/step/tt/run.log doc/model_heldcode.csv

# the multi-site configuration, whole, outside CI: about 420 CPU minutes, which does not fit CI's two
# hours beside signoff/lesam.toml (signoff/pending, ms_cpu); one bench of it with
# make bench-NAME CONFIG=benches/lesam_ms.toml
.PHONY: ms-signoff ms-records plot-ms

ms-signoff: all
	signoff run benches/lesam_ms.toml

# four sites under different stress duty from the model, with the site switches' share of the
# ms_dc bench at tt, written into doc/
ms-records: all
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_DIR)/model
	signoff sim benches/lesam_ms.toml ms_dc --corner tt --samples 0 -j 1 --out $(MODEL_DIR)/ms_dc
	$(PYTHON) model/ms_sweep.py $(MODEL_DIR)/model/spec/model/tt/model_params.json \
	    $(MODEL_DIR)/ms_dc/spec/ms_dc/tt/command.log doc/model_ms_sites.csv doc/model_ms_sites.png

# the four cores with their sites beside the shared blocks
plot-ms: doc/lesam_ms_layout.png

doc/lesam_ms_layout.png: build/layout/lesam_ms_sites.gds $(PLOTTED) doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $@ build/layout/lesam_ms_sites.gds $(filter-out build/layout/lesam_core.gds,$(PLOTTED))
