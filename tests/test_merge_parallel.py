import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

from merge_parallel import NetlistError, merge  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def netlist(*body):
    return "\n".join(["* test", ".subckt dco a b vdd vss", *body, ".ends dco"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_known_groups_become_one_device_each_with_their_count():
    text, summary = merge(netlist(
        f"X0 a g vdd vdd {PFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        f"X1 b g vss vss {NFET} ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15",
        f"X2 a g vdd vdd {PFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        f"X3 a g vdd vdd {PFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        f"X4 a g vdd vdd {PFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15",
        f"X5 a h vdd vdd {PFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        "X6 a vss sky130_fd_pr__cap_mim_m3_1 l=9 w=9",
    ))
    merged = devices(text)
    assert [fields[0] for fields in merged] == ["X0", "X1", "X4", "X5", "X6"]
    assert parameters(merged[0])["m"] == "3" and parameters(merged[0])["mult"] == "3"
    assert "m" not in parameters(merged[1]) and "m" not in parameters(merged[2])
    assert summary == {"devices": 7, "merged": 5, "capacitance": 0.0}


def test_drain_and_source_in_either_order_are_one_group_and_keep_their_junction_totals():
    for first, second in (("a b", "b a"), ("b a", "a b")):
        d1, s1 = first.split()
        text, _ = merge(netlist(
            f"X0 {first.replace(' ', ' g ')} vss {NFET} ad=1.0 pd=5 as=3.0 ps=9 w=4 l=0.15",
            f"X1 {second.replace(' ', ' g ')} vss {NFET} ad=2.0 pd=6 as=4.0 ps=10 w=4 l=0.15",
        ))
        (fields,) = devices(text)
        assert fields[1:4] == [d1, "g", s1]
        values = {k: float(v) for k, v in parameters(fields).items()}
        # X1's drain is X0's source: its ad joins X0's as
        assert values["ad"] * 2 == pytest.approx(1.0 + 4.0)
        assert values["as"] * 2 == pytest.approx(3.0 + 2.0)
        assert values["pd"] * 2 == pytest.approx(5 + 10)
        assert values["ps"] * 2 == pytest.approx(9 + 6)
        assert values["m"] == 2


def test_capacitors_are_kept_one_by_one_and_summed():
    text, summary = merge(netlist(f"X0 a g vss vss {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1",
                                  "C0 a vss 1.5e-15", "C1 a vss 2.5e-15", "C2 a b 1e-16"))
    assert sum(line.startswith("C") for line in text.splitlines()) == 3
    assert summary["capacitance"] == pytest.approx(4.1e-15)


def test_a_device_with_its_own_count_adds_it():
    text, summary = merge(netlist(f"X0 a g vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=1 mult=2 m=2",
                                  f"X1 a g vss vss {NFET} ad=4 pd=4 as=4 ps=4 w=1 l=1"))
    (fields,) = devices(text)
    assert parameters(fields)["m"] == "3"
    assert float(parameters(fields)["ad"]) == pytest.approx(2.0)
    assert summary["devices"] == 3


def test_continuation_lines_are_joined():
    text, _ = merge(netlist(f"X0 a g vss vss {NFET} ad=1 pd=4", "+ as=1 ps=4 w=1 l=1"))
    assert parameters(devices(text)[0])["l"] == "1"


@pytest.mark.parametrize("line", [
    f"X0 a g vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=",
    f"X0 a g vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=one l=1",
    f"X0 a g vss vss {NFET} ad=1 pd=4 w=1 as=1 l=1 ps=4 extra",
    "X0 a g vss vss nfet w=1 l=1",
    f"X0 a g vss {NFET} w=1 l=1",
    "C0 a vss",
    "C0 a vss 1f",
    "R0 a b 100",
    "+ w=1",
    f"X0 a g vss vss {NFET} w=1 l=1 m=2 mult=3",
])
def test_a_garbled_line_fails(line):
    with pytest.raises(NetlistError):
        merge(netlist(f"X9 a g vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=1", line))


def test_a_group_with_other_junction_keys_fails():
    with pytest.raises(NetlistError):
        merge(netlist(f"X0 a g vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=1",
                      f"X1 a g vss vss {NFET} w=1 l=1"))


def test_a_netlist_without_subcircuit_or_devices_fails():
    with pytest.raises(NetlistError):
        merge("* nothing\n")
    with pytest.raises(NetlistError):
        merge(netlist("C0 a vss 1e-15"))


def test_the_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(TOOLS / "merge_parallel.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
