# Delay line: open-loop range bench

.PHONY: line line-corners line-flops

line: setup netlists
	$(PYTHON) benches/line.py --corner $(CORNER)

# every corner at both ends of the temperature range, one after the other
line-corners: setup netlists
	for corner in tt ss ff; do for temp in 0 105; do \
	    $(PYTHON) benches/line.py --corner $$corner --temp $$temp || exit 1; done; done

# one real flop on every phase buffer, the fitted capacitor for the other seven pins
line-flops: setup netlists
	$(PYTHON) benches/line.py --corner $(CORNER) --flops
