# ----------------------------------------------------------------------------
# circuit.py  core netlist as seen by the sizing
# ----------------------------------------------------------------------------
from sizing import characterise, measure, netlist

CIRCUITS = characterise.ROOT / "circuits"
CORE_FILES = ["softstart", "ea", "driver", "pass", "miller", "divider", "core"]
CORE = "wealdo_core"
GATE = "gate"
N1 = "xea.n1"
VOUT = "VOUT"

# Sized elements and the core instances that carry each
TRANSISTORS = {
    "MP": ["xpass.xmp"], "MS": ["xpass.xms"],
    "M1/M2": ["xea.xm1", "xea.xm2"], "M3/M4": ["xea.xm3", "xea.xm4"],
    "M6": ["xea.xm6", "xea.xm6r"], "M7": ["xea.xm7", "xea.xm7d", "xea.xmrd", "xea.xm7r"],
    "MA1": ["xea.xma1"], "MA2": ["xea.xma2"], "MCM": ["xea.xmcm"],
}
REPLICA_DIODE = "xea.xm6r"
CAPACITORS = {"Cc": "xcc.xc", "Cr": "xea.xcr", "Cd": "xea.xcd", "Cf1": "xdrv.xcf", "Cf2": "xdrv.xcf"}
RESISTORS = {"Rd": "xea.xrd"}

UNIT_GROUPS = {"Cc": "xcc.xc*", "Cr": "xea.xcr*", "Cd": "xea.xcd*", "Cf": "xdrv.xcf1, xdrv.xcf2",
               "Rd": "xea.xrd*"}

ROLE_OF = {
    "xpass.xms": "sense finger, one finger of the pass array, not set",
    "xpass.xmc": "sense drain cascode, not set",
    "xea.xmad": "sense diode, not set, reference of MA1 and MA2",
    "xea.xm5d": "tail reference diode, not set",
    "xea.xm5": "tail, 1:1 with xm5d, not set",
    "xea.xm5c": "tail copy, 1:1 with xm5d, not set",
    "xea.xmcd": "tail copy diode, not set, reference of MCM",
    "xea.xm5x": "fixed tail from IB_DRV, 1:1 with xdrv.xmr0, not set",
    "xea.xm5y": "fixed tail copy, as xm5x, not set",
    "xea.xmrf": "replica's fixed source from IB_DRV, not set",
    "xea.xmrc": "replica's share of the sense current, not set",
}

# Devices the sizing reads but does not set
SENSE_DIODE = "xea.xmad"
TAIL_REFERENCE = "xea.xm5d"
TAIL = "xea.xm5"
TAIL_COPY = "xea.xm5c"
COPY_DIODE = "xea.xmcd"
DRIVE_DIODE = "xdrv.xmr0"
FIXED_TAIL = "xea.xm5x"
FIXED_COPY = "xea.xm5y"
REPLICA_SOURCE = "xea.xmrf"
REPLICA_SINK = "xea.xmrc"
CASCODE = "xpass.xmc"
DIVIDER = ["xdiv.xrt", "xdiv.xrb"]

# Wiring per net (F), from the extraction of the drawn core before the
# driver's supply-edge sides were added (not measured again since);
# VOUT and VFB add the top level's 200 and 20 fF
WIRE = {"gate": 214e-15, "xea.n1": 21e-15, "VOUT": 479e-15, "VFB": 81e-15, "xea.nrep": 502e-15,
        "xea.nd": 213e-15, "xea.ld": 164e-15, "xea.nr": 86e-15, "vref_ss": 115e-15}

# Fixed figures of blocks outside the program, at tt (uA)
# The bias core's output mirrors (xmo1, xmo3) copy REFERENCE by their width
# over xmn1's, into IB_EA and the driver's IB_DRV.
BIAS_CORE = 8.0
REFERENCE = 1.0
DRIVER_STANDBY = 3e-6
DRIVER_GAIN = 16.0


def load(folder=CIRCUITS):
    paths = [folder / f"{name}.spice" for name in CORE_FILES] + [folder / "bias.spice"]
    return netlist.parse_files([path for path in paths if path.exists()])


