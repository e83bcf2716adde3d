# Phase-frequency detector testbenches


.PHONY: pfd-bench en-release-bench

pfd-bench: setup netlists
	$(PYTHON) benches/pfd.py reset --corner $(CORNER)

en-release-bench: setup netlists
	$(PYTHON) benches/pfd.py release --corner $(CORNER)
