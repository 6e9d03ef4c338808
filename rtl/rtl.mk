# rtl/rtl.mk: builds and benches of the trim logic (rtl/korvane_trim.sv); included by the Makefile.
#   make logic_replay   the replay program build/rtl/korvane_trim_replay (Verilator 5, one job)
#   make logic_reset    the Icarus reset test: prints x_outputs = N
#   make logic_unit     the unit bench (Icarus): prints checks = N and failures = M
#   make logic_synth    a quick Yosys synthesis to sky130hd (tt): prints the cell count
# RTL_BUILD moves the outputs (benches/logic.py sets it to its own folder).
RTL_BUILD ?= build/rtl
RTL_SRC := rtl/korvane_trim.sv
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
PDK_ROOT ?= /opt/pdk
RTL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: logic_replay logic_reset logic_unit logic_synth

logic_replay: $(RTL_BUILD)/korvane_trim_replay

$(RTL_BUILD)/korvane_trim_replay: $(RTL_SRC) rtl/tb/korvane_trim_replay.sv
	rm -rf $(RTL_BUILD)/obj_replay && mkdir -p $(RTL_BUILD)
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -j 1 --quiet-stats --top-module korvane_trim_replay \
	  -Mdir $(RTL_BUILD)/obj_replay -o korvane_trim_replay $(RTL_SRC) rtl/tb/korvane_trim_replay.sv
	cp $(RTL_BUILD)/obj_replay/korvane_trim_replay $@

logic_reset:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $(RTL_BUILD)/korvane_trim_reset_tb.vvp $(RTL_SRC) rtl/tb/korvane_trim_reset_tb.sv
	$(VVP) -n $(RTL_BUILD)/korvane_trim_reset_tb.vvp

logic_unit:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $(RTL_BUILD)/korvane_trim_tb.vvp $(RTL_SRC) rtl/tb/korvane_trim_tb.sv
	$(VVP) -n $(RTL_BUILD)/korvane_trim_tb.vvp

logic_synth:
	mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_liberty -lib $(RTL_LIB); read_verilog -sv $(RTL_SRC); \
	  synth -top korvane_trim; dfflibmap -liberty $(RTL_LIB); abc -liberty $(RTL_LIB); opt_clean; \
	  stat -liberty $(RTL_LIB)"
	@grep -E "cells|Chip area" $(RTL_BUILD)/synth.log | tail -2
