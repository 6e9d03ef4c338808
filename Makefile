# Korvane: benches, tests and the whole check.
#   make setup            installs what the benches and tests use (scripts/setup.sh)
#   make channel          the whole channel at typical: prints its figures
#   make check            the measurement tests, then signoff run on every configuration
#   make BENCH            one bench at one corner (CORNER=tt|slow|fast), e.g. make tia_loop CORNER=slow
#   make floor            the floor table: tia_loop at Cpad 2..10 pF, three corners with 30
#                         mismatch samples and the crossed corners (outside CI): doc/cf_array.md
#   make clocks           regenerates the bench clock sources (benches/clocks_*.inc)
#   make layout           draws korvane_opamp and korvane_tia in batch Magic into build/layout/
#   make layout_png       doc/korvane_tia_layout.png from the built layout
#   make mim_overlap      Magic's extraction beside a lone Cf unit, with and without its overlap rule
#   make ibias_tc         the model's drift with a +-100 ppm/K bias reference (outside CI)
#   make lag_ratios       the split's measured temperature ratios at ss, tt and ff (outside CI)
#   make crossings        the short benches and the trim at crossed corners (outside CI): doc/crossings.md
#   make mc               30 mismatch samples at tt, slow and fast (outside CI): doc/mc.md
#   make model            the channel's real-number model (Verilator): build/model/korvane_model
#   make model_params     the model's parameter files of the three corners (model/params/)
#   make model_record     the model's trim over 1000 mismatch parts a corner and its phase error
#                         against temperature in 5 C steps (outside CI): doc/model.md
#   make logic_replay     the trim logic's replay program for the trim bench (Verilator)
#   make logic_reset      the trim logic's Icarus reset test; make logic_bench its bench around the model
#   make flow             the trim logic through the stock OpenROAD flow (sky130hd), build/flow/
#   make flow_gate        the flow's gate-level step alone, on NETLIST (flow/flow.mk)
#   make slips            the trim logic's planted slips (tests/cases/slips/) against its command
#                         bench, five at a time (outside CI): doc/logic_slips.md
#   make plots            the datasheet's curves (doc/plot_*.png) from runs on the extracted cells
#   make trim_adc_check   the trim bench with the ADC input held in track and switching (outside
#                         CI): doc/trim_adc.md
#   make lag_candidates   the difference amplifier's lag over process and temperature for candidate
#                         sizings of its op-amp, schematic (outside CI): doc/lag_split.md
CORNER ?= tt
CONFIG := signoff/korvane.toml
BENCHES := channel channel_fs trim tia_loop opamp_ugf opamp_sat diffamp_loop demod_loop noise startup passives step_check code_needed opamp_offset
PYTHON ?= python3

.PHONY: all setup check test signoff pending mim_overlap ibias_tc lag_ratios floor clocks crossings mc layout layout_png schematic cf_table model_params model_record plots trim_adc_check slips lag_candidates $(BENCHES)

all: check

# every bench simulates the drawn op-amp and TIA from their layouts (make layout); the trim bench
# runs the trim logic's replay program
$(BENCHES): layout logic_replay
	signoff sim $(CONFIG) $@ --corner $(CORNER)

setup:
	bash scripts/setup.sh

# the floor table (outside CI): tia_loop at Cpad 2..10 pF in 1 pF steps, every code, at tt, slow
# and fast with FLOORSAMPLES mismatch samples each and at the crossed corners (nominal parts);
# scripts/floor_table.py writes doc/cf_array.md's floor table and fails when FLOOR_TABLE
# (benches/korvane_meas.py) differs from it
FLOORDIR := build/signoff/floor
FLOORSAMPLES ?= 30
FLOORPADS := cpad=2p,3p,4p,5p,6p,7p,8p,9p,10p
XFLOOR := x_ss_cold_hv,x_ff_hot_lv,x_ss_hot,x_ff_rchigh,x_ss_rclow,x_fs_hot_lv,x_sf_hot_lv,x_ff_cold_lv
floor: layout
	rm -rf $(FLOORDIR); mkdir -p $(FLOORDIR)
	-signoff sim $(CONFIG) tia_loop --corner tt,slow,fast --at $(FLOORPADS) --samples $(FLOORSAMPLES) -j $(SIGNOFF_J) --out $(FLOORDIR)/mc
	-signoff sim $(XCONFIG) tia_loop --corner $(XFLOOR) --at $(FLOORPADS) --samples 0 -j $(SIGNOFF_J) --out $(FLOORDIR)/x
	$(PYTHON) scripts/floor_table.py $(FLOORDIR)/mc $(FLOORDIR)/x

