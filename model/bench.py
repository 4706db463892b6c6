# ----------------------------------------------------------------------------
# bench.py    Model against the transistors at one corner
# ----------------------------------------------------------------------------
"""usage: python -m model.bench

A signoff command bench: reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_TEMP, and prints its figures as "name = value".
"""
import json
import math
import os
import pathlib
import sys

import numpy as np

from model import core, elements, figures, runs
from sizing.constraints import REFERENCE_SOURCE, inner_peak

CMIM_NOMINAL = 1.5e-15      # F per um^2, the density the deck's on-chip load is drawn for
NOISE_CLOAD = runs.CLOADS[0]
NOISE_FIT_STOP = 1e6


def levels_of(regulator, roles):
    voltages, devices = regulator["voltages"], regulator["devices"]
    current = lambda role: abs(sum(devices[device.path]["ids"] for device in roles[role]))
    return {"vbat": voltages["VBAT"], "vinp": voltages["vref_ss"], "vfb": voltages["VFB"],
            "n1": voltages["xea_n1"], "nrep": voltages["xea_nrep"], "gate": voltages["gate"],
            "vout": voltages["VOUT"],
            "tail": current("M5"), "pair": current("M2")}


def density_scale(units):
    """Measured cap_cmim density over the nominal one, from the largest unit."""
    sizes = [(size, value) for size, value in units.items() if size[0] == "cap_cmim"]
    (_, w, l), value = max(sizes, key=lambda item: item[0][1] * item[0][2])
    return value / (w * l * CMIM_NOMINAL)


