#!/usr/bin/env python3
"""Routed dll_ctrl from the flow's final database as a small PNG."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "flow_image.tcl"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("odb", type=Path, help="6_final.odb of a flow run")
    parser.add_argument("png", type=Path, help="image to write")
    parser.add_argument("--width", type=int, default=700, help="pixels across the die")
    parser.add_argument("--colors", type=int, default=32, help="palette size, to keep the file small")
    arguments = parser.parse_args()
    if not arguments.odb.exists():
        sys.exit(f"flow_plot: {arguments.odb}: missing")

    # openroad renders offscreen into build/, and we reduce the palette for doc/
    raw = ROOT / "build" / "runs" / "flow" / "plot" / "routed_raw.png"
    raw.parent.mkdir(parents=True, exist_ok=True)
    raw.unlink(missing_ok=True)
    env = {**os.environ, "QT_QPA_PLATFORM": "offscreen", "ODB": str(arguments.odb.resolve()),
           "IMAGE": str(raw), "WIDTH": str(arguments.width)}
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                         env=env, capture_output=True, text=True)
    if run.returncode or not raw.exists():
        sys.exit(f"flow_plot: openroad failed ({run.returncode}): {run.stdout[-300:]}{run.stderr[-300:]}")

    image = Image.open(raw).convert("RGB").quantize(colors=arguments.colors)
    image.save(arguments.png, optimize=True)
    print(f"{arguments.png}: {arguments.png.stat().st_size} bytes")


if __name__ == "__main__":
    main()
