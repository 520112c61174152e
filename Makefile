# Horam build

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
# the kit's layout scripts want KLayout's own Python, given by $PYTHON_EXE
LAYOUT_PYTHON ?= $(PYTHON_EXE)

VENV        := build/venv
VENV_PYTHON := $(VENV)/bin/python
RUN         := PATH="$(abspath $(VENV))/bin:$$PATH"

COSIM_DIR    := build/cosim
COSIM_MODES  := pattern wake power flip
HOST_SOURCES := rtl/horam_ctrl.sv benches/hosts/horam_host.sv

mode_pattern := 0
mode_wake    := 1
mode_power   := 2
mode_flip    := 3

CONFIG := signoff/horam.toml
CORNER ?= typical

.PHONY: all setup cosim test pattern bench signoff initial-state layout rules column-plot macro-plot macro-views clean

all: cosim

# Python for the tests and the post scripts
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# controller images for ngspice's d_cosim, one for each host mode
cosim: $(COSIM_MODES:%=$(COSIM_DIR)/%.vvp)

$(COSIM_DIR)/%.vvp: $(HOST_SOURCES) | $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s horam_host -Phoram_host.MODE=$(mode_$*) -o $@ $(HOST_SOURCES)

$(COSIM_DIR):
	mkdir -p $@

# bench initial states, typed out by a script
initial-state:
	$(PYTHON) benches/include/initial_state.py benches/include

# drawn blocks and the project's own kit-rule figures
# Every layout/horam*.py but the shared helpers draws one block of that name.
BLOCKS    := $(filter-out horam_layout horam_lef,$(basename $(notdir $(wildcard layout/horam*.py))))
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)

layout: $(BLOCK_GDS)

