# ==============================================================================
# Makefile                  Build, simulate and sign off the modulator
# ==============================================================================

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PDK         := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS       := bias ota cmfb cmref cap_bank dac_switch strongarm sr_latch retime_latch clock_phases
NETLISTS    := $(CELLS:%=build/xschem/%.spice)
DRAWN       := dac_switch cmfb ota
RESISTORS   := ota
LAYOUTS     := $(DRAWN:%=build/layout/%.gds)
EXTRACTED   := $(DRAWN:%=build/pex/%.spice)

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------

# Drawn leaves are simulated from their extracted layout, so their GDS is built
# with the netlists.
.PHONY: netlist
netlist: $(NETLISTS) $(LAYOUTS) $(EXTRACTED)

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
# Layouts
# ------------------------------------------------------------------------------

.PHONY: layout layout-png latchup
layout: $(LAYOUTS)

# The kit's deck passes a diffusion that reaches within 20 um of a substrate
# tie anywhere, so every part of it is measured here (LU.b)
latchup: $(LAYOUTS)
	python3 layout/latchup.py $(LAYOUTS)

# Magic reads commands from stdin once a script ends, so stdin is closed. A
# script that stops early writes no GDS, which fails the rule. Magic writes
# no EXTBlock over an rppd, so the cells in RESISTORS get it afterwards.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "no $@, see build/layout/$*.log"; exit 1; }
	$(if $(filter $*,$(RESISTORS)),klayout -zz -rd gds=$@ -r layout/extblock.py || { rm -f $@; exit 1; })

# The benches simulate this extraction, whose parallel fingers are merged, in
# place of the one that signoff makes for its own checks. Magic gives the poly
# body of each rppd resistor a net of its own (rzP/a_n100_n800#) that only
# coupling capacitors touch, at most 4.4 fF, which leaves the operating point
# singular there; in the cells in RESISTORS those capacitors are dropped.
build/pex/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl
	@mkdir -p build/pex
	@rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/pex/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@, see build/pex/$*.log"; exit 1; }
	$(if $(filter $*,$(RESISTORS)),sed -i '/^C[0-9]* .*\/a_[n0-9_]*#/d' $@)

layout-png: $(LAYOUTS)
	for cell in $(DRAWN); do \
	    klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/render.py || exit 1; \
	done

# ------------------------------------------------------------------------------
# Crossing corners, outside CI
# ------------------------------------------------------------------------------
# One rule a bench, each running its corners in turn, because runs of one bench
# share a folder. make -j4 crossings runs the benches side by side.

CROSS_CORNERS_ota_loop    := ss_typ_cold ff_typ_hot_low tt_typ_hot_low ss_typ_hot_low ss_bcs_cold ff_wcs_hot ff_fast_cold
CROSS_CORNERS_cmfb_step   := ss_typ_cold ff_typ_hot_low
CROSS_CORNERS_startup     := ss_typ_cold ff_typ_hot_low
CROSS_CORNERS_dac_switch  := ss_typ_cold ff_typ_hot_low
CROSS_CORNERS_loop_fast   := ss_bcs_cold ff_wcs_hot
CROSS_CORNERS_retime_hold := ss_typ_cold ff_typ_hot_low ff_fast_cold
CROSS_BENCHES := ota_loop cmfb_step startup dac_switch loop_fast retime_hold

.PHONY: crossings $(CROSS_BENCHES:%=crossing-%)
crossings: $(CROSS_BENCHES:%=crossing-%)

$(CROSS_BENCHES:%=crossing-%): crossing-%: netlist rtl
	@mkdir -p build/crossings
	for corner in $(CROSS_CORNERS_$*); do \
	    signoff sim crossings/crossings.toml $* --corner $$corner --samples 0 \
	        > build/crossings/$*.$$corner.log 2>&1; \
	    echo "$* $$corner: exit $$?"; \
	done

# ------------------------------------------------------------------------------
# Logic, flow and model, outside a sign-off run
# ------------------------------------------------------------------------------

.PHONY: logic flow model-sweep datasheet-plots comparator-offset
logic:
	python3 benches/logic.py build/logic

flow:
	python3 flow/run.py

# The sweep takes the block figures of a model run at tt, so it runs one first.
# The slow range's integrator bandwidths (Hz) are those that ota_loop printed
# at tt in the CI run of commit 10c1c58.
SLOW_UGBW := 6.45e6 5.42e6
model-sweep: setup netlist
	signoff sim signoff/modulator.toml model --corner tt --samples 0
	python3 model/sweep.py --parameters build/signoff/modulator.sim.model/spec/model/tt/parameters.json \
	    --source "a model run at tt (signoff sim, OTA, CMFB and DAC switch extracted)" \
	    --slow-ugbw $(SLOW_UGBW) --table doc/model_sweep.rst --data build/model/sweep.json

# The core layout plot joins the leaf layouts that make layout-png draws
datasheet-plots: model-sweep
	python3 -m pip install -q matplotlib
	python3 model/plots.py --data build/model/sweep.json --layouts doc --out doc

# Eight fixed-seed mismatch samples of the comparator at tt, for the datasheet
comparator-offset: setup netlist
	signoff sim crossings/crossings.toml comparator --corner tt

# ------------------------------------------------------------------------------
# Set-up, tests and the main job
# ------------------------------------------------------------------------------

.PHONY: setup test loop signoff
setup:
	python3 -m pip install -q numpy scipy pytest klayout

test: setup
	python3 -m pytest -q tests

loop: setup netlist rtl
	signoff sim signoff/modulator.toml loop_fast --corner tt
	signoff sim signoff/modulator.toml loop_slow --corner tt

signoff: setup netlist rtl latchup
	signoff run signoff/modulator.toml
