# ----------------------------------------------------------------------------
# compare.py  netlist sizes of the core beside the solved sizes
# ----------------------------------------------------------------------------
import re

from sizing import characterise, constraints, netlist

CIRCUITS = characterise.ROOT / "circuits"
CORE_FILES = ["softstart", "ea", "booster", "pass", "miller", "divider", "core"]
CORE = "wealdo_core"
BIAS = "wealdo_bias"
REFERENCE = 1e-6

# Netlist transistors and the solved element each one copies
TRANSISTORS = {
    ("wealdo_pass", "xmp"): "MP", ("wealdo_pass", "xms"): "MS",
    ("wealdo_ea", "xm1"): "M1/M2", ("wealdo_ea", "xm2"): "M1/M2",
    ("wealdo_ea", "xm3"): "M3/M4", ("wealdo_ea", "xm4"): "M3/M4",
    ("wealdo_ea", "xm6"): "M6", ("wealdo_ea", "xm6r"): "M6",
    ("wealdo_ea", "xm7"): "M7", ("wealdo_ea", "xm7d"): "M7", ("wealdo_ea", "xm7r"): "M7",
    ("wealdo_ea", "xma1"): "a1 mirror", ("wealdo_ea", "xma2"): "a2 mirror",
}

# Unit groups of passives: resistors in series, capacitors in parallel
PASSIVES = {
    ("wealdo_ea", "xrd"): "Rd", ("wealdo_ea", "xcd"): "Cd", ("wealdo_miller", "xc"): "Cc",
    ("wealdo_divider", "xrt"): "Rdiv", ("wealdo_divider", "xrb"): "Rdiv",
}


def load(folder=CIRCUITS):
    paths = [folder / f"{name}.spice" for name in CORE_FILES] + [folder / "bias.spice"]
    return netlist.parse_files(paths)


def group_name(element):
    return re.sub(r"\d+$", "", element.name)


def passive_groups(cells):
    """Series or parallel total of each unit group under the core."""
    groups = {}
    for path, cell, element in netlist.flatten(cells, CORE):
        if element.kind not in ("rppd", "cap_cmim"):
            continue
        prefix = path.rsplit(".", 1)[0] + "." if "." in path else ""
        key = (cell, group_name(element))
        entry = groups.setdefault(prefix + key[1], {"cell": cell, "key": key, "units": []})
        entry["units"].append(element)
    for entry in groups.values():
        units = entry["units"]
        if len({(u.model, u.params["w"], u.params["l"]) for u in units}) != 1:
            raise netlist.NetlistError(f"{entry['cell']}: unit group {entry['key'][1]} mixes sizes")
        if units[0].model == "cap_cmim" and len({tuple(u.nodes) for u in units}) != 1:
            raise netlist.NetlistError(f"{entry['cell']}: capacitor group {entry['key'][1]} is not in parallel")
        entry["total"] = sum(u.value() for u in units)
    return groups


def bias_point(cells):
    """Reference currents at tt and adaptive ratios set by the netlist."""
    bias, ea = cells[BIAS].elements, cells["wealdo_ea"].elements

    def ratio(top, bottom):
        if top.params["l"] != bottom.params["l"]:
            raise netlist.NetlistError(f"{top.name} and {bottom.name} differ in L, no plain mirror ratio")
        return top.params["w"] / bottom.params["w"]

    return {"i1": REFERENCE * ratio(bias["xmo1"], bias["xmn1"]),
            "i2": REFERENCE * ratio(bias["xmo2"], bias["xmn1"]),
            "a1": ratio(ea["xma1"], ea["xmad"]), "a2": ratio(ea["xma2"], ea["xmad"])}


def netlist_values(cells):
    """The netlist as a point of the sizing variables."""
    ea, pass_cell = cells["wealdo_ea"].elements, cells["wealdo_pass"].elements
    groups = passive_groups(cells)
    um = lambda element, key: element.params[key] * 1e6
    bias = bias_point(cells)
    values = {
        "w_pass": um(pass_cell["xmp"], "w"), "l_pass": um(pass_cell["xmp"], "l"),
        "w1": um(ea["xm1"], "w"), "l1": um(ea["xm1"], "l"),
        "w3": um(ea["xm3"], "w"), "l3": um(ea["xm3"], "l"),
        "l6": um(ea["xm6"], "l"), "w7": um(ea["xm7"], "w"), "l7": um(ea["xm7"], "l"),
        "cc": groups["xcc.xc"]["total"] * 1e12, "cd": groups["xea.xcd"]["total"] * 1e12,
        "rd": groups["xea.xrd"]["total"],
        "i1": bias["i1"] * 1e6, "i2": bias["i2"] * 1e6, "a1": bias["a1"],
    }
    notes = []
    w6 = constraints.derived(values)["w6"]
    if abs(um(ea["xm6"], "w") / w6 - 1) > 0.02:
        notes.append(f"xm6 W {um(ea['xm6'], 'w'):.2f} um, the model takes {w6:.2f} um for equal current per square")
    a2 = constraints.bias_split(values)["i2"][1]
    if abs(bias["a2"] / a2 - 1) > 0.02:
        notes.append(f"a2 {bias['a2']:.3f}, the model takes a1 I2_0 / I1_0 = {a2:.3f}")
    return values, notes


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def ratio_text(value, reference):
    return f"{value / reference:.2f}" if reference else "-"


