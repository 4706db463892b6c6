# ----------------------------------------------------------------------------
# runs.py    Block runs that give the model its parameters
# ----------------------------------------------------------------------------
import importlib.util
import math
import pathlib
import re
import subprocess

import numpy as np

from model import core
from sizing import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
PSRR_DECK = ROOT / "benches" / "psrr.sp"

# The core as the psrr deck instantiates it, and the core's ports as nets of
# that deck
PREFIX = "xdut.xreg.xcore."
BIAS_PREFIX = "xdut.xreg.xbias."
PORTS = {"VBAT": "vbat", "VSS": "0", "VREF": "vref", "IB_EA": "xdut.xreg.ib_ea",
         "IB_DRV": "xdut.xreg.ib_drv", "BIAS_OK": "xdut.xreg.bias_ok", "VOUT": "vout",
         "VSENSE": "vout", "VFB": "xdut.xreg.vfb"}

OPERATING = ["ids", "gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cgb", "cjd", "cjs"]
CLOADS = (50e-12, 200e-12)
LOAD = 10e-3
NOISE_START, NOISE_STOP = 10.0, 10e6
OFFSET_COPIES = 30
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$", re.IGNORECASE | re.MULTILINE)


class RunError(RuntimeError):
    pass


def seeding():
    """The AC benches' seeding command, loaded as a module."""
    spec = importlib.util.spec_from_file_location("seeded_op", ROOT / "benches" / "seeded_op.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(folder, name, text):
    """Run one deck in folder and return every "name = value" that it printed."""
    path = pathlib.Path(folder) / name
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (pathlib.Path(folder) / (name + ".log")).write_text(log)
    if done.returncode:
        raise RunError(f"{name}: ngspice exited with {done.returncode} (log in {path}.log)")
    if "Transient op started" in done.stdout:
        raise RunError(f"{name}: the operating point converged only by ngspice's transient fallback")
    if re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"{name}: ngspice reported an error (log in {path}.log)")
    values = {}
    for key, value in PRINTED.findall(done.stdout):
        values[key.lower()] = float(value)
    return values


