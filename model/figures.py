# ----------------------------------------------------------------------------
# figures.py    Accuracy, rejection and output noise of the regulator
# ----------------------------------------------------------------------------
import math

import numpy as np

from sizing.constraints import BETA, loop_figures, network

BOLTZMANN = 1.380649e-23
FREQUENCIES = np.logspace(1, 7, 121)


# ----------------------------------------------------------------------------
# Rejection and loop gain
# ----------------------------------------------------------------------------
def supply_gain(e, cload, frequency):
    """VOUT over VBAT with the loop closed."""
    return network(e, 2j * math.pi * frequency, cload, True)[2]


def rejection_db(e, cload, frequency):
    """Supply rejection, 20 log |VBAT / VOUT|."""
    return -20 * math.log10(abs(supply_gain(e, cload, frequency)))


def loop_gain(e, cload, frequency):
    """Loop gain L with the loop opened at the divider; L > 0 at DC is negative feedback."""
    return -network(e, 2j * math.pi * frequency, cload, False)[2]


def loop(e, cload):
    """UGF, phase margin and DC loop gain, from the sizing's own reading of the loop."""
    return loop_figures(e, cload)


# ----------------------------------------------------------------------------
# Output noise
# ----------------------------------------------------------------------------
def input_to_output(e, cload, frequency):
    """VOUT per volt in series with the amplifier's input, loop closed: (L / beta) / (1 + L)."""
    gain = loop_gain(e, cload, frequency)
    return gain / BETA / (1 + gain)


def fit_white_flicker(frequency, density):
    """White and flicker coefficients (a, b) of density = a + b / f, fitted in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(density <= 0) or np.any(frequency <= 0):
        raise ValueError("a noise fit needs two or more positive points")
    basis = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(density), rcond=None)
    return float(white), float(flicker)


def thermal(resistance, temperature_c):
    """Thermal noise density of a resistor (V^2/Hz)."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def reference_noise(resistance, capacitance, temperature_c, frequency):
    """Noise of the soft-start resistance at its capacitor (V^2/Hz)."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return thermal(resistance, temperature_c) / (1 + (frequency / corner) ** 2)


def output_noise(e, cload, amplifier, divider_ohms, reference, temperature_c, frequencies=FREQUENCIES):
    """Output noise density (V^2/Hz) at each frequency.

    amplifier is (white, flicker) of the input stage, divider_ohms the
    divider's resistance seen from VFB, and reference (R, C) the soft-start
    RC with the reference source's own resistance in R. Every source sits in
    series with the amplifier's input, so each reaches VOUT through the same
    closed-loop gain.
    """
    white, flicker = amplifier
    out = []
    for frequency in frequencies:
        source = white + flicker / frequency + thermal(divider_ohms, temperature_c)
        source += reference_noise(*reference, temperature_c, frequency)
        out.append(source * abs(input_to_output(e, cload, frequency)) ** 2)
    return np.asarray(out)


def rms(frequencies, density):
    """Root of the density integrated over the frequencies given (trapezoids)."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("rms needs rising frequencies")
    return math.sqrt(float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequencies))))


# ----------------------------------------------------------------------------
# Accuracy
# ----------------------------------------------------------------------------
def accuracy(reference, systematic, offsets, ratio, ratios):
    """Output (V): systematic value, and three sigma over the mismatch copies.

    Each copy's VOUT is its reference plus input offset over its divider
    ratio; the systematic value takes the nominal offset and ratio.
    """
    if len(offsets) != len(ratios) or len(offsets) < 2:
        raise ValueError("accuracy needs two or more mismatch copies, each with its ratio")
    outputs = np.array([(reference + offset) / share for offset, share in zip(offsets, ratios)])
    return {"systematic": (reference + systematic) / ratio, "mean": float(outputs.mean()),
            "three_sigma": 3 * float(outputs.std(ddof=1))}


def worst(errors):
    """The key and value of the largest absolute error."""
    if not errors:
        raise ValueError("no errors to pick from")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]
