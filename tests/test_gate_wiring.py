# ----------------------------------------------------------------------------
# test_gate_wiring.py  GATE wiring sum on small netlists
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

from layout import gate_wiring

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "gate_wiring.py"

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

DEVICES = """\
X0 VOUT gate VBAT VBAT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X17 gate VOUT cap_cmim l=57.7u w=57.7u
"""


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def netlist(folder, body, name="core.spice", cell="wealdo_core"):
    path = folder / name
    path.write_text(f"* test netlist\n.subckt {cell} VBAT VSS VOUT\n{DEVICES}{body}.ends {cell}\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(result):
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# ----------------------------------------------------------------------------
# Known sums
# ----------------------------------------------------------------------------
def test_mixed_units_and_orders(tmp_path):
    path = netlist(tmp_path, "Cw1 gate 0 1.5f\n"
                             "Cw2 VOUT gate 2.25p\n"
                             "Cw3 gate VBAT 3e-15\n"
                             "Cw4 VBAT VOUT 7e-12\n"
                             "Cw5 xea_n1 VSS 40f\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"gate_wiring_ff": pytest.approx(2254.5, abs=1e-3), "gate_caps": 3}


@pytest.mark.parametrize("text, femtofarads", [
    ("1.5f",     1.5),
    ("1.5fF",    1.5),
    ("0.002p",   2.0),
    ("2pF",      2000.0),
    ("3e-15",    3.0),
    ("3.0E-15",  3.0),
    ("4e-3p",    4.0),
    ("5000a",    5.0),
    ("6e-18k",   6.0),
    ("2F",       2.0),
    ("1e-15F",   1e-15),
])
def test_value_forms(tmp_path, text, femtofarads):
    total, count = gate_wiring.wiring(netlist(tmp_path, f"Cw1 gate 0 {text}\n"))
    assert total * 1e15 == pytest.approx(femtofarads, rel=1e-9)
    assert count == 1


@pytest.mark.parametrize("line", ["Cw1 gate VOUT 5f", "Cw1 VOUT gate 5f"])
def test_either_terminal(tmp_path, line):
    total, count = gate_wiring.wiring(netlist(tmp_path, line + "\n"))
    assert (total * 1e15, count) == (pytest.approx(5.0, rel=1e-9), 1)


def test_other_nets_do_not_count(tmp_path):
    path = netlist(tmp_path, "Cw1 gate 0 1f\nCw2 VBAT VOUT 1p\nCw3 xgate VSS 1p\nCw4 gate_x VSS 1p\n")
    total, count = gate_wiring.wiring(path)
    assert (total * 1e15, count) == (pytest.approx(1.0, rel=1e-9), 1)


def test_extracted_form(tmp_path):
    path = netlist(tmp_path, "Cw4 BIAS_OK gate 3.52754e-15\n"
                             "Cw66 VBAT gate 9.55394e-14\n"
                             "Cw121 VOUT gate 3.97206e-14\n"
                             "Cw209 gate vref_ss 2.60047e-15\n"
                             "Cw300 VBAT VSS 1.1e-13\n"
                             "Rfloat0 net_229_335_100_9 0 1e15\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"gate_wiring_ff": pytest.approx(141.388, abs=1e-3), "gate_caps": 4}


def test_continuation_and_comments(tmp_path):
    path = netlist(tmp_path, "* Cw0 gate 0 1p\nCw1 gate\n+ 0 2f ; wire\nCw2 gate VOUT 3f $ wire\n")
    total, count = gate_wiring.wiring(path)
    assert (total * 1e15, count) == (pytest.approx(5.0, rel=1e-9), 2)


def test_other_net_by_name(tmp_path):
    result = run(netlist(tmp_path, "Cw1 gate 0 1f\nCw2 VOUT VSS 8f\nCw3 VBAT VOUT 2f\n"), "--net", "VOUT")
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"VOUT_wiring_ff": pytest.approx(10.0, abs=1e-3), "VOUT_caps": 2}


def test_named_subcircuit(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(".subckt first a gate\nC1 gate a 1f\n.ends first\n"
                    ".subckt second a gate\nC1 gate a 7f\nC2 gate 0 2f\n.ends second\n")
    total, count = gate_wiring.wiring(path, cell="second")
    assert (total * 1e15, count) == (pytest.approx(9.0, rel=1e-9), 2)
    result = run(path)
    assert result.returncode != 0
    assert "--cell" in result.stderr


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_wrong_case(tmp_path):
    result = run(netlist(tmp_path, "Cw1 gate 0 1f\n"), "--net", "GATE")
    assert result.returncode != 0
    assert "GATE" in result.stderr and "has gate" in result.stderr
    assert "wiring_ff" not in result.stdout


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
    assert result.stdout == ""


def test_unreadable_file(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt")
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("line", [
    "Cw1 gate 0 1.2.3f",
    "Cw1 gate 0",
    "Cw1 gate 0 cmodel",
    "Cw1 gate 0 1f m=2",
    "Cw1 gate 0 1x",
    "Cw1 gate 0 1mil",
])
def test_garbled_capacitor(tmp_path, line):
    result = run(netlist(tmp_path, f"Cw0 gate 0 1f\n{line}\n"))
    assert result.returncode != 0
    assert "cannot read the capacitor" in result.stderr
    assert "wiring_ff" not in result.stdout


def test_garbled_line_away_from_net(tmp_path):
    result = run(netlist(tmp_path, "Cw0 gate 0 1f\nCw1 VBAT VSS one\n"))
    assert result.returncode != 0
    assert "Cw1" in result.stderr


def test_no_subcircuit(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("* no subcircuit\nC1 gate 0 1f\n.end\n")
    result = run(path)
    assert result.returncode != 0
    assert "no .subckt" in result.stderr


def test_absent_net(tmp_path):
    result = run(netlist(tmp_path, "Cw1 gate 0 1f\n"), "--net", "ggate")
    assert result.returncode != 0
    assert "net ggate is on no element" in result.stderr


def test_net_without_capacitors(tmp_path):
    result = run(netlist(tmp_path, "Cw1 VBAT VOUT 1f\n"))
    assert result.returncode != 0
    assert "no capacitor on net gate" in result.stderr
