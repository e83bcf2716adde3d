"""Tests of the whole loop's start choice, the sampler's model code and the kit-cell copy."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sampler  # noqa: E402
from ishphaselock import kitcells, measure, open_line, spice, whole_loop  # noqa: E402

T = whole_loop.PERIOD
IDEAL = (16 / 17, 16 / 15, 0.0)
CORNER = spice.Corner.named("tt")
SLOW_VC, FAST_VC = open_line.window(CORNER)


def probes(d_slow, d_fast, band=1, bend=0.0):
    """Delays at the window's ends and middle, ln D linear in VC plus an optional bend."""
    middle = (SLOW_VC + FAST_VC) / 2
    log_mid = (math.log(d_slow) + math.log(d_fast)) / 2 + bend
    return {(band, round(SLOW_VC, 4)): d_slow, (band, round(FAST_VC, 4)): d_fast,
            (band, round(middle, 4)): math.exp(log_mid)}


# preset: known answers on an exponential tuning curve

def test_preset_late_start_on_exponential_curve():
    d_slow, d_fast = 1.4 * T, 0.8 * T
    vc, target = whole_loop.preset(CORNER, 1, probes(d_slow, d_fast))
    assert target == pytest.approx(9 * T / 8)
    share = math.log(d_slow / target) / math.log(d_slow / d_fast)
    assert vc == pytest.approx(SLOW_VC + share * (FAST_VC - SLOW_VC), abs=1e-4)


def test_preset_early_start_when_late_one_is_outside():
    vc, target = whole_loop.preset(CORNER, 1, probes(1.1 * T, 0.7 * T))
    assert target == pytest.approx(7 * T / 8)
    assert SLOW_VC < vc < FAST_VC
    # the fast half of the window holds the early start
    assert vc > (SLOW_VC + FAST_VC) / 2


def test_preset_ignores_other_bands():
    found = probes(1.4 * T, 0.8 * T, band=1)
    found.update(probes(3 * T, 2 * T, band=5))
    assert whole_loop.preset(CORNER, 1, found) == whole_loop.preset(CORNER, 1, probes(1.4 * T, 0.8 * T))


def test_preset_refuses_a_band_without_an_eighth_period_start():
    with pytest.raises(spice.SpiceError):
        whole_loop.preset(CORNER, 1, probes(1.05 * T, 0.95 * T))


def test_preset_refuses_a_delay_rising_with_vc():
    with pytest.raises(spice.SpiceError):
        whole_loop.preset(CORNER, 1, probes(0.8 * T, 1.4 * T))


def test_preset_refuses_missing_probes():
    with pytest.raises((TypeError, ValueError, spice.SpiceError)):
        whole_loop.preset(CORNER, 1, {(1, round(SLOW_VC, 4)): 1.4 * T})


def test_preset_follows_the_period():
    # one curve holds 9T/8 at 1.0 GHz, and only 7T/8 at 1.1 ns
    curve = probes(1.2e-9, 0.85e-9)
    vc, target = whole_loop.preset(CORNER, 1, curve, period=1e-9)
    assert target == pytest.approx(9 * 1e-9 / 8)
    assert vc < (SLOW_VC + FAST_VC) / 2
    vc, target = whole_loop.preset(CORNER, 1, curve, period=1.1e-9)
    assert target == pytest.approx(7 * 1.1e-9 / 8)
    assert vc > (SLOW_VC + FAST_VC) / 2


def test_time_points_reads_the_row_count():
    assert whole_loop.time_points("x\nNo. of Data Rows : 14862\n") == 14862
    assert whole_loop.time_points("no rows here") == 0


def test_spice_seconds_reads_the_analysis_time():
    assert whole_loop.spice_seconds("x\nTotal analysis time (seconds) = 41.34\n") == pytest.approx(41.34)
    assert math.isnan(whole_loop.spice_seconds("no time here"))


# sampler: ideal codes of a clean line

@pytest.mark.parametrize("ratio, name, level", [
    (0.90, "EARLY", 1), (0.97, "EARLY", 0),
    (1.05, "LATE", 0), (1.10, "LATE", 1),
    (0.60, "BLKUP", 1), (1.00, "BLKUP", 0),
    (1.45, "BLKDN", 1), (1.00, "BLKDN", 0),
])
def test_sampler_ideal_edges(ratio, name, level):
    code, _ = sampler.expected(ratio * T, 0.5, IDEAL)
    assert code[name] == level


def test_sampler_ideal_second_harmonic_reads_s4_only():
    code, _ = sampler.expected(2.8 * T, 0.5, IDEAL)
    assert (code["S4"], code["S6"], code["S8"], code["S12"]) == (1, 0, 0, 0)
    assert code["BLKDN"] == 1 and code["BLKUP"] == 0


def test_sampler_ideal_duty_moves_s4():
    low, _ = sampler.expected(2.1 * T, 0.45, IDEAL)
    high, _ = sampler.expected(2.1 * T, 0.55, IDEAL)
    assert (low["S4"], high["S4"]) == (0, 1)


def test_sampler_model_takes_s8_from_its_skew():
    # tap 8 falls 9.375 ps after tap 0 at 1.03 T: high when ideal, low for a flop deciding 9.5 ps late
    ideal, ideal_margin = sampler.expected(1.03 * T, 0.5, IDEAL)
    late, late_margin = sampler.expected(1.03 * T, 0.5, (16 / 17, 16 / 15, 9.5e-12))
    assert (ideal["S8"], late["S8"]) == (1, 0)
    assert ideal_margin == pytest.approx(9.375e-12)
    assert late_margin == pytest.approx(0.125e-12, abs=1e-18)
    assert (late["BLKUP"], late["BLKDN"]) == (0, 0)
    # measured ratios move EARLY and LATE
    code, _ = sampler.expected(0.95 * T, 0.5, (0.96, 1.05, 0.0))
    assert code["EARLY"] == 1
    code, _ = sampler.expected(1.055 * T, 0.5, (0.96, 1.05, 0.0))
    assert code["LATE"] == 1