clocks:
	$(PYTHON) benches/gen_clocks.py

# Crossed corners (signoff/crossings/korvane_crossings.toml, outside CI): the short benches at the
# locked and crossed corners, then one trim run (no mismatch) at each of XTRIM, at most 3 ngspice
# runs at a time; scripts/tabulate.py rewrites the table of doc/crossings.md and fails if a run
# printed no figure. The fs crossing's trim goes last.
XCONFIG := signoff/crossings/korvane_crossings.toml
XDIR := build/signoff/crossings
XSHORT := channel tia_loop opamp_ugf diffamp_loop demod_loop noise startup
XCORNERS := tt,slow,fast,x_ss_cold_hv,x_ff_hot_lv,x_ss_hot,x_ff_rchigh,x_ss_rclow,x_fs_hot_lv,x_sf_hot_lv,x_ff_cold_lv
# SIMVIEW=--schematic simulates the schematics even where a block is drawn (doc/crossings.md and
# doc/mc.md say which view made their tables); empty: the drawn blocks' extracted netlists
SIMVIEW ?=
XTRIM ?= x_ss_cold_hv x_ff_hot_lv x_ss_hot x_ff_rchigh x_ss_rclow x_ff_cold_lv x_sf_hot_lv x_fs_hot_lv
comma := ,
empty :=
space := $(empty) $(empty)

crossings: layout logic_replay
	mkdir -p $(XDIR)
	-signoff sim $(XCONFIG) $(XSHORT) --corner $(XCORNERS) --samples 0 -j 3 $(SIMVIEW) --out $(XDIR)/short
	-printf '%s\n' $(XTRIM) | xargs -P 3 -I{} sh -c \
	  'signoff sim $(XCONFIG) trim --corner {} --samples 0 -j 1 $(SIMVIEW) --out $(XDIR)/trim.{} > $(XDIR)/trim.{}.log 2>&1'
	$(PYTHON) scripts/tabulate.py crossings $(XDIR) doc/crossings.md --trim "$(subst $(space),$(comma),$(strip $(XTRIM)))"

# Mismatch record (outside CI): 30 fixed-seed samples at tt, slow and fast of the code needed at
# 27 C (the AC pre-search, at the corner's process, supply and res/cap), the TIA op-amps' offset
# and the TIA loop margin at 10 pF, 3 ngspice runs at a time; scripts/tabulate.py rewrites the
# table of doc/mc.md and doc/mc_samples.csv and fails if a sample printed no figure.
MCDIR := build/signoff/mc

mc: layout
	rm -rf $(MCDIR); mkdir -p $(MCDIR)
	-for c in tt slow fast; do \
	  signoff sim $(CONFIG) code_needed --corner $$c --at temp=27 --samples 30 -j 3 $(SIMVIEW) --out $(MCDIR)/code_needed.$$c; \
	  signoff sim $(CONFIG) opamp_offset --corner $$c --samples 30 -j 3 $(SIMVIEW) --out $(MCDIR)/opamp_offset.$$c; \
	  signoff sim $(CONFIG) tia_loop --corner $$c --at cpad=10p --samples 30 -j 3 $(SIMVIEW) --out $(MCDIR)/tia_loop.$$c; \
	done
	$(PYTHON) scripts/tabulate.py mc $(MCDIR) doc/mc.md doc/mc_samples.csv

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# the layout, the trim logic's replay program (the trim bench runs it) and the model (the model
# bench runs it) are built before signoff runs
# at most SIGNOFF_J jobs at a time (default: the machine's cores, at most 4). With eight at once on
# eight cores, each spawning threads of its own (the flow, the Verilator builds), a trim transient
# took 138 s of CPU in the whole run where it takes 60 s alone and 59 to 71 s four at a time
# (doc/failures.md): the CPU budget is spent on contention, not on simulation.
SIGNOFF_J ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
signoff: layout logic_replay model
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  signoff run -j $(SIGNOFF_J) $$c || exit $$?; done

check: test pending signoff

