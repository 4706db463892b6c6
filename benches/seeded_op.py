"""Run an AC deck from an operating point that DC sweeps reach.

usage: python benches/seeded_op.py benches/loop.sp

On the extracted core, ngspice's own operating point fails at most loads
between zero and 10 mA at 2.2 V, and at some corners at no load: Newton from
its initial guess, gmin stepping and source stepping all fail (design notes,
on the AC benches' operating point). DC sweeps converge, because each point
starts from the one before. So this command runs:

1. the deck's circuit at no load with the reference source vref swept from
   0 V to its value, from an output at 0 V, where the operating point is easy;
2. at a load, the load current iload swept from zero to its value, from the
   last point of the first sweep given as nodesets;
3. the deck itself, with every node's voltage at the last point as a
   ``.nodeset``. ngspice solves with the nodes held there, then lets them go
   and solves again, so the point is a converged DC solution, not a guess;
   the deck still checks VOUT within 10 mV of 1.2 V.

The deck's own operating point must converge without ngspice's transient
fallback, or the command fails. A sweep's first point may need it (at
slow_hot, 2.2 V and 10 mA the load sweep's start at no load does, from the
reference sweep's own last point); the sweep then prints NAME_transient_op
= 1, its last point still seeds only the deck's Newton solution, and the
deck's check of VOUT catches a seed that ends off regulation.

The deck is put together from the same parts as a deck bench's run: its
header ($SIGNOFF_HEADER, with the corner's models, options and parameters),
the cells ($SIGNOFF_NETLIST), the wiring levels that are not cells, then the
deck's own lines. Everything the deck's run prints is printed, so signoff
reads the figures from it; any failure exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

STEPS = 20
REFERENCE = "vref"


def subckt_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def expand(path, cells, seen=()):
    """The file's lines with its .include lines read in, less files that define only cells."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"(?i)\.include\s+(\S+)", line.strip())
        if not match:
            lines.append(line)
            continue
        other = Path(match[1])
        if other in seen:
            continue
        defined = subckt_names(other.read_text())
        if defined and defined <= cells:
            continue
        lines += expand(other, cells, (*seen, other))
    return lines


def split_deck(path, cells, header_params):
    """The deck's circuit lines and its control block, less its title, .end and parameters that the header sets."""
    lines = expand(path, cells)[1:]
    circuit, control, inside = [], [], False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        if inside:
            control.append(line)
        elif word != ".end":
            param = re.match(r"(?i)\.param\s+(\w+)\s*=", line.strip())
            if not (param and param[1].lower() in header_params):
                circuit.append(line)
        if word == ".endc":
            inside = False
    return circuit, control


def run(folder, name, text):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(done.stdout + done.stderr)
    return done


def fell_back(done):
    """ngspice notes its transient fallback on standard error; both streams are read."""
    return "Transient op started" in done.stdout + done.stderr


def last_point(raw):
    """Node voltages at the last point of an ASCII raw file, less device-internal nodes."""
    lines = raw.read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    words = " ".join(lines[lines.index("Values:") + 1:]).split()
    values = words[-count:]
    if len(words) % (count + 1):
        raise SystemExit(f"{raw}: the values do not fill whole points")
    return {name: float(value) for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name}


def seeded_sweep(folder, top, seeds, name, commands):
    """Run a DC sweep from the given nodesets and return the nodesets of its last point."""
    lines = ["set filetype=ascii", *commands, f"write {name}.raw"]
    done = run(folder, f"{name}.sp", "\n".join(top + seeds + [".control", *lines, ".endc", ".end", ""]))
    raw = folder / f"{name}.raw"
    if done.returncode or not raw.exists():
        print(done.stdout, done.stderr)
        raise SystemExit(f"the DC sweep {name} did not finish")
    print(f"{name}_transient_op = {int(fell_back(done))}")
    voltages = last_point(raw)
    print(f"{name}_vout_v = {voltages['v(vout)']:.6g}")
    return [f".nodeset {node}={value:.9g}" for node, value in voltages.items()]


def source_value(circuit, name):
    """The DC value of the deck's voltage source NAME, a plain number."""
    for line in circuit:
        match = re.match(rf"(?i){name}\s+\S+\s+\S+\s+(?:dc\s+)?([-+0-9.eE]+)\s*$", line.strip())
        if match:
            return float(match[1])
    raise SystemExit(f"the deck has no voltage source {name} with a plain DC value")


def main(deck, netlist=None, control=None):
    """Run DECK from a seeded operating point, optionally on another copy of the cells or with other control lines."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
    cells = subckt_names(netlist.read_text())
    params = {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header)}
    circuit, deck_control = split_deck(deck, cells, params)
    control = control or deck_control
    top = [f"* {deck}, seeded operating point", header, f'.include "{netlist}"', *circuit]
    iload = float(os.environ.get("SIGNOFF_ILOAD", "0"))
    vref = source_value(circuit, REFERENCE)

    # the reference from 0 V at no load, then the load from zero
    seeds = seeded_sweep(folder, top, [], "reference_sweep",
                         ["alter iload dc = 0", f"dc {REFERENCE} 0 {vref:g} {vref / STEPS:g}"])
    if iload > 0:
        seeds = seeded_sweep(folder, top, seeds, "load_sweep", [f"dc iload 0 {iload:g} {iload / STEPS:g}"])
    print(f"seed_nodes = {len(seeds)}")

    done = run(folder, "seeded.sp", "\n".join(top + seeds + control + [".end", ""]))
    print(done.stdout)
    print(done.stderr, file=sys.stderr)
    if done.returncode:
        raise SystemExit(f"ngspice exited with {done.returncode}")
    if fell_back(done):
        raise SystemExit("the operating point converged only by ngspice's transient fallback")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.split("\n\n")[1])
    main(sys.argv[1])
