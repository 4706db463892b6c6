"""Run an AC deck from an operating point that a DC sweep of its load reaches.

usage: python benches/seeded_op.py benches/loop.sp

On the extracted core, ngspice's own operating point fails at most loads
between zero and 10 mA at 2.2 V: Newton from its initial guess, gmin stepping
and source stepping all fail (design notes, on the AC benches' operating
point). A DC sweep of the load from zero converges at every step, because each
point starts from the one before. So this command runs the deck twice:

1. the deck's circuit with its control block replaced by
   ``dc iload 0 ILOAD STEP``, written out as an ASCII raw file;
2. the deck itself, with every node voltage at the sweep's last point given
   as a ``.nodeset``. ngspice solves with the nodes held there, then lets
   them go and solves again, so the point is a converged DC solution, not a
   guess; the deck still checks VOUT within 10 mV of 1.2 V.

At no load the deck runs once, unseeded. The deck is assembled as signoff
assembles one: its header ($SIGNOFF_HEADER, with the corner's models,
options and parameters), the cells ($SIGNOFF_NETLIST), the wiring levels that
are not cells, then the deck's own lines. Everything the second run prints is
printed, so signoff reads the figures from it; any ngspice failure exits
non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

STEPS = 20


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


def main(deck):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells = subckt_names(netlist.read_text())
    params = {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header)}
    circuit, control = split_deck(deck, cells, params)
    top = [f"* {deck}, seeded operating point", header, f'.include "{netlist}"', *circuit]
    iload = float(os.environ.get("SIGNOFF_ILOAD", "0"))

    seeds = []
    if iload > 0:
        sweep = ["set filetype=ascii", f"dc iload 0 {iload:g} {iload / STEPS:g}", "write seed.raw"]
        done = run(folder, "sweep.sp", "\n".join(top + [".control", *sweep, ".endc", ".end", ""]))
        if done.returncode or not (folder / "seed.raw").exists():
            print(done.stdout, done.stderr)
            raise SystemExit("the DC sweep of the load did not finish")
        voltages = last_point(folder / "seed.raw")
        seeds = [f".nodeset {name}={value:.9g}" for name, value in voltages.items()]
        print(f"seed_nodes = {len(seeds)}")
        print(f"seed_vout_v = {voltages['v(vout)']:.6g}")

    done = run(folder, "seeded.sp", "\n".join(top + seeds + control + [".end", ""]))
    print(done.stdout)
    print(done.stderr, file=sys.stderr)
    if done.returncode:
        raise SystemExit(f"ngspice exited with {done.returncode}")
    if "Transient op started" in done.stdout:
        raise SystemExit("the operating point converged only by ngspice's transient fallback")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.split("\n\n")[1])
    main(sys.argv[1])
