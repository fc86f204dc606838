import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import simulated  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core vref vdd vss
X1 vss vss vss vss npn13g2 nx=1
X2 pbp xref_q1b vss vss npn13g2 nx=1
X3 vss vss vss rppd l=40u w=0.5u b=0
X4 vss vss vss vss sg13_lv_nmos w=1u l=1u
X5 vdd vdd vdd vdd npn13g2 nx=1
X6 vss vss xref_e2 vss npn13g2 nx=1
Cw0 vref vss 1e-15
.ends
"""


def test_only_npn_with_one_net_on_every_terminal_go():
    text, dropped = simulated.without_dummies(NETLIST)
    assert dropped == 2
    kept = [line.split()[0] for line in text.splitlines() if line.startswith(("X", "C"))]
    assert kept == ["X2", "X3", "X4", "X6", "Cw0"]


def test_kept_npn_get_the_schematic_self_heating_setting():
    text, _ = simulated.without_dummies(NETLIST)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["X2"] == "X2 pbp xref_q1b vss vss npn13g2 nx=1 selft=0"
    assert lines["X6"].endswith("selft=0")
    assert "selft" not in lines["X3"] and "selft" not in lines["X4"]
    again, _ = simulated.without_dummies(NETLIST.replace("X2 pbp xref_q1b vss vss npn13g2 nx=1",
                                                         "X2 pbp xref_q1b vss vss npn13g2 nx=1 selft=1"))
    assert "X2 pbp xref_q1b vss vss npn13g2 nx=1 selft=1\n" in again


def test_written_netlist_says_what_wrote_it():
    text, _ = simulated.without_dummies(NETLIST)
    assert text.startswith("* written by layout/simulated.py")
    assert ".subckt core vref vdd vss" in text


def test_netlist_without_subckt_is_refused():
    with pytest.raises(simulated.NetlistError):
        simulated.without_dummies("X1 vss vss vss vss npn13g2 nx=1\n.ends\n")


def test_cut_netlist_is_refused():
    with pytest.raises(simulated.NetlistError):
        simulated.without_dummies(NETLIST.replace(".ends\n", ""))


def test_netlist_with_no_real_npn_is_refused():
    with pytest.raises(simulated.NetlistError):
        simulated.without_dummies(NETLIST.replace("X2 pbp", "X2 vss").replace("xref_q1b", "vss")
                                  .replace("X6 vss vss xref_e2", "X6 vss vss vss"))


def test_continued_lines_are_refused():
    with pytest.raises(simulated.NetlistError):
        simulated.without_dummies(NETLIST.replace("nx=1\nX3", "\n+ nx=1\nX3"))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["simulated.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert simulated.main() == 1
    assert not (tmp_path / "out.spice").exists()
