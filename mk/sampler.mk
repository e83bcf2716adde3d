# tap sampler and divide-by-4 benches (CORNER=tt|ss|ff)

.PHONY: sampler-bench div4-bench

sampler-bench: setup netlists
	$(PYTHON) benches/sampler.py --corner $(CORNER)

div4-bench: setup netlists
	$(PYTHON) benches/div4.py --corner $(CORNER)
