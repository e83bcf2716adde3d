# delay line: open-loop range bench and tuning plot

.PHONY: line plot-tuning

line: netlists
	$(PYTHON) benches/line.py

plot-tuning: netlists
	$(PYTHON) benches/line.py --plot doc/tuning_tt.png
