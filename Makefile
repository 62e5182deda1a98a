# placid-gain build, tests and sign-off

CELLS    := gain_stage1 gain_stage2 bias_cgm gate_tracker supply_bypass
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/vga_core.spice
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV     := .venv
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/placid_gain.toml
CORNER   ?= tt
BENCH    ?= sp

.PHONY: all netlist venv test sp sim signoff clean triode-check layout layout-png coupling extracted model \
        gain-step twotone-long

all: netlist venv model

netlist: $(NETLISTS)

# netlist each leaf as a subcircuit; xschem needs a HOME/.xschem folder to run headless
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# the drawn core's schematic: its subcircuit after the two leaves that it instantiates
build/netlist/vga_core.spice: spice/vga_core.spice build/netlist/gain_stage1.spice build/netlist/gain_stage2.spice
	cat build/netlist/gain_stage1.spice build/netlist/gain_stage2.spice $< > $@

# the drawn core: Magic runs the layout script, which writes build/layout/vga_core.mag and .gds
layout: build/layout/vga_core.gds

build/layout/vga_core.gds: layout/vga_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^vga_core written' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "layout script failed"; exit 1; }
	@grep 'vga_core bbox' build/layout/magic.log

# picture of the drawn core for the design notes (a generated file, committed with its generator)
layout-png: build/layout/vga_core.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/vga_core.gds docs/vga_core_layout.png

# the extracted core (capacitance only) with each device's fingers or strips merged into one, as the
# schematic draws it: 27 devices in place of 826, so transient benches run in minutes
extracted: build/extracted/vga_core.merged.spice

build/extracted/vga_core.merged.spice: build/layout/vga_core.gds build/netlist/vga_core.spice tools/merge_fingers.py
	signoff extract layout/extract.toml vga_core
	python3 tools/merge_fingers.py build/extracted/vga_core.spice $@

# drawn g1-d2 coupling, summed from the extracted core
coupling: build/extracted/vga_core.merged.spice
	python3 tools/coupling.py build/extracted/vga_core.spice xs1_g1 xs2_d2

# the Verilog-A model, compiled by OpenVAF into the OSDI library that signoff's [spice] osdi loads
MODEL := build/model/placid_gain.osdi
model: $(MODEL)

$(MODEL): model/placid_gain.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

# long records of the Verilog-A model at one corner (tools/records.py), on the corner's committed card
# unless CARD names another; each writes docs/records/NAME_$(CORNER).md (the two-tone records also a
# CSV) and exits non-zero, its record stating why, when a run or a figure fails
CARD    ?= model/cards/$(CORNER).spice
RECORD  := $(PYTHON) tools/records.py --corner $(CORNER) --card $(CARD) --osdi $(MODEL)

# a 1 GHz tone at -40 dBm, VCTL stepped to 0 V at 1 us and back at 3 us: envelope, gains, settling
gain-step: model venv
	$(RECORD) gain-step

# two-tone level sweeps at both ends of control, and the IIP3 over VCTL = k/8 of the supply
twotone-long: model venv
	$(RECORD) twotone-long

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test,plot]'
	touch $@

test: netlist venv
	$(PYTHON) -m pytest tests -v

# main job: the sp bench at one corner, S21 and S11 at both ends of control
sp: netlist venv extracted model
	signoff sim $(CONFIG) sp --corner $(CORNER)

sim: netlist venv extracted model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist venv extracted model
	signoff run signoff/vga_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

# kit check: distortion slopes of a lone triode device at Vds = 0 (analytic devices give 1, 2 and 3),
# and d2I/dVds2 either side of Vds = 0 from a DC sweep
triode-check: venv
	$(PYTHON) tools/triode_check.py
