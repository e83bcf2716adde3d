import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from flow import CannotRun  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def path_report(arcs, latency=0.0):
    """A report_checks arrival part from (pin, delay) pairs, times summed after the latency."""
    lines = ["Startpoint: a", "", "   Delay    Time   Description", "-" * 40,
             "   0.000000    0.000000   clock clk (rise edge)",
             f"{latency:12.6f} {latency:12.6f}   clock network delay (propagated)"]
    time = latency
    for pin, delay in arcs:
        time += delay
        lines.append(f"{delay:12.6f} {time:12.6f} ^ {pin} (CELL)")
    lines.append(f"             {time:12.6f}   data arrival time")
    return "\n".join(lines) + "\n"


# register clock to Q, a net, a gate, a net, a gate
PLAIN = [("r/CLK", 0.0), ("r/Q", 40.0), ("g/A", 2.0), ("g/Y", 10.0), ("h/A", 0.5), ("h/Y", 8.0)]
DERATED = [("r/CLK", 0.0), ("r/Q", 42.0), ("g/A", 2.1), ("g/Y", 11.0), ("h/A", 0.6), ("h/Y", 8.8)]


# slack

def test_worst_slack_from_report():
    assert flow.parse_worst_slack(case("setup_slack.rpt"), "max") == pytest.approx(203.2682)


def test_worst_slack_other_kind_raises():
    with pytest.raises(CannotRun):
        flow.parse_worst_slack(case("setup_slack.rpt"), "min")


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max 1.0\nworst slack max 2.0\n",
                                  "worst slack max twelve\n"])
def test_worst_slack_garbled_raises(text):
    with pytest.raises(CannotRun):
        flow.parse_worst_slack(text, "max")


def test_worst_takes_smallest_in_both_orders():
    assert flow.worst([0.2033, 0.3894]) == 0.2033
    assert flow.worst([0.3894, 0.2033]) == 0.2033
    assert flow.worst([0.02, -0.01]) == -0.01


def test_worst_of_nothing_raises():
    with pytest.raises(CannotRun):
        flow.worst([])


# routing

def test_router_violations_take_the_last_count():
    assert flow.parse_router_violations(case("route.log")) == 0
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 3.\n"
    assert flow.parse_router_violations(log) == 3


def test_router_log_without_count_raises():
    with pytest.raises(CannotRun):
        flow.parse_router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_entries():
    assert flow.count_drc_report(case("route_drc.rpt")) == 2
    assert flow.count_drc_report("") == 0


def test_drc_report_truncated_raises():
    lines = case("route_drc.rpt").splitlines()
    with pytest.raises(CannotRun):
        flow.count_drc_report("\n".join(lines[:-1]))
    with pytest.raises(CannotRun):
        flow.count_drc_report("short\nsrcs: x\nbbox\n")


def test_antennas():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow.parse_antennas(text) == (2, 3)
    with pytest.raises(CannotRun):
        flow.parse_antennas("[INFO ANT-0002] Found 2 net violations.\n")


def test_unrouted():
    assert flow.parse_unrouted("unrouted: n1\nunrouted_nets = 1\n") == 1
    with pytest.raises(CannotRun):
        flow.parse_unrouted("unrouted: n1\n")


# derate

def test_derate_known_answer():
    # the most exact arc of each kind is the 40 ps cell (5 %) and the 2 ps net (5 %)
    result = flow.derate_pct([(path_report(DERATED), path_report(PLAIN))], late=True)
    assert result["cell"][0] == pytest.approx(5.0, abs=1e-3)
    assert result["net"][0] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("long_first", [True, False])
def test_derate_picks_the_exact_arc_in_either_order(long_first):
    # after 100 ps of latency a 40 ps arc (5 %) is far more exact than a 1 ps one (10 %)
    cells = [(40.0, 42.0), (1.0, 1.1)] if long_first else [(1.0, 1.1), (40.0, 42.0)]
    plain = [("r/CLK", 0.0), ("r/Q", cells[0][0]), ("g/A", 2.0), ("g/Y", cells[1][0])]
    derated = [("r/CLK", 0.0), ("r/Q", cells[0][1]), ("g/A", 2.1), ("g/Y", cells[1][1])]
    result = flow.derate_pct([(path_report(derated, 100.0), path_report(plain, 100.0))], late=True)
    assert result["cell"][0] == pytest.approx(5.0, abs=1e-3)


