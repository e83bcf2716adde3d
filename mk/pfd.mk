# Phase-frequency detector testbenches

# release decks run at once (1 on a shared machine)
PFD_JOBS ?= 2

.PHONY: pfd-bench en-release-bench

pfd-bench: setup netlists
	$(PYTHON) benches/pfd.py reset --corner $(CORNER)

en-release-bench: setup netlists
	$(PYTHON) benches/pfd.py release --corner $(CORNER) --jobs $(PFD_JOBS)
