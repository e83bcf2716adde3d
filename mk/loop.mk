# Whole loop at any input frequency, from the loop bench's own preset rule

.PHONY: loop-at

FREQ ?= 1.6
RECORD ?= 68

# FREQ in GHz, RECORD in ns after the release
loop-at: setup netlists
	$(PYTHON) benches/loop.py --corner $(CORNER) --freq $(FREQ) --record $(RECORD)
