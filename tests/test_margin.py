import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import margin  # noqa: E402

MAX_ROW = {"name": "range_fast", "figure": "line.fastest_ps", "max": 625, "unit": "ps"}
MIN_ROW = {"name": "range_slow", "figure": "line.slowest_ps", "min": 1000, "unit": "ps"}
ZERO_ROW = {"name": "ramp_lock", "figure": "model.ramp_lock_drops", "max": 0}


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"{row},{where},{value},ps,schematic\n" for row, where, value in rows))
    return path


@pytest.mark.parametrize("values", [[583.69, 601.26], [601.26, 583.69]])
def test_worst_under_a_max_is_the_largest(values):
    assert margin.worst(values, MAX_ROW) == 601.26


@pytest.mark.parametrize("values", [[2332.25, 2202.28], [2202.28, 2332.25]])
def test_worst_over_a_min_is_the_smallest(values):
    assert margin.worst(values, MIN_ROW) == 2202.28


def test_margin_sign_and_scale():
    assert margin.margin(500, MAX_ROW) == (pytest.approx(0.2), True)
    assert margin.margin(750, MAX_ROW) == (pytest.approx(-0.2), True)
    assert margin.margin(1200, MIN_ROW) == (pytest.approx(0.2), True)
    assert margin.margin(800, MIN_ROW) == (pytest.approx(-0.2), True)
    assert margin.margin(2, ZERO_ROW) == (-2, False)


def test_values_grouped_by_row_and_corner(tmp_path):
    path = write(tmp_path / "v.csv", [("range_fast", "ss temp=0", 583.69),
                                      ("range_fast", "ss temp=105", 601.26),
                                      ("range_fast", "tt temp=0", 378.0)])
    found = margin.read_values([path])
    assert found[("range_fast", "ss")] == [583.69, 601.26]
    assert found[("range_fast", "tt")] == [378.0]


def test_table_flags_a_row_that_fails_doubled(tmp_path):
    base = margin.read_values([write(tmp_path / "a.csv", [("range_fast", "ss temp=0", 600)])])
    doubled = margin.read_values([write(tmp_path / "b.csv", [("range_fast", "ss temp=0", 650)])])
    lines, failing, _ = margin.table([MAX_ROW], ["ss"], base, doubled)
    assert failing == [("range_fast", "ss", 650)]
    assert "| range_fast | ≤ 625 | ps | ss | 600 | 650 | +4.0 % | -4.0 % |" in lines


def test_missing_run_reads_not_run(tmp_path):
    base = margin.read_values([write(tmp_path / "a.csv", [("range_fast", "tt temp=0", 400)])])
    lines, failing, _ = margin.table([MAX_ROW], ["tt", "ss"], base, {})
    assert any("| ss | no figure | no figure |" in line for line in lines)
    assert failing == []


