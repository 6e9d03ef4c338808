# Korvane trim logic through the stock OpenROAD flow (flow/run.sh), included by the Makefile.
#   make flow        rtl/korvane_trim.sv to the routed block in build/flow/, its final timing at
#                    slow and fast, its synthesised netlist at gate level; prints route_violations,
#                    setup_slack_ns, hold_slack_ns and gate_failures
#   make flow_png    the same run with the flow's finish stage added for its image of the routed
#                    block, then doc/korvane_trim_layout.png from it
#   make flow_gate   the flow's gate-level step alone on NETLIST (default: the last make flow's
#                    synthesised netlist), in build/flow_gate/; prints gate_failures
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
FLOW_CORES ?= 2
NETLIST ?= build/flow/results/sky130hd/korvane_trim/base/1_2_yosys.v

.PHONY: flow flow_png flow_gate

flow:
	NUM_CORES=$(FLOW_CORES) bash $(FLOW_DIR)/run.sh build/flow

flow_png:
	KORVANE_FLOW_IMAGE=1 NUM_CORES=$(FLOW_CORES) bash $(FLOW_DIR)/run.sh build/flow
	cp build/flow/korvane_trim_routed.png doc/korvane_trim_layout.png

flow_gate:
	bash $(FLOW_DIR)/run.sh --gate $(NETLIST) build/flow_gate