# kit cells: capacitance-only copy

KIT = """\
.subckt CELLx1 VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 W=5.4e-08 nfin=2 $X=0.1 $Y=0.2
M1 N_M1_d N_M1_g VDD VDD pmos_lvt L=2e-08 W=5.4e-08 nfin=2
x_PM_CELLx1%A vss A N_M0_g N_M1_g N_A_3 PM_CELLx1%A
x_PM_CELLx1%Y vss Y N_M0_d N_M1_d N_Y_2
+ PM_CELLx1%Y
cc_1 N_A_3 N_Y_2 0.5f $X=0
cc_2 N_A_3 N_M1_g 0.25f
.ends
.subckt PM_CELLx1%A vss 1 2 3 4
c1 1 vss 1f
c2 4 vss 2f
r1 1 2 3.2
r2 2 3 1.1 $w=1e-08
r3 3 4 0.5
.ends
.subckt PM_CELLx1%Y vss 1 2 3 4
c1 2 vss 300a
r1 1 2 1
r2 2 3 1
r3 3 4 1
.ends
"""


def copy(tmp_path, text=KIT):
    path = tmp_path / "kit.sp"
    path.write_text(text)
    return "".join(kitcells.capacitance_only(kitcells.read_subckts(path), "CELLx1"))


def test_kit_nets_merged_with_their_total_capacitance(tmp_path):
    lines = copy(tmp_path).splitlines()
    assert lines[0] == ".subckt CELLx1 VSS VDD A Y"
    assert "N0 Y A VSS VSS nmos_lvt L=2e-08 nfin=2" in lines
    assert "N1 Y A VDD VDD pmos_lvt L=2e-08 nfin=2" in lines
    caps = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cn")}
    assert caps["A"] == pytest.approx(3e-15)
    assert caps["Y"] == pytest.approx(0.3e-15)


def test_kit_coupling_kept_between_nets_and_dropped_inside_one(tmp_path):
    lines = copy(tmp_path).splitlines()
    assert "cc_1 A Y 0.5f" in lines
    assert not any(line.startswith("cc_2") for line in lines)
    assert not any(line[:1] in "rR" or line.startswith("x") for line in lines)


def test_kit_unknown_element_in_a_net_fails(tmp_path):
    with pytest.raises(SystemExit):
        copy(tmp_path, KIT.replace("r3 3 4 0.5", "l3 3 4 1n"))


def test_kit_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        copy(tmp_path, KIT.replace("c2 4 vss 2f", "c2 4 vss twof"))


# edge counting from a settled line

def line_edges(first_lost=False, cell=40e-12, count=6):
    """Rising edges of 17 taps; with first_lost, tap 16 never sees tap 0's first pulse."""
    taps = [[0.3e-9 + k * T + tap * cell for k in range(count)] for tap in range(17)]
    if first_lost:
        taps[16] = taps[16][1:]
    return taps


def test_follow_drops_a_pulse_lost_before_start():
    kept = whole_loop.follow(line_edges(first_lost=True), 0.5e-9)
    assert [edges[0] for edges in kept] == pytest.approx(
        [0.3e-9 + T + tap * 40e-12 for tap in range(17)])
    assert measure.check_chain(kept, T / 2) == pytest.approx(40e-12)


def test_follow_keeps_every_edge_from_the_start():
    kept = whole_loop.follow(line_edges(), 0.0)
    assert all(len(edges) == 6 for edges in kept)


def test_follow_refuses_a_tap_without_edges():
    taps = line_edges()
    taps[9] = []
    with pytest.raises(ValueError):
        whole_loop.follow(taps, 0.0)


# VC for a target delay, shared by the power and ripple benches

WINDOW = (0.287, 0.378)


def exponential(gain=7.0, at=700e-12):
    return {(2, round(vc, 4)): at * np.exp(-gain * (vc - 0.32))
            for vc in (WINDOW[0], sum(WINDOW) / 2, WINDOW[1])}


def test_vc_for_delay_inverts_the_fit():
    found = exponential()
    found[(1, 0.33)] = 1e-9
    vc = open_line.vc_for_delay(found, 2, 625e-12, WINDOW)
    assert vc == pytest.approx(0.32 + np.log(700 / 625) / 7.0, abs=1e-4)
    assert open_line.vc_for_delay(exponential(gain=3.5), 2, 625e-12, WINDOW) == pytest.approx(
        0.32 + np.log(700 / 625) / 3.5, abs=1e-4)


@pytest.mark.parametrize("found, target, message", [
    (exponential(), 400e-12, "not 400.0 ps"),
    ({key: 1.4e-9 - d for key, d in exponential().items()}, 625e-12, "does not fall"),
    (dict(list(exponential().items())[:2]), 625e-12, "need three"),
    ({key: -d for key, d in exponential().items()}, 625e-12, "positive"),
])
def test_vc_for_delay_refuses_outside_rising_short_or_garbled(found, target, message):
    with pytest.raises(spice.SpiceError, match=message):
        open_line.vc_for_delay(found, 2, target, WINDOW)
