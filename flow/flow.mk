# Korvane trim logic through the stock OpenROAD flow (flow/run.sh), included by the Makefile.
#   make flow        rtl/korvane_trim.sv to the routed block in build/flow/, its final timing at
#                    slow and fast; prints route_violations, setup_slack_ns and hold_slack_ns
#   make flow_png    the same run with the flow's finish stage added for its image of the routed
#                    block, then doc/korvane_trim_layout.png from it
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
FLOW_CORES ?= 2

.PHONY: flow flow_png

flow:
	NUM_CORES=$(FLOW_CORES) bash $(FLOW_DIR)/run.sh build/flow

flow_png:
	KORVANE_FLOW_IMAGE=1 NUM_CORES=$(FLOW_CORES) bash $(FLOW_DIR)/run.sh build/flow
	cp build/flow/korvane_trim_routed.png doc/korvane_trim_layout.png
