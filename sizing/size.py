# ----------------------------------------------------------------------------
# size.py  sweeps, fits and the corner-wide sizing of the core
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

from sizing import characterise, compare, constraints, gp, monomial

OUTPUT = pathlib.Path(__file__).resolve().parent / "sizes.txt"
GRID = 0.005
FINGER_MAX = 10.0
RPPD_WIDTH = 0.5
STARTS = 16
SEED = 7
ACTIVE = 0.98

INITIAL = {"w_pass": 1000, "l_pass": 0.5, "cc": 10, "w1": 16, "l1": 4, "w3": 4, "l3": 4,
           "l6": 1, "w7": 4, "l7": 2, "rd": 3e5, "cd": 50, "i1": 0.5, "i2": 1, "a1": 0.1}


# ----------------------------------------------------------------------------
# Rounding to the kit's grid
# ----------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def mosfet(width, length):
    fingers = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    finger = snap(width / fingers)
    return {"w": finger * fingers, "l": snap(length), "ng": fingers}


def resistor(ohms):
    contacts = 2 * characterise.RPPD_CONTACT / (RPPD_WIDTH * 1e-6)
    length = snap(max(ohms - contacts, characterise.RPPD_SHEET) / characterise.RPPD_SHEET * RPPD_WIDTH)
    return {"w": RPPD_WIDTH, "l": length,
            "r": characterise.RPPD_SHEET * length / RPPD_WIDTH + contacts}


def capacitor(farads):
    side = snap(math.sqrt(farads / characterise.CMIM_DENSITY))
    return {"w": side, "l": side, "c": characterise.CMIM_DENSITY * side * side * 1e12}


def rounded(values):
    """Sizes on the grid and the variables they give back."""
    extra = constraints.derived(values)
    devices = {
        "MP": mosfet(values["w_pass"], values["l_pass"]),
        "MS": mosfet(values["w_pass"] / constraints.SENSE_RATIO, values["l_pass"]),
        "M1/M2": mosfet(values["w1"], values["l1"]),
        "M3/M4": mosfet(values["w3"], values["l3"]),
        "M6": mosfet(extra["w6"], extra["l6"]),
        "M7": mosfet(values["w7"], values["l7"]),
    }
    elements = {
        "Cc": capacitor(values["cc"] * 1e-12),
        "Cd": capacitor(values["cd"] * 1e-12),
        "Rd": resistor(values["rd"]),
        "Rdiv": resistor(1.2 / constraints.DIVIDER_CURRENT / 2),
    }
    back = dict(values)
    back.update(w_pass=devices["MP"]["w"], l_pass=devices["MP"]["l"],
                w1=devices["M1/M2"]["w"], l1=devices["M1/M2"]["l"],
                w3=devices["M3/M4"]["w"], l3=devices["M3/M4"]["l"],
                l6=devices["M6"]["l"], w7=devices["M7"]["w"], l7=devices["M7"]["l"],
                cc=elements["Cc"]["c"], cd=elements["Cd"]["c"], rd=elements["Rd"]["r"])
    return devices, elements, back


# ----------------------------------------------------------------------------
# Binding constraints
# ----------------------------------------------------------------------------
OWNERS = {
    "MP": ["w_pass", "l_pass"], "MS": ["w_pass"], "M1/M2": ["w1", "l1"],
    "M3/M4": ["w3", "l3"], "M6": ["l6", "i2"], "M7": ["w7", "l7"],
    "Cc": ["cc"], "Cd": ["cd"], "Rd": ["rd"], "Rdiv": [],
    "I1_0, a1": ["i1", "a1"], "I2_0, a2": ["i2"],
}


