# Delay line: open-loop range bench

.PHONY: line

line: setup netlists
	$(PYTHON) benches/line.py --corner $(CORNER)
