# =============================================================================
# logic.mk : logic synthesis check and bench targets
# =============================================================================

# Included from the top Makefile, which defines PYTHON and CONFIG.

LOGIC_RTL := $(sort $(wildcard logic/rtl/*.sv))

.PHONY: logic logic-synth

logic: deps netlist
	signoff sim $(CONFIG) logic --corner tt

# Generic synthesis with Yosys; the cell count lands in build/logic/synth.log
logic-synth: $(LOGIC_RTL)
	@mkdir -p build/logic
	yosys -p "read_slang -D SYNTHESIS $(LOGIC_RTL) --top argent_dq_logic; synth -top argent_dq_logic; stat" \
		> build/logic/synth.log 2>&1
	@grep -m1 -E "^ +[0-9]+ cells$$" build/logic/synth.log

# -----------------------------------------------------------------------------
# Stock OpenROAD flow
# -----------------------------------------------------------------------------

.PHONY: flow flow-plot

# From clean in build/flow, unless a finished run there had the same inputs
flow: deps
	signoff sim $(CONFIG) flow

# Routed plot for the datasheet, from the DEF of the last flow run
flow-plot:
	$(PYTHON_EXE) bench/flow_plot.py