def need(values, keys, name):
    missing = [key for key in keys if key.lower() not in values]
    if missing:
        raise RunError(f"{name}: ngspice printed no value for {', '.join(missing[:5])}"
                       + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    broken = [key for key in keys if not math.isfinite(values[key.lower()])]
    if broken:
        raise RunError(f"{name}: ngspice printed no finite value for {', '.join(broken[:5])}")
    return {key: values[key.lower()] for key in keys}


def node(net, paths):
    """The deck's name of a core net."""
    if net in PORTS:
        return PORTS[net]
    if net not in paths:
        raise RunError(f"the core has no net {net}")
    return PREFIX + paths[net]


# ----------------------------------------------------------------------------
# Regulator at its operating point
# ----------------------------------------------------------------------------
def device_expressions(device, prefix=PREFIX):
    return [f"@n.{prefix}{device.probe}[{name}]" for name in OPERATING]


def regulator(folder, header, netlist, parts, paths, bias=(), load=LOAD):
    """Operating point of every core device, and the transistors' rejection and noise.

    The psrr deck's own circuit runs at the given load from the seeded
    operating point of the AC benches; the rejection is read at 100 kHz for
    each on-chip load, and the output noise from NOISE_START to NOISE_STOP.
    """
    seed = seeding()
    netlist = pathlib.Path(netlist)
    cells = seed.subckt_names(netlist.read_text())
    params = {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header)}
    circuit, _ = seed.split_deck(PSRR_DECK, cells, params | {"iload"})
    circuit = [line for line in circuit if not re.match(r"(?i)\.param\s+cload\s*=", line.strip())]
    top = [f"* {PSRR_DECK.name} at {load:g} A, for the model", header, f'.include "{netlist}"',
           f".param iload = {load:g}", f".param cload = {CLOADS[-1]:g}", *circuit]
    vref = seed.source_value(circuit, seed.REFERENCE)
    seeds = seed.seeded_sweep(folder, top, [], "reference_sweep",
                              ["alter iload dc = 0", f"dc {seed.REFERENCE} 0 {vref:g} {vref / seed.STEPS:g}"])
    if load > 0:
        seeds = seed.seeded_sweep(folder, top, seeds, "load_sweep", [f"dc iload 0 {load:g} {load / seed.STEPS:g}"])

    mosfets = [device for device in parts if device.model in core.MOSFETS]
    nets = sorted({net for device in mosfets for net in device.nets} - {"VSS"})
    expressions = [e for device in mosfets for e in device_expressions(device)]
    bias_expressions = [e for device in bias for e in device_expressions(device, BIAS_PREFIX)]
    expressions += bias_expressions
    voltages = [f"v({node(net, paths)})" for net in nets]
    control = [".control", "op"]
    control += [f"print {expression}" for expression in expressions + voltages]
    for k, cload in enumerate(reversed(CLOADS)):
        if k:
            control += [f"alterparam cload = {cload:g}", "reset"]
        tag = int(round(cload * 1e12))
        control += ["ac dec 20 10 10meg", "let rejection = -db(v(vout)/v(vsrc))",
                    f"meas ac rejection_100k_{tag} find rejection at=100k",
                    f"wrdata rejection_{tag}.txt rejection"]
    control += ["alter @vref[acmag] = 1", f"noise v(vout) vref dec 10 {NOISE_START:g} {NOISE_STOP:g}",
                "print onoise_total", "setplot previous", "wrdata noise.txt onoise_spectrum",
                ".endc", ".end", ""]
    values = run(folder, "regulator.sp", "\n".join(top + seeds + control))
    out = {"vout": need(values, ["v(vout)"], "regulator")["v(vout)"]}
    device_values = need(values, expressions, "regulator")
    out["devices"] = {device.path: {name: device_values[f"@n.{PREFIX}{device.probe}[{name}]"]
                                    for name in OPERATING} for device in mosfets}
    out["bias_devices"] = {device.path: {name: device_values[f"@n.{BIAS_PREFIX}{device.probe}[{name}]"]
                                         for name in OPERATING} for device in bias}
    node_values = need(values, voltages, "regulator")
    out["voltages"] = {net: node_values[f"v({node(net, paths)})"] for net in nets}
    out["voltages"]["VSS"] = 0.0
    out["rejection_100k"] = {cload: need(values, [f"rejection_100k_{int(round(cload * 1e12))}"], "regulator")
                             [f"rejection_100k_{int(round(cload * 1e12))}"] for cload in CLOADS}
    out["noise_total"] = need(values, ["onoise_total"], "regulator")["onoise_total"]
    return out


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
def passives(folder, header, parts):
    """Capacitance of every cap_cmim size and resistance of every rppd size at the corner."""
    sizes = sorted({core.geometry_key(device) for device in parts if device.model in ("cap_cmim", "rppd")})
    lines = [f"* passive units", header]
    prints = []
    for k, (model, w, l) in enumerate(sizes):
        if model == "cap_cmim":
            lines += [f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} 0 cap_cmim w={w}u l={l}u"]
        else:
            lines += [f"vr{k} r{k} 0 dc 1", f"xr{k} r{k} 0 0 rppd w={w}u l={l}u"]
    lines += [".control", "op"]
    for k, (model, w, l) in enumerate(sizes):
        if model == "rppd":
            lines.append(f"let r{k} = -1/i(vr{k})")
            lines.append(f"print r{k}")
            prints.append((f"r{k}", (model, w, l)))
    lines.append("ac lin 1 1meg 1meg")
    for k, (model, w, l) in enumerate(sizes):
        if model == "cap_cmim":
            lines.append(f"let c{k} = abs(i(vc{k}))/(2*pi*1e6)")
            lines.append(f"print c{k}")
            prints.append((f"c{k}", (model, w, l)))
    lines += [".endc", ".end", ""]
    values = run(folder, "passives.sp", "\n".join(lines))
    found = need(values, [name for name, _ in prints], "passives")
    return {size: found[name] for name, size in prints}


