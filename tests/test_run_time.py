"""Tests of the run-time reader on small signoff log trees with known figures."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_time  # noqa: E402

CASES = ROOT / "tests" / "cases" / "run_time"
README = f"# Project\n\n## Run time\n\nBudgets first.\n\n{run_time.BEGIN}\nold table\n{run_time.END}\n\n## Plots\n"


def by_place(runs):
    return {(run["kind"], run["bench"], run["corner"], run["fault"]): run for run in runs}


def test_known_run_rows_and_faults_apart():
    runs = run_time.read_run(CASES / "known")
    found = by_place(runs)
    assert set(found) == {("row", "line", "tt_temp_0", ""), ("row", "loop", "ss", ""),
                          ("row", "loop", "tt", ""), ("fault", "model", "ff", "cp_mirror_fins"),
                          ("fault", "model", "tt", "cp_mirror_fins")}
    loop = found["row", "loop", "tt", ""]
    assert (loop["cpu_s"], loop["wall_s"]) == (1434.0, 1500.5)
    line = found["row", "line", "tt_temp_0", ""]
    assert (line["cpu_s"], line["wall_s"]) == (220.0, 221.0)
    sums, missing = run_time.totals(runs)
    assert missing == []
    assert sums["row"] == (pytest.approx((1434 + 966 + 220) / 60), 3)
    assert sums["fault"] == (pytest.approx((700 + 80) / 60), 2)
    assert run_time.check_seconds(CASES / "known") == {"spec": 2400.0, "faults": 1740.0}


def test_known_run_report_and_exit():
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "run_time.py"), "--run",
                           str(CASES / "known")], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert any(line.split() == ["model", "cp_mirror_fins", "at", "tt", "700.0", "710.0"] for line in lines)
    assert "rows: 43.7 CPU-minutes over 3 runs" in lines
    assert "faults: 13.0 CPU-minutes over 2 runs" in lines
    assert "whole run: 56.7 CPU-minutes (budget 150)" in lines


def test_missing_log_and_fault_without_runs_fail():
    runs = run_time.read_run(CASES / "missing")
    found = by_place(runs)
    assert "no command.log" in found["row", "line", "tt_temp_0", ""]["error"]
    assert "error" in found["fault", "", "", "flow_hold_margin"]
    sums, missing = run_time.totals(runs)
    assert len(missing) == 2
    assert sums["row"] == (pytest.approx(1434 / 60), 1)
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "run_time.py"), "--run",
                           str(CASES / "missing")], capture_output=True, text=True)
    assert proc.returncode == 1
    assert "whole run:" not in proc.stdout
    assert "2 runs gave no figures" in proc.stdout


def test_garbled_and_half_printed_figures_fail():
    found = by_place(run_time.read_run(CASES / "garbled"))
    assert "not a number" in found["row", "loop", "tt", ""]["error"]
    assert "no bench_wall_s" in found["row", "logic", "tt", ""]["error"]


@pytest.mark.parametrize("text, message", [
    ("bench_cpu_s = nan\nbench_wall_s = 3\n", "nan"),
    ("bench_cpu_s = -2\nbench_wall_s = 3\n", "-2"),
    ("bench_cpu_s = 2\nbench_cpu_s = 2\nbench_wall_s = 3\n", "twice"),
    ("bench_cpu_s: 2\nbench_wall_s = 3\n", "unparsed"),
    ("", "no bench_cpu_s or bench_wall_s"),
])
def test_read_log_refuses(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(run_time.LogError, match=message):
        run_time.read_log(log)


def test_no_run_at_all_fails(tmp_path):
    with pytest.raises(run_time.LogError, match="no spec folder"):
        run_time.read_run(tmp_path)


def test_readme_table_between_the_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "run_time.py"), "--run",
                           str(CASES / "known"), "--readme", str(readme)], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    text = readme.read_text()
    assert "old table" not in text
    assert text.startswith("# Project\n\n## Run time\n\nBudgets first.\n\n" + run_time.BEGIN)
    assert text.endswith(run_time.END + "\n\n## Plots\n")
    assert "| loop | tt | 1434 | 1500 |" in text
    assert "| model | cp_mirror_fins at ff | 80 | 90 |" in text
    assert "56.7 in all against 150" in text
    assert "40.0 minutes for its spec check and 29.0 minutes for its faults check" in text


def test_readme_kept_when_runs_are_missing(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "run_time.py"), "--run",
                           str(CASES / "missing"), "--readme", str(readme)], capture_output=True, text=True)
    assert proc.returncode == 1
    assert readme.read_text() == README


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Project\n")
    with pytest.raises(run_time.LogError, match="markers"):
        run_time.write_table(readme, "table")
    assert readme.read_text() == "# Project\n"