@pytest.mark.parametrize("text", ["", "row,where\nrange_fast,tt\n",
                                  "row,where,value,unit,netlist\nrange_fast,tt,abc,ps,s\n",
                                  "row,where,value,unit,netlist\nrange_fast,,1,ps,s\n",
                                  "row,where,value,unit,netlist\nrange_fast,tt,nan,ps,s\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "v.csv"
    path.write_text(text)
    with pytest.raises(margin.MarginError):
        margin.read_values([path])


def test_missing_file_fails(tmp_path):
    with pytest.raises(margin.MarginError):
        margin.read_values([tmp_path / "none.csv"])


def test_datasheet_line_gives_each_corner_and_the_least_margin(tmp_path):
    base = margin.read_values([write(tmp_path / "a.csv", [("range_fast", "tt temp=0", 350),
                                                         ("range_fast", "ss temp=0", 500),
                                                         ("range_fast", "ss temp=105", 520),
                                                         ("range_fast", "ff temp=0", 260)])])
    doubled = margin.read_values([write(tmp_path / "b.csv", [("range_fast", "ss temp=0", 600)])])
    lines = margin.datasheet_table([MAX_ROW], ["tt", "ss", "ff"], base, doubled)
    assert lines[2] == ("| range_fast | ≤ 625 | ps | 350 | 520 | 260 | +16.8 % (ss) | +4.0 % (ss) "
                        "| schematic | line |")


@pytest.mark.parametrize("order", [[("tt", 1200), ("ss", 1100)], [("ss", 1100), ("tt", 1200)]])
def test_datasheet_least_margin_in_either_order(tmp_path, order):
    base = margin.read_values([write(tmp_path / "a.csv", [("range_slow", corner, value)
                                                         for corner, value in order])])
    lines = margin.datasheet_table([MIN_ROW], ["tt", "ss"], base, {})
    assert "+10.0 % (ss)" in lines[2]
    assert lines[2].endswith("| no figure | schematic | line |")


def test_datasheet_marks_an_unmet_row_and_its_kind(tmp_path):
    row = {"name": "agreement_settling", "figure": "loop.settling_error_pct", "max": 20,
           "unit": "%"}
    base = margin.read_values([write(tmp_path / "a.csv", [("agreement_settling", "ff", 22.24),
                                                         ("agreement_settling", "tt", 9.55)])])
    line = margin.datasheet_table([row], ["tt", "ff"], base, {})[2]
    assert line.startswith("| agreement_settling (unmet) | ≤ 20 | % | 9.55 | 22.24 | -11.2 % (ff)")
    assert "model against schematic" in line


def test_datasheet_single_corner_row_and_no_wire_bench(tmp_path):
    row = {"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns",
           "corners": ["tt"]}
    base = margin.read_values([write(tmp_path / "a.csv", [("flow_setup", "tt", 0.4)])])
    line = margin.datasheet_table([row], ["tt", "ss", "ff"], base, {})[2]
    assert line == "| flow_setup | ≥ 0 | ns | 0.4 |  |  | +0.4 (tt) | no wire load | routed logic | flow |"


def test_datasheet_unknown_bench_and_bad_template_fail():
    with pytest.raises(margin.MarginError):
        margin.datasheet_table([{"name": "x", "figure": "nobench.x", "max": 1}], ["tt"], {}, {})
    with pytest.raises(margin.MarginError):
        margin.fill("no mark here", ["| a |"])
    assert margin.fill("top\n<!-- rows -->\nend", ["| a |", "| b |"]) == "top\n| a |\n| b |\nend"


def test_later_file_replaces_a_row_and_corner(tmp_path):
    first = write(tmp_path / "a.csv", [("lock", "ff", 10.13), ("lock", "tt", 12.0)])
    second = write(tmp_path / "b.csv", [("lock", "ff", 9.0)])
    found = margin.read_values([first, second])
    assert found[("lock", "ff")] == [9.0]
    assert found[("lock", "tt")] == [12.0]
    assert margin.read_values([second, first])[("lock", "ff")] == [10.13]


def test_own_rows_fill_their_own_mark(tmp_path):
    base = margin.read_values([write(tmp_path / "a.csv", [("vernier_inl_1g6", "tt", 0.567),
                                                         ("vernier_inl_1g6", "ss", 0.532)])])
    own = {"name": "vernier_inl_1g6", "figure": "vernier.inl_1g6_ps", "max": 1.30, "unit": "ps"}
    lines = margin.datasheet_table([own], ["tt", "ss"], base, {})
    text = margin.fill("a\n<!-- rows -->\nb\n<!-- own rows -->\n", lines, margin.OWN_ROWS_MARK)
    assert "<!-- rows -->" in text and "<!-- own rows -->" not in text
    assert "| vernier_inl_1g6 | ≤ 1.3 | ps | 0.567 | 0.532 | +56.4 % (tt) | no figure |" in text
    with pytest.raises(margin.MarginError):
        margin.fill("no mark here", lines, margin.OWN_ROWS_MARK)
