#!/usr/bin/env python3
"""Margin table: every row at 1x and 2x wire load, from signoff's values.csv files."""
import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ishphaselock import values  # noqa: E402

# rows whose benches carry no wire load
NO_WIRES = {
    "logic": "RTL around the model; no wire load enters it",
    "flow": "the logic's own flow; its parasitics come from the router",
}


# what each bench's figures come from, for the datasheet
KINDS = {
    "line": "schematic",
    "spacing": "schematic, 10 seeds",
    "loop": "schematic",
    "ripple": "schematic",
    "power": "schematic",
    "model": "model",
    "logic": "RTL",
    "flow": "routed logic",
    "bandwidth": "model",
    "vernier": "schematic",
    "vernier_preset": "schematic",
    "vernier_loop": "schematic",
}
KIND_OF_FIGURE = {
    "loop.settling_error_pct": "model against schematic",
    "loop.peak_error_pct": "model against schematic",
    "model.rj_rms_ps": "estimate (schematic .noise, model)",
}
ROWS_MARK = "<!-- rows -->"
OWN_ROWS_MARK = "<!-- own rows -->"


class MarginError(RuntimeError):
    pass


def read_values(paths):
    """{(row, corner): [values]} from signoff's values.csv files; a later file's row and corner
    replaces an earlier one's, so a rerun of one bench can stand over a whole run."""
    found = {}
    for path in paths:
        found.update(read_file(path))
    return found


def read_file(path):
    found = {}
    try:
        lines = values.read(path)
    except values.ValuesError as error:
        raise MarginError(str(error)) from None
    for row, corner, value, _, _ in lines:
        found.setdefault((row, corner), []).append(value)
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
            cells = [f"{value:g}" if value is not None else "no figure" for value in (one, two)]
            rooms = [fmt_margin(value, spec) if value is not None else "" for value in (one, two)]
            name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
            lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | {corner} | "
                         f"{cells[0]} | {cells[1]} | {rooms[0]} | {rooms[1]} |")
            if two is not None and margin(two, spec)[0] < 0 and not spec.get("stretch"):
                failing.append((spec["name"], corner, two))
    return lines, failing, left_out


def least(values, spec, corners):
    """The corner with the least margin and its text, or None when no corner has a figure."""
    found = [(margin(value, spec)[0], corner, value) for corner, value in zip(corners, values)
             if value is not None]
    if not found:
        return None
    room, corner, value = min(found)
    return f"{fmt_margin(value, spec)} ({corner})"


def datasheet_table(specs, corners, base, doubled):
    """One line a row: the worst figure at each corner, and the least margin at 1x and 2x."""
    lines = ["| Row | Limit | Unit | " + " | ".join(corners)
             + " | Margin | Margin, 2× wires | Kind | Bench |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|---|---|"]
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench not in KINDS:
            raise MarginError(f"{spec['name']}: no kind for bench {bench}")
        kept = spec.get("corners", corners)
        ones = [worst(base.get((spec["name"], corner), []), spec) if corner in kept else None
                for corner in corners]
        twos = [worst(doubled.get((spec["name"], corner), []), spec) if corner in kept else None
                for corner in corners]
        cells = []
        for corner, value in zip(corners, ones):
            if corner not in kept:
                cells.append("")
            else:
                cells.append(f"{value:g}" if value is not None else "no figure")
        room = least(ones, spec, corners) or "no figure"
        if bench in NO_WIRES:
            room_doubled = "no wire load"
        else:
            room_doubled = least(twos, spec, corners) or "no figure"
        name = spec["name"]
        if spec.get("stretch"):
            name += " (stretch)"
        elif any(value is not None and margin(value, spec)[0] < 0 for value in ones):
            name += " (unmet)"
        kind = KIND_OF_FIGURE.get(spec["figure"], KINDS[bench])
        lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + f" | {room} | {room_doubled} | {kind} | {bench} |")
    return lines


def fill(template, lines, mark=ROWS_MARK):
    """The template with its rows mark replaced by the table."""
    if template.count(mark) != 1:
        raise MarginError(f"template must hold {mark} once")
    return template.replace(mark, "\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--limits", default="signoff/dll.limits.toml")
    parser.add_argument("--base", nargs="+", required=True, help="values.csv at wire_scale = 1")
    parser.add_argument("--doubled", nargs="+", required=True, help="values.csv at wire_scale = 2")
    parser.add_argument("--intro", help="text placed above the margin table")
    parser.add_argument("--datasheet", help="template whose rows mark takes the datasheet table")
    parser.add_argument("--rows", help="configuration whose own [[spec]] rows take the datasheet's second table")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    if (args.intro is None) == (args.datasheet is None):
        parser.error("give --intro or --datasheet")
    try:
        limits = tomllib.loads(Path(args.limits).read_text())
        corners = [corner["name"] for corner in limits["corner"]]
        base, doubled = read_values(args.base), read_values(args.doubled)
        if args.datasheet:
            text = fill(Path(args.datasheet).read_text(),
                        datasheet_table(limits["spec"], corners, base, doubled))
            if args.rows:
                own = tomllib.loads(Path(args.rows).read_text()).get("spec", [])
                text = fill(text, datasheet_table(own, corners, base, doubled), OWN_ROWS_MARK)
            Path(args.out).write_text(text)
            return 0
        lines, failing, left_out = table(limits["spec"], corners, base, doubled)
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
