# ----------------------------------------------------------------------------
# characterise.py  ngspice sweeps and operating points of kit devices
# ----------------------------------------------------------------------------
import concurrent.futures
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "sizing"
WORKERS = 2

# Kit passives at typical, for the netlist reader
RPPD_SHEET = 260.0      # rppd, ohm per square
RPPD_CONTACT = 35e-6    # rppd, ohm m at each end, divided by the width
CMIM_DENSITY = 1.5e-15  # cap_cmim, F per um^2
RPPD_AREA_C = 90e-18    # rppd to its body, F per um^2
RPPD_EDGE_C = 25e-18    # rppd to its body, F per um of each edge
RPPD_HEAD = 0.86        # um of head the kit's model adds to the length


def rppd_capacitance(w, l):
    """Capacitance of one rppd unit to its body (F), the kit model's area and edge terms, w and l in um."""
    length = l + RPPD_HEAD
    return RPPD_AREA_C * length * w + 2 * RPPD_EDGE_C * (length + w)


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------
def kit(root=None):
    """Model and OSDI folders of ihp-sg13g2 under PDK_ROOT."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    base = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models, osdi = base / "models", base / "osdi"
    for path in (models / "cornerMOShv.lib", models / "cornerRES.lib", osdi / "psp103.osdi"):
        if not path.is_file():
            raise RuntimeError(f"kit file {path} not found under PDK_ROOT={root}")
    return models, osdi


def spiceinit():
    _, osdi = kit()
    return (f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            f"osdi {osdi}/mosvar.osdi\nosdi {osdi}/psp103.osdi\n"
            f"osdi {osdi}/psp103_nqs.osdi\nosdi {osdi}/r3_cmc.osdi\n")


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
CORNERS = {
    "tt":        {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vbat": 3.0, "temp": 27},
    "slow":      {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vbat": 2.2, "temp": -40},
    "fast":      {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vbat": 3.6, "temp": 105},
    "slow_hot":  {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vbat": 2.2, "temp": 105},
    "fast_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vbat": 3.6, "temp": -40},
}

# The transistor check runs tt at 3.6 V, so the model is also evaluated there.
CHECKS = {"tt_3v6": dict(CORNERS["tt"], vbat=3.6)}
POINTS = dict(CORNERS, **CHECKS)

VREF = 0.6
VOUT = 1.2


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
DEVICES = {
    "sg13_hv_nmos": {"polarity": 1, "lengths": [0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0],
                     "vds": [0.3, 0.5, 0.7, 1.0, 1.4, 1.8, 2.4, 3.0], "vgs_max": 2.4},
    "sg13_hv_pmos": {"polarity": -1, "lengths": [0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0],
                     "vds": [0.3, 0.5, 0.7, 1.0, 1.4, 1.8, 2.4, 3.0], "vgs_max": 2.4},
}

# Every sweep device has 10 um fingers and an even finger count, so the
# drain junction per um matches the interdigitated arrays of the design.
WIDTH = 20.0
FINGERS = 2
VGS_STEP = 0.01

OP_NAMES = ["ids", "gm", "gds", "cgs", "cgsol", "cgb", "cgd", "cgdol", "cjd", "vdss"]
QUANTITIES = ["id", "gm", "gds", "cgs", "cgd", "cdb", "vgs", "vdsat"]
COLUMNS = ["l", "vds"] + QUANTITIES


def deck(device, corner, vsb=0.0):
    models, _ = kit()
    spec = DEVICES[device]
    info = POINTS[corner]
    sign = spec["polarity"]
    lines = [f"{device} sweep at {corner}, body {vsb:.3f} V from the source",
             f".lib {models}/cornerMOShv.lib {info['mos']}",
             f".temp {info['temp']}",
             "vg g 0 0",
             f"vb b 0 {-sign * vsb:.4f}"]
    vectors = []
    for i, length in enumerate(spec["lengths"]):
        for j, vds in enumerate(spec["vds"]):
            name = f"m{i}{j}"
            lines.append(f"vd{name} d{name} 0 {sign * vds}")
            lines.append(f"x{name} d{name} g 0 b {device} w={WIDTH}u l={length}u ng={FINGERS}")
            vectors += [f"@n.x{name}.n{device}[{op}]" for op in OP_NAMES]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vg {sign * 0.05} {sign * spec['vgs_max']} {sign * VGS_STEP}",
              "wrdata sweep.txt " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text, folder):
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or re.search(r"^\s*Error\b", result.stdout + result.stderr, re.M):
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def parse_sweep(path, device):
    spec = DEVICES[device]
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
            try:
                get = lambda op: table[:, column[f"@n.xm{i}{j}.n{device}[{op}]"]]
                block = np.column_stack([
                    np.full_like(vgs, length), np.full_like(vgs, vds),
                    np.abs(get("ids")), get("gm"), get("gds"),
                    get("cgs") + get("cgsol") + get("cgb"),
                    get("cgd") + get("cgdol"),
                    get("cjd"), vgs, get("vdss")])
            except KeyError as error:
                raise ValueError(f"garbled sweep file {path}: no column {error}") from error
            rows.append(block)
    data = np.vstack(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"non-finite values in {path}")
    return data


def table(data):
    """Columns of a sweep as a dict, extensive values per um of width."""
    out = {name: data[:, k] for k, name in enumerate(COLUMNS)}
    for name in ("id", "gm", "gds", "cgs", "cgd", "cdb"):
        out[name] = out[name] / WIDTH
    return out


# ----------------------------------------------------------------------------
# Cached runs
# ----------------------------------------------------------------------------
def cached(name, text, runner):
    """Result of runner(text) kept in build/sizing under a hash of the deck."""
    CACHE.mkdir(parents=True, exist_ok=True)
    key = hashlib.sha1(text.encode()).hexdigest()[:12]
    target = CACHE / f"{name}_{key}.npz"
    if target.exists():
        stored = np.load(target, allow_pickle=False)
        if str(stored["key"]) == key:
            return {k: stored[k] for k in stored.files if k != "key"}
    with tempfile.TemporaryDirectory(prefix="sizing_", dir=CACHE) as folder:
        out = runner(text, pathlib.Path(folder))
    np.savez(target, key=key, **out)
    return out


def sweep(device, corner, vsb=0.0):
    def runner(text, folder):
        run_deck(text, folder)
        return {"data": parse_sweep(folder / "sweep.txt", device), "columns": json.dumps(COLUMNS)}

    tag = f"{device}_{corner}" + (f"_vsb{vsb:.3f}" if vsb else "")
    return cached(tag, deck(device, corner, vsb), runner)["data"]


def parallel(jobs, workers=WORKERS):
    """Run callables two at a time and return their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return [future.result() for future in [pool.submit(job) for job in jobs]]


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
def operating_point(title, corner, body, prints, analysis="op"):
    """Run one short deck and return the printed values by name.

    prints maps a name to an ngspice expression; every one must come back.
    """
    models, _ = kit()
    info = POINTS[corner]
    lines = [title,
             f".lib {models}/cornerMOShv.lib {info['mos']}",
             f".lib {models}/cornerRES.lib {info['res']}",
             f".lib {models}/cornerCAP.lib {info['cap']}",
             f".temp {info['temp']}"]
    lines += body
    lines += [".control", analysis]
    lines += [f"print {expression}" for expression in prints.values()]
    lines += [".endc", ".end"]
    text = "\n".join(lines) + "\n"

    def runner(deck_text, folder):
        result = run_deck(deck_text, folder)
        values = {}
        for name, expression in prints.items():
            pattern = re.escape(expression.lower()) + r"\s*=\s*([-+0-9.eE]+)"
            match = re.search(pattern, result.stdout.lower())
            if not match:
                raise RuntimeError(f"{title}: ngspice printed no value for {expression}")
            values[name] = np.array(float(match.group(1)))
        return values

    tag = re.sub(r"[^a-z0-9]+", "_", title.lower()).strip("_")
    out = cached(f"op_{tag}_{corner}", text, runner)
    return {name: float(value) for name, value in out.items()}
