# Phase-frequency detector testbenches

CORNER ?= tt

.PHONY: pfd-bench en-release-bench

pfd-bench: netlists
	$(PYTHON) benches/pfd.py reset --corner $(CORNER)

en-release-bench: netlists
	$(PYTHON) benches/pfd.py release --corner $(CORNER)