# ----------------------------------------------------------------------------
# Input pair delay
# ----------------------------------------------------------------------------
def mosfet_lines(name, nodes, devices):
    """One line per finger device, named name_k, with the netlist's geometry."""
    return [f"x{name}_{k} {' '.join(nodes)} {device.model} w={device.params['w'] * 1e6:.4g}u "
            f"l={device.params['l'] * 1e6:.4g}u" for k, device in enumerate(devices)]


def pair_delay(folder, header, pair, current, gate, drain, vbat, frequency=1e6):
    """Delay of the input pair's drain current behind its gate (s), the deck of
    sizing.measure.transit with the netlist's fingers and the sign-off header."""
    lines = ["* input pair delay", header, f"vbat vbat 0 {vbat:.4f}", f"itail vbat s dc {current:.6g}",
             "cs s 0 1", f"vg g 0 dc {gate:.4f} ac 1", f"vd d 0 dc {drain:.4f}",
             *mosfet_lines("m", ["d", "g", "s", "vbat"], pair),
             ".control", f"ac lin 1 {frequency:g} {frequency:g}", "let phase = ph(i(vd))", "print phase",
             ".endc", ".end", ""]
    phase = need(run(folder, "pair_delay.sp", "\n".join(lines)), ["phase"], "pair_delay")["phase"]
    return measure.delay_from_phase(phase, frequency)


# ----------------------------------------------------------------------------
# Input stage: offset under mismatch, and noise
# ----------------------------------------------------------------------------
def mismatch_header(header):
    """The corner's header with the kit's mismatch model sections."""
    out, changed = [], 0
    for line in header.split("\n"):
        match = re.match(r"(?i)(\.lib\s+\S+cornerMOShv\.lib\s+)(mos_\w+?)\s*$", line.strip())
        match = match or re.match(r"(?i)(\.lib\s+\S+cornerRES\.lib\s+)(res_\w+?)\s*$", line.strip())
        if match and not match[2].lower().endswith("_mismatch"):
            line = f"{match[1]}{match[2]}_mismatch"
            changed += 1
        out.append(line)
    if changed != 2:
        raise RunError("the header does not name the kit's MOS and resistor corners in the form expected")
    return "\n".join(out)


def stage_lines(index, roles, strings, levels):
    """One copy of the input stage and the divider, each device from the netlist."""
    k = index
    lines = [f"itail{k} vbat tail{k} dc {levels['tail']:.6g}",
             f"vin{k} fb{k} 0 dc {levels['vfb']:.5f}",
             *mosfet_lines(f"m1_{k}", [f"mir{k}", "vinp", f"tail{k}", "vbat"], roles["M1"]),
             *mosfet_lines(f"m2_{k}", [f"n1_{k}", f"fb{k}", f"tail{k}", "vbat"], roles["M2"]),
             *mosfet_lines(f"m3_{k}", [f"mir{k}", f"mir{k}", "0", "0"], roles["M3"]),
             *mosfet_lines(f"m4_{k}", [f"n1_{k}", f"mir{k}", "0", "0"], roles["M4"]),
             f"vn1_{k} n1h{k} 0 dc {levels['n1']:.5f}", f"ln1_{k} n1_{k} n1h{k} 1e9"]
    units = strings["divider"]
    half = len(units) // 2
    taps = [f"top{k}"] + [f"d{k}_{j}" for j in range(1, len(units))] + ["0"]
    lines.append(f"vtop{k} top{k} 0 dc {levels['vout']:.5f}")
    for j, unit in enumerate(units):
        lines.append(f"xr{k}_{j} {taps[j]} {taps[j + 1]} 0 rppd w={unit.params['w'] * 1e6:.4g}u "
                     f"l={unit.params['l'] * 1e6:.4g}u")
    return lines, f"d{k}_{half}"


