# Horam build

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff

VENV        := build/venv
VENV_PYTHON := $(VENV)/bin/python
RUN         := PATH="$(abspath $(VENV))/bin:$$PATH"

COSIM_DIR    := build/cosim
COSIM_MODES  := pattern wake power
HOST_SOURCES := rtl/horam_ctrl.sv benches/hosts/horam_host.sv

mode_pattern := 0
mode_wake    := 1
mode_power   := 2

CONFIG := signoff/horam.toml
CORNER ?= typical

.PHONY: all setup cosim test pattern bench signoff initial-state clean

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

test: setup cosim
	$(RUN) python -m pytest -q tests

# the main job: the pattern bench at one corner
pattern: setup cosim
	$(RUN) $(SIGNOFF) sim $(CONFIG) pattern --corner $(CORNER) --out build/sim/pattern

# one bench at one corner, as in make bench BENCH=wake CORNER=slow
bench: setup cosim
	$(RUN) $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

signoff: setup cosim
	$(RUN) $(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
