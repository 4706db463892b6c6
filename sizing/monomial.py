# ----------------------------------------------------------------------------
# monomial.py  log-space least-squares monomial fits of device data
# ----------------------------------------------------------------------------
import dataclasses

import numpy as np

from sizing import characterise

EXTENSIVE = {"id", "gm", "gds", "cgs", "cgd", "cdb"}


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
        raise ValueError("too few points for the fit")
    if np.any(target <= 0) or any(np.any(column <= 0) for column in columns):
        raise ValueError("monomial fit needs positive data")
    if not np.all(np.isfinite(target)) or not all(np.all(np.isfinite(c)) for c in columns):
        raise ValueError("non-finite data in the fit")
    matrix = np.column_stack([np.ones_like(target)] + [np.log(c) for c in columns])
    solution, *_ = np.linalg.lstsq(matrix, np.log(target), rcond=None)
    fit = Fit(float(np.exp(solution[0])), dict(zip(names, map(float, solution[1:]))))
    error = fit(**variables) / target - 1.0
    fit.rms_percent = float(100 * np.sqrt(np.mean(error ** 2)))
    fit.max_percent = float(100 * np.max(np.abs(error)))
    fit.points = int(target.size)
    return fit


# ----------------------------------------------------------------------------
# Fit regions
# ----------------------------------------------------------------------------
# Each region is the span of current density (A per um of width), length and
# drain voltage that one device role covers in the design. The solver keeps
# every device inside the region whose fit it uses. The input pair runs in
# weak inversion well below the stage 2 load, so the PMOS has two regions;
# one fit across both misses gm by up to 50 %.
@dataclasses.dataclass(frozen=True)
class Region:
    device: str
    density: tuple
    length: tuple
    vds: tuple


REGIONS = {
    "pass_idle": Region("sg13_hv_pmos", (1.5e-8, 1.0e-7), (0.45, 0.6), (1.0, 2.4)),
    "pass_full": Region("sg13_hv_pmos", (2.5e-6, 1.5e-5), (0.45, 0.6), (1.0, 2.4)),
    "pair_pmos": Region("sg13_hv_pmos", (5.0e-9, 1.0e-7), (0.8, 4.0), (0.5, 2.4)),
    "load_pmos": Region("sg13_hv_pmos", (1.0e-7, 2.0e-6), (0.8, 4.0), (0.5, 2.4)),
    "amp_nmos": Region("sg13_hv_nmos", (3.0e-8, 2.0e-6), (0.8, 4.0), (0.5, 2.4)),
    "load_lv": Region("sg13_lv_nmos", (1.0e-6, 1.0e-4), (0.13, 0.5), (0.2, 1.2)),
}


def fit_region(data, quantity, region):
    """Fit one quantity over a region, returned in terms of W, L, I and VDS."""
    table = characterise.table(data)
    density = table["id"]
    mask = ((density >= region.density[0]) & (density <= region.density[1])
            & (table["l"] >= region.length[0] - 1e-9) & (table["l"] <= region.length[1] + 1e-9)
            & (table["vds"] >= region.vds[0] - 1e-9) & (table["vds"] <= region.vds[1] + 1e-9)
            & (table["vdsat"] < table["vds"]))
    if quantity in ("gds", "cdb"):
        mask &= table["vds"] >= 0.5
    variables = {"i": density[mask], "l": table["l"][mask], "vds": table["vds"][mask]}
    per_width = fit_monomial(variables, table[quantity][mask])

    # y = W^x * c * (I/W)^d * L^b * VDS^e with x = 1 for extensive quantities
    d = per_width.exponents["i"]
    scale = 1.0 if quantity in EXTENSIVE else 0.0
    exponents = {"w": scale - d, "l": per_width.exponents["l"], "i": d,
                 "vds": per_width.exponents["vds"]}
    return Fit(per_width.coefficient, exponents, per_width.rms_percent,
               per_width.max_percent, per_width.points)


FITTED = ["gm", "gds", "cgs", "cgd", "cdb", "vgs", "vdsat"]


def fit_all(sweeps):
    """Fits keyed by (region, corner, quantity)."""
    fits = {}
    for name, region in REGIONS.items():
        for corner in characterise.CORNERS:
            data = sweeps[(region.device, corner)]
            for quantity in FITTED:
                fits[(name, corner, quantity)] = fit_region(data, quantity, region)
    return fits


def report(fits):
    lines = [f"{'region':10s} {'corner':6s} {'qty':6s} {'coeff':>10s} {'a_W':>7s} {'b_L':>7s}"
             f" {'d_I':>7s} {'e_VDS':>7s} {'rms %':>7s} {'max %':>7s} {'points':>6s}"]
    for (name, corner, quantity), fit in fits.items():
        e = fit.exponents
        lines.append(f"{name:10s} {corner:6s} {quantity:6s} {fit.coefficient:10.3e} {e['w']:7.3f}"
                     f" {e['l']:7.3f} {e['i']:7.3f} {e['vds']:7.3f} {fit.rms_percent:7.1f}"
                     f" {fit.max_percent:7.1f} {fit.points:6d}")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report(fit_all(characterise.sweep_all())))
