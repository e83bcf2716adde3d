# Supply ripple at tap 16 (the row is at ss; the bench runs at any corner by hand)

.PHONY: ripple-bench ripple-shares

ripple-bench: setup netlists
	$(PYTHON) benches/ripple.py --corner $(CORNER)

# the ripple on each block's supply alone (inbuf, line with replica and buffers, bias, pump),
# four more runs of about four minutes each
ripple-shares: setup netlists
	$(PYTHON) benches/ripple.py --corner $(CORNER) --shares
