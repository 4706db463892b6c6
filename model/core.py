# ----------------------------------------------------------------------------
# core.py    Regulator core devices and nets, by role
# ----------------------------------------------------------------------------
import dataclasses

from sizing.netlist import number

CORE = "wealdo_core"
BIAS = "wealdo_bias"
TAIL_REFERENCE = "IB_EA"
MOSFETS = {"sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVES = {"cap_cmim", "rppd", "cparasitic"}

# Amplifier and pass devices by model, gate net and the two channel nets.
# Net names are the extraction's: a net inside a subcircuit is named by its
# path with underscores.
ROLES = {
    "MP":  ("sg13_hv_pmos", "gate", {"VOUT", "VBAT"}),
    "MS":  ("sg13_hv_pmos", "gate", {"xpass_sdrain", "VBAT"}),
    "MC":  ("sg13_hv_pmos", "vref_ss", {"isense", "xpass_sdrain"}),
    "M1":  ("sg13_hv_pmos", "vref_ss", {"xea_mir", "xea_tail"}),
    "M2":  ("sg13_hv_pmos", "VFB", {"xea_n1", "xea_tail"}),
    "M3":  ("sg13_hv_nmos", "xea_mir", {"xea_mir", "VSS"}),
    "M4":  ("sg13_hv_nmos", "xea_mir", {"xea_n1", "VSS"}),
    "M5D": ("sg13_hv_pmos", "IB_EA", {"IB_EA", "VBAT"}),
    "M5":  ("sg13_hv_pmos", "IB_EA", {"xea_tail", "VBAT"}),
    "M5C": ("sg13_hv_pmos", "IB_EA", {"xea_ncp", "VBAT"}),
    "M5X": ("sg13_hv_pmos", "IB_DRV", {"xea_tail", "VBAT"}),
    "M5Y": ("sg13_hv_pmos", "IB_DRV", {"xea_ncp", "VBAT"}),
    "MR0": ("sg13_hv_pmos", "IB_DRV", {"IB_DRV", "VBAT"}),
    "MCD": ("sg13_hv_nmos", "xea_ncp", {"xea_ncp", "VSS"}),
    "MCM": ("sg13_hv_nmos", "xea_ncp", {"xea_ld", "VSS"}),
    "MAD": ("sg13_hv_nmos", "isense", {"isense", "VSS"}),
    "MA1": ("sg13_hv_nmos", "isense", {"IB_EA", "VSS"}),
    "MA2": ("sg13_hv_nmos", "isense", {"xea_ld", "VSS"}),
    "M6":  ("sg13_hv_nmos", "xea_n1", {"gate", "VSS"}),
    "M6R": ("sg13_hv_nmos", "xea_nrep", {"xea_nrep", "VSS"}),
    "M7":  ("sg13_hv_pmos", "xea_ld", {"gate", "VBAT"}),
    "M7D": ("sg13_hv_pmos", "xea_ld", {"xea_ld", "VBAT"}),
    "M7R": ("sg13_hv_pmos", "xea_nr", {"xea_nrep", "VBAT"}),
    "MRD": ("sg13_hv_pmos", "xea_nr", {"xea_nr", "VBAT"}),
    "MRC": ("sg13_hv_nmos", "isense", {"xea_nr", "VSS"}),
    "MRF": ("sg13_hv_pmos", "IB_DRV", {"xea_nrep", "VBAT"}),
}

# Capacitor banks by their two nets; the driver's Cf banks run from VOUT to
# the common-gate sources
CAPACITORS = {
    "cc": {"gate", "VOUT"},
    "cd": {"xea_nd", "xea_nrep"},
    "cr": {"xea_ld", "VSS"},
    "cf1": {"VOUT", "xdrv_x1"},
    "cf2": {"VOUT", "xdrv_x2"},
    "css": {"vref_ss", "VSS"},
}

# Resistor strings by unit size (w, l in um)
STRINGS = {"rd": (0.5, 72.0), "rss": (0.5, 110.0), "divider": (2.0, 34.0)}


class CoreError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    path: str       # instance path below the core, as ngspice names it
    model: str
    nets: tuple     # drain, gate, source, bulk for a MOSFET; two terminals for a passive
    params: dict

    @property
    def probe(self):
        """ngspice's name of the kit's inner device."""
        return f"{self.path}.n{self.model}"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def statements(text):
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subcircuits(text):
    cells, current = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise CoreError(f"unmatched .ends in {line!r}")
            cells[current[0]] = current
            current = None
        elif current is not None:
            current[2].append(line)
    return cells


def instance(line):
    words = line.split()
    split = next((k for k, word in enumerate(words) if "=" in word), len(words))
    positional, assigned = words[:split], words[split:]
    params = {}
    for word in assigned:
        key, _, value = word.partition("=")
        try:
            params[key.lower()] = number(value)
        except ValueError:
            params[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], params


def devices(text, top=CORE):
    """Every leaf device and capacitor under top, and ngspice's path of every net.

    Nets are named as the extraction names them, so that one set of roles
    serves the extracted core and its schematic.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise CoreError(f"the netlist holds no subcircuit {top}")
    out, paths = [], {}

    def walk(name, prefix, mapping, depth):
        if depth > 10:
            raise CoreError(f"the hierarchy under {top} is too deep")

        def net(node):
            if node in mapping:
                return mapping[node]
            flat = prefix.replace(".", "_") + node
            paths[flat] = prefix + node
            return flat

        for line in cells[name][2]:
            word = line.split()[0]
            if word[0] in "cCrR":
                parts = line.split()
                kind = word[0].lower()
                out.append(Device(prefix + parts[0].lower(), kind, (net(parts[1]), net(parts[2])),
                                  {kind: number(parts[3])}))
                continue
            if word[0] not in "xX":
                raise CoreError(f"cannot read {line!r} in {name}")
            label, nodes, model, params = instance(line)
            nets = tuple(net(node) for node in nodes)
            path = prefix + label.lower()
            if model in cells:
                ports = cells[model][1]
                if len(ports) != len(nodes):
                    raise CoreError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                walk(model, path + ".", dict(zip(ports, nets)), depth + 1)
            elif model in MOSFETS or model in PASSIVES:
                if model == "cparasitic":
                    out.append(Device(path, "c", nets[:2], {"c": params["c"]}))
                else:
                    out.append(Device(path, model, nets, params))
            else:
                raise CoreError(f"{path}: unknown model {model}")

    ports = cells[top][1]
    paths.update({port: port for port in ports})
    walk(top, "", {port: port for port in ports}, 0)
    return out, paths


# ----------------------------------------------------------------------------
# Roles
# ----------------------------------------------------------------------------
def is_dummy(device):
    """A device whose channel, or whose two terminals, sit on one net."""
    if device.model in MOSFETS:
        return device.nets[0] == device.nets[2]
    return device.nets[0] == device.nets[1]


def sorted_into(parts, names, model, member, what):
    """Devices of one model, not dummies, sorted into named groups; every group must be found."""
    out = {name: [] for name in names}
    for device in parts:
        if device.model not in model or is_dummy(device):
            continue
        for name in names:
            if member(device, name):
                out[name].append(device)
    missing = [name for name, found in out.items() if not found]
    if missing:
        raise CoreError(f"no {what} found for {', '.join(missing)}")
    return out


def roles(parts):
    """Role name to the list of devices that make it up."""
    def member(device, role):
        model, gate, channel = ROLES[role]
        drain, device_gate, source, _ = device.nets
        return device.model == model and device_gate == gate and {drain, source} == channel

    return sorted_into(parts, ROLES, MOSFETS, member, "device")


def capacitor_banks(parts):
    """cap_cmim devices of each bank."""
    return sorted_into(parts, CAPACITORS, {"cap_cmim"},
                       lambda device, bank: set(device.nets[:2]) == CAPACITORS[bank], "capacitor")


def resistor_strings(parts):
    """rppd units of each string, by unit size."""
    def member(device, string):
        size = (round(device.params["w"] * 1e6, 2), round(device.params["l"] * 1e6, 1))
        return size == STRINGS[string]

    return sorted_into(parts, STRINGS, {"rppd"}, member, "resistor")


def wiring(parts):
    """Wiring capacitance per net, and between net pairs (F)."""
    to_net, between = {}, {}
    for device in parts:
        if device.model != "c" or is_dummy(device):
            continue
        first, second = device.nets
        value = device.params["c"]
        to_net[first] = to_net.get(first, 0.0) + value
        to_net[second] = to_net.get(second, 0.0) + value
        key = frozenset((first, second))
        between[key] = between.get(key, 0.0) + value
    return to_net, between


def geometry_key(device):
    return (device.model, round(device.params["w"] * 1e6, 3), round(device.params["l"] * 1e6, 3))


