# model/model.mk: the channel's real-number model in Verilator, and the trim logic's
# self-checking bench around it (included from the Makefile; every target also runs with
# `make -f model/model.mk TARGET` from the repository's root).
#   make model         builds build/model/korvane_model (verilator --binary, -O3, 2 jobs)
#   make model_temp    the trim and the temperature sweep of the nominal part at MODEL_PARAMS
#   make model_mc      the trim of MODEL_PARTS mismatch parts at MODEL_PARAMS (seeds 1..N)
#   make logic_bench   builds and runs model/korvane_trim_bench.sv around rtl/korvane_trim.sv:
#                      LOGIC_PARTS mismatch parts at each of LOGIC_PARAMS (comma-separated
#                      files; a missing one fails), prints failures = N and checks = M
# MODEL_PARAMS: one corner's parameter file (default: the typed stand-in of the tests).
VERILATOR ?= verilator
MODEL_DIR := build/model
MODEL_BIN := $(MODEL_DIR)/korvane_model
MODEL_PARAMS ?= tests/cases/model_params_typical.txt
MODEL_PARTS ?= 1000
MODEL_BLOCKS := model/korvane_pkg.sv model/korvane_sensor_m.sv model/korvane_tia_m.sv \
  model/korvane_diffamp_m.sv model/korvane_clocks_m.sv model/korvane_demod_m.sv \
  model/korvane_adc_m.sv model/korvane_channel_m.sv
# never -march=native: the binaries must run on any machine of the kind
MODEL_VFLAGS := --binary -O3 -j 2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --quiet-stats

LOGIC_BUILD ?= build/logic_bench
LOGIC_BIN := $(LOGIC_BUILD)/korvane_trim_bench
LOGIC_PARAMS ?= model/params/tt.txt,model/params/slow.txt,model/params/fast.txt
LOGIC_PARTS ?= 50
LOGIC_SRC := $(MODEL_BLOCKS) rtl/korvane_trim.sv model/korvane_trim_bench.sv

.PHONY: model model_temp model_mc logic_bench

model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_BLOCKS) model/korvane_model.sv model/model.mk
	mkdir -p $(MODEL_DIR)
	$(VERILATOR) $(MODEL_VFLAGS) --top-module korvane_model --Mdir $(MODEL_DIR)/obj \
	  -o ../korvane_model $(MODEL_BLOCKS) model/korvane_model.sv

model_temp: $(MODEL_BIN)
	$(MODEL_BIN) +params=$(MODEL_PARAMS) +task=sweep

model_mc: $(MODEL_BIN)
	$(MODEL_BIN) +params=$(MODEL_PARAMS) +task=mc +parts=$(MODEL_PARTS) +seed0=1

$(LOGIC_BIN): $(LOGIC_SRC) model/model.mk
	mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) $(MODEL_VFLAGS) --timescale 1ns/1ps --top-module korvane_trim_bench \
	  --Mdir $(LOGIC_BUILD)/obj -o ../korvane_trim_bench $(LOGIC_SRC)

logic_bench: $(LOGIC_BIN)
	$(LOGIC_BIN) +params=$(LOGIC_PARAMS) +parts=$(LOGIC_PARTS)