def binding(values, constraint_set, names, count=2):
    active = {n: f for n, f in constraint_set.items() if f(values) >= ACTIVE}
    notes = []
    for name in names:
        low, high = constraints.BOUNDS[name]
        if values[name] <= low * 1.005:
            notes.append((math.inf, f"{name} at its floor"))
        elif values[name] >= high * 0.995:
            notes.append((math.inf, f"{name} at its ceiling"))
    for cname, function in active.items():
        base = function(values)
        for name in names:
            moved = dict(values)
            moved[name] = values[name] * 1.01
            sensitivity = abs(math.log(function(moved) / base) / math.log(1.01))
            if sensitivity > 0.05:
                notes.append((sensitivity, cname))
    seen, out = set(), []
    for _, text in sorted(notes, key=lambda t: -t[0]):
        if text not in seen:
            seen.add(text)
            out.append(text)
    return out[:count] or ["none active"]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def decibels(ratio):
    return 20 * math.log10(ratio)


def figure_rows(figures):
    rows = [("corner", "UGF 0 mA kHz", "UGF 10 mA MHz", "p2 0 mA 200 pF MHz", "p2 0 mA 50 pF MHz",
             "PM 0 mA deg", "PM 10 mA deg", "rej 1k 0 mA dB", "rej 1k 10 mA dB",
             "rej 100k 10 mA dB", "offset sigma mV", "Iq uA")]
    for corner in characterise.CORNERS:
        idle, full = figures[(corner, "idle")], figures[(corner, "full")]
        quiescent = (constraints.BIAS_CORE + constraints.BOOSTER_STANDBY
                     + idle["pass_current"] * (1 + 1 / constraints.SENSE_RATIO) + 2 * idle["i1"] + 3 * idle["i2"])
        rows.append((corner, f"{idle['ugf'] / 1e3:.1f}", f"{full['ugf'] / 1e6:.3f}",
                     f"{idle['p2_200'] / 1e6:.3f}", f"{idle['p2_50'] / 1e6:.3f}",
                     f"{min(idle['pm_50'], idle['pm_200']):.1f}", f"{min(full['pm_50'], full['pm_200']):.1f}",
                     f"{decibels(idle['rejection_1k']):.1f}", f"{decibels(full['rejection_1k']):.1f}",
                     f"{decibels(full['rejection_100k']):.1f}", f"{idle['offset'] * 1e3:.2f}",
                     f"{quiescent * 1e6:.1f}"))
    return rows


