# ----------------------------------------------------------------------------
# elements.py    Small-signal elements of the sizing's network, measured
# ----------------------------------------------------------------------------
from model import core
from sizing.characterise import rppd_capacitance

# Nets that follow VBAT at the ripple's frequencies: a capacitor to one of
# them couples the supply like one to VBAT itself.
SUPPLY_NETS = {"VBAT", "xea_ld", "xea_nr", "IB_EA", "IB_DRV"}

# The top level's wiring on VOUT and VFB, outside the core
TOP_WIRE_VOUT = 200e-15
TOP_WIRE_VFB = 20e-15


def effective_terminals(device, voltages):
    """Drain and source as the device conducts: a PMOS drain is its lower terminal."""
    drain, _, source, _ = device.nets
    low, high = sorted((drain, source), key=lambda net: voltages[net])
    return (low, high) if device.model == "sg13_hv_pmos" else (high, low)


def capacitance_pairs(parts, devices, voltages, units):
    """Capacitance between every pair of nets (F): device charges, kit capacitors and wiring."""
    pairs = {}

    def add(first, second, value):
        if first != second and value:
            key = frozenset((first, second))
            pairs[key] = pairs.get(key, 0.0) + value

    for device in parts:
        if device.model in core.MOSFETS:
            op = devices[device.path]
            drain, source = effective_terminals(device, voltages)
            gate, bulk = device.nets[1], device.nets[3]
            add(gate, source, op["cgs"] + op["cgsol"])
            add(gate, drain, op["cgd"] + op["cgdol"])
            add(gate, bulk, op["cgb"])
            add(drain, bulk, op["cjd"])
            add(source, bulk, op["cjs"])
        elif device.model == "cap_cmim":
            add(*device.nets[:2], units[core.geometry_key(device)])
        elif device.model == "c":
            add(*device.nets, device.params["c"])
    return pairs


def total(pairs, net, exclude=()):
    return sum(value for key, value in pairs.items() if net in key and not (key - {net}) & set(exclude))


