# ----------------------------------------------------------------------------
# test_seeded_op.py  The AC benches' seeded operating point, on small decks
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

import pytest

from benches import seeded_op

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "seeded_op.py"

RAW = """\
Title: test
Date: none
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ti(i-sweep)\tcurrent
\t1\tv(out)\tvoltage
\t2\tv(n.x1.m1#di)\tvoltage
\t3\tv(x1.mid)\tvoltage
Values:
 0\t0.000000e+00
\t1.000000e+00
\t5.000000e-01
\t2.000000e-01

 1\t1.000000e-03
\t9.000000e-01
\t4.000000e-01
\t1.500000e-01

"""


def test_last_point_keeps_node_voltages_of_the_last_point(tmp_path):
    raw = tmp_path / "seed.raw"
    raw.write_text(RAW)
    assert seeded_op.last_point(raw) == {"v(out)": 0.9, "v(x1.mid)": 0.15}


def test_last_point_refuses_a_cut_file(tmp_path):
    raw = tmp_path / "seed.raw"
    raw.write_text(RAW.rsplit("\t1.500000e-01", 1)[0])
    with pytest.raises(SystemExit):
        seeded_op.last_point(raw)


def test_split_deck_reads_wiring_drops_cells_and_header_parameters(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cell.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "wiring.spice").write_text(".include cell.spice\n.subckt top a b\nx1 a b leaf\n.ends top\n")
    (tmp_path / "deck.sp").write_text("* title\n.include wiring.spice\n.param iload = 0\n.param keep = 2\n"
                                      "x1 out 0 top\n.control\nop\n.endc\n.end\n")
    circuit, control = seeded_op.split_deck("deck.sp", {"leaf"}, {"iload"})
    assert [line for line in circuit if line.strip()] == [".subckt top a b", "x1 a b leaf", ".ends top", ".param keep = 2", "x1 out 0 top"]
    assert control == [".control", "op", ".endc"]


# ----------------------------------------------------------------------------
# The whole command, with ngspice, on a deck whose load is a current source
# ----------------------------------------------------------------------------
DECK = """\
* seeded test deck
.include wiring.spice
.param iload = 0
vref in 0 dc 2
x1 in vout top
iload vout 0 dc {iload}
.control
op
let vdc = v(vout)
echo "vout_op_v = $&vdc"
.endc
.end
"""


def write_case(folder, iload, deck=DECK):
    (folder / "cells.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (folder / "wiring.spice").write_text(".include cells.spice\n.subckt top a b\nx1 a b leaf\nd1 b 0 dx\n"
                                         ".model dx d is=1e-14\n.ends top\n")
    (folder / "deck.sp").write_text(deck)
    (folder / "header.spice").write_text(f".param vdd=2\n.param iload={iload}\n")


def run_command(folder, iload):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_ILOAD=str(iload))
    return subprocess.run([sys.executable, str(SCRIPT), "deck.sp"], capture_output=True, text=True,
                          cwd=folder, env=env)


def command(folder, iload, deck=DECK):
    write_case(folder, iload, deck)
    return run_command(folder, iload)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_a_load_seeds_the_deck_from_both_sweeps(tmp_path):
    done = command(tmp_path, 1e-4)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["seed_nodes"] == 2
    # 2 V through 1 kohm into a diode, less 0.1 mA of load
    assert found["reference_sweep_vout_v"] > found["load_sweep_vout_v"]
    assert found["vout_op_v"] == pytest.approx(found["load_sweep_vout_v"], abs=1e-4)
    assert ".nodeset v(vout)=" in (tmp_path / "seeded.sp").read_text()
    assert "alter iload dc = 0" in (tmp_path / "reference_sweep.sp").read_text()


def test_no_load_seeds_from_the_reference_sweep_alone(tmp_path):
    done = command(tmp_path, 0)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["vout_op_v"] == pytest.approx(found["reference_sweep_vout_v"], abs=1e-4)
    assert not (tmp_path / "load_sweep.sp").exists()


def test_a_deck_without_the_reference_source_fails(tmp_path):
    done = command(tmp_path, 1e-4, DECK.replace("vref in 0 dc 2", "vsupply in 0 dc 2"))
    assert done.returncode != 0 and "no voltage source vref" in done.stderr


def test_a_deck_that_ngspice_rejects_fails_the_command(tmp_path):
    done = command(tmp_path, 1e-4, DECK.replace("x1 in vout top", "x1 in vout nosuchcell"))
    assert done.returncode != 0


# ----------------------------------------------------------------------------
# Transient fallback, on either stream
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("stdout, stderr, fell", [
    ("", "Note: Transient op started\n", True),
    ("Note: Transient op started\n", "", True),
    ("Note: Starting dynamic gmin stepping\n", "", False),
    ("", "", False),
])
def test_fallback_note_on_either_stream(stdout, stderr, fell):
    done = subprocess.CompletedProcess(["ngspice"], 0, stdout=stdout, stderr=stderr)
    assert seeded_op.fell_back(done) is fell