def write(path, result, devices, elements, back, figures, constraint_set, missed, fits, comparison):
    split = constraints.bias_split(back)
    lines = [
        "# sizes.txt  solved sizes of the core",
        "# Generated by sizing/size.py (make size). Do not edit by hand.",
        "",
        "# " + "-" * 76,
        "# Devices",
        "# " + "-" * 76,
    ]
    rows = [("element", "type", "W um", "L um", "ng", "binding constraint")]
    kinds = {"MP": "sg13_hv_pmos", "MS": "sg13_hv_pmos", "M1/M2": "sg13_hv_pmos",
             "M3/M4": "sg13_hv_nmos", "M6": "sg13_hv_nmos", "M7": "sg13_hv_pmos"}
    for name, size in devices.items():
        reason = "W_pass/1000, sense copy" if name == "MS" else \
            "; ".join(binding(result.values, constraint_set, OWNERS[name]))
        if name == "M6":
            reason = "equal current per square with M3/M4; " + reason
        rows.append((name, kinds[name], f"{size['w']:.3f}", f"{size['l']:.3f}", str(size["ng"]), reason))
    lines += table(rows)

    lines += ["", "# " + "-" * 76, "# Passives", "# " + "-" * 76]
    rows = [("element", "type", "value", "w um", "l um", "binding constraint")]
    for name, size in elements.items():
        if "c" in size:
            value = f"{size['c']:.3f} pF"
            kind = "cap_cmim"
        else:
            value = f"{size['r'] / 1e3:.2f} kohm"
            kind = "rppd"
        reason = "two equal strings, 66 uA at 1.2 V" if name == "Rdiv" else \
            "; ".join(binding(result.values, constraint_set, OWNERS[name]))
        rows.append((name, kind, value, f"{size['w']:.3f}", f"{size['l']:.3f}", reason))
    lines += table(rows)

    lines += ["", "# " + "-" * 76, "# Bias currents (I = I_0 * k + a * I_sense)", "# " + "-" * 76]
    lines += ["I_0 is the reference at tt and k the bias scale of the corner"
              " (" + ", ".join(f"{c} {constraints.bias_scale(c):.2f}" for c in characterise.CORNERS) + ").", ""]
    rows = [("current", "I_0 uA", "a", "tt 0 mA uA", "tt 10 mA uA", "slow 0 mA uA", "fast 10 mA uA",
             "binding constraint")]
    for name, key, owner in (("I1 tail", "i1", "I1_0, a1"), ("I2 stage 2", "i2", "I2_0, a2")):
        fixed, slope = split[key]
        reason = "; ".join(binding(result.values, constraint_set, OWNERS[owner]))
        if key == "i2":
            reason = "a2 = a1 I2_0 / I1_0; " + reason
        rows.append((name, f"{fixed * 1e6:.3f}", f"{slope:.3f}",
                     f"{figures[('tt', 'idle')][key] * 1e6:.2f}", f"{figures[('tt', 'full')][key] * 1e6:.2f}",
                     f"{figures[('slow', 'idle')][key] * 1e6:.2f}", f"{figures[('fast', 'full')][key] * 1e6:.2f}",
                     reason))
    rows.append(("booster", f"{constraints.BOOSTER_STANDBY * 1e6:.1f}", "-", "-",
                 f"{constraints.BOOSTER_CURRENT * 1e6:.0f} active", "-", "-", "fixed, standby and full unbalance"))
    lines += table(rows)

    lines += ["", "# " + "-" * 76, "# Solved figures after rounding", "# " + "-" * 76]
    lines += table(figure_rows(figures))
    area = constraints.capacitor_area(back)
    lines += ["", f"capacitor area (Cc + Cd)   {area:.0f} um2",
              f"quiescent current at tt    {constraints.quiescent(back) * 1e6:.1f} uA "
              f"(limit {constraints.QUIESCENT_MAX * 1e6:.0f} uA)"]

    lines += ["", "# " + "-" * 76, "# Battery ramp (reported, not a constraint)", "# " + "-" * 76]
    lines += ["GATE must rise with VBAT during the 10 us ramp, which drives Cc dVBAT/dt through stage 2",
              "or the booster. The design leaves it to the booster and a slower soft-start.", ""]
    rows = [("corner", "VBAT V", "Cc dVBAT/dt uA", "stage 2 pull-up uA", "ratio", "booster uA")]
    for corner, info in characterise.CORNERS.items():
        idle = figures[(corner, "idle")]
        rows.append((corner, f"{info['vbat']:.1f}", f"{idle['ramp_current'] * 1e6:.2f}", f"{idle['i2'] * 1e6:.2f}",
                     f"{idle['ramp_current'] / idle['i2']:.2f}", f"{idle['booster'] * 1e6:.0f}"))
    lines += table(rows)

    lines += ["", "# " + "-" * 76, "# Fit ranges and fixed values", "# " + "-" * 76]
    for name, region in monomial.REGIONS.items():
        worst = {q: max(fits[(name, c, q)].max_percent for c in characterise.CORNERS) for q in ("gm", "gds", "vgs")}
        lines.append(f"fit {name:10s} {region.device}  I/W {region.density[0]:.1e} to {region.density[1]:.1e} A/um,"
                     f" L {region.length[0]} to {region.length[1]} um, VDS {region.vds[0]} to {region.vds[1]} V,"
                     f" worst error gm {worst['gm']:.0f} %, gds {worst['gds']:.0f} %, VGS {worst['vgs']:.0f} %")
    lines += [f"arctan(x) ~ {constraints.ATAN_COEFFICIENT} x^{constraints.ATAN_EXPONENT}, within"
              f" {constraints.ATAN_ERROR[0]} to +{constraints.ATAN_ERROR[1]} % over"
              f" {constraints.ATAN_RANGE[0]} <= x <= {constraints.ATAN_RANGE[1]}",
              "fixed: W6 for equal current per square with M3/M4, a2 = a1 I2_0 / I1_0, no stage 2 or mirror",
              "       degeneration, bias currents scaled by T / R_rppd over corners, booster 40 uA active and",
              "       7 uA standby at tt, tail VSD_sat 0.2 V, bias references at least 0.25 uA"]

    lines += ["", "# " + "-" * 76, "# Missed constraints", "# " + "-" * 76]
    lines += missed or ["none"]

    lines += [""] + comparison
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_sizes(path=OUTPUT):
    """Devices, passives and per-corner figures of a sizes.txt."""
    text = pathlib.Path(path).read_text()
    if "Generated by sizing/size.py" not in text:
        raise ValueError(f"{path} is not a generated sizes file")
    sections, current = {}, None
    for line in text.splitlines():
        if line.startswith("# ") and not line.startswith("# -") and not line.startswith("# sizes"):
            current = line[2:].split(" (")[0].strip()
            sections[current] = []
        elif current and line.strip() and not line.startswith("#"):
            sections[current].append(line)
    try:
        devices = {}
        for line in sections["Devices"][1:]:
            cells = line.split()
            devices[cells[0]] = {"w": float(cells[2]), "l": float(cells[3]), "ng": int(cells[4])}
        passives = {}
        for line in sections["Passives"][1:]:
            cells = line.split()
            if cells[1] == "none":
                passives[cells[0]] = None
                continue
            passives[cells[0]] = {"value": float(cells[2]), "unit": cells[3],
                                  "w": float(cells[4]), "l": float(cells[5])}
        lines = [l for l in sections["Solved figures after rounding"] if not l.startswith("capacitor")
                 and not l.startswith("quiescent")]
        header = [h.strip() for h in lines[0].split("  ") if h.strip()]
        figures = {}
        for line in lines[1:]:
            cells = line.split()
            if len(cells) != len(header):
                raise ValueError(f"figure row has {len(cells)} cells, expected {len(header)}")
            figures[cells[0]] = dict(zip(header[1:], map(float, cells[1:])))
    except (KeyError, IndexError) as error:
        raise ValueError(f"garbled sizes file {path}: {error}") from error
    for name in ("MP", "M1/M2", "M3/M4", "M6", "M7"):
        if name not in devices:
            raise ValueError(f"{path} lacks {name}")
    if "Cc" not in passives or set(figures) != set(characterise.CORNERS):
        raise ValueError(f"{path} lacks Cc or a corner")
    return {"devices": devices, "passives": passives, "figures": figures}