# The bias reference's TC (outside CI; the datasheet's ibias requirement): the model bench at tt
# with every bias source of its block runs at I0 (1 + tc (T - 27)), tc 0, +100 and -100 ppm/K
# (benches/model.py KORVANE_IBIAS_TC_PPM); prints the model's drift of the chain lag and its
# quadrature rejection over temperature for each
IBTCDIR := build/signoff/ibias_tc
ibias_tc: layout model
	rm -rf $(IBTCDIR); mkdir -p $(IBTCDIR)
	for tc in 0 100 -100; do \
	  KORVANE_IBIAS_TC_PPM=$$tc signoff sim $(CONFIG) model --corner tt --out $(IBTCDIR)/tc$$tc > $(IBTCDIR)/tc$$tc.log 2>&1; \
	  d=$$(grep -o 'model_drift_abs_deg=[-0-9.e+]*' $(IBTCDIR)/tc$$tc.log | head -1); \
	  l=$$(grep -o 'quad_reject_db=[-0-9.e+]*' $(IBTCDIR)/tc$$tc.log | head -1); \
	  test -n "$$d" || { echo "ibias_tc: the run at $$tc ppm/K printed no drift"; exit 1; }; \
	  echo "ibias_tc $$tc ppm/K: $$d $$l"; done

# The split's measured temperature ratios (outside CI): the trim's AC pre-search at ss, tt and ff
# at -40, 27 and 85 C, extracted; scripts/lag_ratios.py writes doc/cf_array.md's table
lag_ratios: layout
	rm -rf build/signoff/lag_ratios
	signoff sim $(CONFIG) code_needed --corner tt,slow,fast --at temp=-40,27,85 --samples 0 -j $(SIGNOFF_J) --out build/signoff/lag_ratios
	$(PYTHON) scripts/lag_ratios.py build/signoff/lag_ratios

# Magic's extraction beside one lone Cf unit (outside CI; the 'tool:' row mim_double_count of
# signoff/pending): the unit drawn by the kit's generator (layout/mim_unit.tcl) and extracted flat
# with the kit's tech file, then with a private copy in build/ whose metal4-over-metal3 overlap
# capacitance (defaultoverlap allm4 metal4 allm3 metal3) is 0; prints the capacitance found
# between the two plates beside the MIM device each way
MIMDIR := build/mim_overlap
CU ?= 4.97
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
mim_overlap:
	rm -rf $(MIMDIR); mkdir -p $(MIMDIR)/std $(MIMDIR)/zero
	cd $(MIMDIR) && CU=$(CU) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mim_unit.tcl > draw.log 2>&1
	sed 's/^\( *defaultoverlap *allm4 metal4 allm3 metal3\) .*/\1 0/' $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech > $(MIMDIR)/zero/sky130A.tech
	sed 's|^tech load .*|tech load $(CURDIR)/$(MIMDIR)/zero/sky130A.tech|' $(MAGICRC) > $(MIMDIR)/zero/magicrc
	for v in std zero; do cp $(MIMDIR)/lone.gds $(MIMDIR)/$$v/; done
	cd $(MIMDIR)/std && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mim_extract.tcl > ext.log 2>&1
	cd $(MIMDIR)/zero && magic -dnull -noconsole -rcfile magicrc $(CURDIR)/layout/mim_extract.tcl > ext.log 2>&1
	@for v in std zero; do \
	  c=$$(awk '$$1 ~ /^C/ && $$2 ~ /^c1_/ && $$3 ~ /^m3_/ {print $$4}' $(MIMDIR)/$$v/flat.spice); \
	  test -n "$$c" || { echo "mim_overlap: no plate-to-plate capacitor in $$v"; exit 1; }; \
	  echo "mim_overlap $$v: $$c beside the $(CU) um unit"; done

# Layout: the Magic scripts (layout/*.tcl) write build/layout/*.mag; a script error fails the target
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout && mkdir -p build/layout
	for c in korvane_opamp korvane_tia; do \
	  (cd build/layout && $(MAGIC) ../../layout/$$c.tcl < /dev/null > $$c.log 2>&1) || exit 1; \
	  if grep -q "^Error" build/layout/$$c.log || ! test -s build/layout/$$c.mag; then \
	    cat build/layout/$$c.log; echo "layout: $$c failed"; exit 1; fi; \
	done

layout_png: layout
	cd build/layout && printf 'load korvane_tia\ngds write korvane_tia.gds\nquit -noprompt\n' > gds.tcl && \
	  $(MAGIC) gds.tcl < /dev/null > gds.log 2>&1 && test -s korvane_tia.gds
	$(PYTHON_EXE) layout/plot.py build/layout/korvane_tia.gds doc/korvane_tia_layout.png


