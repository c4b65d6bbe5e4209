# pacexo build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/pacexo.toml
CORNER ?= tt_3v3_27c
PYTHON ?= python3

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
# Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS := $(basename $(notdir $(wildcard blocks/*.sch)))
NETLISTS := $(patsubst %,build/spice/%.spice,$(CELLS))
CORE_LEAVES := $(patsubst %,build/spice/%.spice,pierce_core amp_ctrl lpf_buffer)
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
COUNTER_WORK := $(abspath build/counter)
COUNTER_FLOW := ihp-sg13g2/clock_ok_counter/base

.PHONY: all setup netlist layout picture sim test signoff ci clean startup-long clk-crowbar flow
.DELETE_ON_ERROR:

all: netlist layout

# Install what the benches and tests use when it is missing
setup:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest
	@command -v iverilog >/dev/null || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq iverilog >/dev/null; }
	@for tool in ngspice xschem magic iverilog yosys openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing the stock OpenROAD flow at FLOW_HOME"; exit 1; }
	@$(KLAYOUT_PYTHON) -c "import klayout.db" || { echo "missing the klayout Python module"; exit 1; }
	@mkdir -p $(HOME)/.xschem

# Netlist the xschem leaf cells and the routed counter
netlist: $(NETLISTS) build/spice/clock_ok_counter.spice

build/spice/%.spice: blocks/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; exit 1; }

# Schematic of the drawn core for LVS: its three leaves and the level above them
build/spice/xo_core.spice: $(CORE_LEAVES) spice/xo_core.sp
	cat $^ > $@

# Route the counter with the stock flow and write it in the kit's transistor cells
build/spice/clock_ok_counter.spice: rtl/clock_ok_counter.sv $(wildcard flow/*.mk flow/*.tcl flow/*.sdc) flow/counter_spice.py
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing the stock OpenROAD flow at FLOW_HOME"; exit 1; }
	@rm -rf $(COUNTER_WORK) && mkdir -p $(COUNTER_WORK) build/spice
	TMPDIR=/tmp NUM_CORES=2 $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=flow/config.mk WORK_HOME=$(COUNTER_WORK) \
	  $(COUNTER_WORK)/logs/$(COUNTER_FLOW)/6_report.log > $(COUNTER_WORK)/flow.log 2>&1 || \
	  { tail -20 $(COUNTER_WORK)/flow.log; exit 1; }
	$(PYTHON) flow/counter_spice.py $(COUNTER_WORK)/results/$(COUNTER_FLOW)/6_final.odb $(KIT_CELLS) $@

# Draw the core with Magic in batch; Magic leaves the rhigh marker layers out of its GDS
layout: build/layout/xo_core.gds build/spice/xo_core.spice

build/layout/xo_core.gds: layout/xo_core.tcl layout/mark_resistors.py layout/resistor_cell.py
	@mkdir -p build/layout/tmp
	# The kit's pycell library writes and deletes fixed names in the temporary folder, so two
	# builds at once (the sign-off's planted faults) race there: each build keeps its own
	TMPDIR=$(abspath build/layout/tmp) $(KLAYOUT_PYTHON) layout/resistor_cell.py replica_resistor 0.5u 155u 79 build/layout
	cd build/layout && rm -f *.mag xo_core.gds && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/xo_core.tcl > magic.log 2>&1 < /dev/null
	@grep -q '^xo_core: bounding box' build/layout/magic.log || { tail -5 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/mark_resistors.py $@

# Picture of the drawn core for the documentation
picture: build/layout/xo_core.gds
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/layout.png

# Run one bench at one corner without mismatch, e.g. make sim BENCH=steady CORNER=ss_1v8_0c
# A missed row is a result: the target fails only when a run gave no figure.
BENCH ?= steady
SIM_DIR = build/sim/$(BENCH)_$(CORNER)
sim: setup netlist layout
	@rm -rf $(SIM_DIR) && mkdir -p build/sim
	@echo "running $(BENCH) at $(CORNER); runs in $(SIM_DIR)/spec"
	@signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out $(SIM_DIR) \
	  > $(SIM_DIR).log 2>&1 & pid=$$!; \
	  tail -F -n +1 --pid=$$pid $(SIM_DIR)/spec/$(BENCH)/$(CORNER)/command.log 2>/dev/null \
	    | grep --line-buffered -v '^running ' & \
	  wait $$pid; sleep 1; cat $(SIM_DIR).log; \
	  test -f $(SIM_DIR)/spec/table.md || { echo "signoff wrote no table"; exit 1; }; \
	  ! grep -q 'not measured' $(SIM_DIR)/spec/table.md || { echo "a run gave no figure"; exit 1; }

test: setup
	$(PYTHON) -m pytest -q tests

# Run the counter through the stock OpenROAD flow and print its figures
flow:
	flow/run.sh

signoff: netlist
	signoff run $(CONFIG)

# Long start-up from a small swing, outside CI (about 25 minutes at ff), e.g.
# make startup-long CORNER=ff_3v6_70c
startup-long: netlist
	signoff sim benches/design.toml startup_long --corner $(CORNER) --samples 0 \
	  --out build/design/startup_long_$(CORNER)

# Clock-pin crowbar of the counter's first flip-flop against the clock edge, outside CI
clk-crowbar: netlist
	signoff sim benches/design.toml clk_crowbar --corner $(CORNER) --samples 0 \
	  --out build/design/clk_crowbar_$(CORNER)

# Build, test and sign off every configuration, then print what is still open
ci: setup netlist layout test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
