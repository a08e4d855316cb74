# ==============================================================================
# Makefile  --  builds and checks the biela-track channel
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

SHELL    := /bin/bash
CONFIG   := signoff/channel.toml
CORNER   ?= tt
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS    := follower cdac comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL      := rtl/sar_logic.sv
COSIM    := build/cosim/sar_cosim.so
SYNTH    := build/synth/sar_logic.v

FLOW_RESULTS := build/flow/results/ihp-sg13g2/sar_logic/base
ROUTED       := $(FLOW_RESULTS)/6_final.odb
FLOW_SOURCES := flow/config.mk flow/sar_logic.sdc flow/post_cts.tcl flow/make_tracks.tcl \
                flow/fastroute.tcl scripts/flow.tcl

LAYOUTS  := build/layout/follower.gds build/layout/comparator.gds
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
JOBS     ?= 2

SIM       = signoff sim $(CONFIG)

.PHONY: all netlists cosim lint synth flow flow-delays test check clean layout
.PHONY: channel follower comparator offset phases subsar loop interface follower-skew offset-yield
.PHONY: crossed pictures curves model-linearity model-sweep model-yield reset logic channel-skew

all: netlists cosim synth flow layout

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ------------------------------------------------------------------------------
# Drawn cells from their Magic scripts
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

# Magic leaves the previous GDS in place when a script stops on an error, so
# the old file is removed first and a missing one fails the rule.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1 \
		|| { tail -20 $(@D)/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "magic wrote no $@"; exit 1; }

# ------------------------------------------------------------------------------
# Logic: lint, co-simulation library, synthesis
# ------------------------------------------------------------------------------

lint:
	verilator --lint-only -Wall rtl/sar_cosim.v $(RTL) --top-module sar_cosim

cosim: $(COSIM)

# vlnggen names the library after its first .v file and builds in the
# current folder, so it runs inside build/cosim.
$(COSIM): rtl/sar_cosim.v $(RTL)
	@mkdir -p $(@D)
	rm -rf $(@D)/sar_cosim_obj_dir $@
	cd $(@D) && ngspice vlnggen -- -Wall ../../rtl/sar_cosim.v ../../$(RTL) \
		--top-module sar_cosim > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/vlnggen.log; echo "vlnggen built no library"; exit 1; }

synth: $(SYNTH)

$(SYNTH): scripts/synth.tcl $(RTL)
	@mkdir -p $(@D)
	cd $(@D) && SYNTH_NETLIST=sar_logic.v TMPDIR=/tmp yosys -q -c ../../scripts/synth.tcl -l synth.log

# ------------------------------------------------------------------------------
# Logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------

flow: $(ROUTED)

$(ROUTED): $(RTL) $(FLOW_SOURCES)
	tclsh scripts/flow.tcl build/flow

# Clock-to-port delays of the control ports at each Liberty corner, the
# logic delays of the channel bench
flow-delays: $(ROUTED)
	tclsh scripts/flow_delays.tcl build/flow

# ------------------------------------------------------------------------------
# Own tests
# ------------------------------------------------------------------------------

test:
	@mkdir -p build/test
	cd build/test && tclsh ../../tests/all.tcl

check: lint all test

# ------------------------------------------------------------------------------
# Benches (CORNER=tt by default)
# ------------------------------------------------------------------------------

channel: all
	$(SIM) channel --corner $(CORNER)

# Icarus reset test of the RTL and the synthesised netlist
reset: synth
	$(SIM) reset

# Logic around the channel model, sine and ramp against an ideal quantizer
logic:
	$(SIM) logic

follower comparator offset phases subsar: netlists
	$(SIM) $@ --corner $(CORNER)

# One-bit loop at both slow corners
loop: netlists
	$(SIM) loop --corner ss_hot
	$(SIM) loop --corner ss_cold

# Control latch timing of the leaf cells at the corners that bound the SDC,
# and the cdac's default pulse at every corner
interface: netlists
	$(SIM) default_pulse --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS)
	$(SIM) interface --corner ss_cold
	$(SIM) interface --corner ff_hot
	$(SIM) interface_follower --corner ss_cold
	$(SIM) interface_follower --corner ff_hot
	$(SIM) interface_comparator --corner ss_cold
	$(SIM) interface_comparator --corner ff_hot

follower-skew: netlists
	$(SIM) follower_skew --corner tt

# A's top-plate opening moved 30 ps behind B's, then the channel with it
channel-skew: all
	$(SIM) channel_skew_edge --corner tt
	$(SIM) channel_skew --corner tt

