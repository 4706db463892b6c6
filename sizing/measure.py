# ----------------------------------------------------------------------------
# measure.py  sense, mirror and passive ratios by operating point
# ----------------------------------------------------------------------------
import math

import numpy as np

from sizing import characterise

PASS_CURRENTS = {"idle": 66e-6, "full": 10e-3 + 66e-6}
RD_UNIT = (0.5, 72.0)
CMIM_UNIT = 57.7


def rd_unit_formula():
    w, l = RD_UNIT
    return characterise.RPPD_SHEET * l / w + 2 * characterise.RPPD_CONTACT / (w * 1e-6)


def kit_over_formula():
    """rppd resistance from the kit at tt over the netlist reader's formula."""
    return unit_values("tt")["rppd_unit"] / rd_unit_formula()


def unit_values(corner):
    """Resistance of one Rd unit and cmim capacitance per um^2 at a corner."""
    w, l = RD_UNIT
    resistor = characterise.operating_point(
        "rppd unit", corner, ["v1 a 0 1", f"xr a 0 0 rppd w={w}u l={l}u"], {"i": "i(v1)"})
    capacitor = characterise.operating_point(
        "cmim unit", corner, ["v1 a 0 dc 0 ac 1", f"xc a 0 cap_cmim w={CMIM_UNIT}u l={CMIM_UNIT}u"],
        {"i": "mag(i(v1))"}, analysis="ac lin 1 1meg 1meg")
    return {"rppd_unit": 1 / abs(resistor["i"]),
            "cmim_density": capacitor["i"] / (2 * math.pi * 1e6) / CMIM_UNIT ** 2}


def mosfet_line(name, nodes, device, w, l, ng):
    return f"{name} {' '.join(nodes)} {device} w={w:.4g}u l={l:.4g}u ng={int(ng)}"


def sense_ratio(corner, array, sense, cascode, diode):
    """Sense over array current at no load and at 10 mA.

    The array drain is held at VOUT and the sense drain reaches the sense
    diode through its cascode, whose gate is at the reference, so each copy
    sees its own VSD. The gate is swept and the two load points are read
    off the array current.
    """
    info = characterise.POINTS[corner]
    models, _ = characterise.kit()
    lines = [f"sense ratio at {corner}",
             f".lib {models}/cornerMOShv.lib {info['mos']}",
             f".temp {info['temp']}",
             f"vbat vbat 0 {info['vbat']}",
             f"vout vout 0 {characterise.VOUT}",
             f"vcas vcas 0 {characterise.VREF}",
             "vg gate 0 0",
             "vs isense sink 0",
             mosfet_line("xmp", ["vout", "gate", "vbat", "vbat"], "sg13_hv_pmos", *array),
             mosfet_line("xms", ["sdrain", "gate", "vbat", "vbat"], "sg13_hv_pmos", *sense),
             mosfet_line("xmc", ["isense", "vcas", "sdrain", "vbat"], "sg13_hv_pmos", *cascode),
             mosfet_line("xmad", ["sink", "sink", "0", "0"], "sg13_hv_nmos", *diode),
             ".control",
             "set wr_singlescale",
             f"dc vg {info['vbat'] - 0.3:.3f} {max(info['vbat'] - 2.2, 0):.3f} -0.002",
             "wrdata ratio.txt i(vout) i(vs) v(sdrain)",
             ".endc", ".end"]
    text = "\n".join(lines) + "\n"

    def runner(deck_text, folder):
        characterise.run_deck(deck_text, folder)
        data = np.loadtxt(folder / "ratio.txt", ndmin=2)
        if data.shape[0] < 20 or data.shape[1] < 4 or not np.all(np.isfinite(data)):
            raise ValueError(f"garbled sense ratio output at {corner}")
        return {"data": data}

    data = characterise.cached(f"sense_{corner}", text, runner)["data"]
    array_current = np.abs(data[:, 1])
    sense_current = np.abs(data[:, 2])
    order = np.argsort(array_current)
    out = {}
    for load, current in PASS_CURRENTS.items():
        if not array_current.min() < current < array_current.max():
            raise ValueError(f"sense ratio at {corner}: array current never reaches {current:.3g} A")
        at = lambda column: float(np.interp(math.log(current), np.log(array_current[order]), column[order]))
        out[load] = {"ratio": at(sense_current) / current, "sdrain": at(data[:, 3])}
    return out


def mirror_ratio(corner, device, reference, copy, current, copy_vds, name):
    """Current of a copy over its diode reference at the VDS the copy sees.

    reference and copy are (w, l, ng); for a PMOS both sources sit at VBAT.
    """
    info = characterise.POINTS[corner]
    pmos = device.endswith("pmos")
    rail = "vbat" if pmos else "0"
    drain = f"{info['vbat'] - copy_vds:.4f}" if pmos else f"{copy_vds:.4f}"
    body = [f"vbat vbat 0 {info['vbat']}",
            f"iref {'d' if pmos else 'vbat'} {'0' if pmos else 'd'} dc {current}",
            "vc c 0 " + drain,
            mosfet_line("xr", ["d", "d", rail, rail], device, *reference),
            mosfet_line("xc", ["c", "d", rail, rail], device, *copy)]
    values = characterise.operating_point(f"{name} mirror", corner, body, {"i": "i(vc)", "vg": "v(d)"})
    return {"ratio": abs(values["i"]) / current, "gate": values["vg"]}


def transit(corner, geometry, current, drain, name):
    """Delay of the input pair's drain current behind its gate (s).

    The source takes its current from a source at DC and sits on a large
    capacitor, so the run sees the transadmittance with the source held.
    The charge model's transcapacitance lags the drain current by a few
    degrees at the loop's crossing, which the quasi-static gm misses.
    """
    info = characterise.POINTS[corner]
    frequency = 1e6
    body = [f"vbat vbat 0 {info['vbat']}",
            f"itail vbat s dc {current}",
            "cs s 0 1",
            f"vg g 0 dc {characterise.VREF} ac 1",
            f"vd d 0 dc {drain:.4f}",
            mosfet_line("xm", ["d", "g", "s", "vbat"], "sg13_hv_pmos", *geometry)]
    values = characterise.operating_point(
        f"{name} transit", corner, body, {"phase": "ph(i(vd))"},
        analysis=f"ac lin 1 {frequency:g} {frequency:g}")
    return delay_from_phase(values["phase"], frequency)


def delay_from_phase(phase, frequency):
    """Delay (s) of a PMOS drain current whose phase against its gate is phase (rad)."""
    lag = math.pi - abs(phase)
    return math.tan(max(lag, 0.0)) / (2 * math.pi * frequency)
