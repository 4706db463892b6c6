# ----------------------------------------------------------------------------
# size.py  sizing flow of the core, writes sizes.txt
# ----------------------------------------------------------------------------
import math
import pathlib
import sys
import time

from sizing import characterise, circuit, constraints, gp, measure, monomial

OUTPUT = pathlib.Path(__file__).resolve().parent / "sizes.txt"
GRID = 0.005
FINGER_MAX = 10.0
STARTS = 3
SEED = 7
PASSES = 6
ACTIVE = 0.98
SIZED = ["tt", "slow", "fast", "slow_hot", "fast_cold"]
CHECKED = ["tt_3v6"]

ROLES = {"pass": ("sg13_hv_pmos", "source"), "pair": ("sg13_hv_pmos", "pair"),
         "mirror": ("sg13_hv_nmos", "source"), "amp": ("sg13_hv_nmos", "source"),
         "load": ("sg13_hv_pmos", "source")}

MIRRORS = ("a1", "a2", "tail", "copy", "load", "replica", "replica_load", "fixed", "copy_fixed", "replica_fixed")

INITIAL = {"w_pass": 1000.0, "l_pass": 0.5, "w1": 32.0, "l1": 4.0, "w3": 4.0, "l3": 2.0,
           "w6": 4.0, "l6": 1.0, "w7": 8.0, "l7": 1.0, "cc": 10.0, "cd": 50.0, "rd": 150.0,
           "cf": 1.0, "i1": 1.0, "a1": 0.04, "a2": 0.1, "r": 1.1}


# ----------------------------------------------------------------------------
# Corner points
# ----------------------------------------------------------------------------
def lookups_for(corners):
    out = {}
    for corner in corners:
        for role, (device, body) in ROLES.items():
            vsb = round(monomial.pair_body(corner), 3) if body == "pair" else 0.0
            out[(role, corner)] = monomial.Lookup(characterise.sweep(device, corner, vsb))
    return out


def unit_mirrors():
    return {(name, load): 1.0 for name in MIRRORS for load in constraints.LOADS}


def levels(point, lookups, values, core):
    """Node levels and branch currents of a design at one point."""
    keys = ("sense", "tail_gate", "load_gate", "copy_gate", "tail_reference", "load_reference",
            "tail_vsd", "vsg_pass", "pass_current", "replica_reference", "replica_gate", "replica_vsd")
    out = {key: {} for key in keys}
    vbat = point.vbat
    look = lambda role, q, w, l, i, vds: lookups[(role, point.name)](q, i, w, l, vds)
    rw, rl, _ = circuit.geometry(core.element(circuit.TAIL_REFERENCE))
    cw, cl, _ = circuit.geometry(core.element(circuit.COPY_DIODE))
    for load in constraints.LOADS:
        currents = constraints.true_currents(values, point, load)
        pass_current = point.divider_current + constraints.LOADS[load]
        vsg_pass = look("pass", "vgs", values["w_pass"], values["l_pass"], pass_current, vbat - constraints.VOUT)
        half = currents["tail"] / 2
        vsg1 = look("pair", "vgs", values["w1"], values["l1"], half, 0.8)
        out["sense"][load] = currents["sense"]
        out["pass_current"][load] = pass_current
        out["vsg_pass"][load] = vsg_pass
        out["tail_reference"][load] = currents["tail_reference"]
        out["load_reference"][load] = currents["load_reference"]
        out["tail_gate"][load] = vbat - look("load", "vgs", rw, rl, currents["tail_reference"], 1.0)
        out["load_gate"][load] = vbat - look("load", "vgs", values["w7"], values["l7"],
                                             currents["load_reference"], 1.0)
        out["copy_gate"][load] = look("mirror", "vgs", cw, cl, currents["tail_reference"], 0.7)
        out["tail_vsd"][load] = vbat - constraints.VREF - vsg1
        out["replica_reference"][load] = currents["replica_reference"]
        out["replica_gate"][load] = vbat - look("load", "vgs", values["w7"], values["l7"],
                                                currents["replica_reference"], 1.0)
        # Cd holds n1 (M6's VGS at the stage 2 current) less nrep (the
        # replica diode's VGS, at M6's size, at the replica's current)
        nrep = look("amp", "vgs", values["w6"], values["l6"], currents["replica"], 0.7)
        out["replica_vsd"][load] = vbat - nrep
        vgs6 = look("amp", "vgs", values["w6"], values["l6"], currents["stage2"], vbat - vsg_pass)
        if load == "full":
            out["doublet_voltage_full"] = max(vgs6 - nrep, 1e-3)
        if load == "idle":
            vgs3 = look("mirror", "vgs", values["w3"], values["l3"], half, 0.7)
            out["vsd1"] = constraints.VREF + vsg1 - max(vgs3, vgs6)
            out["vgs3"] = vgs3
            out["tail_vdsat"] = look("load", "vdsat", rw, rl, currents["tail"], 1.0)
            out["doublet_voltage"] = max(abs(vgs6 - nrep), 1e-3)
    out["drive"] = point.bias_scale * point.fixed["drive_reference"] * 1e-6
    out["driver_current"] = circuit.DRIVER_STANDBY
    return out


