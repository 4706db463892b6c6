# ----------------------------------------------------------------------------
# monomial.py  log-space monomial fits of device sweeps
# ----------------------------------------------------------------------------
import dataclasses

import numpy as np

from sizing import characterise

EXTENSIVE = {"id", "gm", "gds", "cgs", "cgd", "cdb"}
FITTED = ["gm", "gds", "cgs", "cgd", "cdb", "vgs", "vdsat"]
SATURATION_MARGIN = 0.15


@dataclasses.dataclass
class Fit:
    """y = coefficient * prod(x_k ** exponent_k) over the named variables."""
    coefficient: float
    exponents: dict
    rms_percent: float = 0.0
    max_percent: float = 0.0
    points: int = 0

    def __call__(self, **values):
        result = self.coefficient
        for name, exponent in self.exponents.items():
            result = result * values[name] ** exponent
        return result


def fit_monomial(variables, target):
    """Fit target = c * prod(variables[k] ** a_k) by least squares on logs."""
    names = list(variables)
    target = np.asarray(target, dtype=float)
    columns = [np.asarray(variables[name], dtype=float) for name in names]
    if target.size < len(names) + 1:
        raise ValueError(f"too few points for the fit ({target.size})")
    if not np.all(np.isfinite(target)) or not all(np.all(np.isfinite(c)) for c in columns):
        raise ValueError("non-finite data in the fit")
    if np.any(target <= 0) or any(np.any(column <= 0) for column in columns):
        raise ValueError("monomial fit needs positive data")
    matrix = np.column_stack([np.ones_like(target)] + [np.log(c) for c in columns])
    solution, *_ = np.linalg.lstsq(matrix, np.log(target), rcond=None)
    fit = Fit(float(np.exp(solution[0])), dict(zip(names, map(float, solution[1:]))))
    error = fit(**variables) / target - 1.0
    fit.rms_percent = float(100 * np.sqrt(np.mean(error ** 2)))
    fit.max_percent = float(100 * np.max(np.abs(error)))
    fit.points = int(target.size)
    return fit


# ----------------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------------
# Each region spans current density (A per um of width), length and the
# drain voltage of one device role, inside one inversion level, so that one
# monomial holds across it. The sizing keeps every device inside its region.
@dataclasses.dataclass(frozen=True)
class Region:
    device: str
    density: tuple
    length: tuple
    vds: tuple
    body: str = "source"


REGIONS = {
    "pass_idle":  Region("sg13_hv_pmos", (2.0e-8, 7.0e-8), (0.45, 0.6), (0.7, 2.4)),
    "pass_full":  Region("sg13_hv_pmos", (3.0e-6, 1.0e-5), (0.45, 0.6), (0.7, 2.4)),
    "pair_idle":  Region("sg13_hv_pmos", (3.0e-9, 4.0e-8), (1.0, 4.0), (0.5, 1.4), "pair"),
    "pair_full":  Region("sg13_hv_pmos", (2.0e-8, 3.0e-7), (1.0, 4.0), (0.5, 1.4), "pair"),
    "mirror_idle": Region("sg13_hv_nmos", (5.0e-9, 3.0e-7), (1.0, 4.0), (0.5, 1.0)),
    "mirror_full": Region("sg13_hv_nmos", (5.0e-8, 1.0e-6), (1.0, 4.0), (0.5, 1.0)),
    "amp_idle":   Region("sg13_hv_nmos", (5.0e-9, 3.0e-7), (0.5, 4.0), (0.7, 3.0)),
    "amp_full":   Region("sg13_hv_nmos", (5.0e-8, 1.5e-6), (0.5, 4.0), (0.7, 3.0)),
    "load_idle":  Region("sg13_hv_pmos", (1.0e-8, 1.0e-6), (0.5, 4.0), (0.5, 1.4)),
    "load_full":  Region("sg13_hv_pmos", (1.0e-7, 3.0e-6), (0.5, 4.0), (0.5, 1.8)),
}


def mask_of(table, region):
    density = table["id"]
    mask = ((density >= region.density[0]) & (density <= region.density[1])
            & (table["l"] >= region.length[0] - 1e-9) & (table["l"] <= region.length[1] + 1e-9)
            & (table["vds"] >= region.vds[0] - 1e-9) & (table["vds"] <= region.vds[1] + 1e-9)
            & (table["vds"] >= table["vdsat"] + SATURATION_MARGIN))
    return mask


