"""Running the plain bench decks: corner and parameter includes, one ngspice run, checked log."""
import subprocess
from pathlib import Path

from ishphaselock import spice

BENCHES = spice.ROOT / "benches"


def prepare(corner, workdir, params, includes=()):
    """Write corner.inc (models, corner, cells, levels above) and params.inc beside the run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset num_threads=1\nosdi {spice.OSDI}\n")
    (workdir / "corner.inc").write_text(
        f"{corner.header_lines()}.include {spice.KIT_NETLIST}\n"
        f"{corner.cell_lines()}" + "".join(f".include {path}\n" for path in includes))
    lines = [f".param {name}={value:.6g}" if isinstance(value, float) else f".param {name}={value}"
             for name, value in params.items()]
    (workdir / "params.inc").write_text("\n".join(lines) + "\n")
    return workdir


def run(deck, workdir, name, timeout=None, may_fail=()):
    """Run benches/<deck> in workdir, logging to <name>.log; raise on any failure."""
    workdir = Path(workdir)
    log = workdir / f"{name}.log"
    proc = subprocess.run(["ngspice", "-b", str(BENCHES / deck), "-o", log.name], cwd=workdir,
                          capture_output=True, text=True, timeout=timeout)
    text = (log.read_text() if log.exists() else "") + proc.stdout + proc.stderr
    bad = spice.failed_lines(text, may_fail)
    if proc.returncode != 0 or bad:
        detail = bad[:5] or text.strip().splitlines()[-5:]
        raise spice.SpiceError(f"{deck} in {workdir}: ngspice failed (exit {proc.returncode}): "
                               + "; ".join(detail))
    return text
