#!/usr/bin/env python3
"""Margin table: every row at 1x and 2x wire load, from signoff's values.csv files."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

# rows whose benches carry no wire load
NO_WIRES = {
    "logic": "RTL around the model; no wire load enters it",
    "flow": "the logic's own flow; its parasitics come from the router",
}


class MarginError(RuntimeError):
    pass


def read_values(paths):
    """{(row, corner): [values]} from signoff's values.csv files."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MarginError(f"{path}: no such file")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MarginError(f"{path}: not a values table (header {reader.fieldnames})")
            for line, record in enumerate(reader, start=2):
                corner = (record["where"] or "").split()
                if not record["row"] or not corner:
                    raise MarginError(f"{path}:{line}: row or place missing")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MarginError(f"{path}:{line}: value {record['value']!r}") from None
                if not math.isfinite(value):
                    raise MarginError(f"{path}:{line}: value {record['value']!r}")
                found.setdefault((record["row"], corner[0]), []).append(value)
    return found


def worst(values, spec):
    """The value nearest the limit: the largest under a max, the smallest over a min."""
    if not values:
        return None
    return max(values) if "max" in spec else min(values)


def margin(value, spec):
    """Distance to the limit, positive when met, as a share of the limit (absolute for 0)."""
    if "max" in spec:
        limit, room = spec["max"], spec["max"] - value
    else:
        limit, room = spec["min"], value - spec["min"]
    if limit == 0:
        return room, False
    return room / abs(limit), True


def fmt_margin(value, spec):
    room, relative = margin(value, spec)
    return f"{100 * room:+.1f} %" if relative else f"{room:+g}"


def limit_text(spec):
    return f"≤ {spec['max']:g}" if "max" in spec else f"≥ {spec['min']:g}"


def table(specs, corners, base, doubled):
    lines = ["| Row | Limit | Unit | Corner | 1× | 2× | Margin 1× | Margin 2× |",
             "|---|---|---|---|---|---|---|---|"]
    failing, left_out = [], []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench in NO_WIRES:
            left_out.append((spec["name"], NO_WIRES[bench]))
            continue
        for corner in spec.get("corners", corners):
            one = worst(base.get((spec["name"], corner), []), spec)
            two = worst(doubled.get((spec["name"], corner), []), spec)
            cells = [f"{value:g}" if value is not None else "not run" for value in (one, two)]
            rooms = [fmt_margin(value, spec) if value is not None else "" for value in (one, two)]
            name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
            lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | {corner} | "
                         f"{cells[0]} | {cells[1]} | {rooms[0]} | {rooms[1]} |")
            if two is not None and margin(two, spec)[0] < 0 and not spec.get("stretch"):
                failing.append((spec["name"], corner, two))
    return lines, failing, left_out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--limits", default="signoff/dll.limits.toml")
    parser.add_argument("--base", nargs="+", required=True, help="values.csv at wire_scale = 1")
    parser.add_argument("--doubled", nargs="+", required=True, help="values.csv at wire_scale = 2")
    parser.add_argument("--intro", required=True, help="text placed above the table")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        limits = tomllib.loads(Path(args.limits).read_text())
        corners = [corner["name"] for corner in limits["corner"]]
        lines, failing, left_out = table(limits["spec"], corners, read_values(args.base),
                                         read_values(args.doubled))
    except (MarginError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    text = Path(args.intro).read_text().rstrip("\n") + "\n\n" + "\n".join(lines) + "\n"
    if left_out:
        text += "\nRows with no wire load in their bench, not rerun:\n\n"
        text += "".join(f"- {name}: {reason}\n" for name, reason in left_out)
    text += "\nRows that fail at 2×: " + (", ".join(f"{name} at {corner} ({value:g})"
                                              for name, corner, value in failing) or "none") + ".\n"
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
