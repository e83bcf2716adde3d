# control logic: cocotb bench around the loop model, reset test, synthesis check (CORNER=tt|ss|ff)

.PHONY: logic logic-synth logic-lock logic-ramp

logic: setup
	$(PYTHON) benches/logic.py

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/dll_ctrl.sv; synth -top dll_ctrl; \
		check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"
	grep -A30 "Printing statistics" build/logic/synth.log | tail -n +2

logic-lock: setup
	$(PYTHON) -m ishphaselock.logic_runner lock_time tests/cases/params_$(CORNER).json --workdir build/logic/runs/$(CORNER)

logic-ramp: setup
	$(PYTHON) -m ishphaselock.logic_runner ramp tests/cases/params_$(CORNER).json --workdir build/logic/runs/$(CORNER)
