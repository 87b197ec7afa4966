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

.PHONY: all deps netlist channel test lane crossed offset wire2x ibis plots ci clean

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

# pytest exits 5 when it collects nothing, and that fails too.
test: deps netlist channel
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; fi; exit $$status

lane: deps netlist channel
	signoff sim $(CONFIG) lane --corner tt

# -----------------------------------------------------------------------------
# Crossed corners, recorded under runs/crossed
# -----------------------------------------------------------------------------

CROSSED := legs vref hysteresis comparator offset strobe

# The crossed run takes the first OFFSET_SEEDS seeds of the offset bench, to
# keep eight crossings inside an hour.
OFFSET_SEEDS := 5

crossed: deps netlist channel
	$(PYTHON) -m argent_dq.crossed $(CROSSED:%=--bench %) --offset-seeds $(OFFSET_SEEDS) --jobs 2

# The offset bench at every corner, one corner after another, as CI runs it,
# with each seed's codes and residuals kept beside each corner's figures.
OFFSET_CORNERS := tt ss_hot ss_cold ff_hot ff_cold

offset: $(OFFSET_CORNERS:%=runs/offset/%.txt)

runs/offset/%.txt: bench/offset.py argent_dq/offset.py hier/zq_cal.spice | deps netlist
	@mkdir -p $(@D)
	$(PYTHON) bench/offset.py --corner $* --folder build/offset/$* > $@.part 2>&1; \
	status=$$?; [ $$status -eq 0 ] || echo "offset bench failed at $*, exit $$status" >> $@.part; \
	cp build/offset/$*/seeds.txt $(@D)/$*_seeds.txt 2>/dev/null; \
	mv $@.part $@; exit $$status

# -----------------------------------------------------------------------------
# Read at 10 Gb/s, recorded under runs/lane_10g
# -----------------------------------------------------------------------------

# The lane bench at 10 Gb/s, read only, at the corners of its stretch row. Its
# block measurements run two ngspice at once, so two corners take four cores.
LANE_10G_CORNERS := ss_hot ss_cold
LANE_10G_JOBS    := 2

.PHONY: lane_10g
lane_10g: deps netlist channel
	$(PYTHON) -m argent_dq.lane_10g $(LANE_10G_CORNERS:%=--corner %) --jobs $(LANE_10G_JOBS)

# -----------------------------------------------------------------------------
# Lane with the supply drooped after training, recorded under runs/lane_droop
# -----------------------------------------------------------------------------

# The blocks, model and training run at LANE_DROOP_TRAIN volts and the
# transistor read and write at the corner's own supply. signoff sim passes no
# option to a bench, so the bench runs here as make offset runs its own.
LANE_DROOP_CORNER := ss_hot
LANE_DROOP_TRAIN  := 0.680
LANE_DROOP_RECORD := runs/lane_droop/$(LANE_DROOP_CORNER).txt
LANE_DROOP_BENCH  := bench/lane.py --corner $(LANE_DROOP_CORNER) \
                     --train-vdd $(LANE_DROOP_TRAIN) --folder build/lane_droop/$(LANE_DROOP_CORNER)

.PHONY: lane_droop
lane_droop: deps netlist channel
	@mkdir -p $(dir $(LANE_DROOP_RECORD))
	@{ echo "Command: make lane_droop"; echo "Bench: $(PYTHON) $(LANE_DROOP_BENCH)"; \
	   echo "Commit: $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- . ':!runs' 2>/dev/null || echo ' with uncommitted changes')"; \
	   echo; } > $(LANE_DROOP_RECORD).part
	OPENBLAS_NUM_THREADS=1 $(PYTHON) $(LANE_DROOP_BENCH) >> $(LANE_DROOP_RECORD).part 2>&1; \
	status=$$?; [ $$status -eq 0 ] || echo "lane bench failed, exit $$status" >> $(LANE_DROOP_RECORD).part; \
	mv $(LANE_DROOP_RECORD).part $(LANE_DROOP_RECORD); exit $$status

# -----------------------------------------------------------------------------
# Wire-load study, recorded under runs/wire2x
# -----------------------------------------------------------------------------

# Every bench of the configuration reruns under signoff sim with cwire doubled.
# WIRE2X_BASELINE names the values.csv of a full signoff run of the same tree,
# which then gives the 1x figures. Left empty, the 1x runs are made here too.
# The lane, strobe, strobe_gate and logic benches run two simulators each, so
# three jobs can take up to six cores.
WIRE2X_JOBS     := 3
WIRE2X_BASELINE :=
WIRE2X_BENCHES  :=
WIRE2X_CORNERS  :=

wire2x: deps netlist channel
	$(PYTHON) -m argent_dq.wire2x --jobs $(WIRE2X_JOBS) \
		$(if $(WIRE2X_BASELINE),--baseline $(WIRE2X_BASELINE)) \
		$(WIRE2X_BENCHES:%=--bench %) $(WIRE2X_CORNERS:%=--corner %)

# -----------------------------------------------------------------------------
# IBIS file from the transistor decks at tt, ss_hot and ff_cold
# -----------------------------------------------------------------------------

# The file is written under build/ibis; ibis/argent_dq.ibs is its committed copy.
ibis: deps netlist channel
	$(PYTHON) bench/ibis_build.py --out build/ibis/argent_dq.ibs --folder build/ibis/build

# -----------------------------------------------------------------------------
# Datasheet plots
# -----------------------------------------------------------------------------

# The bathtub and the training trace at tt, from one block and model run with
# the logic in Icarus, into doc/plots.
.PHONY: plots
plots: deps netlist channel
	$(PYTHON) bench/datasheet_plots.py --corner tt

include logic/logic.mk

ci:
	bash .ci/run

clean:
	rm -rf build
