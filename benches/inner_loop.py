# ----------------------------------------------------------------------------
# inner_loop.py    Return ratio at the doublet replica's gate
# ----------------------------------------------------------------------------
"""usage: python -m benches.inner_loop benches/inner_loop.sp

A signoff command bench. In a copy of $SIGNOFF_NETLIST the gates of the
doublet's return replica (the sg13_hv_pmos devices whose drain is the replica
net nrep, apart from its fixed source on IB_DRV) move to a break node, VFB
and the soft-started reference get 1 kF to VSS, and the return ratio is taken at the break by Middlebrook's two
injections from the seeded operating point of benches/seeded_op.py. The
voltage that Cd holds (n1 less nrep) is printed at that point and, after the
sweeps, at no load. Any missing net or device, an operating point off
regulation, or an unreadable result, exits non-zero.
"""
import math
import os
import sys
from pathlib import Path

from benches import seeded_op

REPLICA_DRAINS = {"nrep", "xea_nrep"}
STAGE_ONE = {"n1", "xea_n1"}
# the replica's fixed part, from the driver's reference, stays on its gate
FIXED_REFERENCES = {"ib_drv"}
REPLICA_MODEL = "sg13_hv_pmos"
CORE = "wealdo_core"
CORE_PATH = "xdut.xcore"
REFERENCE = "vref_ss"
FEEDBACK = "VFB"
AC_GROUND = 1e3
SWEEP = "ac dec 50 1 100meg"
RESULTS = (("inner", "return_ratio.txt"), ("vfb_only", "return_ratio_vfb_only.txt"))


def subckt_of(lines, index):
    """Name of the subcircuit that holds line INDEX, or None at the top level."""
    for line in reversed(lines[:index]):
        words = line.split()
        if words and words[0].lower() == ".ends":
            return None
        if words and words[0].lower() == ".subckt":
            return words[1]
    return None


def ends_of(lines, name):
    """Index of the .ends line of subcircuit NAME."""
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
        elif inside and words and words[0].lower() == ".ends":
            return index
    raise SystemExit(f"the netlist has no subcircuit {name}")