def test_derate_early_and_missing():
    early = [(pin, delay * 0.95) for pin, delay in PLAIN]
    result = flow.derate_pct([(path_report(early), path_report(PLAIN))], late=False)
    assert result["cell"][0] == pytest.approx(5.0, abs=1e-3)
    assert result["net"][0] == pytest.approx(5.0, abs=1e-3)
    none = flow.derate_pct([(path_report(PLAIN), path_report(PLAIN))], late=True)
    assert none["cell"][0] == 0.0 and none["net"][0] == 0.0


def test_derate_from_reports():
    late = flow.derate_pct([(case("setup_derated.rpt"), case("setup_plain.rpt"))], late=True)
    early = flow.derate_pct([(case("hold_derated.rpt"), case("hold_plain.rpt"))], late=False)
    for value, error in (*late.values(), *early.values()):
        assert value == pytest.approx(5.0, abs=0.005)
        assert abs(value - 5.0) <= error < flow.DERATE_RESOLUTION_PCT


def test_derate_swapped_reads_wrong():
    swapped = flow.derate_pct([(case("setup_plain.rpt"), case("setup_derated.rpt"))], late=True)
    assert swapped["cell"][0] == pytest.approx(-100 * 0.05 / 1.05, abs=0.01)
    wrong_sense = flow.derate_pct([(case("hold_derated.rpt"), case("hold_plain.rpt"))], late=True)
    assert wrong_sense["cell"][0] == pytest.approx(-5.0, abs=0.01)


def test_snap_only_within_error():
    assert flow.snap(4.9996, 0.001) == pytest.approx(5.0)
    assert flow.snap(5.0004, 0.001) == pytest.approx(5.0)
    assert flow.snap(4.96, 0.001) == 4.96
    assert flow.snap(4.99, 0.005) == 4.99
    assert flow.snap(0.0, 0.001) == 0.0


def test_derate_different_paths_raise():
    with pytest.raises(CannotRun):
        flow.derate_pct([(case("setup_derated.rpt"), case("hold_plain.rpt"))], late=True)


@pytest.mark.parametrize("exact_first", [True, False])
def test_derate_pools_paths_in_either_order(exact_first):
    # one path's net sits late in a long path (10 %), the other's early in a short one (5 %)
    coarse_plain = [("r/CLK", 0.0), ("r/Q", 2000.0), ("g/A", 0.05), ("g/Y", 10.0)]
    coarse_derated = [("r/CLK", 0.0), ("r/Q", 2100.0), ("g/A", 0.055), ("g/Y", 10.5)]
    exact_plain = [("s/CLK", 0.0), ("s/Q", 20.0), ("k/A", 2.0), ("k/Y", 10.0)]
    exact_derated = [("s/CLK", 0.0), ("s/Q", 21.0), ("k/A", 2.1), ("k/Y", 10.5)]
    pairs = [(path_report(coarse_derated), path_report(coarse_plain)),
             (path_report(exact_derated), path_report(exact_plain))]
    if exact_first:
        pairs.reverse()
    result = flow.derate_pct(pairs, late=True)
    assert result["net"][0] == pytest.approx(5.0, abs=1e-3)
    assert result["cell"][0] == pytest.approx(5.0, abs=1e-3)


def test_derate_needs_a_net_arc():
    cells_only = [("r/CLK", 0.0), ("r/Q", 40.0)]
    with pytest.raises(CannotRun):
        flow.derate_pct([(path_report(cells_only), path_report(cells_only))], late=True)


def test_derate_arc_too_short_for_its_arrival_raises():
    plain = [("r/CLK", 0.0), ("r/Q", 2000.0), ("g/A", 0.001), ("g/Y", 10.0)]
    with pytest.raises(CannotRun):
        flow.derate_pct([(path_report(plain), path_report(plain))], late=True)


@pytest.mark.parametrize("text", ["No paths found.\n", case("path_garbled.rpt"),
                                  case("setup_derated.rpt").replace("data arrival time", "")])
def test_path_garbled_raises(text):
    with pytest.raises(CannotRun):
        flow.parse_path(text)
