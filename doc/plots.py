# ----------------------------------------------------------------------------
# plots.py    Datasheet curves from the typical-corner bench runs
# ----------------------------------------------------------------------------
# Reads the decks that `signoff sim signoff/wealdo.toml BENCH --corner tt`
# leaves under build/signoff, swaps each deck's measurements for a data dump,
# reruns it in ngspice and draws the curve. `make plots` runs both steps.

import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
FIGURES = ROOT / "doc" / "figures"


# ----------------------------------------------------------------------------
# Deck rerun
# ----------------------------------------------------------------------------

def deck_of(folder):
    """The deck signoff ran there: run.sp for a deck bench, seeded.sp for the AC benches' command."""
    for name in ("run.sp", "seeded.sp"):
        if (folder / name).is_file():
            return folder / name
    return None


def run_folder(bench, point):
    folder = RUNS / f"wealdo.sim.{bench}" / "spec" / bench / point
    if deck_of(folder) is None:
        sys.exit(f"plots: no deck at {folder}, run signoff sim {bench} --corner tt first")
    return folder


def rerun(folder, analysis, vectors):
    deck = deck_of(folder).read_text()
    control = f".control\n{analysis}\nset wr_vecnames\nset wr_singlescale\nwrdata plot.txt {vectors}\n.endc\n"
    deck, count = re.subn(r"\.control\n.*?\.endc\n", control, deck, flags=re.S)
    if count != 1:
        sys.exit(f"plots: no single control block in {deck_of(folder)}")
    (folder / "plot.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[2] / "spice"))
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "plot.txt").is_file():
        sys.exit(f"plots: ngspice failed in {folder}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    with open(folder / "plot.txt") as data:
        names = data.readline().split()
        values = np.loadtxt(data, ndmin=2)
    return {name: values[:, index] for index, name in enumerate(names)}


def figure(title, xlabel, ylabel):
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(FIGURES / name)
    plt.close(fig)
    print(f"wrote doc/figures/{name}")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def startup():
    fig, axis = figure("Start-up, 10 us ramp, 200 pF, tt 27 C", "time (us)", "VOUT (V)")
    for vdd in ("2.2", "3.6"):
        for iload, load in (("0.0", "no load"), ("0.01", "10 mA")):
            data = rerun(run_folder("startup", f"tt_cload_2e-10_iload_{iload}_vdd_{vdd}"), "tran 10n 40u",
                         "v(vout)")
            axis.plot(data["time"] * 1e6, data["v(vout)"], label=f"VBAT {vdd} V, {load}")
    axis.axhline(1.32, color="grey", linestyle=":")
    axis.axhline(1.164, color="grey", linestyle=":")
    axis.axvline(20, color="grey", linestyle=":")
    axis.legend(fontsize=8)
    save(fig, "startup.png")


def load_step():
    data = rerun(run_folder("load_step", "tt_vdd_3.6"), "tran 10n 130u", "v(vout)")
    fig, axes = plt.subplots(1, 2, sharey=True, figsize=(5.0, 3.2), dpi=100)
    fig.suptitle("Load step 0 to 10 mA, 1 us edges, 50 pF, tt 3.6 V", fontsize=10)
    for axis, start, label in ((axes[0], 49, "rising load"), (axes[1], 89, "falling load")):
        axis.plot(data["time"] * 1e6, data["v(vout)"])
        axis.set_xlim(start, start + 6)
        axis.set_ylim(0.9, 1.5)
        axis.set_xlabel(f"time (us), {label}")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    save(fig, "load_step.png")


def rejection():
    fig, axis = figure("Supply rejection, 10 mA, tt 3.6 V", "frequency (Hz)", "rejection (dB)")
    for cload in ("5e-11", "2e-10"):
        data = rerun(run_folder("psrr", f"tt_cload_{cload}_iload_0.01_vdd_3.6"), "ac dec 20 100 10meg",
                     "vdb(vout)-vdb(vsrc)")
        key = [name for name in data if name != "frequency"][0]
        axis.semilogx(data["frequency"], -data[key], label=f"{float(cload) * 1e12:.0f} pF")
    axis.legend(fontsize=8)
    save(fig, "rejection.png")


LOOP_GAIN = """op
ac dec 20 10 100meg
let tv = -v(brk)/v(vsense)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 100meg
let ti = i(vdrv)/(-i(vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain = db(t)
let phase = 180/pi*ph(t)"""


def loop_gain():
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 4.2), dpi=100)
    fig.suptitle("Loop gain, 200 pF, tt 3.6 V", fontsize=10)
    for load, label in (("0.0", "no load"), ("0.01", "10 mA")):
        data = rerun(run_folder("loop", f"tt_cload_2e-10_iload_{load}_vdd_3.6"), LOOP_GAIN, "gain phase")
        upper.semilogx(data["frequency"], data["gain"], label=label)
        lower.semilogx(data["frequency"], data["phase"], label=label)
    upper.axhline(0, color="grey", linestyle=":")
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    save(fig, "loop_gain.png")


if __name__ == "__main__":
    FIGURES.mkdir(parents=True, exist_ok=True)
    startup()
    load_step()
    rejection()
    loop_gain()
