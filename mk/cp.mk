# Charge pump and bias benches (each covers its own corners)

.PHONY: cp-bench bias-bench

cp-bench: setup netlists
	$(PYTHON) benches/cp.py tt ss ff

bias-bench: setup netlists
	$(PYTHON) benches/bias.py
