# =============================================================================
# Makefile : build, test and lane targets for argent-dq
# =============================================================================

CELLS   := $(notdir $(wildcard cells/[a-z]*[a-z0-9]))
CELLS   := $(filter-out devices,$(CELLS))
NETLIST := $(CELLS:%=build/netlist/%.spice)
CONFIG  := signoff/argent_dq.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
XSCHEM  := xschem --rcfile $(CURDIR)/xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all deps netlist channel test lane ci clean

all: netlist channel

# -----------------------------------------------------------------------------
# Leaf cells
# -----------------------------------------------------------------------------

netlist: $(NETLIST)

.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym $(wildcard cells/devices/*.sym) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $< > build/netlist/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; cat build/netlist/$*.xschem.log; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Channel, tests, lane
# -----------------------------------------------------------------------------

channel: build/channel/dq_channel.spice

build/channel/dq_channel.spice: argent_dq/channel.py | deps
	$(PYTHON) -m argent_dq.channel --spice build/channel

# The packages live in a virtual environment under build/, so a system Python
# that refuses pip installs still serves.
deps: $(VENV)/.deps

$(VENV)/.deps: requirements.txt
	@mkdir -p build
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: deps netlist channel
	$(PYTHON) -m pytest -q tests

lane: deps netlist channel
	signoff sim $(CONFIG) lane --corner tt

ci:
	bash .ci/run

clean:
	rm -rf build
