# ==============================================================================
# Makefile                  Build, simulate and sign off the modulator
# ==============================================================================

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PDK         := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS       := bias ota cmfb cap_bank dac_switch strongarm sr_latch retime_latch clock_phases
NETLISTS    := $(CELLS:%=build/xschem/%.spice)

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------

.PHONY: netlist
netlist: $(NETLISTS)

# xschem exits non-zero on an unconnected pin, which stops the build here. It
# also drops a cell's own parameters from the top .subckt line, so they are put
# back from the template of the schematic.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@params=$$(sed -n 's/^template="name=[^ ]* \(.*\)"$$/\1/p' $<); \
	    [ -z "$$params" ] || sed -i "s/^\.subckt $* .*/& $$params/" $@

# ------------------------------------------------------------------------------
# Logic netlist
# ------------------------------------------------------------------------------

.PHONY: rtl
rtl: build/rtl/dsm_ctrl.spice build/rtl/dsm_ctrl_cosim.vvp

build/rtl/dsm_ctrl.spice: rtl/dsm_ctrl.sv synth/dsm_ctrl.ys synth/json_to_spice.py
	@mkdir -p build/rtl
	yosys -q -s synth/dsm_ctrl.ys
	python3 synth/json_to_spice.py build/rtl/dsm_ctrl.json $@

# The loop benches run the logic in Icarus through d_cosim
build/rtl/dsm_ctrl_cosim.vvp: rtl/dsm_ctrl.sv benches/dsm_ctrl_cosim.v
	@mkdir -p build/rtl
	iverilog -g2012 -s dsm_ctrl_cosim -o $@ rtl/dsm_ctrl.sv benches/dsm_ctrl_cosim.v

# ------------------------------------------------------------------------------
# Set-up, tests and the main job
# ------------------------------------------------------------------------------

.PHONY: setup test loop signoff
setup:
	python3 -m pip install -q numpy pytest

test: setup
	python3 -m pytest -q tests

loop: setup netlist rtl
	signoff sim signoff/modulator.toml loop_fast --corner tt
	signoff sim signoff/modulator.toml loop_slow --corner tt

signoff: setup netlist rtl
	signoff run signoff/modulator.toml
