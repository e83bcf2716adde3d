#!/usr/bin/env python3
"""Phase noise at tap 16 by source, from the model bench's random-jitter record."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import noise  # noqa: E402

LABELS = {"cells": "16 delay cells", "inbuf": "input buffer and dummy cell",
          "phase_buffer": "phase buffer", "detector_buffers": "two detector buffers"}


def load(path):
    try:
        record = json.loads(Path(path).read_text())
        frequencies = np.array(record["frequencies"], dtype=float)
        psd = {group: np.array(record["psd"][group], dtype=float) for group in LABELS}
        rms = {group: float(record["rms"][group]) for group in list(LABELS) + ["total"]}
        title = (record["corner"], float(record["clock"]), record["run"], record["note"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")
    if any(values.shape != frequencies.shape for values in psd.values()):
        raise SystemExit(f"{path}: a PSD does not match the frequencies")
    return frequencies, psd, rms, title


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="phase_noise_CORNER.json from benches/model.py")
    parser.add_argument("png")
    args = parser.parse_args()
    frequencies, psd, rms, (corner, clock, run, _) = load(args.record)

    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=90)
    for group, label in LABELS.items():
        axes.semilogx(frequencies, noise.phase_noise_dbc(psd[group], clock),
                      label=f"{label}, {rms[group] * 1e12:.2f} ps")
    total = sum(psd.values())
    axes.semilogx(frequencies, noise.phase_noise_dbc(total, clock), "k", lw=1.6,
                  label=f"sum, {rms['total'] * 1e12:.2f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at tap 16 (dBc/Hz)")
    axes.set_title(f"Added phase noise at {corner}, {clock * 1e-9:g} GHz: an estimate\n"
                   "from .noise and charge-kick ISFs (schematic), not a noise simulation",
                   fontsize=8)
    axes.legend(fontsize=6, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.text(0.01, 0.005, run, fontsize=5, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
