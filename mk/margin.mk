# Margin report: every row with every local wire load doubled (wire_scale = 2)

.PHONY: margin margin-doc datasheet

MARGIN_BENCHES := loop spacing line model power ripple vernier vernier_loop vernier_preset
MARGIN_BASE ?= build/signoff/dll/spec/values.csv
MARGIN_DOUBLED ?= build/margin/all/spec/values.csv

# the six main benches took 17 minutes on 8 cores on d47f3b0; the three vernier_loop runs add
# about 13 minutes each
margin: setup netlists
	signoff sim signoff/dll.toml $(MARGIN_BENCHES) -D wire_scale=2 -j 8 --out build/margin/all

# values.csv files of the runs at wire_scale = 1 (CI's whole run by default) and 2
margin-doc:
	$(PYTHON) tools/margin.py --base $(MARGIN_BASE) --doubled $(MARGIN_DOUBLED) \
	    --intro tools/margin_intro.md --out doc/margin.md

# datasheet: the rows table from the same values files, into its template
DATASHEET_BASE ?= $(MARGIN_BASE)
DATASHEET_DOUBLED ?= $(MARGIN_DOUBLED)

datasheet:
	$(PYTHON) tools/margin.py --base $(DATASHEET_BASE) --doubled $(DATASHEET_DOUBLED) \
	    --datasheet tools/datasheet_template.md --rows signoff/dll.toml --out doc/datasheet.md
