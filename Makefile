# ---------------------------------------------------------------------------
# Makefile: netlists, simulations and checks of gibfold
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
BUILD   := build
LEAVES  := $(basename $(notdir $(wildcard xschem/gibfold_*.sch)))
NETLIST := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists layout rtl test encoder-cosim sim plots clean

all: netlists layout rtl

# ---------------------------------------------------------------------------
# Leaf netlists from xschem
# ---------------------------------------------------------------------------

netlists: $(NETLIST)

# Parallel xschem runs need their own undo store and an existing ~/.xschem.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# ---------------------------------------------------------------------------
# Core layout from its Magic script
# ---------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/gibfold_core.mag

$(BUILD)/layout/gibfold_core.mag: layout/gibfold_core.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

# ---------------------------------------------------------------------------
# Encoder for d_cosim
# ---------------------------------------------------------------------------

ENCODER := rtl/gibfold_encoder_cosim.sv rtl/gibfold_encoder.sv

rtl: $(BUILD)/rtl/gibfold_encoder_cosim.vvp

$(BUILD)/rtl/gibfold_encoder_cosim.vvp: $(ENCODER)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s gibfold_encoder_cosim -o $@ $^

encoder-cosim: $(BUILD)/rtl/gibfold_encoder_cosim.vvp
	ngspice -b benches/blocks/encoder_cosim.sp 2>&1 | tee $(BUILD)/rtl/encoder_cosim.log
	grep -q '^encoder_cosim_failures = 0$$' $(BUILD)/rtl/encoder_cosim.log

# ---------------------------------------------------------------------------
# Python environment, tests and the whole converter at typical
# ---------------------------------------------------------------------------

# The system's Python where there is one
SYSTEM_PYTHON := $(firstword $(wildcard /usr/bin/python3) python3)
VENV          := $(BUILD)/venv
PYTHON        := $(VENV)/bin/python

$(PYTHON):
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest

test: all $(PYTHON)
	$(PYTHON) -m pytest -q

# The converter as the sign-off runs it at tt: extracted core, the tool's
# typical header, no mismatch
sim: all $(PYTHON)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/gibfold.toml adc --corner tt --samples 0

# Datasheet curves from the last `signoff run signoff/gibfold.toml` (RUN=folder
# for another run's), and the core's picture with the klayout module
RUN         ?= $(BUILD)/signoff/gibfold
KLAYOUT_PY  ?= $(or $(PYTHON_EXE),python3)

plots: layout $(PYTHON)
	$(VENV)/bin/pip install -q matplotlib
	$(PYTHON) doc/plots/datasheet.py --run $(RUN)
	$(KLAYOUT_PY) doc/plots/layout.py

clean:
	rm -rf $(BUILD)
