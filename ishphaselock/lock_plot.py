"""Lock transient plot: phase error and VC after the pump is released."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def plot(times, errors, data, release, path):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(times * 1e9, errors * 1e12, ".-", ms=3, lw=0.8)
    top.axhline(10, color="grey", lw=0.6, ls="--")
    top.axhline(-10, color="grey", lw=0.6, ls="--")
    top.set_ylabel("tap 16 - tap 0 - T (ps)")
    top.grid(alpha=0.3)
    bottom.plot((data["time"] - release) * 1e9, data["v(vc)"] * 1e3, lw=0.8)
    bottom.set_ylabel("VC (mV)")
    bottom.set_xlabel("time after PUMP_EN (ns)")
    bottom.grid(alpha=0.3)
    bottom.set_xlim(left=-1)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
