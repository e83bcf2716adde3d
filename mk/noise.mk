# Random jitter estimate at ss and its phase-noise plot

.PHONY: noise noise-linearity noise-plot

noise: setup netlists
	$(PYTHON) benches/model.py --corner $(CORNER) --noise-only

# the same kicks at half the charge: the ISFs and the jitter must not move
noise-linearity: setup netlists
	$(PYTHON) benches/model.py --corner $(CORNER) --noise-only --kick-scale 0.5

noise-plot: setup netlists
	$(PYTHON) benches/model.py --corner ss --noise-only
	$(PYTHON) benches/plot_noise.py build/runs/model/ss/phase_noise_ss.json doc/phase_noise_ss.png
