# Phase spacing under mismatch, by device class, and the line with every real flop

.PHONY: spacing-bench spacing-classes line-full-flops

SPACING_CLASSES := starving switching band_switches loads buffers phase_buffers

spacing-bench: setup netlists
	$(PYTHON) benches/spacing.py --corner $(CORNER)

# at ss, mismatch on one device class at a time
spacing-classes: setup netlists
	for part in $(SPACING_CLASSES); do \
	    $(PYTHON) benches/spacing.py --corner ss --only $$part || exit 1; done

# run once by hand, not in CI: eight real flops on P0 to P16 against one flop and the fit
line-full-flops: setup netlists
	$(PYTHON) benches/spacing.py --corner tt --full