def build_points(corners, core, lookups, values, tied=True):
    """Corner points with measured ratios at the levels of a design.

    tied off keeps the netlist's own xmrf, for the netlist's figures.
    """
    units_tt = measure.unit_values("tt")
    points = []
    for corner in corners:
        info = characterise.POINTS[corner]
        units = measure.unit_values(corner)
        resistor = units["rppd_unit"] / units_tt["rppd_unit"]
        divider = characterise.VOUT / (core.divider_ohms * units["rppd_unit"] / measure.rd_unit_formula())
        bias_scale = (info["temp"] + 273.15) / 300.15 / resistor
        # The array is measured at the design's own finger count, and the
        # program scales the sense share by 1 / W around it.
        fingers = max(1, round(values["w_pass"] / FINGER_MAX))
        array = (FINGER_MAX * fingers, snap(values["l_pass"]), fingers)
        sense = core.sense_ratio(corner, array)
        point = constraints.Point(corner, info["vbat"], info["temp"], resistor,
                                  units["cmim_density"] / characterise.CMIM_DENSITY, bias_scale, divider,
                                  {load: entry["ratio"] for load, entry in sense.items()},
                                  unit_mirrors(), {"array_w": array[0], "replica_tied": tied,
                                                   **core.fixed_currents()})
        for _ in range(2):
            level = levels(point, lookups, values, core)
            point.mirrors = core.mirror_ratios(corner, level, values)
        point.fixed = core.fixed(corner, lookups, level, values, sense)
        point.fixed.update(array_w=array[0], replica_tied=tied)
        pair = mosfet(values["w1"], values["l1"])
        point.fixed["pair_tau"] = {
            load: measure.transit(corner, (pair["w"], pair["l"], pair["ng"]), level["tail_reference"][load] / 2,
                                  level["vgs3"], f"pair {load}")
            for load in constraints.LOADS}
        point.fixed["inner_scale"] = constraints.inner_scale(constraints.small_signal(values, point, lookups, "full"))
        points.append(point)
    return points


# ----------------------------------------------------------------------------
# Solve
# ----------------------------------------------------------------------------
# Every limit group (one row of the report, all corners and loads) gets a
# slack s >= 1 that divides its posynomials, and the objective carries
# s ** PENALTY. The program stays a geometric program, always has a
# solution, and returns every slack at 1 when the limits can all be met.
PENALTY = 20.0
DEFINITIONS = ("bound", "impedance", "swing", "slack >=")


def group_of(name):
    return name.split(" [")[0]


