# logic through the stock ORFS flow (bench flow), its routed image, and the platform's KLayout deck

FLOW_HOME ?= /opt/orfs/flow
FLOW_RUN := build/runs/flow/bench
FLOW_RESULTS := $(FLOW_RUN)/results/asap7/dll_ctrl/base

.PHONY: flow flow-plot flow-drc

flow: setup
	$(PYTHON) benches/flow.py --workdir $(FLOW_RUN)

$(FLOW_RESULTS)/6_final.odb:
	$(MAKE) flow

flow-plot: setup $(FLOW_RESULTS)/6_final.odb
	$(PYTHON) tools/flow_plot.py $(FLOW_RESULTS)/6_final.odb doc/flow_routed.png

# not part of the bench: the markers are listed in doc/bench-flow.md
flow-drc: $(FLOW_RESULTS)/6_final.odb
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_RUN) NUM_CORES=2 drc
	cat $(FLOW_RUN)/reports/asap7/dll_ctrl/base/6_drc_count.rpt
