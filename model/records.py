# ----------------------------------------------------------------------------
# records.py    Model records too long for CI
# ----------------------------------------------------------------------------
"""usage: python -m model.records FOLDER [--figures]

Reads the model bench's run folders under FOLDER (make model-records writes
them), prints the rejection against frequency and the output noise at every
corner, model beside transistors, and the accuracy over temperature, and
with --figures draws doc/figures/model_rejection.png and doc/figures/noise.png.
"""
import math
import pathlib
import re
import sys

import numpy as np

from model import figures, runs

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECADES = [10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7]
CORNERS = ["tt", "slow", "fast", "slow_hot", "fast_cold"]
TEMPERATURES = ["typical_cold", "tt", "typical_hot"]
PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def printed(folder):
    log = folder / "command.log"
    if not log.exists():
        raise runs.RunError(f"{log} was not written")
    return {name: float(value) for name, value in PRINTED.findall(log.read_text())}


def at(frequency, values, point):
    return float(np.interp(math.log10(point), np.log10(frequency), values))


def corner_folders(base, names):
    out = {}
    for name in names:
        matches = sorted(base.glob(f"*/spec/model/{name}"))
        if not matches:
            raise runs.RunError(f"no model run for {name} under {base}")
        out[name] = matches[0]
    return out


def rejection_table(folders):
    lines = ["Rejection at 10 mA and 200 pF (dB), model / transistors",
             "corner     " + "".join(f"{f:>14g}" for f in DECADES)]
    for name, folder in folders.items():
        model = runs.read_columns(folder / "model_rejection_200.txt")
        transistors = runs.read_columns(folder / "rejection_200.txt")
        cells = [f"{at(*model, f):6.1f} /{at(*transistors, f):6.1f}" for f in DECADES]
        lines.append(f"{name:11s}" + "".join(f"{cell:>14s}" for cell in cells))
    return lines


def noise_table(folders):
    lines = ["Output noise at 10 mA and 50 pF, model / transistors",
             "corner      1 kHz nV/rtHz   100 kHz nV/rtHz   RMS 10 Hz-10 MHz uV"]
    for name, folder in folders.items():
        model = runs.read_columns(folder / "model_noise.txt")
        transistors = runs.read_columns(folder / "noise.txt")
        cells = [f"{at(*model, f) * 1e9:.0f} / {at(*transistors, f) * 1e9:.0f}" for f in (1e3, 1e5)]
        total = [figures.rms(frequency, density ** 2) * 1e6 for frequency, density in (model, transistors)]
        lines.append(f"{name:11s} {cells[0]:>14s}   {cells[1]:>15s}   {total[0]:.0f} / {total[1]:.0f}")
    return lines


def accuracy_table(folders):
    lines = ["Output at 10 mA, model: systematic, three sigma of the mismatch copies, and the",
             "transistors' operating point",
             "corner        systematic V   3 sigma mV   low V     high V    transistors V"]
    for name, folder in folders.items():
        value = printed(folder)
        lines.append(f"{name:13s} {value['vout_systematic_v']:.4f}         {value['vout_three_sigma_mv']:5.1f}"
                     f"        {value['vout_low_v']:.4f}    {value['vout_high_v']:.4f}    {value['vout_op_v']:.4f}")
    return lines


def draw(folders):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = ROOT / "doc" / "figures"
    for name, (model_file, transistor_file, label, scale, path) in {
        "rejection": ("model_rejection_200.txt", "rejection_200.txt", "Rejection (dB)", 1.0,
                      out / "model_rejection.png"),
        "noise": ("model_noise.txt", "noise.txt", "Output noise (nV/rtHz)", 1e9, out / "noise.png"),
    }.items():
        figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
        for index, (corner, folder) in enumerate(folders.items()):
            colour = f"C{index}"
            frequency, values = runs.read_columns(folder / transistor_file)
            axes.semilogx(frequency, values * scale, color=colour, label=f"{corner}, transistors")
            frequency, values = runs.read_columns(folder / model_file)
            axes.semilogx(frequency, values * scale, color=colour, linestyle="--", label=f"{corner}, model")
        if name == "noise":
            axes.set_yscale("log")
        axes.set_xlabel("Frequency (Hz)")
        axes.set_ylabel(label)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=6, ncol=2)
        figure.tight_layout()
        figure.savefig(path)
        plt.close(figure)
        print(f"wrote {path.relative_to(ROOT)}")


def main(argv):
    if not argv or argv[0].startswith("-"):
        raise SystemExit(__doc__.split("\n\n")[0])
    base = pathlib.Path(argv[0])
    corners = corner_folders(base, CORNERS)
    temperatures = corner_folders(base, TEMPERATURES)
    lines = rejection_table(corners) + [""] + noise_table(corners) + [""] + accuracy_table(temperatures)
    text = "\n".join(lines) + "\n"
    (base / "records.txt").write_text(text)
    print(text, end="")
    if "--figures" in argv:
        draw(corners)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except runs.RunError as error:
        raise SystemExit(f"model records: {error}")