def write_curve(path, frequencies, values):
    path.write_text("".join(f"{f:.6e} {v:.6e}\n" for f, v in zip(frequencies, values)))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    text = netlist.read_text()
    parts, paths = core.devices(text)
    roles = core.roles(parts)
    strings = core.resistor_strings(parts)
    banks = core.capacitor_banks(parts)
    # the extraction is flat, the schematic keeps its blocks
    print(f"core_extracted = {int(all('.' not in device.path for device in parts))}")

    # block runs
    units = runs.passives(folder, header, parts)
    bias = [device for device in core.devices(text, core.BIAS)[0]
            if device.model in core.MOSFETS and core.TAIL_REFERENCE in (device.nets[0], device.nets[2])]
    regulator = runs.regulator(folder, header, netlist, parts, paths, bias)
    levels = levels_of(regulator, roles)
    delay = runs.pair_delay(folder, header, roles["M2"], levels["pair"], levels["vfb"], levels["n1"],
                            levels["vbat"])
    stage = runs.input_stage(folder, header, roles, strings, levels)
    frequency, density = runs.amplifier_noise(folder, header, roles, levels)
    e = elements.measured(parts, regulator, units, delay, REFERENCE_SOURCE)
    (folder / "elements.json").write_text(json.dumps(e, indent=1, sort_keys=True))

    # operating point and parameters
    print(f"vout_op_v = {regulator['vout']:.6g}")
    print(f"tail_ua = {levels['tail'] * 1e6:.4g}")
    for key, scale, unit in (("gm1", 1e6, "us"), ("gm6", 1e6, "us"), ("gmp", 1e3, "ms"),
                             ("gm_sense", 1e6, "us"), ("c_n1", 1e15, "ff"), ("cg_vbat", 1e15, "ff"),
                             ("cg_ground", 1e15, "ff"), ("cc", 1e12, "pf"), ("cd", 1e12, "pf"),
                             ("rd", 1e-3, "kohm")):
        print(f"{key}_{unit} = {e[key] * scale:.5g}")
    print(f"pair_delay_ns = {delay * 1e9:.4g}")
    print(f"tail_share = {e['tail_share']:.4g}")
    print(f"load_share = {e['load_share']:.4g}")
    print(f"copy = {e['copy']:.4g}")
    print(f"replica_share = {e['replica_share']:.4g}")
    print(f"fixed_replica = {e['fixed_replica']:.4g}")
    print(f"doublet_v = {levels['n1'] - levels['nrep']:.4g}")

    # rejection at 100 kHz against the transistors
    scale = density_scale(units)
    errors = {}
    for cload in runs.CLOADS:
        tag = int(round(cload * 1e12))
        model = figures.rejection_db(e, cload * scale, 1e5)
        transistors = regulator["rejection_100k"][cload]
        errors[tag] = model - transistors
        loop = figures.loop(e, cload * scale)
        print(f"rejection_100k_model_db_{tag}pf = {model:.4g}")
        print(f"rejection_100k_transistors_db_{tag}pf = {transistors:.4g}")
        print(f"rejection_1k_model_db_{tag}pf = {figures.rejection_db(e, cload * scale, 1e3):.4g}")
        print(f"ugf_model_hz_{tag}pf = {loop['ugf']:.4g}")
        print(f"phase_margin_model_deg_{tag}pf = {loop['pm']:.4g}")
        print(f"dc_loop_gain_model_db_{tag}pf = {loop['dc_gain_db'] * loop['dc_sign']:.4g}")
        inner, at = inner_peak(e, cload * scale)
        print(f"inner_peak_model_db_{tag}pf = {inner:.4g}")
        print(f"inner_peak_model_hz_{tag}pf = {at:.4g}")
    for cload in runs.CLOADS:
        curve = [figures.rejection_db(e, cload * scale, f) for f in figures.FREQUENCIES]
        write_curve(folder / f"model_rejection_{int(round(cload * 1e12))}.txt", figures.FREQUENCIES, curve)
    tag, error = figures.worst(errors)
    print(f"rejection_100k_worst_cload_pf = {tag}")
    print(f"rejection_100k_signed_error_db = {error:.4g}")
    print(f"rejection_100k_error_db = {abs(error):.4g}")

    # output noise
    fitted = frequency <= NOISE_FIT_STOP
    amplifier = figures.fit_white_flicker(frequency[fitted], density[fitted])
    divider = sum(units[core.geometry_key(device)] for device in strings["divider"]) / 4
    soft_start = sum(units[core.geometry_key(device)] for device in strings["rss"]) + REFERENCE_SOURCE
    capacitor = sum(units[core.geometry_key(device)] for device in banks["css"])
    noise = figures.output_noise(e, NOISE_CLOAD * scale, amplifier, divider, (soft_start, capacitor),
                                 temperature)
    at_100k = float(np.interp(5.0, np.log10(figures.FREQUENCIES), noise))
    write_curve(folder / "model_noise.txt", figures.FREQUENCIES, np.sqrt(noise))
    transistor_frequency, transistor_density = runs.read_columns(folder / "noise.txt")
    print(f"amplifier_white_nv = {math.sqrt(amplifier[0]) * 1e9:.4g}")
    print(f"amplifier_flicker_nv_1hz = {math.sqrt(max(amplifier[1], 0.0)) * 1e9:.4g}")
    print(f"noise_100k_model_nv = {math.sqrt(at_100k) * 1e9:.4g}")
    print(f"noise_100k_transistors_nv = "
          f"{float(np.interp(5.0, np.log10(transistor_frequency), transistor_density)) * 1e9:.4g}")
    print(f"noise_rms_model_uv = {figures.rms(figures.FREQUENCIES, noise) * 1e6:.4g}")
    print(f"noise_rms_transistors_uv = {figures.rms(transistor_frequency, transistor_density ** 2) * 1e6:.4g}")

    # accuracy
    result = figures.accuracy(levels["vinp"], stage["systematic"], stage["offsets"], stage["ratio"],
                              stage["ratios"])
    print(f"offset_systematic_mv = {stage['systematic'] * 1e3:.4g}")
    print(f"offset_sigma_mv = {float(np.std(stage['offsets'], ddof=1)) * 1e3:.4g}")
    print(f"vout_systematic_v = {result['systematic']:.6g}")
    print(f"vout_three_sigma_mv = {result['three_sigma'] * 1e3:.4g}")
    print(f"vout_low_v = {result['mean'] - result['three_sigma']:.6g}")
    print(f"vout_high_v = {result['mean'] + result['three_sigma']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, core.CoreError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
