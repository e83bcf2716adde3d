# CPU and wall time of every bench run in the last signoff run, and the README's table from them

.PHONY: run-time run-time-doc

run-time:
	python3 tools/run_time.py

run-time-doc:
	python3 tools/run_time.py --readme README.md