def fit_region(data, quantity, region):
    """One quantity over a region, in terms of W and L (um), I (A) and VDS."""
    table = characterise.table(data)
    mask = mask_of(table, region)
    variables = {"i": table["id"][mask], "l": table["l"][mask], "vds": table["vds"][mask]}
    per_width = fit_monomial(variables, table[quantity][mask])

    # y = W^x * c * (I/W)^d * L^b * VDS^e, x = 1 for extensive quantities
    d = per_width.exponents["i"]
    scale = 1.0 if quantity in EXTENSIVE else 0.0
    exponents = {"w": scale - d, "l": per_width.exponents["l"], "i": d,
                 "vds": per_width.exponents["vds"]}
    return Fit(per_width.coefficient, exponents, per_width.rms_percent,
               per_width.max_percent, per_width.points)


def pair_body(corner):
    """Source-to-body voltage of the input pair, from an operating point."""
    info = characterise.POINTS[corner]
    current = 0.5e-6
    values = characterise.operating_point(
        "input pair source level", corner,
        [f"vbat vbat 0 {info['vbat']}",
         f"vin in 0 {characterise.VREF}",
         f"itail vbat s dc {current}",
         "vd d 0 0.7",
         "xm d in s vbat sg13_hv_pmos w=16u l=2u ng=2"],
        {"source": "v(s)"})
    return info["vbat"] - values["source"]


def sweeps_for(corners):
    """Sweeps keyed by (device, corner, body) for every region and corner."""
    jobs = {}
    for corner in corners:
        for region in REGIONS.values():
            vsb = round(pair_body(corner), 3) if region.body == "pair" else 0.0
            key = (region.device, corner, region.body)
            jobs[key] = (lambda d=region.device, c=corner, v=vsb: characterise.sweep(d, c, v))
    keys = list(jobs)
    return dict(zip(keys, characterise.parallel([jobs[k] for k in keys])))


def fit_all(corners=None):
    """Fits keyed by (region, corner, quantity)."""
    corners = list(corners or characterise.POINTS)
    sweeps = sweeps_for(corners)
    fits = {}
    for name, region in REGIONS.items():
        for corner in corners:
            data = sweeps[(region.device, corner, region.body)]
            for quantity in FITTED:
                fits[(name, corner, quantity)] = fit_region(data, quantity, region)
    return fits


def report(fits):
    lines = [f"{'region':11s} {'corner':9s} {'qty':6s} {'coeff':>10s} {'a_W':>7s} {'b_L':>7s}"
             f" {'d_I':>7s} {'e_VDS':>7s} {'rms %':>7s} {'worst %':>8s} {'points':>6s}"]
    for (name, corner, quantity), fit in fits.items():
        e = fit.exponents
        lines.append(f"{name:11s} {corner:9s} {quantity:6s} {fit.coefficient:10.3e} {e['w']:7.3f}"
                     f" {e['l']:7.3f} {e['i']:7.3f} {e['vds']:7.3f} {fit.rms_percent:7.1f}"
                     f" {fit.max_percent:8.1f} {fit.points:6d}")
    return "\n".join(lines)


def summary(fits):
    """Worst and RMS error of each region and quantity over the corners."""
    out = {}
    for (name, corner, quantity), fit in fits.items():
        entry = out.setdefault((name, quantity), [0.0, 0.0])
        entry[0] = max(entry[0], fit.rms_percent)
        entry[1] = max(entry[1], fit.max_percent)
    return out


if __name__ == "__main__":
    print(report(fit_all()))


# ----------------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------------
class Lookup:
    """Sweep data interpolated in log density, log L and VDS.

    The figures that the sizing predicts use this lookup at the rounded
    sizes, while the program itself uses the fits.
    """

    def __init__(self, data):
        self.table = characterise.table(data)
        self.lengths = np.unique(self.table["l"])
        self.drains = np.unique(self.table["vds"])
        self.curves = {}
        for length in self.lengths:
            for vds in self.drains:
                mask = (self.table["l"] == length) & (self.table["vds"] == vds)
                order = np.argsort(self.table["id"][mask])
                self.curves[(length, vds)] = {k: v[mask][order] for k, v in self.table.items()}

    @staticmethod
    def _bracket(grid, value, log):
        value = min(max(value, grid[0]), grid[-1])
        k = int(np.clip(np.searchsorted(grid, value) - 1, 0, len(grid) - 2))
        a, b = grid[k], grid[k + 1]
        t = (np.log(value / a) / np.log(b / a)) if log else (value - a) / (b - a)
        return k, float(t)

    def __call__(self, quantity, current, w, l, vds):
        density = current / w
        i, u = self._bracket(self.lengths, l, True)
        j, v = self._bracket(self.drains, vds, False)
        out = 0.0
        for di, wu in ((0, 1 - u), (1, u)):
            for dj, wv in ((0, 1 - v), (1, v)):
                curve = self.curves[(self.lengths[i + di], self.drains[j + dj])]
                x = np.log(np.maximum(curve["id"], 1e-18))
                y = curve[quantity]
                out += wu * wv * float(np.interp(np.log(density), x, y))
        return out * w if quantity in EXTENSIVE else out