def transistor_rows(cells, devices, values):
    mad = cells["wealdo_ea"].elements["xmad"]
    split = constraints.bias_split(values)
    mirror = {"a1 mirror": split["i1"][1], "a2 mirror": split["i2"][1]}
    rows = [("element", "instance", "type", "net W um", "net L um", "net ng",
             "sized W um", "sized L um", "sized ng", "W ratio", "L ratio")]
    for path, cell, element in netlist.flatten(cells, CORE):
        if element.kind != "mosfet":
            continue
        w, l = element.params["w"] * 1e6, element.params["l"] * 1e6
        net = (f"{w:.3f}", f"{l:.3f}", str(element.fingers))
        role = TRANSISTORS.get((cell, element.name))
        if role is None:
            rows.append(("-", path, element.model) + net + ("-", "-", "-", "-", "-"))
            continue
        if role in mirror:
            sized = {"w": mirror[role] * mad.params["w"] * 1e6, "l": mad.params["l"] * 1e6, "ng": 1}
        else:
            sized = devices[role]
        rows.append((role, path, element.model) + net
                    + (f"{sized['w']:.3f}", f"{sized['l']:.3f}", str(sized["ng"]),
                       ratio_text(w, sized["w"]), ratio_text(l, sized["l"])))
    return rows


def passive_rows(cells, elements):
    rows = [("element", "instances", "type", "units", "unit w um", "unit l um", "net value",
             "sized value", "ratio")]
    for name, entry in passive_groups(cells).items():
        unit = entry["units"][0]
        count = len(entry["units"])
        role = PASSIVES.get(entry["key"])
        capacitor = unit.model == "cap_cmim"
        show = (lambda x: f"{x * 1e12:.2f} pF") if capacitor else (lambda x: f"{x / 1e3:.2f} kohm")
        net = entry["total"]
        instances = f"{name}1..{count}" if count > 1 else name
        base = (role or "-", instances, unit.model, str(count),
                f"{unit.params['w'] * 1e6:.2f}", f"{unit.params['l'] * 1e6:.2f}", show(net))
        if role is None:
            rows.append(base + ("-", "-"))
            continue
        sized = elements[role]["c"] * 1e-12 if capacitor else elements[role]["r"]
        rows.append(base + (show(sized), ratio_text(net, sized)))
    return rows


def bias_rows(cells, values):
    net = bias_point(cells)
    split = constraints.bias_split(values)
    sized = {"i1": split["i1"][0], "i2": split["i2"][0], "a1": split["i1"][1], "a2": split["i2"][1]}
    sources = {"i1": "xmo1 / xmn1 of 1 uA", "i2": "xmo2 / xmn1 of 1 uA",
               "a1": "xma1 / xmad", "a2": "xma2 / xmad"}
    labels = {"i1": "I1_0 uA", "i2": "I2_0 uA", "a1": "a1", "a2": "a2"}
    rows = [("quantity", "netlist", "sized", "ratio", "netlist devices")]
    for key in ("i1", "i2", "a1", "a2"):
        scale = 1e6 if key.startswith("i") else 1.0
        rows.append((labels[key], f"{net[key] * scale:.3f}", f"{sized[key] * scale:.3f}",
                     ratio_text(net[key], sized[key]), sources[key]))
    return rows


def missed_at(constraint_set, values, count=12):
    scores = sorted(((f(values), name) for name, f in constraint_set.items()), reverse=True)
    out = [f"{name} missed by {100 * (value - 1):.1f} % of its limit" for value, name in scores[:count] if value > 1.001]
    left = sum(1 for value, _ in scores[count:] if value > 1.001)
    if left:
        out.append(f"and {left} more")
    return out or ["none"]


def report(devices, elements, values, fits, constraint_set, table, figure_rows):
    cells = load()
    point, notes = netlist_values(cells)
    rule = "# " + "-" * 76
    lines = [rule, "# Netlist against sizing", rule,
             "Every transistor of the core is listed with its netlist size, the solved size it copies and",
             "the ratio netlist over solved. A dash marks a device that the sizing does not set.", ""]
    lines += table(transistor_rows(cells, devices, values))
    lines += ["", "Passive unit groups are compared by their series or parallel total.", ""]
    lines += table(passive_rows(cells, elements))
    lines += ["", "The bias references and adaptive ratios are read from the mirror widths.", ""]
    lines += table(bias_rows(cells, values))

    lines += ["", rule, "# Model at the netlist sizes", rule,
              "The same model evaluated at the netlist point gives the figures below.", ""]
    lines += table(figure_rows(constraints.evaluate(point, fits)))
    lines += [""] + [f"note: {text}" for text in notes]
    lines += [f"netlist: {text}" for text in missed_at(constraint_set, point)]
    return lines
