# ----------------------------------------------------------------------------
# characterise.py  ngspice operating-point sweeps of the kit's MOSFETs
# ----------------------------------------------------------------------------
import concurrent.futures
import hashlib
import json
import pathlib
import shutil
import subprocess
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "sizing"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi"

# Kit passives at typical, for the sizing and the netlist reader
RPPD_SHEET = 260.0      # rppd, ohm per square
RPPD_CONTACT = 35e-6    # rppd, ohm m at each end, divided by the width
CMIM_DENSITY = 1.5e-15  # cap_cmim, F per um^2

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {OSDI}/mosvar.osdi
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
"""

# ----------------------------------------------------------------------------
# Corners and devices
# ----------------------------------------------------------------------------
CORNERS = {
    "tt":   {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vbat": 3.0, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vbat": 2.2, "temp": -40},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vbat": 3.6, "temp": 105},
}

DEVICES = {
    "sg13_hv_nmos": {"polarity": 1, "lengths": [0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0],
                     "vds": [0.3, 0.5, 0.8, 1.0, 1.4, 1.8, 2.4], "vgs_max": 2.0},
    "sg13_hv_pmos": {"polarity": -1, "lengths": [0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0],
                     "vds": [0.3, 0.5, 0.8, 1.0, 1.4, 1.8, 2.4], "vgs_max": 2.0},
    "sg13_lv_nmos": {"polarity": 1, "lengths": [0.13, 0.18, 0.25, 0.5, 1.0, 2.0],
                     "vds": [0.2, 0.4, 0.6, 1.2], "vgs_max": 1.2},
}

# Every sweep device has 10 um fingers and an even finger count, so the
# drain junction per um matches the interdigitated arrays of the design.
WIDTH = 20.0
FINGERS = 2
VGS_STEP = 0.01

# Operating-point quantities read from the PSP instance
OP_NAMES = ["ids", "gm", "gds", "cgs", "cgsol", "cgb", "cgd", "cgdol", "cjd", "vdss"]
QUANTITIES = ["id", "gm", "gds", "cgs", "cgd", "cdb", "vgs", "vdsat"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(device, corner):
    spec = DEVICES[device]
    info = CORNERS[corner]
    sign = spec["polarity"]
    lines = [f"{device} sweep at {corner}",
             f".lib {MODELS}/cornerMOSlv.lib {info['mos']}",
             f".lib {MODELS}/cornerMOShv.lib {info['mos']}",
             f".temp {info['temp']}",
             "vg g 0 0"]
    vectors = []
    for i, length in enumerate(spec["lengths"]):
        for j, vds in enumerate(spec["vds"]):
            name = f"m{i}{j}"
            lines.append(f"vd{name} d{name} 0 {sign * vds}")
            lines.append(f"x{name} d{name} g 0 0 {device} w={WIDTH}u l={length}u ng={FINGERS}")
            inner = "n" + device
            vectors += [f"@n.x{name}.{inner}[{op}]" for op in OP_NAMES]
    start, stop = sign * 0.05, sign * spec["vgs_max"]
    step = sign * VGS_STEP
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vg {start} {stop} {step}",
              "wrdata sweep.txt " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text, folder):
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def parse_sweep(path, device):
    spec = DEVICES[device]
    sign = spec["polarity"]
    with open(path) as handle:
        header = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[1] != len(header) or table.shape[0] < 10:
        raise ValueError(f"garbled sweep file {path}")
    column = {name: k for k, name in enumerate(header)}
    vgs = np.abs(table[:, 0])
    rows = []
    for i, length in enumerate(spec["lengths"]):
        for j, vds in enumerate(spec["vds"]):
            get = lambda op: table[:, column[f"@n.xm{i}{j}.n{device}[{op}]"]]
            block = np.column_stack([
                np.full_like(vgs, length), np.full_like(vgs, vds),
                np.abs(get("ids")), get("gm"), get("gds"),
                get("cgs") + get("cgsol") + get("cgb"),
                get("cgd") + get("cgdol"),
                get("cjd"), vgs, get("vdss")])
            rows.append(block)
    data = np.vstack(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"non-finite values in {path}")
    return data


COLUMNS = ["l", "vds"] + QUANTITIES


def cache_key(device, corner):
    text = deck(device, corner)
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def sweep(device, corner, refresh=False):
    CACHE.mkdir(parents=True, exist_ok=True)
    target = CACHE / f"{device}_{corner}.npz"
    key = cache_key(device, corner)
    if target.exists() and not refresh:
        stored = np.load(target)
        if str(stored["key"]) == key:
            return stored["data"]
    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        run_deck(deck(device, corner), folder)
        data = parse_sweep(pathlib.Path(folder) / "sweep.txt", device)
    np.savez(target, data=data, key=key, width=WIDTH,
             columns=json.dumps(COLUMNS))
    return data


def table(data):
    """Columns of a sweep as a dict, extensive values per um of width."""
    out = {name: data[:, k] for k, name in enumerate(COLUMNS)}
    for name in ("id", "gm", "gds", "cgs", "cgd", "cdb"):
        out[name] = out[name] / WIDTH
    return out


def sweep_all(refresh=False, workers=2):
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(sweep, *job, refresh) for job in jobs}
        return {job: future.result() for job, future in futures.items()}


if __name__ == "__main__":
    results = sweep_all()
    for (device, corner), data in results.items():
        print(f"{device:14s} {corner:5s} {data.shape[0]:6d} points")
