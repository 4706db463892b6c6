# ----------------------------------------------------------------------------
# check.py  core netlist sizes against sizes.txt
# ----------------------------------------------------------------------------
import sys

from sizing import circuit, size

TOLERANCE = size.GRID / 2 + 1e-6


def mosfet_difference(instance, net, sized):
    """Text for a transistor that differs by more than its rounding, else None."""
    w, l, ng = net
    if ng != sized["ng"] or abs(w - sized["w"]) > ng * TOLERANCE or abs(l - sized["l"]) > TOLERANCE:
        return (f"{instance} W {w:g} L {l:g} ng {ng} against W {sized['w']:g} L {sized['l']:g}"
                f" ng {sized['ng']}")
    return None


def unit_difference(label, units, sized):
    """Text for a passive unit group that differs from its solved units, else None."""
    count = len(units)
    first = units[0]
    w, l = first.params["w"] * 1e6, first.params["l"] * 1e6
    if (count != sized["units"] or abs(w - sized["w"]) > TOLERANCE or abs(l - sized["l"]) > TOLERANCE
            or any((u.params["w"], u.params["l"]) != (first.params["w"], first.params["l"]) for u in units)):
        return (f"{label} {count} units of {w:g} x {l:g} um against {sized['units']} units of"
                f" {sized['w']:g} x {sized['l']:g} um")
    return None


def differences(sizes=None, core=None):
    """Every core element whose netlist size differs from sizes.txt."""
    sizes = sizes or size.read_sizes()
    core = core or circuit.Circuit()
    out = []
    for name, sized in sizes["devices"].items():
        for instance in circuit.TRANSISTORS[name]:
            text = mosfet_difference(instance, circuit.geometry(core.element(instance)), sized)
            if text:
                out.append(f"{name}: {text}")
    groups = {"Cc": ["xcc.xc"], "Cr": ["xea.xcr"], "Cd": ["xea.xcd"], "Rd": ["xea.xrd"]}
    for name, prefixes in groups.items():
        for prefix in prefixes:
            text = unit_difference(prefix, core.group(prefix), sizes["passives"][name])
            if text:
                out.append(f"{name}: {text}")
    for instance in ("xdrv.xcf1", "xdrv.xcf2"):
        text = unit_difference(instance, [core.element(instance)], sizes["passives"]["Cf"])
        if text:
            out.append(f"Cf: {text}")
    bias = core.cells["wealdo_bias"].elements
    width = circuit.um(bias["xmo1"], "w")
    wanted = sizes["bias"]["i1"] / circuit.REFERENCE * circuit.um(bias["xmn1"], "w")
    if abs(width - wanted) > TOLERANCE:
        out.append(f"I1_0: wealdo_bias xmo1 W {width:g} against {wanted:g}")
    source = core.element(circuit.REPLICA_SOURCE)
    ratio = core.fixed_currents()["replica_fixed"]
    if abs(ratio - sizes["bias"]["xmrf"]) > 0.01 * sizes["bias"]["xmrf"]:
        wanted = circuit.um(source, "w") * sizes["bias"]["xmrf"] / ratio
        out.append(f"xmrf: {circuit.REPLICA_SOURCE} W {circuit.um(source, 'w'):g} against {wanted:.3f}")
    return out


def main():
    found = differences()
    for line in found:
        print(line)
    print(f"{len(found)} core elements differ from sizes.txt" if found else "netlist carries sizes.txt")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
