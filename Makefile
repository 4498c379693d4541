# ==============================================================================
# Makefile  --  Build, benches and sign-off of the Milbo macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CORNER   ?= tt
CONFIG   := signoff/milbo.toml
# Every configuration in signoff/, the core first; the locked limits are an
# include of signoff/milbo.toml, not a configuration of their own
CONFIGS  := signoff/milbo_core.toml $(filter-out signoff/milbo_core.toml %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl sequence bench crossings unit test signoff clean

all: rtl

# Tools
setup:
	@bash scripts/setup.sh

# Sequencer: RTL to kit cells to SPICE
rtl: build/rtl/milbo_sequencer.spice

build/rtl/milbo_sequencer.v: rtl/milbo_sequencer.sv scripts/synth_sequencer.tcl
	yosys -q -c scripts/synth_sequencer.tcl

build/rtl/milbo_sequencer.spice: build/rtl/milbo_sequencer.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl $< $(CELLS) $@

# The whole macro at one corner
sequence: setup rtl layout
	signoff sim $(CONFIG) sequence --corner $(CORNER)

# Any bench at one corner: make bench BENCH=powerdown CORNER=ff_hot
bench: setup rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Shortest bench of each block at the crossings, outside CI
crossings: setup rtl
	bash scripts/crossings.sh

# Pump core layout from its Magic script, and its picture
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot

layout: build/layout/milbo_pump_core.gds

build/layout/milbo_pump_core.gds: layout/milbo_pump_core.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/milbo_pump_core.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1
	@test -s $@ -a -s build/layout/milbo_pump_core.spice || (tail -20 build/layout/magic.log; false)

layout-plot: build/layout/milbo_pump_core.gds scripts/plot_layout.py
	python3 scripts/plot_layout.py $< doc/pump_core_layout.png

# Sequencer through the stock OpenROAD flow, into build/flow/
.PHONY: flow plots

flow: setup
	tclsh flow/run_flow.tcl

# Datasheet curves from the run folders of a whole sign-off run: make plots RUN="CI run of C"
RUN ?= sign-off run
SPEC := build/signoff/milbo/spec

plots:
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is not on PATH (Debian package gnuplot-nox)" >&2; exit 1; }
	gnuplot -e "folder='$(SPEC)/sequence'; run='$(RUN)'" scripts/plot_wake.gp
	gnuplot -e "table='$(SPEC)/sequence/tt/transfer.dat'; run='$(RUN), sequence at tt'" scripts/plot_transfer.gp
	tclsh scripts/plot_regulation.tcl $(SPEC)/sequence "$(RUN)"
	tclsh scripts/plot_load.tcl $(SPEC)/regulate "$(RUN)"

# Own tests, then the whole sign-off
unit: setup
	tclsh tests/run.tcl

test: unit rtl layout
	bash scripts/signoff_run.sh $(CONFIGS)

signoff: setup rtl layout
	bash scripts/signoff_run.sh $(CONFIGS)

clean:
	rm -rf build