def input_stage(folder, header, roles, strings, levels, copies=OFFSET_COPIES):
    """Input offset and divider ratio of each mismatch copy, and the stage's nominal offset.

    Each copy's n1 is held at the regulator's level through a large inductor,
    so the DC current out of n1 is the imbalance; its share of the stage's
    transconductance, taken at the nominal copy, is the input offset.
    """
    def deck(text_header, count, name, nudge):
        lines = [f"* input stage and divider, {count} copies", text_header,
                 f"vbat vbat 0 {levels['vbat']:.4f}", f"vinp vinp 0 dc {levels['vinp']:.5f}"]
        taps = []
        for k in range(count):
            stage, tap = stage_lines(k, roles, strings, levels)
            lines += stage
            taps.append(tap)
        lines += [".control", "op"]
        for k in range(count):
            lines += [f"let current = i(vn1_{k})", f'echo "n1_current_{k} = $&current"']
        for k, tap in enumerate(taps):
            lines += [f"let ratio = v({tap})/v(top{k})", f'echo "divider_ratio_{k} = $&ratio"']
        if nudge:
            lines += [f"alter vin0 dc = {levels['vfb'] + nudge:.6f}", "op",
                      "let current = i(vn1_0)", 'echo "n1_current_nudged = $&current"']
        lines += [".endc", ".end", ""]
        return run(folder, name, "\n".join(lines))

    # the stage's transconductance from VFB, nominal
    nudge = 1e-4
    nominal = deck(header, 1, "input_stage.sp", nudge)
    first, nudged = need(nominal, ["n1_current_0", "n1_current_nudged"], "input_stage").values()
    transconductance = (nudged - first) / nudge
    if transconductance == 0:
        raise RunError("input_stage: the stage's transconductance came out zero")

    # VFB that nulls each copy's n1 current, less the reference
    values = deck(mismatch_header(header), copies, "input_stage_mismatch.sp", 0.0)
    currents = need(values, [f"n1_current_{k}" for k in range(copies)], "input_stage_mismatch")
    ratios = need(values, [f"divider_ratio_{k}" for k in range(copies)], "input_stage_mismatch")
    null = lambda current: levels["vfb"] - current / transconductance - levels["vinp"]
    return {"systematic": null(first), "offsets": [null(value) for value in currents.values()],
            "ratio": need(nominal, ["divider_ratio_0"], "input_stage")["divider_ratio_0"],
            "ratios": list(ratios.values()), "transconductance": transconductance}


def amplifier_noise(folder, header, roles, levels):
    """Input-referred noise density of the amplifier's input stage (V^2/Hz against Hz).

    The stage runs at the regulator's levels with n1 on stage 2's gate, held
    at its level for DC alone by a large inductor; ngspice refers the noise
    at n1 to the VFB source.
    """
    lines = ["* input stage noise", header, f"vbat vbat 0 {levels['vbat']:.4f}",
             f"vinp vinp 0 dc {levels['vinp']:.5f}", f"itail vbat tail dc {levels['tail']:.6g}",
             f"vin fb 0 dc {levels['vfb']:.5f} ac 1",
             *mosfet_lines("m1", ["mir", "vinp", "tail", "vbat"], roles["M1"]),
             *mosfet_lines("m2", ["n1", "fb", "tail", "vbat"], roles["M2"]),
             *mosfet_lines("m3", ["mir", "mir", "0", "0"], roles["M3"]),
             *mosfet_lines("m4", ["n1", "mir", "0", "0"], roles["M4"]),
             *mosfet_lines("m6", ["nd6", "n1", "0", "0"], roles["M6"]),
             f"vd6 nd6 0 dc {levels['gate']:.4f}",
             f"vn1 n1h 0 dc {levels['n1']:.5f}", "ln1 n1 n1h 1e9",
             ".control", f"noise v(n1) vin dec 10 {NOISE_START:g} {NOISE_STOP:g}",
             "setplot previous", "wrdata amplifier_noise.txt inoise_spectrum", ".endc", ".end", ""]
    run(folder, "amplifier_noise.sp", "\n".join(lines))
    frequency, spectrum = read_columns(pathlib.Path(folder) / "amplifier_noise.txt")
    return frequency, spectrum ** 2


def read_columns(path):
    """Frequency and value columns of an ngspice wrdata file."""
    if not path.exists():
        raise RunError(f"{path.name} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError(f"{path.name} is garbled: {error}") from error
    if table.shape[0] < 3 or table.shape[1] < 2 or not np.all(np.isfinite(table[:, :2])):
        raise RunError(f"{path.name} is garbled")
    return table[:, 0], table[:, 1]
