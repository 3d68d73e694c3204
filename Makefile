PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv netlists levels test signoff loop-edges model-params clean crossings logic rtl-check monitor-replay monitor-cosim layout bank-extracted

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

test: netlists venv bank-extracted
	$(PYTHON) -m pytest -q tests

signoff: netlists venv
	signoff run signoff/diavern.toml

clean:
	rm -rf build

# levels whose port lists are written by a script
levels: venv
	$(PYTHON) tools/levels.py spice

# reference and feedback edges of the typical transistor loop run, for the monitor's replay bench
loop-edges: netlists venv bank-extracted
	$(PYTHON) benches/model.py --loop --corner tt --dir build/loop-edges --edges tests/cases/loop_edges_tt.csv

# the loop and monitor models' parameters at typical, fitted to block measurements, for the logic bench
model-params: netlists venv bank-extracted
	$(PYTHON) benches/model.py --fit-only --corner tt --dir build/model-params --title "benches/model.py (make model-params)" \
	  --params model/params_tt.txt --monitor-params model/monitor_params_tt.txt

# each block's shortest bench at the crossings, outside CI; results in build/crossings
crossings: netlists venv bank-extracted
	$(PYTHON) tools/crossings.py -j 2

# moncal co-simulated with the transistor monitor at typical, outside CI; it takes many hours
# on one core, and its codes compare with the table route's through tools/compare_codes.py
monitor-cosim: netlists venv bank-extracted
	$(PYTHON) benches/cosim/monitor_cosim.py --corner tt --dir build/monitor-cosim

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

# the bank drawn in Magic; Magic leaves EXTBlock off its rppd, so extblock.py adds it to the GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/bank.gds

build/layout/bank.gds: layout/bank.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/bank_magic.gds $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bank.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/bank_magic.gds || { echo "Magic wrote no GDS; see build/layout/magic.log"; exit 1; }
	klayout -b -r layout/extblock.py -rd input=build/layout/bank_magic.gds -rd output=$@

# Magic's extraction of the bank, one device a finger, with its exactly parallel fingers and
# units merged into instances with m; the benches simulate the merged one. merged= takes the
# configurations' own netlist away, so that signoff extract writes Magic's.
bank-extracted: build/extracted/bank.merged.spice

build/extracted/bank.merged.spice: build/layout/bank.gds build/netlist/bank.spice tools/merge_fingers.py
	signoff extract -D merged= --to build/extracted/magic signoff/bank.toml bank
	python3 tools/merge_fingers.py build/extracted/magic/bank.spice $@

# the monitor calibrated at typical as its bench does, then every pair of EDGES through the whole
# transistor monitor, outside CI
EDGES ?= tests/cases/loop_edges_tt.csv
monitor-replay: netlists venv bank-extracted
	$(PYTHON) benches/monitor.py --corner tt --dir build/monitor-replay --replay $(EDGES)