def netlist_values(core):
    """The netlist as a point of the sizing variables."""
    e = core.element
    w = lambda path: um(e(path), "w")
    l = lambda path: um(e(path), "l")
    capacitance = lambda prefix: sum(unit.value() for unit in core.group(prefix)) * 1e12
    diode = w(SENSE_DIODE) / l(SENSE_DIODE)
    bias = core.cells["wealdo_bias"].elements
    # The replica diode must be M6's exact copy, because nrep meets n1 at no
    # load only when both carry xm7's no-load current at one size.
    if geometry(e(REPLICA_DIODE)) != geometry(e("xea.xm6")):
        raise netlist.NetlistError(f"{REPLICA_DIODE} is {geometry(e(REPLICA_DIODE))}, the sizing takes"
                                   f" xea.xm6's size {geometry(e('xea.xm6'))}")
    return {"w_pass": w("xpass.xmp"), "l_pass": l("xpass.xmp"), "w1": w("xea.xm1"), "l1": l("xea.xm1"),
            "w3": w("xea.xm3"), "l3": l("xea.xm3"), "w6": w("xea.xm6"), "l6": l("xea.xm6"),
            "w7": w("xea.xm7"), "l7": l("xea.xm7"), "cc": capacitance(CAPACITORS["Cc"]),
            "cd": capacitance(CAPACITORS["Cd"]), "cf": e("xdrv.xcf1").value() * 1e12,
            "rd": sum(unit.value() for unit in core.group(RESISTORS["Rd"])) * measure.kit_over_formula() / 1e3,
            "i1": um(bias["xmo1"], "w") / um(bias["xmn1"], "w") * REFERENCE,
            "a1": w("xea.xma1") / l("xea.xma1") / diode, "a2": w("xea.xma2") / l("xea.xma2") / diode,
            "r": (w("xea.xmcm") / l("xea.xmcm")) / (w(COPY_DIODE) / l(COPY_DIODE))}


def um(element, key):
    return element.params[key] * 1e6


def geometry(element):
    return (um(element, "w"), um(element, "l"), element.fingers)