def table(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def missed_constraints(constraint_set, values, label):
    out = []
    for name, function in constraint_set.items():
        value = function(values)
        if value > 1.001:
            out.append(f"{label}: {name} missed by {100 * (value - 1):.1f} % of its limit")
    return out


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def main(output=OUTPUT):
    sweeps = characterise.sweep_all()
    fits = monomial.fit_all(sweeps)
    print(monomial.report(fits))
    print()
    for name, region in monomial.REGIONS.items():
        print(f"fit range {name:10s} {region.device}  I/W {region.density[0]:.1e} to {region.density[1]:.1e} A/um"
              f"  L {region.length[0]} to {region.length[1]} um  VDS {region.vds[0]} to {region.vds[1]} V")

    constraint_set, _ = constraints.build(fits)
    result = gp.solve(constraints.objective, constraint_set, constraints.BOUNDS,
                      starts=STARTS, seed=SEED, initial=INITIAL)
    print(f"\nsolver: {result.successes} of {result.starts} starts feasible,"
          f" {'feasible' if result.feasible else 'infeasible'} end point, objective {result.objective:.3f}")

    missed = [] if result.feasible else missed_constraints(constraint_set, result.values, "solved")
    devices, elements, back = rounded(result.values)
    missed += missed_constraints(constraint_set, back, "after rounding")
    figures = constraints.evaluate(back, fits)
    comparison = compare.report(devices, elements, back, fits, constraint_set, table, figure_rows)
    write(output, result, devices, elements, back, figures, constraint_set, missed, fits, comparison)
    print(pathlib.Path(output).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
