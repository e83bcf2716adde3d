# Buffer and VC window benches

.PHONY: buffers-bench vc-window-bench

buffers-bench: setup netlists
	$(PYTHON) benches/buffers.py --corner $(CORNER)

vc-window-bench: setup netlists
	$(PYTHON) benches/vc_window.py --corner $(CORNER)
