# ----------------------------------------------------------------------------
# solved.py  loop and psrr runs of the solved sizes
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys

from sizing import characterise, circuit, size

FOLDER = characterise.ROOT / "build" / "sizing_solved"
BENCHES = ("loop", "psrr")
FIGURES = ("vout_op_v", "ugf_hz", "phase_margin_deg", "rejection_1k_db", "rejection_100k_db")
EA_ROLES = {"xm1": "M1/M2", "xm2": "M1/M2", "xm3": "M3/M4", "xm4": "M3/M4", "xm6": "M6", "xm6r": "M6",
            "xm7": "M7", "xm7d": "M7", "xmrd": "M7", "xm7r": "M7", "xma1": "MA1", "xma2": "MA2", "xmcm": "MCM"}


def mosfet(tokens, sized):
    return " ".join(tokens[:6]) + f" w={sized['w']:g}u l={sized['l']:g}u ng={sized['ng']}"


def capacitor(tokens, sized):
    return f"{tokens[0]} {tokens[1]} {tokens[2]} cap_cmim w={sized['w']:g}u l={sized['l']:g}u"


def patch(text, sizes):
    """Schematic cells with the solved sizes and the wiring the sizing assumes."""
    devices, passives = sizes["devices"], sizes["passives"]
    wires = {"wealdo_ea": [("n1", "xea.n1"), ("nrep", "xea.nrep"), ("nd", "xea.nd"), ("ld", "xea.ld"),
                           ("nr", "xea.nr"), ("GATE", "gate")],
             "wealdo_pass": []}
    out, cell = [], None
    for line in text.splitlines():
        tokens = line.split()
        name = tokens[0] if tokens else ""
        if name == ".subckt":
            cell = tokens[1]
        elif name == ".ends":
            for node, net in wires.get(cell, []):
                out.append(f"xw{node.lower()} {node} VSS cparasitic c={circuit.WIRE[net] * 1e15:g}f")
            if cell == "wealdo_pass":
                # the top level adds its own 200 fF on VOUT
                out.append(f"xwvout VOUT VSS cparasitic c={(circuit.WIRE['VOUT'] - 200e-15) * 1e15:g}f")
            if cell == "wealdo_ea":
                # and 20 fF on VFB
                out.append(f"xwvfb VFB VSS cparasitic c={(circuit.WIRE['VFB'] - 20e-15) * 1e15:g}f")
            cell = None
        elif cell == "wealdo_ea" and name in EA_ROLES:
            line = mosfet(tokens, devices[EA_ROLES[name]])
        elif cell == "wealdo_ea" and re.fullmatch(r"xrd\d+", name):
            # the whole string is written in place of the first unit, since
            # the solved string can hold more units than the netlist's
            if name != "xrd1":
                continue
            rd, units = passives["Rd"], passives["Rd"]["units"]
            for index in range(1, units + 1):
                start = "n1" if index == 1 else f"rd{index - 1}"
                end = "nd" if index == units else f"rd{index}"
                out.append(f"xrd{index} {start} {end} VSS rppd w={rd['w']:g}u l={rd['l']:g}u")
            continue
        elif cell == "wealdo_ea" and re.fullmatch(r"xcd\d+", name):
            # likewise every unit of Cd in place of the first, since the
            # solved capacitor can have more units than the netlist's
            if name != "xcd1":
                continue
            for index in range(1, passives["Cd"]["units"] + 1):
                out.append(capacitor([f"xcd{index}"] + tokens[1:], passives["Cd"]))
            continue
        elif cell == "wealdo_ea" and re.fullmatch(r"xcr\d+", name):
            line = capacitor(tokens, passives["Cr"])
        elif cell == "wealdo_miller" and re.fullmatch(r"xc\d+", name):
            line = capacitor(tokens, passives["Cc"])
        elif cell == "wealdo_driver" and name in ("xcf1", "xcf2"):
            line = capacitor(tokens, passives["Cf"])
        elif cell == "wealdo_pass" and name == "xmp":
            line = mosfet(tokens, devices["MP"])
        elif cell == "wealdo_ea" and name == "xmrf":
            # xmrf is tied to xm7's no-load current, so it moves with the solved sizes
            reference = re.search(r"w=(\S+)u l=(\S+)u", next(l for l in text.splitlines() if l.startswith("xmr0 ")))
            length = float(re.search(r"l=(\S+)u", line).group(1))
            width = sizes["bias"]["xmrf"] * float(reference.group(1)) / float(reference.group(2)) * length
            line = " ".join(tokens[:6]) + f" w={width:.3f}u l={length:g}u ng=1"
        elif cell == "wealdo_bias" and name == "xmo1":
            reference = re.search(r"w=(\S+)u", next(l for l in text.splitlines() if l.startswith("xmn1 ngate")))
            width = sizes["bias"]["i1"] / circuit.REFERENCE * float(reference.group(1))
            line = " ".join(tokens[:6]) + f" w={width:g}u l=2u ng=1"
        out.append(line)
    return "\n".join(out) + "\n"


def run(corner="tt", vdd=3.6):
    """Figures of every loop and psrr run of the solved sizes, by (bench, run)."""
    sizes = size.read_sizes()
    shutil.rmtree(FOLDER, ignore_errors=True)
    results = {}
    for bench in BENCHES:
        source = FOLDER / f"{bench}_schematic"
        command = ["signoff", "sim", "signoff/wealdo.toml", bench, "--corner", corner, "--at", f"vdd={vdd}",
                   "--schematic", "-j", "2", "--out", str(source.relative_to(characterise.ROOT))]
        subprocess.run(command, cwd=characterise.ROOT, capture_output=True, text=True, timeout=900)
        # the AC benches are command benches (benches/seeded_op.py): each run
        # folder holds the corner's header and the cells, and the command is
        # run again here on the patched cells, seeding its own operating point
        runs = sorted((source / "spec" / bench).glob("*/header.spice"))
        if not runs:
            raise RuntimeError(f"signoff wrote no {bench} runs under {source}")
        for header in runs:
            name = header.parent.name
            load = re.search(r"_iload_([^_]+)_", name)
            if not load:
                raise RuntimeError(f"no load in the run folder {name}")
            target = FOLDER / bench / name
            target.mkdir(parents=True)
            (target / "cells.spice").write_text(patch((header.parent / "cells.spice").read_text(), sizes))
            (target / ".spiceinit").write_text(characterise.spiceinit())
            env = dict(os.environ, SIGNOFF_DIR=str(target), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(target / "cells.spice"), SIGNOFF_ILOAD=load.group(1),
                       SPICE_USERINIT_DIR=str(target))
            result = subprocess.run([sys.executable, "benches/seeded_op.py", f"benches/{bench}.sp"],
                                    cwd=characterise.ROOT, env=env, capture_output=True, text=True, timeout=600)
            printed = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))
            results[(bench, name)] = {k: float(printed[k]) for k in FIGURES if k in printed}
    return results


NEEDED = {"loop": ("ugf_hz", "phase_margin_deg"), "psrr": ("rejection_1k_db", "rejection_100k_db")}


def main():
    results = run()
    missing = 0
    for (bench, name), figures in results.items():
        text = ", ".join(f"{k}={v:.5g}" for k, v in figures.items())
        lost = [k for k in NEEDED[bench] if k not in figures]
        if lost:
            missing += 1
            text += f"; no {', '.join(lost)}, see {FOLDER / bench / name}"
        print(f"{bench} {name}: {text}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
