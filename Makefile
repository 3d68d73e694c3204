PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv netlists levels test signoff loop-edges model-params clean crossings logic rtl-check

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
	$(PYTHON) benches/model.py --loop --corner tt --dir build/loop-edges --edges tests/cases/loop_edges_tt.csv

# the loop and monitor models' parameters at typical, fitted to block measurements, for the logic bench
model-params: netlists venv
	$(PYTHON) benches/model.py --fit-only --corner tt --dir build/model-params --title "benches/model.py (make model-params)" \
	  --params model/params_tt.txt --monitor-params model/monitor_params_tt.txt

# each block's shortest bench at the crossings, outside CI; results in build/crossings
crossings: netlists venv
	$(PYTHON) tools/crossings.py -j 4

# the logic bench by hand: its cases around the models, and the reset test
logic: venv
	$(PYTHON) benches/logic.py --dir build/logic

# synthesis of rtl/ with sg13g2_stdcell, which must leave no latch
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_CHECK := read_slang $(wildcard rtl/*.sv) --top diavern_logic; synth -top diavern_logic -flatten; \
  select -assert-none t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*; \
  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
  tee -o build/rtl-check/stat.txt stat -liberty $(LIBERTY)

rtl-check:
	@mkdir -p build/rtl-check
	TMPDIR=/tmp yosys -q -l build/rtl-check/yosys.log -p '$(RTL_CHECK)'
	@grep -E "cells$$|Chip area" build/rtl-check/stat.txt
