# Horam build

IVERILOG ?= iverilog
PYTHON   ?= python3

COSIM_DIR   := build/cosim
COSIM_MODES := pattern wake power
HOST_SOURCES := rtl/horam_ctrl.sv benches/hosts/horam_host.sv

mode_pattern := 0
mode_wake    := 1
mode_power   := 2

.PHONY: all cosim test clean

all: cosim

cosim: $(COSIM_MODES:%=$(COSIM_DIR)/%.vvp)

$(COSIM_DIR)/%.vvp: $(HOST_SOURCES) | $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s horam_host -Phoram_host.MODE=$(mode_$*) -o $@ $(HOST_SOURCES)

$(COSIM_DIR):
	mkdir -p $@

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(COSIM_DIR)
