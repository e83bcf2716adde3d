# Charge pump and bias benches (each covers its own corners)

.PHONY: cp-bench cp-tail cp-offset bias-bench

cp-bench: setup netlists
	$(PYTHON) benches/cp.py tt ss ff

# locked cycles after an acquisition-like train
cp-tail: setup netlists
	$(PYTHON) benches/cp.py tt ss ff --tail

# clamp offset at VMID: each device's threshold sensitivity
cp-offset: setup netlists
	$(PYTHON) benches/cp_offset.py tt ss ff

bias-bench: setup netlists
	$(PYTHON) benches/bias.py