# Yield of the A-B offset difference over 300 samples, taken in pairs
offset-yield: netlists
	set -o pipefail; $(SIM) offset --corner tt --samples 300 -j $(JOBS) --out build/signoff/offset_yield | tee build/offset_yield.log
	set -o pipefail; tclsh scripts/offset_yield.tcl build/signoff/offset_yield/spec/values.csv 8.2 | tee -a build/offset_yield.log

# Each block's shortest bench at the crossings of the specification's ranges,
# with the follower and channel benches that hold follower_thd and enob_corners
CROSSED := ff_low_hot,ss_high_cold,ss_cold_bcs,ff_hot_wcs

crossed: all
	set -o pipefail; signoff sim signoff/sweeps/crossed.toml phases comparator loop subsar follower channel \
		--corner $(CROSSED) -j $(JOBS) --out build/signoff/crossed | tee build/crossed.log

# ------------------------------------------------------------------------------
# Model records too long for CI, on the model bench's parameters
# ------------------------------------------------------------------------------

MODEL_RUNS   := build/signoff/model_corners/spec/model
MODEL_PARAMS := $(foreach corner,tt ss_cold ss_hot ff_hot,$(MODEL_RUNS)/$(corner)_sample_1/model.params)

# The comparator's offset sigma over 50 samples at tt (.ci/run, schematic)
OFFSET_SIGMA ?= 3.16e-3

# The model bench at every corner, once; each record takes the parameter file
# of sample 1 from these runs. Remove build/signoff/model_corners after a
# design change.
$(MODEL_PARAMS) &: | netlists layout
	set -o pipefail; $(SIM) model --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) \
		--out build/signoff/model_corners | tee build/model_corners.log

# DNL, INL and code density around plus and minus 3/4 of full scale
model-linearity: $(MODEL_PARAMS)
	@mkdir -p build/model
	set -o pipefail; tclsh model/linearity.tcl $(MODEL_RUNS)/$(CORNER)_sample_1/model.params \
		build/model/linearity_$(CORNER).txt | tee build/model/linearity_$(CORNER).log

# SNDR against input frequency at every corner, as CSV
model-sweep: $(MODEL_PARAMS)
	@mkdir -p build/model
	set -o pipefail; tclsh model/sweep.tcl build/model/sweep.csv \
		$(foreach corner,tt ss_cold ss_hot ff_hot,$(corner)=$(MODEL_RUNS)/$(corner)_sample_1/model.params) \
		| tee build/model/sweep.log

# model_sndr over 300 drawn offsets of both comparators
model-yield: $(MODEL_PARAMS)
	@mkdir -p build/model
	set -o pipefail; tclsh model/yield.tcl $(MODEL_RUNS)/$(CORNER)_sample_1/model.params \
		$(OFFSET_SIGMA) build/model/yield_$(CORNER).csv 300 | tee build/model/yield_$(CORNER).log

# ------------------------------------------------------------------------------
# Pictures of the drawn cells
# ------------------------------------------------------------------------------

LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp

pictures: doc/images/follower.png doc/images/comparator.png

doc/images/%.png: build/layout/%.gds scripts/layout_png.py
	@mkdir -p $(@D)
	LAYOUT_GDS=$< LAYOUT_PNG=$@ LAYOUT_LYP=$(LYP) klayout -zz -r scripts/layout_png.py

# ------------------------------------------------------------------------------
# Main curves of the datasheet
# ------------------------------------------------------------------------------

# matplotlib is installed into a virtual environment of the build, because
# the machine's Python has none. The channel run alone takes about 12 minutes.
PLOT_ENV := build/plotenv
PLOT      = $(PLOT_ENV)/bin/python scripts/plots.py

$(PLOT_ENV)/bin/python:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install -q matplotlib

curves: all $(PLOT_ENV)/bin/python
	@mkdir -p build/plots doc/images
	$(SIM) channel --corner tt --out build/plots/channel
	tclsh scripts/spectrum_table.tcl build/plots/channel/spec/channel/tt/record.txt 125e6 \
		build/plots/spectrum_tt.csv
	$(PLOT) spectrum build/plots/spectrum_tt.csv doc/images/spectrum_tt.png
	$(SIM) comparator_sweep --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) --out build/plots/comparator
	$(PLOT) comparator build/plots/comparator/spec/comparator_sweep doc/images/comparator_delay.png
	$(MAKE) model-sweep
	$(PLOT) model build/model/sweep.csv doc/images/model_sndr.png

clean:
	rm -rf build
