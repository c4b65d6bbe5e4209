# pacexo build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/pacexo.toml
CORNER ?= tt_3v3_27c
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard blocks/*.sch)))
NETLISTS := $(patsubst %,build/spice/%.spice,$(CELLS))

.PHONY: all netlist sim test signoff ci clean startup-long clk-crowbar
.DELETE_ON_ERROR:

all: netlist

# Netlist the xschem leaf cells
netlist: $(NETLISTS)

build/spice/%.spice: blocks/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; exit 1; }

# Run one bench at one corner without mismatch, e.g. make sim BENCH=steady CORNER=ss_1v8_0c
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test:
	$(PYTHON) -m pytest -q tests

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
ci: netlist test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