def elastic(constraint_set):
    """Constraints with one slack variable per limit group."""
    out, groups = [], {}
    for constraint in constraint_set:
        group = group_of(constraint.name)
        if any(word in group for word in DEFINITIONS):
            out.append(constraint)
            continue
        slack = groups.setdefault(group, f"slack {len(groups)}")
        out.append(gp.Constraint(constraint.name, constraint.posynomial / gp.variable(slack)))
    return out, groups


def solve(points, fits, start, lookups):
    """Sequence of elastic geometric programs, condensed and calibrated at the last answer."""
    at = dict(start)
    bounds = constraints.bounds(points)
    for name, (low, high) in bounds.items():
        at.setdefault(name, math.sqrt(low * high))
    history = []
    for index in range(PASSES):
        scales = constraints.calibration(at, points, fits, lookups)
        constraint_set = constraints.build(points, fits, at, scales)
        program, groups = elastic(constraint_set)
        objective = constraints.objective(points)
        program_bounds = dict(bounds)
        for slack in groups.values():
            program_bounds[slack] = (1.0, 1e6)
            objective = objective * gp.variable(slack) ** PENALTY
        result = gp.solve(objective, program, program_bounds, starts=STARTS if index == 0 else 1,
                          seed=SEED + index, initial=at)
        values = {k: v for k, v in result.values.items() if not k.startswith("slack ")}
        moved = max(abs(math.log(values[n] / at[n])) for n in constraints.DESIGN_BOUNDS)
        history.append({"objective": constraints.objective(points)(values), "moved": moved,
                        "feasible": result.feasible, "agreeing": result.agreeing, "starts": result.starts,
                        "spread": result.spread})
        at = values
        if moved < 2e-3:
            break
    slacks = {group: result.values[slack] for group, slack in groups.items()}
    scales = constraints.calibration(at, points, fits, lookups)
    return at, constraints.build(points, fits, at, scales), slacks, history


# ----------------------------------------------------------------------------
# Rounding to the kit's grid
# ----------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def mosfet(width, length, finger_max=FINGER_MAX):
    fingers = max(1, math.ceil(width / finger_max - 1e-9))
    finger = max(snap(width / fingers), 0.15)
    return {"w": round(finger * fingers, 3), "l": snap(length), "ng": fingers}


def resistor(ohms, unit_length_max=80.0, width=0.5):
    """Equal rppd units of one width in series (tt kit value)."""
    per_square = measure.unit_values("tt")["rppd_unit"] / measure.rd_unit_formula() * characterise.RPPD_SHEET
    contacts = measure.unit_values("tt")["rppd_unit"] / measure.rd_unit_formula() * 2 * characterise.RPPD_CONTACT / (width * 1e-6)
    units = max(1, math.ceil(ohms / (per_square * unit_length_max / width + contacts)))
    length = snap((ohms / units - contacts) / per_square * width)
    return {"w": width, "l": length, "units": units, "r": units * (per_square * length / width + contacts)}


def capacitor(farads, side_max=80.0):
    """Equal square cmim units in parallel."""
    area = farads / characterise.CMIM_DENSITY
    units = max(1, math.ceil(area / side_max ** 2))
    side = snap(math.sqrt(area / units))
    return {"w": side, "l": side, "units": units, "c": units * characterise.CMIM_DENSITY * side * side}