class Circuit:
    """Fixed devices, nets and measured ratios of the core netlist."""

    def __init__(self, cells=None):
        self.cells = cells or load()
        self.devices = {path: (element, nets) for path, element, nets in netlist.resolve(self.cells, CORE)}

    def element(self, path):
        if path not in self.devices:
            raise netlist.NetlistError(f"the core has no instance {path}")
        return self.devices[path][0]

    def group(self, prefix):
        """Unit elements whose path starts with prefix and ends in digits."""
        out = [element for path, (element, _) in self.devices.items()
               if path.startswith(prefix) and path[len(prefix):].isdigit()]
        if not out:
            raise netlist.NetlistError(f"the core has no unit group {prefix}")
        return out

    @property
    def divider_ohms(self):
        return sum(unit.value() for prefix in DIVIDER for unit in self.group(prefix))

    # measured ratios
    def sense_ratio(self, corner, array):
        """Sense over array current with the array given as (w, l, ng)."""
        return measure.sense_ratio(corner, array, geometry(self.element("xpass.xms")),
                                   geometry(self.element(CASCODE)), geometry(self.element(SENSE_DIODE)))

    def mirror_ratios(self, corner, levels, values):
        """Measured current ratio over width ratio of every bias mirror."""
        diode = geometry(self.element(SENSE_DIODE))
        reference = geometry(self.element(TAIL_REFERENCE))
        copy_diode = geometry(self.element(COPY_DIODE))
        ratio = lambda copy, base: (copy[0] / copy[1]) / (base[0] / base[1])
        # The sense and copy sinks are measured at the design's own widths,
        # because a narrow sink carries well above its width ratio.
        at_length = lambda path, width_ratio: (width_ratio * um(self.element(path), "l"),
                                               um(self.element(path), "l"), 1)
        design = {"xea.xma1": at_length("xea.xma1", values["a1"] * diode[0] / diode[1]),
                  "xea.xma2": at_length("xea.xma2", values["a2"] * diode[0] / diode[1]),
                  "xea.xmcm": at_length("xea.xmcm", values["r"] * copy_diode[0] / copy_diode[1])}
        out = {}
        for load in ("idle", "full"):
            def measured(device, base, copy, current, drain, name):
                result = measure.mirror_ratio(corner, device, base, copy, current, drain, f"{name} {load}")
                return result["ratio"] / ratio(copy, base)

            sense = levels["sense"][load]
            for name, path, drain in (("a1", "xea.xma1", levels["tail_gate"][load]),
                                      ("a2", "xea.xma2", levels["load_gate"][load])):
                out[(name, load)] = measured("sg13_hv_nmos", diode, design[path], sense, drain, name)
            tail_reference = levels["tail_reference"][load]
            out[("tail", load)] = measured("sg13_hv_pmos", reference, geometry(self.element(TAIL)),
                                           tail_reference, levels["tail_vsd"][load], "tail")
            first = measured("sg13_hv_pmos", reference, geometry(self.element(TAIL_COPY)),
                             tail_reference, characterise.POINTS[corner]["vbat"] - levels["copy_gate"][load],
                             "tail copy")
            second = measured("sg13_hv_nmos", copy_diode, design["xea.xmcm"],
                              tail_reference, levels["load_gate"][load], "load copy")
            out[("copy", load)] = first * second
            out[("replica", load)] = measured("sg13_hv_nmos", diode, geometry(self.element(REPLICA_SINK)),
                                              sense, levels["replica_gate"][load], "replica share")
            vbat = characterise.POINTS[corner]["vbat"]
            drive = levels["drive"]
            drive_diode = geometry(self.element(DRIVE_DIODE))
            out[("fixed", load)] = measured("sg13_hv_pmos", drive_diode, geometry(self.element(FIXED_TAIL)),
                                            drive, levels["tail_vsd"][load], "fixed tail")
            fixed_first = measured("sg13_hv_pmos", drive_diode, geometry(self.element(FIXED_COPY)),
                                   drive, vbat - levels["copy_gate"][load], "fixed copy")
            out[("copy_fixed", load)] = fixed_first * second
            out[("replica_fixed", load)] = measured("sg13_hv_pmos", drive_diode,
                                                    geometry(self.element(REPLICA_SOURCE)), drive,
                                                    levels["replica_vsd"][load], "replica fixed")
            w7, l7 = values["w7"], values["l7"]
            out[("load", load)] = measured("sg13_hv_pmos", (w7, l7, 1), (w7, l7, 1),
                                           levels["load_reference"][load], levels["vsg_pass"][load], "load")
            out[("replica_load", load)] = measured("sg13_hv_pmos", (w7, l7, 1), (w7, l7, 1),
                                                   levels["replica_reference"][load],
                                                   levels["replica_vsd"][load], "replica load")
        return out

    def fixed_currents(self):
        """The driver's reference (uA at tt) and the replica's ratios to it and to the sense current."""
        ratio = lambda path, base: ((um(self.element(path), "w") / um(self.element(path), "l"))
                                    / (um(self.element(base), "w") / um(self.element(base), "l")))
        bias = self.cells["wealdo_bias"].elements
        return {"drive_reference": um(bias["xmo3"], "w") / um(bias["xmn1"], "w") * REFERENCE,
                "replica_share": ratio(REPLICA_SINK, SENSE_DIODE),
                "replica_fixed": ratio(REPLICA_SOURCE, DRIVE_DIODE)}

    # nets
    def on_net(self, net, exclude=()):
        """(path, element, terminal) of every transistor terminal on a net."""
        out = []
        for path, (element, nets) in self.devices.items():
            if element.kind != "mosfet" or path in exclude:
                continue
            for terminal, name in zip(("d", "g", "s"), nets[:3]):
                if name == net:
                    out.append((path, element, terminal))
        return out

    def wire(self, net):
        return WIRE.get(net, 0.0) + sum(element.params["c"] for element, nets in self.devices.values()
                                        if element.kind == "cparasitic" and net in nets)

    def terminal_capacitance(self, element, terminal, lookups, corner, current):
        """Capacitance that one terminal of a device adds to its net (F)."""
        role = "pass" if element.model == "sg13_hv_pmos" else "amp"
        look = lookups[(role, corner)]
        w, l, _ = geometry(element)
        current = max(current, 1e-15 * w)
        if terminal == "d":
            return look("cdb", current, w, l, 1.0) + look("cgd", current, w, l, 1.0)
        if terminal == "g":
            return look("cgs", current, w, l, 1.0) + look("cgd", current, w, l, 1.0)
        return 0.0

    def fixed(self, corner, lookups, levels, values, sense):
        """Quantities of the devices that the sizing reads but does not set."""
        sized = {"xpass.xmp", "xea.xm6", "xea.xm7"}
        info = characterise.POINTS[corner]
        out = {"bias_core": BIAS_CORE, "driver": levels["driver_current"] * 1e6,
               "driver_gain": DRIVER_GAIN, "wire_n1": self.wire(N1), "wire_vout": self.wire(VOUT),
               "vsd1": levels["vsd1"], "vgs3": levels["vgs3"], "vsg_pass": levels["vsg_pass"],
               "tail_vdsat": levels["tail_vdsat"]}
        gate_vbat, gate_ground, gate_load = {}, {}, {}
        sense_node, sense_gm = {}, {}
        diode = self.element(SENSE_DIODE)
        w, l, _ = geometry(diode)
        nmos = lookups[("amp", corner)]
        for load in ("idle", "full"):
            to_vbat = to_ground = 0.0
            for path, element, terminal in self.on_net(GATE, exclude=sized):
                current = sense[load]["ratio"] * levels["pass_current"][load] if path == "xpass.xms" else 0.0
                c = self.terminal_capacitance(element, terminal, lookups, corner, current)
                if element.model.endswith("pmos"):
                    to_vbat += c
                else:
                    to_ground += c
            gate_vbat[load] = to_vbat
            gate_ground[load] = to_ground + self.wire(GATE)
            gate_load[load] = gate_vbat[load] + gate_ground[load]
            current = levels["sense"][load]
            sense_gm[load] = nmos("gm", current, w, l, nmos("vgs", current, w, l, 1.0))
            cascode = self.element(CASCODE)
            sense_node[load] = (nmos("cgs", current, w, l, 1.0) + nmos("cdb", current, w, l, 1.0)
                                + self.terminal_capacitance(cascode, "d", lookups, corner, current))
        rw, rl, _ = geometry(self.element(TAIL_REFERENCE))
        cw, cl, _ = geometry(self.element(COPY_DIODE))
        pmos = lookups[("load", corner)]
        tail_reference = levels["tail_reference"]["idle"]
        out.update(self.fixed_currents())
        out.update(sense_w=um(self.element("xpass.xms"), "w"),
                   replica_sink_w=um(self.element(REPLICA_SINK), "w"), replica_sink_l=um(self.element(REPLICA_SINK), "l"),
                   replica_source_w=um(self.element(REPLICA_SOURCE), "w"),
                   replica_source_l=um(self.element(REPLICA_SOURCE), "l"),
                   fixed_tail_w=um(self.element(FIXED_TAIL), "w"), fixed_tail_l=um(self.element(FIXED_TAIL), "l"),
                   sense_drain={load: sense[load]["sdrain"] for load in sense},
                   wire_nrep=self.wire("xea.nrep"), wire_nd=self.wire("xea.nd"), wire_ld=self.wire("xea.ld"),
                   wire_nr=self.wire("xea.nr"), wire_vfb=self.wire("VFB"),
                   reference_r=sum(unit.value() for unit in self.group("xss.xrs")) * measure.kit_over_formula(),
                   reference_c=sum(unit.value() for unit in self.group("xss.xcs")),
                   wire_ref=self.wire("vref_ss"),
                   cascode_w=um(self.element(CASCODE), "w"), cascode_l=um(self.element(CASCODE), "l"),
                   gate_load=gate_load, gate_load_vbat=gate_vbat, gate_load_ground=gate_ground,
                   sense_node_c=sense_node, sense_gm=sense_gm,
                   sense_copy_c=nmos("cgs", levels["sense"]["idle"], w, l, 1.0),
                   tail_ref_w=rw, tail_ref_l=rl, copy_w=cw, copy_l=cl,
                   tail_ref_c=2 * pmos("cdb", tail_reference, rw, rl, 1.0),
                   copy_c=pmos("cdb", tail_reference, rw, rl, 1.0) + nmos("cdb", tail_reference, cw, cl, 1.0),
                   doublet_voltage=levels["doublet_voltage"],
                   doublet_voltage_full=levels["doublet_voltage_full"])
        return out
