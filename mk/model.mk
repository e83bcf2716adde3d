# Loop model: block measurements, rows, parameter sets and the transistor comparison (CORNER=tt|ss|ff)

.PHONY: model model-case model-cases model-loop model-check-line

model: setup netlists
	$(PYTHON) benches/model.py --corner $(CORNER)

model-case: setup netlists
	$(PYTHON) benches/model.py --corner $(CORNER) --blocks-only --write-case tests/cases/params_$(CORNER).json

model-cases:
	$(MAKE) model-case CORNER=tt
	$(MAKE) model-case CORNER=ss
	$(MAKE) model-case CORNER=ff

model-loop: setup netlists
	$(PYTHON) benches/model.py --corner $(CORNER) --loop

model-check-line: setup netlists
	$(PYTHON) benches/model.py --corner $(CORNER) --check-line tests/cases/params_$(CORNER).json
