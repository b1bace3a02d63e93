# ----------------------------------------------------------------------------
# test_devvolt.py  known-answer tests of the device-voltage script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import devvolt  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "devvolt.py")

LEAF = """
.subckt leaf a b well gnd
XM1 a b gnd well sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XM2 a b well well sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XD1 well inner sky130_fd_pr__model__parasitic__diode_pw2dn area=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""

MIDDLE = """
.subckt middle in out gnd
xone in mid bias gnd leaf
xtwo mid out bias gnd leaf
.ends middle
"""


def devices():
    return devvolt.flatten(devvolt.read_subcircuits([LEAF, MIDDLE]), "xdut p q 0 middle")


def test_flatten_names_and_nodes():
    found = {name: (kind, nodes) for name, kind, nodes in devices()}
    assert set(found) == {"xdut.xone.xm1", "xdut.xone.xm2", "xdut.xone.xd1",
                          "xdut.xtwo.xm1", "xdut.xtwo.xm2", "xdut.xtwo.xd1"}
    assert found["xdut.xone.xm1"] == ("nmos", {"d": "p", "g": "xdut.mid", "s": "0", "b": "xdut.bias"})
    assert found["xdut.xtwo.xm2"][0] == "pmos"
    assert found["xdut.xtwo.xd1"] == ("diode", {"a": "xdut.bias", "c": "xdut.xtwo.inner"})


def test_forward_bias_polarity():
    items = {(name, what): expression for name, what, expression in devvolt.checks(devices())}
    assert items[("xdut.xone.xm1", "forward bs")] == "v(xdut.bias)-0"
    assert items[("xdut.xone.xm2", "forward bd")] == "v(p)-v(xdut.bias)"


def printed(items, values):
    return "\n".join(f"dv{index} = {values.get(index, 0.1):e}" for index in range(len(items)))


@pytest.mark.parametrize("order", [0, 1])
def test_report_picks_worst_in_either_order(order):
    items = devvolt.checks(devices())
    pairs = [i for i, item in enumerate(items) if item[1].startswith("pair")]
    first, second = (pairs[2], pairs[9]) if order == 0 else (pairs[9], pairs[2])
    values = {first: 2.10, second: 1.50}
    worst_pair, worst_forward, over = devvolt.report(items, printed(items, values), 1.98, 0.3)
    assert worst_pair[0] == pytest.approx(2.10)
    assert worst_pair[1] == items[first]
    assert [entry[1] for entry in over] == [items[first]]


def test_report_forward_limit():
    items = devvolt.checks(devices())
    forward = [i for i, item in enumerate(items) if item[1].startswith("forward")]
    values = {forward[0]: 0.35, forward[3]: 0.25}
    _, worst_forward, over = devvolt.report(items, printed(items, values), 1.98, 0.3)
    assert worst_forward[0] == pytest.approx(0.35)
    assert len(over) == 1


def test_report_missing_value_fails():
    items = devvolt.checks(devices())
    text = printed(items, {}).rsplit("\n", 1)[0]
    with pytest.raises(devvolt.NetlistError):
        devvolt.report(items, text, 1.98, 0.3)


def test_unknown_subcircuit_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(MIDDLE)
    result = subprocess.run([sys.executable, SCRIPT, "control", str(tmp_path / "map.json"),
                             "xdut p q 0 middle", str(netlist)], capture_output=True, text=True)
    assert result.returncode != 0


def test_command_line_round_trip(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAF + MIDDLE)
    mapping = tmp_path / "map.json"
    result = subprocess.run([sys.executable, SCRIPT, "control", str(mapping), "xdut p q 0 middle",
                             str(netlist)], capture_output=True, text=True)
    assert result.returncode == 0
    count = result.stdout.count("print dv")
    log = tmp_path / "run.log"
    log.write_text("\n".join(f"dv{i} = 1.000000e-01" for i in range(count)))
    report = subprocess.run([sys.executable, SCRIPT, "report", str(mapping), str(log)],
                            capture_output=True, text=True)
    assert report.returncode == 0
    assert "result = pass" in report.stdout
