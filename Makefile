PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv netlists levels test signoff loop-edges clean

all: netlists

# python packages in a venv of the project's own; the benches run under it too
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# one xschem run a leaf; undo_type memory avoids the failures of many runs started together
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test: netlists venv
	$(PYTHON) -m pytest -q tests

signoff: netlists venv
	signoff run signoff/diavern.toml

clean:
	rm -rf build

# levels whose port lists are written by a script
levels: venv
	$(PYTHON) tools/levels.py spice

# reference and feedback edges of the typical transistor loop run, for the monitor's replay bench
loop-edges: netlists venv
	$(PYTHON) benches/loop.py --corner tt --dir build/loop-edges --edges tests/cases/loop_edges_tt.csv
