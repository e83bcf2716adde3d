# Buffer and VC window benches, and the blocks' crossings

.PHONY: buffers-bench vc-window-bench vc-window-corners vc-window-load block-crossings

CROSSINGS := ss_cold ff_hot_low ff_rc_high ss_rc_low

buffers-bench: setup netlists
	$(PYTHON) benches/buffers.py --corner $(CORNER)

vc-window-bench: setup netlists
	$(PYTHON) benches/vc_window.py --corner $(CORNER)

vc-window-corners: setup netlists
	$(PYTHON) benches/vc_window.py --corner tt ss ff

# slow charge of the comparators' input filters on VC, for the loop model
vc-window-load: setup netlists
	$(PYTHON) benches/vc_window.py --corner tt ss ff --load

# run once by hand before the corners count as closed, not in CI
block-crossings: setup netlists
	status=0; for x in $(CROSSINGS); do \
	    $(PYTHON) benches/pfd.py reset --corner $$x || status=1; \
	    $(PYTHON) benches/div4.py --corner $$x || status=1; \
	    $(PYTHON) benches/buffers.py --corner $$x || status=1; \
	    $(PYTHON) benches/vc_window.py --corner $$x || status=1; \
	done; exit $$status
