# Charge pump and bias benches (each covers its own corners)

.PHONY: cp-bench bias-bench

cp-bench: netlists
	$(PYTHON) benches/cp.py tt ss

bias-bench: netlists
	$(PYTHON) benches/bias.py