def rounded(values, core):
    """Sizes on the grid and the design point they give back."""
    diode_w, diode_l, _ = circuit.geometry(core.element(circuit.SENSE_DIODE))
    copy_w, copy_l, _ = circuit.geometry(core.element(circuit.COPY_DIODE))
    devices = {
        "MP": {"w": 10.0 * round(values["w_pass"] / 10.0), "l": snap(values["l_pass"]),
               "ng": int(round(values["w_pass"] / 10.0))},
        "M1/M2": mosfet(values["w1"], values["l1"]),
        "M3/M4": mosfet(values["w3"], values["l3"]),
        "M6": mosfet(values["w6"], values["l6"]),
        "M7": mosfet(values["w7"], values["l7"]),
        "MA1": mosfet(values["a1"] * diode_w / diode_l, 1.0),
        "MA2": mosfet(values["a2"] * diode_w / diode_l, 1.0),
        "MCM": mosfet(values["r"] * copy_w / copy_l * 4.0, 4.0),
    }
    elements = {"Cc": capacitor(values["cc"] * 1e-12), "Cr": capacitor(values["cc"] * 1e-12),
                "Cd": capacitor(values["cd"] * 1e-12), "Cf": capacitor(values["cf"] * 1e-12),
                "Rd": resistor(values["rd"] * 1e3)}
    back = dict(values)
    back.update(w_pass=devices["MP"]["w"], l_pass=devices["MP"]["l"],
                w1=devices["M1/M2"]["w"], l1=devices["M1/M2"]["l"],
                w3=devices["M3/M4"]["w"], l3=devices["M3/M4"]["l"],
                w6=devices["M6"]["w"], l6=devices["M6"]["l"], w7=devices["M7"]["w"], l7=devices["M7"]["l"],
                a1=devices["MA1"]["w"] / devices["MA1"]["l"] / (diode_w / diode_l),
                a2=devices["MA2"]["w"] / devices["MA2"]["l"] / (diode_w / diode_l),
                r=devices["MCM"]["w"] / devices["MCM"]["l"] / (copy_w / copy_l),
                cc=elements["Cc"]["c"] * 1e12, cd=elements["Cd"]["c"] * 1e12, cf=elements["Cf"]["c"] * 1e12,
                rd=elements["Rd"]["r"] / 1e3)
    back["i1"] = round(values["i1"] * 10 / 0.5) * 0.5 / 10
    return devices, elements, back


# ----------------------------------------------------------------------------
# Binding constraints
# ----------------------------------------------------------------------------
OWNERS = {
    "MP": ["w_pass", "l_pass"], "M1/M2": ["w1", "l1"], "M3/M4": ["w3", "l3"],
    "M6": ["w6", "l6"], "M7": ["w7", "l7"], "MA1": ["a1"], "MA2": ["a2"], "MCM": ["r"],
    "Cc": ["cc"], "Cr": ["cc"], "Cd": ["cd"], "Cf": ["cf"], "Rd": ["rd"], "I1_0": ["i1"],
}


def binding(values, constraint_set, names, count=2):
    """Active limits that move most with the named variables."""
    notes = []
    for name in names:
        low, high = constraints.DESIGN_BOUNDS[name]
        if values[name] <= low * 1.005:
            notes.append((math.inf, f"{name} at its floor"))
        elif values[name] >= high * 0.995:
            notes.append((math.inf, f"{name} at its ceiling"))
    for constraint in constraint_set:
        if any(word in group_of(constraint.name) for word in DEFINITIONS):
            continue
        base = constraint(values)
        if base < ACTIVE:
            continue
        for name in names:
            moved = dict(values)
            moved[name] = values[name] * 1.01
            sensitivity = abs(math.log(constraint(moved) / base) / math.log(1.01))
            if sensitivity > 0.05:
                notes.append((sensitivity, constraint.name))
    seen, out = set(), []
    for _, text in sorted(notes, key=lambda t: -t[0]):
        if text not in seen:
            seen.add(text)
            out.append(text)
    return out[:count] or ["none active"]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
RULE = "# " + "-" * 76


