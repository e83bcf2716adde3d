"""Benches import only the standard library, the numeric packages and ishphaselock, never one another."""
import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted((ROOT / "benches").glob("*.py"))
ALLOWED = set(sys.stdlib_module_names) | {"numpy", "scipy", "matplotlib", "control", "ishphaselock"}
ROOT_PATHS = {"sys.path.insert(0, str(Path(__file__).resolve().parent.parent))",
              "sys.path.insert(0, str(ROOT))"}


def foreign_imports(text):
    """Top-level names of every module the source imports outside ALLOWED, and odd sys.path edits."""
    found = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found += [alias.name.split(".")[0] for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            found.append("." if node.level else node.module.split(".")[0])
    bad = sorted({name for name in found if name not in ALLOWED})
    bad += [line.strip() for line in text.splitlines()
            if "sys.path" in line and line.strip() not in ROOT_PATHS]
    return bad


def test_checker_catches_a_bench_import_and_a_path_to_benches():
    text = ("import sys\nfrom pathlib import Path\n"
            "sys.path.insert(0, str(Path(__file__).resolve().parent))\nimport line\n"
            "from runner import rtl_parameters\nfrom ishphaselock import spice\n")
    assert foreign_imports(text) == ["line", "runner",
                                     "sys.path.insert(0, str(Path(__file__).resolve().parent))"]
    assert foreign_imports("import numpy as np\nfrom ishphaselock.open_line import window\n") == []


@pytest.mark.parametrize("path", BENCHES, ids=lambda path: path.stem)
def test_bench_imports(path):
    assert foreign_imports(path.read_text()) == []


def test_every_bench_imports():
    names = [path.stem for path in BENCHES]
    code = "import sys\nsys.path.insert(0, 'benches')\n" + "".join(f"import {name}\n" for name in names)
    proc = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
