"""Tests of the bench's own CPU and wall figures, from small Python runs with known costs."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a child that spins for 0.5 s of CPU, then a sleep of 0.6 s that costs none
BUSY_CHILD = ("import subprocess, sys, time\n"
              "subprocess.run([sys.executable, '-c', 'import time\\nend = time.process_time() + 0.5\\n"
              "while time.process_time() < end: pass'])\n"
              "time.sleep(0.6)\n")


def run(body):
    code = f"import sys\nsys.path.insert(0, {str(ROOT)!r})\nfrom ishphaselock import bench_time\n" \
           f"bench_time.report_at_exit()\nprint('figure = 1')\n{body}"
    proc = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^(bench_\w+_s) = ([0-9.]+)$", proc.stdout, re.M))
    return proc, {name: float(value) for name, value in found.items()}


def test_children_count_and_sleep_does_not():
    proc, found = run(BUSY_CHILD)
    assert proc.returncode == 0
    assert 0.45 <= found["bench_cpu_s"] < 0.8
    assert found["bench_wall_s"] >= 1.05
    assert found["bench_wall_s"] > found["bench_cpu_s"] + 0.4
    assert proc.stdout.splitlines()[0] == "figure = 1"
    assert proc.stdout.splitlines()[-2:] == [line for line in proc.stdout.splitlines()
                                             if line.startswith("bench_")]


@pytest.mark.parametrize("ending", ["sys.exit(1)", "raise RuntimeError('deck failed')"])
def test_printed_when_the_bench_fails(ending):
    proc, found = run(ending)
    assert proc.returncode == 1
    assert set(found) == {"bench_cpu_s", "bench_wall_s"}


def test_nothing_printed_on_a_kill():
    proc, found = run("import os, signal\nos.kill(os.getpid(), signal.SIGKILL)")
    assert proc.returncode == -9
    assert found == {}
