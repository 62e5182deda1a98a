# placid-gain build, tests and sign-off

CELLS    := gain_stage1 gain_stage2 bias_cgm gate_tracker supply_bypass
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV     := .venv
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/placid_gain.toml
CORNER   ?= tt
BENCH    ?= sp

.PHONY: all netlist venv test sp sim signoff clean triode-check

all: netlist venv

netlist: $(NETLISTS)

# netlist each leaf as a subcircuit; xschem needs a HOME/.xschem folder to run headless
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test,plot]'
	touch $@

test: netlist venv
	$(PYTHON) -m pytest tests -v

# main job: the sp bench at one corner, S21 and S11 at both ends of control
sp: netlist venv
	signoff sim $(CONFIG) sp --corner $(CORNER)

sim: netlist venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist venv
	signoff run $(CONFIG)

clean:
	rm -rf build

# kit check: distortion slopes of a lone triode device at Vds = 0 (analytic devices give 1, 2 and 3),
# and d2I/dVds2 either side of Vds = 0 from a DC sweep
triode-check: venv
	$(PYTHON) tools/triode_check.py