build/gds/%.gds: layout/%.py layout/horam_layout.py
	@test -n "$(LAYOUT_PYTHON)" || { echo "error: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	$(LAYOUT_PYTHON) layout/$*.py $@

# the macro places the other blocks and writes its LEF beside its GDS
build/gds/horam.gds: $(filter-out build/gds/horam.gds,$(BLOCK_GDS)) layout/horam_lef.py

# the macro's own benches, with the flat names of the macro extracted in one piece
build/benches/macro_access.sp: benches/access.sp benches/macro_views.py
	mkdir -p build/benches
	$(PYTHON) benches/macro_views.py flatten benches/access.sp $@

# the checkerboard's initial state under the flat names of the macro extracted in one piece
build/benches/checkerboard_flat.ic: benches/include/checkerboard.ic benches/macro_views.py
	mkdir -p build/benches
	$(PYTHON) benches/macro_views.py flatten benches/include/checkerboard.ic $@

# the LVS reference of the top: its schematic less the estimated wire
# capacitors that only the hierarchical macro benches take
build/lvs/horam.spice: cells/horam.spice
	mkdir -p build/lvs
	sed '/^c[a-z]* [A-Z_]* VSS [0-9.]*f$$/d' $< > $@

# the top with an ammeter in each block's supply, for the power bench
build/benches/horam_probed.spice: cells/horam.spice benches/macro_views.py
	mkdir -p build/benches
	$(PYTHON) benches/macro_views.py probe cells/horam.spice $@

macro-views: build/benches/macro_access.sp build/benches/checkerboard_flat.ic build/lvs/horam.spice build/benches/horam_probed.spice

rules: layout
	for gds in $(BLOCK_GDS); do $(LAYOUT_PYTHON) layout/rules.py $$gds || exit 1; done

# the README's picture of the column, committed beside its generator
column-plot: layout
	$(LAYOUT_PYTHON) layout/plot_column.py build/gds/horam_column.gds doc/horam_column.png

# the README's picture of the whole macro, committed beside its generator
macro-plot: layout
	$(LAYOUT_PYTHON) layout/plot_macro.py build/gds/horam.gds doc/horam.png

test: setup cosim
	$(RUN) python -m pytest -q tests

# the main job: the pattern bench at one corner
pattern: setup cosim layout
	$(RUN) $(SIGNOFF) sim $(CONFIG) pattern --corner $(CORNER) --out build/sim/pattern

# one bench at one corner, as in make bench BENCH=wake CORNER=slow
bench: setup cosim layout macro-views
	$(RUN) $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

# crossings of the specification's ranges, outside CI
# One target a run, so make -j runs them side by side and make -k runs them
# all. Every run names its supply and temperature, because they replace a
# row's own conditions (rsnm and write_margin rows sit at 1.08 V).
CROSSINGS      ?= build/crossings
CROSSING_CORES ?= 1
CROSSING_RUNS  := wake_ss_1v08_0c \
                  wake_ss_1v08_85c \
                  wake_ff_1v08_85c \
                  wake_ff_1v32_0c \
                  wake_sf_1v08_0c \
                  wake_fs_1v32_0c \
                  access_ss_1v08_0c \
                  access_ss_1v08_85c \
                  access_ff_1v08_85c \
                  access_ff_1v32_0c \
                  access_sf_1v08_0c \
                  access_fs_1v32_0c \
                  standby_ff_1v08_85c \
                  sa_offset_ss_1v08_0c \
                  sa_offset_ss_1v08_85c \
                  sa_offset_ff_1v08_85c \
                  sa_offset_ff_1v32_0c \
                  sa_offset_sf_1v08_0c \
                  sa_offset_fs_1v32_0c \
                  rsnm_ss_1v08_0c \
                  rsnm_ss_1v08_85c \
                  rsnm_ff_1v08_85c \
                  rsnm_ff_1v32_0c \
                  rsnm_sf_1v08_0c \
                  rsnm_fs_1v32_0c \
                  write_margin_ss_1v08_0c \
                  write_margin_ss_1v08_85c \
                  write_margin_ff_1v08_85c \
                  write_margin_ff_1v32_0c \
                  write_margin_sf_1v08_0c \
                  write_margin_fs_1v32_0c \
                  access_ff_wiring120 \
                  access_ss_wiring80

.PHONY: crossings $(CROSSING_RUNS:%=crossing-%)
crossings: $(CROSSING_RUNS:%=crossing-%)

# Each run's name gives its command, read from its end. A run of the
# specification's ranges is BENCH_PROCESS_SUPPLY_TEMPERATURE
# (sa_offset_ss_1v08_0c is sa_offset at slow, 1.08 V and 0 C), and a wiring
# run is BENCH_PROCESS_wiringPERCENT on benches/crossings.toml.
comma := ,
CROSSING_CORNER_ss := slow
CROSSING_CORNER_ff := fast
CROSSING_CORNER_sf := sf
CROSSING_CORNER_fs := fs
WIRING_CORNER_ss   := ss_cbcs
WIRING_CORNER_ff   := ff_cwcs
CROSSING_SAMPLED   := sa_offset rsnm write_margin

crossing_reverse = $(if $(1),$(call crossing_reverse,$(wordlist 2,$(words $(1)),$(1))) $(firstword $(1)))
crossing_field   = $(word $(2),$(call crossing_reverse,$(subst _, ,$(1))))
crossing_wiring  = $(patsubst wiring%,%,$(filter wiring%,$(call crossing_field,$(1),1)))
crossing_process = $(call crossing_field,$(1),$(if $(call crossing_wiring,$(1)),2,3))
crossing_bench   = $(firstword $(subst _$(call crossing_process,$(1))_, ,$(1)))
crossing_range   = --corner $(CROSSING_CORNER_$(call crossing_process,$(1))) \
                   --at vdd=$(subst v,.,$(call crossing_field,$(1),2)) \
                   --at temp=$(patsubst %c,%,$(call crossing_field,$(1),1))
crossing_scaled  = -D wiring=$(call crossing_wiring,$(1)) \
                   --corner $(WIRING_CORNER_$(call crossing_process,$(1))) --at temp=0$(comma)85
crossing_command = $(SIGNOFF) sim $(if $(call crossing_wiring,$(1)),benches/crossings.toml,$(CONFIG)) \
                   $(call crossing_bench,$(1)) \
                   $(if $(call crossing_wiring,$(1)),$(call crossing_scaled,$(1)),$(call crossing_range,$(1))) \
                   $(if $(filter $(call crossing_bench,$(1)),$(CROSSING_SAMPLED)),--samples 30) \
                   -j $(CROSSING_CORES) --out $(CROSSINGS)/$(1)

$(CROSSING_RUNS:%=crossing-%): crossing-%: setup cosim
	$(RUN) $(strip $(call crossing_command,$*))

# wiring against transistors: the extracted column with its wiring
# capacitance scaled by 120% and 80% (benches/crossings.toml)
WIRING := build/crossings/horam_column_wiring120.spice build/crossings/horam_column_wiring80.spice
$(WIRING) &: build/gds/horam_column.gds benches/scale_wiring.py
	mkdir -p build/crossings
	$(RUN) $(SIGNOFF) extract signoff/horam_column.toml horam_column
	$(PYTHON) benches/scale_wiring.py build/extracted/horam_column.spice 1.2 build/crossings/horam_column_wiring120.spice
	$(PYTHON) benches/scale_wiring.py build/extracted/horam_column.spice 0.8 build/crossings/horam_column_wiring80.spice

# the drawn layout under the range runs, the scaled netlists under the wiring runs
CROSSING_WIRING_RUNS := $(foreach run,$(CROSSING_RUNS),$(if $(findstring _wiring,$(run)),$(run)))
CROSSING_RANGE_RUNS  := $(filter-out $(CROSSING_WIRING_RUNS),$(CROSSING_RUNS))
$(CROSSING_RANGE_RUNS:%=crossing-%): layout
$(CROSSING_WIRING_RUNS:%=crossing-%): $(WIRING)

# model sweeps, outside CI
# Each signoff sim runs on MODEL_SWEEP_CORES cores, one sweep after another,
# so run make without -j. A run that fails is not the end of a sweep: it stays
# in the tables as a failure, and the tables are written from what ran.
MODEL_SWEEPS      ?= build/model_sweeps
MODEL_SWEEP_CORES ?= 4
MODEL_CORNERS     := typical slow fast sf fs
MODEL_SIM          = $(RUN) $(SIGNOFF) sim benches/model_sweeps.toml
MODEL_FAILED       = || echo "model-sweeps: a run of $@ failed; the tables list it"
MODEL_RUNS        := $(MODEL_CORNERS:%=model-standby-%) $(MODEL_CORNERS:%=model-rsnm-%) \
                     $(MODEL_CORNERS:%=model-hsnm-%) model-sa-offset model-access

# tables and plots from the runs that are there, also after rerunning one sweep
.PHONY: model-sweeps model-tables $(MODEL_RUNS)
model-sweeps: $(MODEL_RUNS)
	$(RUN) python -m horam.model_sweeps $(MODEL_SWEEPS) doc/model_results
	$(RUN) python doc/plots/plot_model.py doc/model_results doc/plots

model-tables: setup
	$(RUN) python -m horam.model_sweeps $(MODEL_SWEEPS) doc/model_results
	$(RUN) python doc/plots/plot_model.py doc/model_results doc/plots

$(MODEL_CORNERS:%=model-standby-%): model-standby-%: setup layout
	$(MODEL_SIM) model --corner $* --at temp=0,27,55,85 -j $(MODEL_SWEEP_CORES) --out $(MODEL_SWEEPS)/standby_$* $(MODEL_FAILED)
$(MODEL_CORNERS:%=model-rsnm-%): model-rsnm-%: setup
	$(MODEL_SIM) rsnm --corner $* --at vdd=0.8,0.9,1.0,1.08,1.2,1.32 --samples 30 -j $(MODEL_SWEEP_CORES) --out $(MODEL_SWEEPS)/rsnm_$* $(MODEL_FAILED)
$(MODEL_CORNERS:%=model-hsnm-%): model-hsnm-%: setup
	$(MODEL_SIM) hsnm --corner $* --at temp=0,85 --at vdd=0.2,0.25,0.3,0.35,0.4,0.5,0.8,1.2 --samples 30 -j $(MODEL_SWEEP_CORES) --out $(MODEL_SWEEPS)/hsnm_$* $(MODEL_FAILED)
model-sa-offset: setup
	$(MODEL_SIM) sa_offset --corner slow --at vdd=0.8,0.9,1.0,1.08,1.2,1.32 --samples 30 -j $(MODEL_SWEEP_CORES) --out $(MODEL_SWEEPS)/sa_offset $(MODEL_FAILED)
model-access: setup cosim layout
	$(MODEL_SIM) access --corner slow --at temp=0 --at vdd=0.8,0.9,1.0,1.08,1.2,1.32 -j $(MODEL_SWEEP_CORES) --out $(MODEL_SWEEPS)/access $(MODEL_FAILED)

# the controller's own bench, its reset test and its OpenROAD flow
.PHONY: controller reset flow
controller:
	$(PYTHON) benches/controller/run.py bench --work build/controller
reset:
	$(PYTHON) benches/controller/run.py reset --work build/controller
flow:
	$(PYTHON) flow/run.py build/flow

# datasheet plots from their own runs, outside CI
# The rsnm run leaves out mismatch (--samples 0) to draw the nominal cell,
# and names 1.08 V because --corner fs alone would run at 1.32 V.
DATASHEET_RUNS ?= build/datasheet

.PHONY: datasheet-plots
datasheet-plots: setup cosim layout
	$(RUN) $(SIGNOFF) sim $(CONFIG) rsnm --corner fs --at vdd=1.08 --samples 0 -j 1 --out $(DATASHEET_RUNS)/rsnm_fs
	$(RUN) $(SIGNOFF) sim $(CONFIG) access --corner slow --at temp=85 -j 1 --out $(DATASHEET_RUNS)/access_slow
	$(RUN) $(SIGNOFF) sim $(CONFIG) wake --corner slow -j 1 --out $(DATASHEET_RUNS)/wake_slow
	mkdir -p $(DATASHEET_RUNS)
	$(IVERILOG) -g2012 -Wall -s wake_sequence -o $(DATASHEET_RUNS)/wake_sequence.vvp rtl/horam_ctrl.sv doc/plots/wake_sequence.sv
	vvp -n $(DATASHEET_RUNS)/wake_sequence.vvp +trace=$(DATASHEET_RUNS)/wake_sequence.txt
	$(RUN) python doc/plots/plot_bench.py --out doc/plots \
	  --rsnm $(DATASHEET_RUNS)/rsnm_fs/spec/rsnm/fs_vdd_1.08 \
	  --access $(DATASHEET_RUNS)/access_slow/spec/access/slow_temp_85.0 \
	  --wake $(DATASHEET_RUNS)/wake_slow/spec/wake/slow --wake-vdd 1.08 \
	  --trace $(DATASHEET_RUNS)/wake_sequence.txt

signoff: setup cosim layout macro-views
	$(RUN) $(SIGNOFF) run $(CONFIG) $(SIGNOFF_FLAGS)

clean:
	rm -rf build