def nets_of(lines, name):
    """Every net named in subcircuit NAME, ports included."""
    nets, inside = set(), False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
            if inside:
                nets.update(words[2:])
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0][0].lower() in "xrcmvi":
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def break_replica(text):
    """The cells with the replica's gates at a break, the subcircuit that holds it, and the gate net it had."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines)
             if len(line.split()) >= 6 and line.split()[0][0].lower() == "x"
             and line.split()[1].lower() in REPLICA_DRAINS and line.split()[5].lower() == REPLICA_MODEL
             and line.split()[2].lower() not in FIXED_REFERENCES]
    if not found:
        raise SystemExit("no sg13_hv_pmos has the replica net nrep as its drain")
    holders = {subckt_of(lines, index) for index in found}
    gates = {lines[index].split()[2] for index in found}
    if len(holders) != 1 or None in holders or len(gates) != 1:
        raise SystemExit(f"the replica devices sit in {sorted(map(str, holders))} with gates {sorted(gates)}")
    holder, gate = holders.pop(), gates.pop()

    for index in found:
        words = lines[index].split()
        words[2] = "replica_gate"
        lines[index] = " ".join(words)

    # the break, as the loop bench's
    end = ends_of(lines, holder)
    lines[end:end] = [f"vreturn replica_break {gate} dc 0",
                      "vinject replica_gate replica_break dc 0 ac 1",
                      "iinject 0 replica_break dc 0 ac 0"]

    # VFB and the reference held for AC
    core_nets = {net.lower() for net in nets_of(lines, CORE)}
    for net in (FEEDBACK, REFERENCE):
        if net.lower() not in core_nets:
            raise SystemExit(f"{CORE} has no net {net}")
    end = ends_of(lines, CORE)
    lines[end:end] = [f"cfeedback_ac {FEEDBACK} VSS {AC_GROUND:g}",
                      f"creference_ac {REFERENCE} VSS {AC_GROUND:g}"]
    return "\n".join(lines), holder, gate


def doublet_nets(text, holder):
    """The stage 1 output and the replica net of the subcircuit that holds the replica."""
    nets = {net.lower(): net for net in nets_of(text.split("\n"), holder)}
    found = [[nets[name] for name in names if name in nets] for names in (STAGE_ONE, REPLICA_DRAINS)]
    if any(len(names) != 1 for names in found):
        raise SystemExit(f"{holder} has no single stage 1 output and replica net: {found}")
    return found[0][0], found[1][0]


def control_lines(path, stage_one, replica):
    """Operating point check, both injections with the reference grounded and with it free, then Cd's
    voltage at no load."""
    node = lambda name: f"{path}.{name}"
    doublet = f"v({node(stage_one)}) - v({node(replica)})"
    lines = [".control", "op",
             "let vdc = v(vout)",
             'echo "vout_op_v = $&vdc"',
             "if abs(vdc - 1.2) > 0.01",
             '  echo "operating point off regulation: vout $&vdc"',
             "  quit 1",
             "end",
             f"let replica_gate_v = v({node('replica_gate')})",
             'echo "replica_gate_v = $&replica_gate_v"',
             f"let doublet_v = {doublet}",
             'echo "doublet_v = $&doublet_v"',
             "set wr_singlescale", "set wr_vecnames"]
    for step, (name, file) in enumerate(RESULTS):
        first = f"ac{2 * step + 1}"
        if name == "vfb_only":
            lines.append(f"alter c.{node('creference_ac')} = 1e-18")
        lines += ["alter @v." + node("vinject") + "[acmag] = 1",
                  "alter @i." + node("iinject") + "[acmag] = 0",
                  SWEEP,
                  f"let tv = -v({node('replica_break')})/v({node('replica_gate')})",
                  "alter @v." + node("vinject") + "[acmag] = 0",
                  "alter @i." + node("iinject") + "[acmag] = 1",
                  SWEEP,
                  f"let ti = i(v.{node('vreturn')})/(-i(v.{node('vinject')}))",
                  f"let t = ({first}.tv*ti - 1)/({first}.tv + ti + 2)",
                  "let return_db = db(t)",
                  "let return_deg = 180/pi*ph(t)",
                  f"wrdata {file} return_db return_deg"]

    # the level that Cd holds at no load, against its 10 mA level above
    lines += ["alter iload dc = 0", "op",
              "let vidle = v(vout)",
              "if abs(vidle - 1.2) > 0.01",
              '  echo "no-load operating point off regulation: vout $&vidle"',
              "  quit 1",
              "end",
              f"let doublet_idle_v = {doublet}",
              'echo "doublet_idle_v = $&doublet_idle_v"']
    return lines + ["quit 0", ".endc"]


def peak(path):
    """Peak of the return ratio in dB, its frequency and its phase, from a wrdata file of dB and degrees."""
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n")[1:] if line.strip()]
        points = [tuple(float(word) for word in row) for row in rows]
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")
    if len(points) < 2 or any(len(point) != 3 or not all(map(math.isfinite, point)) for point in points):
        raise SystemExit(f"{path}: not a sweep of frequency, dB and degrees")
    return max((db, frequency, degrees) for frequency, db, degrees in points)


def main(deck):
    folder = Path(os.environ["SIGNOFF_DIR"])
    text, holder, gate = break_replica(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    path = CORE_PATH if holder.lower() == CORE else f"{CORE_PATH}.xea"
    netlist = folder / "cells_break.spice"
    netlist.write_text(text)
    print(f"replica gate net: {gate}")
    for _, file in RESULTS:
        (folder / file).unlink(missing_ok=True)
    seeded_op.main(deck, netlist, control_lines(path, *doublet_nets(text, holder)))

    for name, file in RESULTS:
        db, frequency, degrees = peak(folder / file)
        print(f"{name}_peak_db = {db:.4g}")
        print(f"{name}_peak_hz = {frequency:.4g}")
        print(f"{name}_peak_deg = {degrees:.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.split("\n\n")[0])
    main(sys.argv[1])