# The trim bench with its ADC input held in track (as in CI) and with the ADC's switching sampling
# input (trim_switched), at tt, slow and fast with no mismatch, six runs at a time (outside CI);
# scripts/tabulate.py rewrites the table of doc/trim_adc.md and fails if a run printed no figure.
trim_adc_check: layout logic_replay
	rm -rf build/signoff/trim_adc
	-signoff sim $(CONFIG) trim trim_switched --corner tt,slow,fast --samples 0 -j 6 --out build/signoff/trim_adc
	$(PYTHON) scripts/tabulate.py trim_adc build/signoff/trim_adc doc/trim_adc.md

# The difference amplifier alone (benches/diffamp_lag.inc), loaded by both demodulators, for each
# candidate sizing of korvane_opamp_lag in benches/lag_candidates.py (outside CI, schematic, no
# layout needed): its lag at f0 at ss, tt and ff at -40, 27 and 85 C, at 1.7 and 1.9 V at tt, the
# drive margin and headroom at ss -40 C 1.7 V and ff 85 C 1.9 V, the noise at tt; one ngspice run
# a candidate and process, 3 at a time; rewrites doc/lag_split.md and fails if a figure is missing.
lag_candidates:
	$(PYTHON) benches/lag_candidates.py doc/lag_split.md -j 3

# The same benches as the whole run, on the schematic of every cell (outside CI; the README's
# schematic column): scripts/results.py reads build/signoff/schematic.
schematic: logic_replay
	signoff sim $(CONFIG) channel trim tia_loop opamp_ugf diffamp_loop demod_loop noise startup \
	  --corner tt,slow,fast --schematic -j 4 --out build/signoff/schematic

# The code needed at 27 C on the extracted TIA at the locked and crossed corners (outside CI;
# doc/cf_array.md): the trim's AC pre-search (benches/code_needed.sp) at each corner's process,
# supply and res/cap, no mismatch, two runs at a time.
cf_table: layout
	signoff sim signoff/crossings/korvane_crossings.toml code_needed \
	  --corner tt,slow,fast,x_ss_cold_hv,x_ff_hot_lv,x_ss_hot,x_ff_rchigh,x_ss_rclow,x_fs_hot_lv,x_sf_hot_lv,x_ff_cold_lv \
	  --at temp=27 --samples 0 -j 2 --out build/signoff/cf_table

# The model's parameter files of the three corners (model/params/*.txt, GENERATED by
# benches/model.py's block simulations on the extracted op-amp and TIA; the logic's self-checking
# bench reads them): the model bench at tt, slow and fast, three runs at a time.
model_params: layout model
	rm -rf build/signoff/model_params
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 3 --out build/signoff/model_params
	mkdir -p model/params
	for c in tt slow fast; do \
	  f=build/signoff/model_params/spec/model/$$c/model_params.txt; \
	  test -s $$f || { echo "model_params: $$f is missing"; exit 1; }; \
	  cp $$f model/params/$$c.txt; done

# The trim logic's planted slips (outside CI): scripts/slips.py runs benches/logic.py on a copy
# of the repository with each slip of tests/cases/slips/ applied, SLIPS_J at a time, and rewrites
# the table of doc/logic_slips.md (which row caught each slip, misses kept with their reason).
SLIPS_J ?= 5
slips:
	$(PYTHON) scripts/slips.py doc/logic_slips.md -j $(SLIPS_J)

# The records that the model carries (outside CI, seconds): scripts/model_record.py runs the
# model at each corner's parameters (model/params/) and writes doc/model.md.
model_record: model
	$(PYTHON) scripts/model_record.py

# The datasheet's curves (doc/plot_*.png, GENERATED by scripts/plots.py) from runs on the
# extracted cells, no mismatch: the chain lag against code (code_needed at 27 C), the TIA loop
# gain at 2 and 10 pF (tia_loop) and the output noise (noise), at most 3 ngspice runs at a time;
# and the model at each corner with the transistors' chain lag at -40, 27 and 85 C from the runs
# of make model_params (run it first).
plots: layout model
	rm -rf build/plots && mkdir -p build/plots
	signoff sim $(CONFIG) code_needed --corner tt,slow,fast --at temp=27 --samples 0 -j 3 --out build/plots/code_needed
	signoff sim $(CONFIG) tia_loop --corner tt --at cpad=2p,10p --samples 0 -j 2 --out build/plots/tia_loop
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out build/plots/noise
	$(PYTHON) scripts/plots.py

# the trim logic (rtl/), the model (model/) and the logic's stock flow (flow/)
include rtl/rtl.mk
include model/model.mk
include flow/flow.mk