def between(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def role_sum(roles, devices, role, quantity):
    return sum(devices[device.path][quantity] for device in roles[role])


def measured(parts, regulator, units, pair_delay, reference_source):
    """The element dict of sizing.constraints.network from the block runs.

    Every transconductance, conductance and capacitance is the regulator's
    own at its operating point, summed over a role's fingers; the kit's
    capacitors and resistors are the unit values measured at the corner.
    """
    devices, voltages = regulator["devices"], regulator["voltages"]
    roles = core.roles(parts)
    banks = core.capacitor_banks(parts)
    strings = core.resistor_strings(parts)
    wire_to_net, wire_between = core.wiring(parts)
    pairs = capacitance_pairs(parts, devices, voltages, units)
    g = lambda role, quantity: role_sum(roles, devices, role, quantity)
    bank = lambda name: sum(units[core.geometry_key(device)] for device in banks[name])
    string = lambda name: sum(units[core.geometry_key(device)] for device in strings[name])

    # capacitance of the gate-to-output and doublet banks sits in cc and cd
    cc = bank("cc")
    cd = bank("cd")
    cf = (bank("cf1") + bank("cf2")) / 2
    gate_to_out = between(pairs, "gate", "VOUT") - cc
    wiring_gate_out = wire_between.get(frozenset(("gate", "VOUT")), 0.0)
    gate_supply = sum(between(pairs, "gate", net) for net in SUPPLY_NETS)
    gate_total = total(pairs, "gate", exclude={"VOUT", "xea_n1"})
    cgs1 = between(pairs, "vref_ss", "xea_tail")

    return {
        "gm1": g("M2", "gm"), "g1": g("M2", "gds") + g("M4", "gds"), "gm3": g("M3", "gm"),
        "gm6": g("M6", "gm"), "gds6": g("M6", "gds"), "gds7": g("M7", "gds"), "gm7": g("M7", "gm"),
        "gm7d": g("M7D", "gm"), "gm_replica": g("M6R", "gm"),
        "gm7r": g("M7R", "gm"), "gds7r": g("M7R", "gds"), "gm_nr": g("MRD", "gm"), "g_nr": g("MRC", "gds"),
        "gds_rf": g("MRF", "gds"),
        "gmp": g("MP", "gm"), "gdsp": g("MP", "gds"),
        "gm_sense": g("MS", "gm"), "gds_sense": g("MS", "gds"),
        "gm_cascode": g("MC", "gm"), "gmb_cascode": g("MC", "gmb"),
        "g_ld": g("MA2", "gds") + g("MCM", "gds"),
        "g_tail_reference": g("MA1", "gds") + sum(op["gds"] for op in regulator["bias_devices"].values()),
        "g_drive_reference": sum(op["gds"] for op in regulator["bias_devices"].values()),
        "c_n1": total(pairs, "xea_n1", exclude={"gate"}),
        "cgd6": between(pairs, "xea_n1", "gate"),
        "pair_tau": pair_delay,
        "c_mirror": total(pairs, "xea_mir"),
        "cg_vbat": gate_supply,
        "cg_ground": gate_total - gate_supply,
        "c_ld_vbat": between(pairs, "xea_ld", "VBAT"),
        "cr": total(pairs, "xea_ld", exclude={"VBAT"}),
        "c_nr_vbat": between(pairs, "xea_nr", "VBAT"),
        "c_nr": total(pairs, "xea_nr", exclude={"VBAT"}),
        "c_rep": total(pairs, "xea_nrep") - cd,
        "c_nd": total(pairs, "xea_nd", exclude={"xea_nrep"}),
        "cgd_pass": gate_to_out - wiring_gate_out,
        "cdb_pass": between(pairs, "VOUT", "VBAT"),
        "cc": cc + wiring_gate_out, "cd": cd, "cf": cf, "rd": string("rd"),
        "c_rd": sum(rppd_capacitance(device.params["w"] * 1e6, device.params["l"] * 1e6)
                    for device in strings["rd"]),
        "p_sense": g("MAD", "gm") / total(pairs, "isense"),
        "p_tail": min(g("M5D", "gm") / total(pairs, "IB_EA"), g("MCD", "gm") / total(pairs, "xea_ncp")),
        "tail_share": g("MA1", "gm") / g("MAD", "gm"), "load_share": g("MA2", "gm") / g("MAD", "gm"),
        "copy": g("M5C", "gm") / g("M5D", "gm") * g("MCM", "gm") / g("MCD", "gm"),
        "replica_share": g("MRC", "gm") / g("MAD", "gm"),
        "fixed_mirror": g("M5X", "gm") / g("MR0", "gm"),
        "fixed_copy": g("M5Y", "gm") / g("MR0", "gm") * g("MCM", "gm") / g("MCD", "gm"),
        "fixed_replica": g("MRF", "gm") / g("MR0", "gm"),
        "tail_mirror": g("M5", "gm") / g("M5D", "gm"), "load_mirror": g("M7", "gm") / g("M7D", "gm"),
        "g_divider": 1 / string("divider"),
        "r_divider": string("divider") / 4,
        "c_vfb": total(pairs, "VFB") + TOP_WIRE_VFB,
        "gds5": g("M5", "gds") + g("M5X", "gds"), "cgs1": cgs1, "gmb1": g("M2", "gmb"),
        "c_ref_vbat": sum(between(pairs, "vref_ss", net) for net in SUPPLY_NETS),
        "c_tail": total(pairs, "xea_tail"),
        "c_tail_vbat": sum(between(pairs, "xea_tail", net) for net in SUPPLY_NETS),
        "g_ref": 1 / (string("rss") + reference_source),
        "c_ref": total(pairs, "vref_ss") - cgs1 - sum(between(pairs, "vref_ss", net) for net in SUPPLY_NETS),
        "wire_vout": total(pairs, "VOUT", exclude={"VBAT", "gate", "xdrv_x1", "xdrv_x2"}) + TOP_WIRE_VOUT,
    }
