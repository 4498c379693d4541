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

.PHONY: all setup rtl sequence bench unit test signoff clean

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
sequence: setup rtl
	signoff sim $(CONFIG) sequence --corner $(CORNER)

# Any bench at one corner: make bench BENCH=powerdown CORNER=ff_hot
bench: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Own tests, then the whole sign-off
unit: setup
	tclsh tests/run.tcl

test: unit rtl
	bash scripts/signoff_run.sh $(CONFIG)

signoff: setup rtl
	bash scripts/signoff_run.sh $(CONFIG)

clean:
	rm -rf build
