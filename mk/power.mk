# Supply power in lock: the whole loop with its split by block, and the logic's gate netlist

.PHONY: power-bench

power-bench: setup netlists
	$(PYTHON) benches/power.py --corner tt
