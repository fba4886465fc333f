# Flow targets

FLOW_BUILD := build/flow

.PHONY: flow

# Route the wake logic from its RTL and print the flow figures
flow:
	tclsh scripts/flow/run_flow.tcl $(FLOW_BUILD)
	tclsh scripts/flow_figures.tcl $(FLOW_BUILD)
