"""Fixed-seed threshold mismatch drawn into our cell netlists."""
import math
import re
from pathlib import Path

SIGMA_FIN = 0.015           # V, over sqrt(nfin)
DEVICE = re.compile(r"^\s*[nNmM]\S*\s.*\b[np]mos_lvt\b", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def add_mismatch(text, sigma_fin=SIGMA_FIN, chosen=None):
    """Netlist text with delvtrand drawn per expanded instance on every FinFET line.

    chosen maps a subcircuit name to a set of device names (None for all of its devices);
    devices outside it keep no delvtrand. The draw is an agauss expression, which ngspice
    evaluates afresh for every instance of the subcircuit, so one text serves every seed.
    """
    out, subckt = [], None
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if len(words) < 2:
                raise BenchError(f"line {number}: .subckt without a name")
            subckt = words[1]
        elif head == ".ends":
            subckt = None
        if raw.lstrip().startswith("+") and out and DEVICE.match(out[-1]):
            raise BenchError(f"line {number}: continued device line is not handled")
        if not DEVICE.match(raw):
            out.append(raw)
            continue
        name = words[0]
        fins = re.search(r"\bnfin\s*=\s*([0-9.]+)(?:\s|$)", raw, re.IGNORECASE)
        if not fins or float(fins.group(1)) <= 0:
            raise BenchError(f"line {number}: device {name} has no usable nfin: {raw.strip()!r}")
        stripped = re.sub(r"\s+delvtrand\s*=\s*(\{[^}]*\}|\S+)", "", raw, flags=re.IGNORECASE)
        if re.search(r"delvtrand", stripped, re.IGNORECASE):
            raise BenchError(f"line {number}: unparsed delvtrand in {raw.strip()!r}")
        if chosen is not None:
            if subckt not in chosen or (chosen[subckt] is not None and name.upper() not in chosen[subckt]):
                out.append(stripped)
                continue
        sigma = sigma_fin / math.sqrt(float(fins.group(1)))
        out.append(f"{stripped.rstrip()} delvtrand={{agauss(0, {sigma:.6g}, 1)}}")
    return "\n".join(out) + "\n"


def cell_paths(corner):
    paths = re.findall(r"^\.include\s+(\S+)\s*$", corner.cell_lines(), re.M)
    if not paths:
        raise BenchError("no cell netlist to include")
    return [Path(path) for path in paths]
