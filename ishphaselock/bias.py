"""Bias operating point and its start-up from zero current."""
import numpy as np

from ishphaselock import measure, spice

HERE = spice.ROOT / "benches"
OUTPUTS = ("vbp", "vbpc", "vbn", "vbnc", "vbnx", "vbpx", "vmid", "vlo", "vhi")
C_LF = spice.C_LF
EN_AT = 2e-9
EN_EDGE = 20e-12
STOP = 2e-6
SETTLE = 0.01


def corner_include(corner, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "bias_corner.inc").write_text(
        corner.header_lines() + corner.cell_lines())


def operating_point(corner, workdir):
    """Bias outputs and currents with EN high, and the supply current with EN low."""
    corner_include(corner, workdir)
    log = spice.run((HERE / "bias_op.sp").read_text(), workdir, "op")
    found = spice.measures(log)
    names = [f"{net}_v" for net in OUTPUTS] + ["icp_a", "idd_a", "iref_a", "idd_off_a"]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"{corner.name}: no value for {missing}")
    return found


def startup(corner, workdir, c_lf=C_LF):
    """Time after EN by which every output stays within 1 % of its final value."""
    corner_include(corner, workdir)
    (workdir / "bias_point.inc").write_text(
        f".param en_at={EN_AT:.4e} en_edge={EN_EDGE:.4e} stop={STOP:.4e} c_vc={c_lf:.4e}\n")
    spice.run((HERE / "bias_startup.sp").read_text(), workdir, "startup")
    data = measure.read_wrdata(workdir / "startup.txt", [f"v({net})" for net in OUTPUTS])
    after = data["time"] >= EN_AT
    times = {}
    for net in OUTPUTS:
        value = data[f"v({net})"]
        final = value[-1]
        outside = np.flatnonzero(after & (np.abs(value - final) > SETTLE * max(abs(final), 0.01)))
        times[net] = (data["time"][outside[-1]] - EN_AT) if outside.size else 0.0
    last = max(times, key=times.get)
    return times[last], last, {net: data[f"v({net})"][-1] for net in OUTPUTS}
