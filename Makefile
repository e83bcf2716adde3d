# ishphaselock: netlists, benches, plots and tests

SHELL := /bin/bash
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
KIT_CELLS := DFFHQNx1_ASAP7_75t_L INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L NAND2xp5_ASAP7_75t_L \
             NOR2xp33_ASAP7_75t_L AND2x2_ASAP7_75t_L OR2x2_ASAP7_75t_L AO21x1_ASAP7_75t_L \
             TIEHIx1_ASAP7_75t_L TIELOx1_ASAP7_75t_L

.PHONY: all setup netlists test loop plots clean

all: netlists

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS) build/kit/asap7_L.spice

build/netlist/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/sym/*.sym) tools/netlist.sh
	tools/netlist.sh $< build/netlist

build/kit/asap7_L.spice: tools/kitcells.py ishphaselock/kitcells.py
	mkdir -p build/kit
	python3 tools/kitcells.py --out $@ $(KIT_CELLS)

test: setup netlists
	$(PYTHON) -m pytest -q tests

loop: setup netlists
	$(PYTHON) benches/loop.py --corner $(CORNER)

plots: setup netlists
	$(PYTHON) benches/line.py --plot doc/tuning_tt.png
	$(PYTHON) benches/loop.py --corner tt --plot doc/lock_tt.png
	$(MAKE) noise-plot

clean:
	rm -rf build

-include mk/*.mk
