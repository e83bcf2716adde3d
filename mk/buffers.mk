# Buffer and VC window benches

.PHONY: buffers-bench vc-window-bench

buffers-bench: netlists
	$(PYTHON) benches/buffers.py --corner $(CORNER)

vc-window-bench: netlists
	$(PYTHON) benches/vc_window.py --corner $(CORNER)
