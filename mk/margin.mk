# Margin report: every row with every local wire load doubled (wire_scale = 2)

.PHONY: margin margin-doc

MARGIN_BENCHES := loop spacing line model power ripple
MARGIN_BASE ?= build/signoff/dll/spec/values.csv
MARGIN_DOUBLED ?= build/margin/all/spec/values.csv

# about 50 minutes on 8 cores, the loop bench at ff the longest
margin: setup netlists
	signoff sim signoff/dll.toml $(MARGIN_BENCHES) -D wire_scale=2 -j 8 --out build/margin/all

# values.csv files of the runs at wire_scale = 1 (CI's whole run by default) and 2
margin-doc:
	$(PYTHON) tools/margin.py --base $(MARGIN_BASE) --doubled $(MARGIN_DOUBLED) \
	    --intro tools/margin_intro.md --out doc/margin.md
