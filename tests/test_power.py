import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402
from ishphaselock import gate_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"


# supply devices

def test_supply_terminals_follow_the_supply_pin():
    subckts = power.read_subckts([CASES / "power_supply.spice"])
    found = power.supply_terminals(subckts, "top", "xt", "vdd")
    assert sorted(found) == [("@n.xt.xa.nm1[iseff]", "xt.xa"), ("@n.xt.xb.nm1[iseff]", "xt.xb"),
                             ("@n.xt.xb.nm3[ideff]", "xt.xb")]


def test_supply_terminals_refuse_an_element_without_a_probe():
    subckts = power.read_subckts([CASES / "power_supply.spice"])
    with pytest.raises(ValueError, match="no current probe"):
        power.supply_terminals(subckts, "leaky", "xt", "vdd")
    with pytest.raises(ValueError, match="no pin"):
        power.supply_terminals(subckts, "top", "xt", "vcc")


def test_block_of_sorts_the_line_instances():
    assert power.block_of("xcore.xline.x7") == "cells"
    assert power.block_of("xcore.xline.xl") == "cells"
    assert power.block_of("xcore.xline.xp7") == "phase_buffers"
    assert power.block_of("xcore.xline.xq17") == "detector_buffers"
    assert power.block_of("xcore.xline.xd") == "inbuf"
    assert power.block_of("xcore.xline.xg") == "pump_bias"
    assert power.block_of("xcore.xdiv.xsub") == "div4"
    with pytest.raises(ValueError, match="in 0 blocks"):
        power.block_of("xcore.xnew")


# waveforms

def test_window_mean_of_a_pulse():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0, 3.0 + 1e-9, 4.0])
    values = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0])
    assert power.window_mean(time, values, 0.0, 4.0) == pytest.approx(1.0, rel=1e-6)
    assert power.window_mean(time, values, 2.0, 4.0) == pytest.approx(1.0, rel=1e-6)
    assert power.window_mean(time, values, 0.5, 2.0) == pytest.approx(4 / 3, rel=1e-6)
    assert power.window_mean(time, values, 2.0, 4.0 + 1e-7) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(ValueError, match="outside"):
        power.window_mean(time, values, 1.0, 4.1)


def test_read_table_drops_the_repeated_scale(tmp_path):
    path = tmp_path / "all.txt"
    path.write_text(" time  v(a)  time  i(vdd)\n 0 1 0 -2\n 1 3 1 -4\n 2 5 2 -6\n")
    data = power.read_table(path)
    assert sorted(data) == ["a", "time", "vdd#branch"]
    assert data["vdd#branch"][1] == -4 and data["a"][2] == 5


def test_read_table_refuses_bad_input(tmp_path):
    path = tmp_path / "bad.txt"
    with pytest.raises(ValueError, match="no such file"):
        power.read_table(path)
    path.write_text(" time  a  time\n 0 1 0\n 1 2 1.5\n 2 3 2\n")
    with pytest.raises(ValueError, match="appears twice"):
        power.read_table(path)
    path.write_text(" time  a\n 0 1\n 1 nope\n 2 3\n")
    with pytest.raises(ValueError, match="not numbers"):
        power.read_table(path)


# gate netlist and lock state

def test_gate_netlist_uses_the_kit_pin_order(tmp_path):
    netlist = gate_netlist.GateNetlist(CASES / "power_gl.json")
    pins = {"INVx1_ASAP7_75t_L": ["VSS", "VDD", "A", "Y"],
            "TIEHIx1_ASAP7_75t_L": ["VSS", "VDD", "H"],
            "DFFASRHQNx1_ASAP7_75t_L": ["VSS", "VDD", "CLK", "D", "RESETN", "SETN", "QN"]}
    netlist.write_spice(tmp_path / "gl.spice", pins)
    lines = (tmp_path / "gl.spice").read_text().splitlines()
    assert "xu0 VSS VDD lock n40 INVx1_ASAP7_75t_L" in lines
    assert "xu1 VSS VDD clk n40 rst_n n41 lock DFFASRHQNx1_ASAP7_75t_L" in lines
    assert netlist.flops() == [("u1", 36, 40)]
    assert sum(text.startswith("cw") for text in lines) == len(netlist.nets())
    del pins["INVx1_ASAP7_75t_L"][2]
    with pytest.raises(ValueError, match="pins"):
        netlist.write_spice(tmp_path / "gl.spice", pins)


def test_gate_netlist_refuses_a_constant(tmp_path):
    text = (CASES / "power_gl.json").read_text().replace('"A": [36]', '"A": ["0"]')
    (tmp_path / "gl.json").write_text(text)
    with pytest.raises(ValueError, match="not one net"):
        gate_netlist.GateNetlist(tmp_path / "gl.json")


LOCK_VCD = """\
$timescale 1ps $end
$scope module dut $end
$var wire 1 ! n7 $end
$var wire 1 " lock $end
$var wire 3 # band [2:0] $end
$upscope $end
$enddefinitions $end
#1000
$dumpvars
0!
1"
b101 #
$end
#2250
1!
#3500
0!
x"
"""


def test_read_vcd_and_value_at(tmp_path):
    path = tmp_path / "lock.vcd"
    path.write_text(LOCK_VCD)
    changes, start = gate_netlist.read_vcd(path)
    assert start == 1000
    assert gate_netlist.value_at(changes["n7"], 2249) == "0"
    assert gate_netlist.value_at(changes["n7"], 2250) == "1"
    assert gate_netlist.value_at(changes["lock"], 3600) == "x"
    assert "band" not in changes
    with pytest.raises(ValueError, match="no value"):
        gate_netlist.value_at(changes["n7"], 999)


def test_analyse_logic_counts_a_lost_state():
    class Corner:
        vdd = 0.7
    period, cycles = gate_netlist.PERIOD, gate_netlist.CYCLES
    time = np.linspace(0, cycles * period, 2001)
    data = {"time": time, "vdd#branch": np.full_like(time, -10e-6),
            "xlogic.n7": np.full_like(time, 0.7), "lock": np.full_like(time, 0.7)}
    changes = {"n7": [(0, "1")], "n36": [(0, "1")]}
    expected = {"changes": changes, "start": 0, "flops": [("u1", "n7", "xlogic.n7")],
                "outputs": [("n36", "lock")]}
    result = power.analyse_logic(Corner, data, expected)
    assert result["power_w"] == pytest.approx(7e-6)
    assert result["mismatches"] == 0 and result["checked"] == 2 * cycles
    data["xlogic.n7"] = np.where(time > 2 * period, 0.0, 0.7)
    assert power.analyse_logic(Corner, data, expected)["mismatches"] == cycles - 2
