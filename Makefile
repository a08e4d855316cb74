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

SIM       = signoff sim $(CONFIG)

.PHONY: all netlists cosim lint synth test check clean layout
.PHONY: channel follower comparator offset phases loop follower-skew offset-yield

all: netlists cosim synth layout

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

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/follower.gds

build/layout/follower.gds: layout/follower.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/follower.tcl > build/layout/follower.log 2>&1 \
		|| { tail -20 build/layout/follower.log; exit 1; }
	@grep 'Magic DRC errors' build/layout/follower.log
	@test -s $@ || { tail -20 build/layout/follower.log; echo "magic wrote no $@"; exit 1; }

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

follower comparator offset phases: netlists
	$(SIM) $@ --corner $(CORNER)

# One-bit loop at both slow corners
loop: netlists
	$(SIM) loop --corner ss_hot
	$(SIM) loop --corner ss_cold

follower-skew: netlists
	$(SIM) follower_skew --corner tt

# Yield of the A-B offset difference over 300 samples
offset-yield: netlists
	$(SIM) offset --corner tt --samples 300 | tee build/offset_yield.log

clean:
	rm -rf build