def table(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def section(title):
    return ["", RULE, f"# {title}", RULE]


FIGURE_COLUMNS = ["corner", "load", "cload pF", "UGF kHz", "PM deg", "DC gain dB", "rej 1k dB",
                  "rej 100k dB", "p2 MHz", "inner dB", "start mV"]


def figure_rows(prediction, corners):
    rows = [tuple(FIGURE_COLUMNS)]
    for corner in corners:
        for load in constraints.LOADS:
            entry = prediction[(corner, load)]
            for cload in constraints.CLOADS:
                tag = int(round(cload * 1e12))
                rows.append((corner, load, str(tag), f"{entry[f'ugf_{tag}'] / 1e3:.1f}", f"{entry[f'pm_{tag}']:.1f}",
                             f"{entry[f'dc_gain_{tag}']:.1f}", f"{entry[f'rejection_1k_{tag}']:.1f}",
                             f"{entry[f'rejection_100k_{tag}']:.1f}", f"{entry[f'p2_{tag}'] / 1e6:.2f}",
                             f"{entry[f'inner_{tag}']:.1f}", f"{entry['start'] * 1e3:.1f}"))
    return rows


def write(path, devices, elements, values, rounded_values, constraint_set, slacks, history, points,
          prediction, fits, core, netlist_prediction):
    lines = ["# sizes.txt  solved sizes of the core",
             "# Generated by sizing/size.py (make size). Do not edit by hand."]

    lines += section("Devices")
    lines += ["Each sized transistor is given with the core instances that carry it and the limits that",
              "bind it at the solved point.", ""]
    kinds = {"MP": "sg13_hv_pmos", "M1/M2": "sg13_hv_pmos", "M3/M4": "sg13_hv_nmos", "M6": "sg13_hv_nmos",
             "M7": "sg13_hv_pmos", "MA1": "sg13_hv_nmos", "MA2": "sg13_hv_nmos",
             "MCM": "sg13_hv_nmos"}
    rows = [("element", "type", "W um", "L um", "ng", "instances", "binding constraint")]
    for name, size in devices.items():
        reason = "; ".join(binding(values, constraint_set, OWNERS[name]))
        rows.append((name, kinds[name], f"{size['w']:.3f}", f"{size['l']:.3f}", str(size["ng"]),
                     ",".join(circuit.TRANSISTORS[name]), reason))
    lines += table(rows)

    lines += ["", "The transistors below are read from the netlist and not set by the sizing.", ""]
    rows = [("instance", "type", "W um", "L um", "ng", "role")]
    sized = {path for name in devices for path in circuit.TRANSISTORS[name]}
    for instance, (element, _) in core.devices.items():
        if element.kind != "mosfet" or instance in sized:
            continue
        rows.append((instance, element.model, f"{circuit.um(element, 'w'):.3f}", f"{circuit.um(element, 'l'):.3f}",
                     str(element.fingers), circuit.ROLE_OF.get(instance, "not set by the sizing")))
    lines += table(rows)

    lines += section("Passives")
    lines += ["Capacitors are equal cmim units in parallel, Rd equal rppd units in series.", ""]
    rows = [("element", "type", "value", "units", "unit w um", "unit l um", "instances", "binding constraint")]
    for name, size in elements.items():
        if "c" in size:
            value, kind = f"{size['c'] * 1e12:.3f} pF", "cap_cmim"
        else:
            value, kind = f"{size['r'] / 1e3:.2f} kohm", "rppd"
        reason = "; ".join(binding(values, constraint_set, OWNERS[name]))
        if name == "Cr":
            reason = "equal to Cc; " + reason
        rows.append((name, kind, value, str(size["units"]), f"{size['w']:.3f}", f"{size['l']:.3f}",
                     circuit.UNIT_GROUPS[name], reason))
    lines += table(rows)

    lines += section("Bias")
    lines += ["The tail reference is I1_0 k + a1 x Isense, the tail that reference plus the fixed I0 k",
              "from the driver's reference IB_DRV, and the load reference r x the tail copy + a2 x Isense,",
              "where k is the corner's bias scale. The doublet replica carries xmrf's fixed current,",
              "xm7's no-load current, and xmrc's share of Isense, copied by xm7r. The netlist's xmrf is",
              f"{points[0].fixed['replica_fixed']:.2f} x I0 and xmrc {points[0].fixed['replica_share']:.4f} x Isense.",
              "Ratios are width over length ratios; the measured current ratios are listed under",
              "Measured ratios.", ""]
    rows = [("quantity", "value", "set by", "binding constraint")]
    rows.append(("I1_0 uA", f"{rounded_values['i1']:.3f}", "wealdo_bias xmo1 over xmn1",
                 "; ".join(binding(values, constraint_set, ["i1"]))))
    rows.append(("I0 uA", f"{points[0].fixed['drive_reference']:.3f}", "wealdo_bias xmo3 over xmn1", "not set"))
    tt = next(point for point in points if point.name == "tt")
    source = constraints.true_currents(rounded_values, tt, "idle")["replica_fixed"] * 1e6
    ratio = source / (tt.bias_scale * tt.fixed["drive_reference"] * tt.mirrors[("replica_fixed", "idle")])
    rows.append(("xmrf", f"{ratio:.3f}", "xmrf over xdrv.xmr0",
                 f"{constraints.REPLICA_NO_LOAD:g} x xm7's no-load current, {source:.2f} uA at tt"))
    for key, label, source in (("a1", "a1", "xma1 over xmad"), ("a2", "a2", "xma2 over xmad"),
                               ("r", "r", "xmcm over xmcd")):
        rows.append((label, f"{rounded_values[key]:.4f}", source, "; ".join(binding(values, constraint_set, [key]))))
    lines += table(rows)

    lines += section("Currents")
    lines += ["Branch currents follow from the rounded sizes at each corner.", ""]
    rows = [("corner", "k", "Isense 0 mA uA", "Isense 10 mA uA", "tail 0 mA uA", "tail 10 mA uA",
             "stage 2 0 mA uA", "stage 2 10 mA uA", "replica 0 mA uA", "replica 10 mA uA", "Cd 0 mA V", "Cd 10 mA V",
             "load/pull-down share 10 mA", "Iq uA")]
    for point in points:
        idle, full = prediction[(point.name, "idle")]["elements"], prediction[(point.name, "full")]["elements"]
        rows.append((point.name, f"{point.bias_scale:.2f}", f"{idle['sense'] * 1e6:.2f}", f"{full['sense'] * 1e6:.1f}",
                     f"{idle['tail'] * 1e6:.2f}", f"{full['tail'] * 1e6:.2f}", f"{idle['stage2'] * 1e6:.2f}",
                     f"{full['stage2'] * 1e6:.2f}", f"{idle['replica'] * 1e6:.2f}", f"{full['replica'] * 1e6:.2f}", f"{idle['doublet_v']:.3f}",
                     f"{full['doublet_v']:.3f}", f"{full['share_ratio']:.2f}",
                     f"{constraints.quiescent(point)(rounded_values):.1f}"))
    lines += table(rows)

    lines += section("Predicted figures")
    lines += ["The figures below come from the small-signal network of the core with device values",
              "looked up in the sweeps at the rounded sizes (tt_3v6 is tt at 3.6 V, the transistor check).", ""]
    lines += table(figure_rows(prediction, [p.name for p in points]))

    lines += section("Netlist figures")
    lines += ["The same network at the sizes the netlist carries now.", ""]
    lines += table(figure_rows(netlist_prediction, [p.name for p in points]))

    lines += section("Measured ratios")
    lines += ["Each ratio is the current ratio measured by an operating point of the real devices at the",
              "VDS the copy sees, over the width ratio; sense is the sense finger over the array at the",
              "solved width. The pair delay is the lag of the pair's drain current behind its gate, from",
              "a short AC run of the solved pair; the quasi-static gm misses it.", ""]
    names = list(MIRRORS)
    rows = [("corner", "sense 0 mA", "sense 10 mA") + tuple(f"{n} {l}" for n in names for l in ("0 mA", "10 mA"))
            + ("pair delay 0 mA ns", "pair delay 10 mA ns")]
    for point in points:
        rows.append((point.name, f"{point.sense['idle']:.5f}", f"{point.sense['full']:.5f}")
                    + tuple(f"{point.mirrors[(n, l)]:.3f}" for n in names for l in ("idle", "full"))
                    + tuple(f"{point.fixed['pair_tau'][l] * 1e9:.2f}" for l in ("idle", "full")))
    lines += table(rows)

    lines += section("Fits")
    lines += [f"Every fit holds inside one region with VDS >= VDSAT + {monomial.SATURATION_MARGIN} V,"
              " the pair with the body bias it sees.", ""]
    summary = monomial.summary(fits)
    rows = [("region", "device", "I/W A/um", "L um", "gm rms/worst %", "gds rms/worst %", "Cgs rms/worst %",
             "VGS rms/worst %")]
    for name, region in monomial.REGIONS.items():
        cell = lambda q: f"{summary[(name, q)][0]:.1f}/{summary[(name, q)][1]:.1f}"
        rows.append((name, region.device, f"{region.density[0]:.0e}-{region.density[1]:.0e}",
                     f"{region.length[0]}-{region.length[1]}", cell("gm"), cell("gds"), cell("cgs"), cell("vgs")))
    lines += table(rows)

    lines += section("Program")
    first, last = history[0], history[-1]
    lines += [f"{len(history)} condensation passes, {first['starts']} seeded starts in the first"
              f" ({first['agreeing']} agreeing), objective {last['objective']:.2f} uA at tt with its"
              " area tie-break.",
              "The gate charge of the 0 to 10 mA edge, (Cc + Cg) dVSG / (N Cf D) <= 1 with N = 16 and",
              "D = 160 mV, credits the transient driver alone, so stage 2's share of the charge is margin.",
              "Cr is taken equal to Cc. The rejection bounds credit its feed-forward less the xm7 mirror's",
              "error and the ld pole, and add the pair's well coupling into the soft-started reference.",
              f"The n1 pole is held at {constraints.N1_POLE_RATIO:g} x UGF, not 10 x, and the phase-margin"
              " rows carry its lag.",
              "The doublet start-up charge takes the no-load voltage on Cd, M6's VGS less that of the",
              "replica diode xm6r (M6's size) at the replica's current.",
              "The start mV column is the output short of 1.20 V at the start-up row's sample, 20 us after"
              " the ramp starts:",
              f"Cd's load voltage over beta gm1 Rd, falling with Rd Cd from the soft-start's release at"
              f" VBAT = {constraints.RELEASE_VBAT:g} V,",
              "plus the soft-started reference's lag. The program holds it at"
              f" {constraints.START_ERROR_MAX * 1e3:g} mV at 10 mA, against the row's 36 mV.",
              "The inner dB column is the peak return ratio at xm7r's gate with VFB and the reference held.",
              f"The program holds it at {20 * math.log10(constraints.INNER_RETURN_MAX):g} dB at 10 mA by M6's gm"
              " against xm6r's, with the replica's share",
              "and the rest of the network as a scale measured at the last design point, so the final figure",
              "can differ.",
              f"Held fixed: bias core {circuit.BIAS_CORE:g} uA and driver standby {circuit.DRIVER_STANDBY * 1e6:g} uA"
              " at tt, bias scale T / R(rppd), wiring per net from the drawn core.",
              "Limits that cannot all be met carry a slack each; the misses are listed below."]

    lines += section("Missed constraints")
    missed = [(group, value) for group, value in slacks.items() if value > 1.001]
    rows = [("limit", "missed by %")] + [(group, f"{100 * (value - 1):.1f}") for group, value in
                                          sorted(missed, key=lambda item: -item[1])]
    lines += table(rows) if missed else ["none"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Reading sizes.txt
# ----------------------------------------------------------------------------
def read_sizes(path=OUTPUT):
    """Devices, passives, bias and predicted figures of a generated sizes file."""
    path = pathlib.Path(path)
    text = path.read_text()
    if "Generated by sizing/size.py" not in text:
        raise ValueError(f"{path} is not a generated sizes file")
    sections, current = {}, None
    lines = text.splitlines()
    for k, line in enumerate(lines):
        ruled = 0 < k < len(lines) - 1 and lines[k - 1] == RULE and lines[k + 1] == RULE
        if ruled:
            current = line[2:].strip()
            sections[current] = []
        elif current is not None and not line.startswith("#"):
            sections[current].append(line)

    def rows(name, first):
        """Rows of the first table in a section whose header starts with first."""
        body = sections.get(name)
        if body is None:
            raise ValueError(f"{path} has no section {name}")
        for k, line in enumerate(body):
            if line.split()[:1] == [first]:
                out = []
                for row in body[k + 1:]:
                    if not row.strip():
                        break
                    out.append(row.split())
                if out:
                    return [out]
        raise ValueError(f"{path}: section {name} has no table")

    try:
        devices = {}
        for cells in rows("Devices", "element")[0]:
            devices[cells[0]] = {"w": float(cells[2]), "l": float(cells[3]), "ng": int(cells[4])}
        passives = {}
        for cells in rows("Passives", "element")[0]:
            passives[cells[0]] = {"value": float(cells[2]), "unit": cells[3], "units": int(cells[4]),
                                  "w": float(cells[5]), "l": float(cells[6])}
        bias = {}
        for cells in rows("Bias", "quantity")[0]:
            key = {"I1_0": "i1", "I0": "i0"}.get(cells[0], cells[0])
            bias[key] = float(cells[2] if cells[1] == "uA" else cells[1])
        figures = {name: {} for name in ("Predicted figures", "Netlist figures")}
        for name, table_of in figures.items():
            for cells in rows(name, "corner")[0]:
                if len(cells) != len(FIGURE_COLUMNS):
                    raise ValueError(f"figure row has {len(cells)} cells, expected {len(FIGURE_COLUMNS)}")
                table_of[(cells[0], cells[1], int(cells[2]))] = {
                    "ugf": float(cells[3]) * 1e3, "pm": float(cells[4]), "dc_gain": float(cells[5]),
                    "rejection_1k": float(cells[6]), "rejection_100k": float(cells[7]),
                    "p2": float(cells[8]) * 1e6, "inner": float(cells[9]), "start": float(cells[10]) * 1e-3}
    except (IndexError, KeyError) as error:
        raise ValueError(f"garbled sizes file {path}: {error!r}") from error
    for name in ("MP", "M1/M2", "M3/M4", "M6", "M7"):
        if name not in devices:
            raise ValueError(f"{path} lacks {name}")
    for name in ("Cc", "Cd", "Rd"):
        if name not in passives:
            raise ValueError(f"{path} lacks {name}")
    for name, table_of in figures.items():
        corners = {corner for corner, _, _ in table_of}
        if not set(SIZED + CHECKED) <= corners:
            raise ValueError(f"{path}: {name} lacks corners {sorted(set(SIZED + CHECKED) - corners)}")
    return {"devices": devices, "passives": passives, "bias": bias,
            "figures": figures["Predicted figures"], "netlist_figures": figures["Netlist figures"]}


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def main(output=OUTPUT):
    began = time.time()
    core = circuit.Circuit()
    corners = SIZED + CHECKED
    lookups = lookups_for(corners)
    fits = monomial.fit_all(corners)
    print(monomial.report(fits))
    start = circuit.netlist_values(core)
    netlist_points = build_points(corners, core, lookups, start, tied=False)
    netlist_prediction = constraints.predict(start, netlist_points, lookups)
    points = build_points(corners, core, lookups, start)

    # Solve, measure the ratios again at the answer, and solve once more.
    values = start
    for _ in range(2):
        sized = [p for p in points if p.name in SIZED]
        values, constraint_set, slacks, history = solve(sized, fits, values, lookups)
        points = build_points(corners, core, lookups, values)
    sized = [p for p in points if p.name in SIZED]
    values, constraint_set, slacks, history = solve(sized, fits, values, lookups)

    devices, elements, back = rounded(values, core)
    prediction = constraints.predict(back, points, lookups)
    write(output, devices, elements, values, back, constraint_set, slacks, history, points, prediction,
          fits, core, netlist_prediction)
    print(pathlib.Path(output).read_text())
    print(f"sizing took {time.time() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
