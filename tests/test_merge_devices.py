import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

from merge_devices import NetlistError, merge, value  # noqa: E402

# Three fingers of one pair device, one written with drain and source the other way, a finger of
# another gate, two shorted dummies and a wire capacitor.
BLOCK = """* pair, extracted by Magic
.subckt pair a b g h vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=2u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=2u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u ng=2 pre_layout=0
X3 a h b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=3.4p pd=20u as=330p ps=1.2m w=10u l=2u pre_layout=0
X5 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=5u l=2u pre_layout=0
Cw0 a b 1.5e-15
.ends pair""".splitlines()


def device(lines, name):
    fields = next(line for line in lines if line.startswith(name + " ")).split()
    return fields[1:6], {item.split("=")[0]: item.split("=")[1] for item in fields[6:]}


def test_parallel_fingers_merge_with_their_areas():
    lines, fingers, devices, dropped = merge(BLOCK)
    assert (fingers, devices, dropped) == (5, 2, 2)
    nets, params = device(lines, "X0")
    assert nets == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    assert value(params["w"]) == pytest.approx(20e-6)
    assert params["ng"] == "4"
    # X1 is written from b to a, so its drain area counts on the source side
    assert value(params["ad"]) == pytest.approx(1e-12 + 1e-12 + 1e-12)
    assert value(params["as"]) == pytest.approx(2e-12 + 3e-12 + 1e-12)
    assert value(params["pd"]) == pytest.approx(4e-6 + 4e-6 + 4e-6)
    assert value(params["ps"]) == pytest.approx(6e-6 + 8e-6 + 4e-6)
    assert params["l"] == "2u" and params["pre_layout"] == "0"


def test_other_gate_stays_apart_and_wires_stay():
    lines, _, _, _ = merge(BLOCK)
    nets, params = device(lines, "X3")
    assert nets[1] == "h" and params["ng"] == "1"
    assert "Cw0 a b 1.5e-15" in lines
    assert lines[0].startswith("* pair") and lines[-1] == ".ends pair"
    assert not any(line.startswith(("X4 ", "X5 ")) for line in lines)


def test_merge_does_not_depend_on_the_order_of_fingers():
    body = BLOCK[2:-2]
    forward, _, _, _ = merge(BLOCK)
    backward, _, _, _ = merge(BLOCK[:2] + body[::-1] + BLOCK[-2:])
    assert sorted(line.split(" ", 1)[1] for line in forward if line.startswith("X")) == \
        sorted(line.split(" ", 1)[1] for line in backward if line.startswith("X"))


def test_garbled_or_incomplete_netlists_fail():
    with pytest.raises(NetlistError, match="value"):
        merge([line.replace("w=5u", "w=5x") if line.startswith("X0") else line for line in BLOCK])
    with pytest.raises(NetlistError, match="no w"):
        merge([line.replace(" w=5u", "") if line.startswith("X0") else line for line in BLOCK])
    with pytest.raises(NetlistError, match="one subcircuit"):
        merge(BLOCK[:-1])
    with pytest.raises(NetlistError, match="continuation"):
        merge(BLOCK[:3] + ["+ m=2"] + BLOCK[3:])


def test_command_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "merge_devices.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert not (tmp_path / "out.spice").exists()
