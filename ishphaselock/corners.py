"""The corners and the specification's crossings by name, for block benches run by hand."""
import os

from ishphaselock import spice

# process, supply (V), temperature (C), rscale, cscale
CROSSINGS = {
    "ss_cold": ("ss", 0.665, 0, 1.15, 1.15),
    "ff_hot_low": ("ff", 0.665, 105, 0.85, 0.85),
    "ff_rc_high": ("ff", 0.735, 0, 1.15, 1.15),
    "ss_rc_low": ("ss", 0.665, 105, 0.85, 0.85),
}


def corner(name):
    """tt, ss, ff or one of CROSSINGS."""
    if name in CROSSINGS:
        return spice.Corner(name, *CROSSINGS[name])
    return spice.Corner.named(name)


def resolve(name):
    """signoff's corner when it runs the bench, else tt, ss, ff or a crossing by name."""
    if "SIGNOFF_CORNER" in os.environ:
        return spice.Corner.from_env()
    return corner(name)
