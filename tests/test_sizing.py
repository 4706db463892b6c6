# ----------------------------------------------------------------------------
# test_sizing.py  posynomials, fits, loop model and sizes table
# ----------------------------------------------------------------------------
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from sizing import characterise, check, circuit, constraints, gp, monomial, netlist, size, solved
from sizing.gp import FormError, variable

ROOT = pathlib.Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Posynomial form
# ----------------------------------------------------------------------------
def test_posynomial_refuses_a_difference():
    x, y = variable("x"), variable("y")
    with pytest.raises(FormError, match="difference"):
        x - y
    with pytest.raises(FormError, match="difference"):
        1.0 - x
    with pytest.raises(FormError):
        -x
    with pytest.raises(FormError):
        x + (-2.0)


def test_posynomial_refuses_a_max():
    x, y = variable("x"), variable("y")
    with pytest.raises(FormError, match="max"):
        max(x, y)
    with pytest.raises(FormError, match="max"):
        max(x, 3.0)
    with pytest.raises(FormError, match="max"):
        min(x + y, x)


def test_posynomial_refuses_a_posynomial_denominator():
    x, y = variable("x"), variable("y")
    with pytest.raises(FormError, match="denominator"):
        x / (x + y)
    with pytest.raises(FormError, match="denominator"):
        1.0 / (x + 1.0)
    with pytest.raises(FormError):
        (x + y) ** 0.5
    with pytest.raises(FormError):
        gp.Constraint("not a posynomial", 1.0)


def test_posynomial_keeps_its_form_under_monomial_division():
    x, y = variable("x"), variable("y")
    p = (2 * x + 3 * y) / (x * y ** 2)
    assert p({"x": 2.0, "y": 0.5}) == pytest.approx((4 + 1.5) / (2 * 0.25))
    assert (x ** 2 * y).is_monomial() and not p.is_monomial()
    assert ((x + y) ** 2)({"x": 1.0, "y": 2.0}) == pytest.approx(9.0)
    assert isinstance(x + y <= 2 * x, gp.Constraint)


def test_condensation_is_a_lower_bound_that_touches():
    x, y = variable("x"), variable("y")
    p = 3 * x + y ** 2 + 0.5
    at = {"x": 0.7, "y": 1.3}
    bound = gp.condense(p, at)
    assert bound.is_monomial()
    assert bound(at) == pytest.approx(p(at), rel=1e-12)
    rng = np.random.default_rng(5)
    for _ in range(200):
        point = {"x": float(rng.uniform(0.01, 10)), "y": float(rng.uniform(0.01, 10))}
        assert bound(point) <= p(point) * (1 + 1e-12)


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------
def test_kit_is_found_under_pdk_root():
    models, osdi = characterise.kit()
    assert (models / "cornerMOShv.lib").is_file() and (osdi / "psp103.osdi").is_file()


def test_missing_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError, match="not found"):
        characterise.kit(str(tmp_path / "nokit"))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        characterise.kit()


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------
def test_solver_finds_known_optimum():
    x, y = variable("x"), variable("y")
    result = gp.solve(x + y, [gp.Constraint("xy >= 1", 1 / (x * y))],
                      {"x": (1e-3, 1e3), "y": (1e-3, 1e3)}, starts=3)
    assert result.feasible
    assert result.values["x"] == pytest.approx(1.0, rel=1e-4)
    assert result.objective == pytest.approx(2.0, rel=1e-6)
    assert result.agreeing == 3


@pytest.mark.parametrize("weights", [(1.0, 4.0), (4.0, 1.0)])
def test_solver_unequal_optimum_in_both_orders(weights):
    # a x + b y with x y >= 1 has its minimum at x = sqrt(b/a), y = sqrt(a/b)
    a, b = weights
    x, y = variable("x"), variable("y")
    result = gp.solve(a * x + b * y, [gp.Constraint("xy", 1 / (x * y))],
                      {"x": (1e-3, 1e3), "y": (1e-3, 1e3)}, starts=2)
    assert result.values["x"] == pytest.approx(math.sqrt(b / a), rel=1e-4)
    assert result.values["y"] == pytest.approx(math.sqrt(a / b), rel=1e-4)


def test_solver_reports_infeasible_problem():
    x = variable("x")
    result = gp.solve(x, [gp.Constraint("x >= 10", 10 / x), gp.Constraint("x <= 2", x / 2)],
                      {"x": (0.1, 100)}, starts=2)
    assert not result.feasible
    # equal violation of both limits in log terms, log(10 / 2) / 2
    assert result.worst == pytest.approx(math.log(5) / 2, rel=1e-3)


def test_solver_refuses_unbounded_variable():
    x, y = variable("x"), variable("y")
    with pytest.raises(ValueError, match="without bounds"):
        gp.solve(x, [gp.Constraint("c", y / x)], {"x": (1, 2)})


# ----------------------------------------------------------------------------
# Monomial fit
# ----------------------------------------------------------------------------
def test_fit_recovers_known_monomial():
    rng = np.random.default_rng(3)
    x = rng.uniform(0.5, 20, 50)
    y = rng.uniform(1e-8, 1e-5, 50)
    z = rng.uniform(0.3, 3, 50)
    target = 2.5e-3 * x ** 0.7 * y ** -1.3 * z ** 0.25
    fit = monomial.fit_monomial({"x": x, "y": y, "z": z}, target)
    assert fit.coefficient == pytest.approx(2.5e-3, rel=1e-9)
    assert fit.exponents["x"] == pytest.approx(0.7, abs=1e-9)
    assert fit.exponents["y"] == pytest.approx(-1.3, abs=1e-9)
    assert fit.exponents["z"] == pytest.approx(0.25, abs=1e-9)
    assert fit.max_percent < 1e-6 and fit.rms_percent < 1e-6


def test_fit_reports_error_of_a_curved_target():
    x = np.logspace(-1, 1, 40)
    fit = monomial.fit_monomial({"x": x}, x + 1.0)
    assert 1.0 < fit.max_percent < 60.0
    assert fit.rms_percent < fit.max_percent


@pytest.mark.parametrize("target", [
    np.array([1.0, -2.0, 3.0, 4.0]),
    np.array([1.0, np.nan, 3.0, 4.0]),
    np.array([1.0]),
])
def test_fit_rejects_garbled_data(target):
    x = np.arange(1.0, 1.0 + target.size)
    with pytest.raises(ValueError):
        monomial.fit_monomial({"x": x}, target)


# ----------------------------------------------------------------------------
# arctan monomial
# ----------------------------------------------------------------------------
def test_arctan_bound_lies_above_arctan():
    x = np.logspace(-3, 1.5, 2000)
    ratio = constraints.atan_bound(x) / np.arctan(x)
    assert ratio.min() >= 1.0
    # tight near x = 0.6, where the bare monomial dips below arctan
    assert ratio.min() < 1.002
    assert constraints.atan_monomial(0.6) < math.atan(0.6)
    assert constraints.atan_monomial(1.0) == pytest.approx(0.8055)


# ----------------------------------------------------------------------------
# Loop model on a hand-computed two-pole case
# ----------------------------------------------------------------------------
TWO_POLE = {
    "gm1": 10e-6, "g1": 1e-9, "rd": 100e3, "cd": 1.0, "c_nd": 0.0, "c_n1": 0.0, "cgd6": 0.0,
    "c_mirror": 0.0, "gm3": 1.0, "gm6": 20e-6, "gds6": 10e-9, "gds7": 0.0, "gm7": 0.0, "gm7d": 1.0,
    "gm_replica": 1.0, "c_rep": 0.0, "c_ld_vbat": 0.0, "cr": 0.0,
    "gm7r": 0.0, "gds7r": 0.0, "gm_nr": 1.0, "g_nr": 0.0, "c_nr": 0.0, "c_nr_vbat": 0.0, "replica_share": 0.0,
    "gds_rf": 0.0, "g_drive_reference": 0.0, "fixed_mirror": 1.0, "fixed_copy": 0.0, "fixed_replica": 0.0,
    "r_divider": 0.0, "c_vfb": 0.0, "c_rd": 0.0,
    "gmp": 1e-3, "gdsp": 10e-6, "g_divider": 50e-6, "cc": 10e-12, "cgd_pass": 0.0, "cdb_pass": 0.0,
    "cg_vbat": 2e-12, "cg_ground": 0.0, "cf": 0.0, "wire_vout": 0.0,
    "gm_sense": 0.0, "gds_sense": 0.0, "p_sense": 1.0, "p_tail": 1.0, "tail_share": 0.0,
    "load_share": 0.0, "copy": 0.0, "tail_mirror": 1.0, "pair_tau": 0.0,
    "gm_cascode": 1.0, "gmb_cascode": 0.0, "g_ld": 0.0, "g_tail_reference": 0.0,
    "gds5": 0.0, "gmb1": 0.0, "cgs1": 0.0, "c_tail": 0.0, "c_tail_vbat": 0.0,
    "g_ref": 1.0, "c_ref": 0.0, "c_ref_vbat": 0.0,
}
TWO_POLE_CLOAD = 100e-12


def two_pole_gain(frequency, beta=0.5):
    """L = beta gm1 R1 gm6 (gmp - sCc) / det, written out by hand."""
    e = TWO_POLE
    s = 2j * math.pi * frequency
    r1 = 1 / (e["g1"] + 1 / e["rd"])
    gate = e["gds6"] + s * (e["cg_vbat"] + e["cc"])
    out = e["gdsp"] + e["g_divider"] + s * (TWO_POLE_CLOAD + e["cc"])
    det = gate * out + s * e["cc"] * (e["gmp"] - s * e["cc"])
    return beta * e["gm1"] * r1 * e["gm6"] * (e["gmp"] - s * e["cc"]) / det


def test_two_pole_loop_matches_hand_figures():
    # beta gm1 Rd gm6 = 0.5 x 10 uS x 100 kohm x 20 uS = 10 uS. The output conductance
    # (60 uS) loads the Miller loop: the s term is Cc gmp + (Cc + Cg) Go = 10.72e-15, so
    # UGF = 10 uS x 1 mS / (2 pi 10.72e-15) = 148.5 kHz, p2 = 10.72e-15 / ((Cc + Cg)
    # (CL + Cc) - Cc^2) = 8.79e6 rad/s = 1.40 MHz, zero gmp / Cc = 15.9 MHz, and
    # PM = 90 - atan(0.1485 / 1.40) - atan(0.1485 / 15.9) = 83.4 deg.
    figures = constraints.loop_figures(TWO_POLE, TWO_POLE_CLOAD)
    assert figures["dc_sign"] == 1.0
    assert figures["ugf"] == pytest.approx(148.5e3, rel=0.01)
    assert figures["pm"] == pytest.approx(83.4, abs=0.5)

    frequencies = np.logspace(3, 7, 40001)
    magnitude = np.abs([two_pole_gain(f) for f in frequencies])
    ugf = frequencies[np.argmin(np.abs(np.log(magnitude)))]
    pm = 180 + math.degrees(np.angle(two_pole_gain(ugf)))
    assert figures["ugf"] == pytest.approx(ugf, rel=0.005)
    assert figures["pm"] == pytest.approx(pm, abs=0.2)


def test_two_pole_loop_catches_beta_and_sign():
    figures = constraints.loop_figures(TWO_POLE, TWO_POLE_CLOAD)
    doubled = np.abs([two_pole_gain(f, beta=1.0) for f in np.logspace(3, 7, 4001)])
    ugf_doubled = np.logspace(3, 7, 4001)[np.argmin(np.abs(np.log(doubled)))]
    assert ugf_doubled > 1.6 * figures["ugf"]

    flipped = dict(TWO_POLE, gm6=-TWO_POLE["gm6"])
    wrong = constraints.loop_figures(flipped, TWO_POLE_CLOAD)
    assert wrong["dc_sign"] == -1.0
    assert abs(wrong["pm"] - figures["pm"]) > 30


def test_two_pole_rejection_is_gate_current_over_loop_transconductance():
    # With the loop closed, GATE follows VBAT and draws s (Cc + Cg ... ) only through Cc
    # to VOUT, so at 100 kHz rejection ~ 2 pi f Cc / (beta gm1 R1 gm6) = 6.28 uS / 10 uS.
    e = dict(TWO_POLE, cg_vbat=0.0)
    ratio = constraints.rejection(e, TWO_POLE_CLOAD, 100e3)
    assert ratio == pytest.approx(2 * math.pi * 100e3 * 10e-12 / 1e-5, rel=0.15)


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------
def test_sizes_file_reads_back():
    sizes = size.read_sizes()
    assert sizes["devices"]["MP"]["w"] >= 1000
    assert 5 <= sizes["passives"]["Cc"]["value"] <= 15
    assert sizes["passives"]["Cd"]["value"] <= 50
    assert {corner for corner, _, _ in sizes["figures"]} == set(size.SIZED + size.CHECKED)
    assert sizes["bias"]["i1"] > 0


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("# Generated by", "# Written by"), "not a generated sizes file"),
    (lambda text: text.replace("\nMP ", "\nXX ", 1), "lacks MP"),
    (lambda text: text.replace("# Predicted figures", "# Figures"), "no section Predicted figures"),
    (lambda text: re.sub(r"\ntt_3v6 +full +50 +\S+", "\ntt_3v6  full  50", text, count=1), "garbled|cells"),
    (lambda text: text.split("# Passives")[0], "no section"),
])
def test_sizes_reader_rejects_garbled_file(tmp_path, damage, message):
    garbled = tmp_path / "sizes.txt"
    garbled.write_text(damage(size.OUTPUT.read_text()))
    with pytest.raises(ValueError, match=message):
        size.read_sizes(garbled)


def test_sizes_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        size.read_sizes(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "netlist"


def test_netlist_reader_known_values():
    cells = netlist.parse_file(CASES / "cell.spice")
    assert set(cells) == {"test_leaf", "test_top"}
    leaf = cells["test_leaf"].elements
    assert leaf["xm1"].model == "sg13_hv_nmos"
    assert leaf["xm1"].params["w"] == pytest.approx(12e-6)
    assert leaf["xm1"].params["l"] == pytest.approx(0.8e-6)
    assert leaf["xm1"].fingers == 3
    assert leaf["xm2"].params["l"] == pytest.approx(2e-6)
    assert leaf["xm2"].fingers == 1
    # 260 ohm/sq over 52 squares plus 70 ohm of contact at each end
    assert leaf["xr1"].value() == pytest.approx(260 * 52 + 140)
    assert leaf["xc1"].value() == pytest.approx(300e-15)
    assert leaf["xcw1"].value() == pytest.approx(5e-15)

    devices = netlist.flatten(cells, "test_top")
    paths = [path for path, _, _ in devices]
    assert paths.count("xa.xm1") == 1 and "xb.xr2" in paths and "xm9" in paths
    assert len(devices) == 2 * 7 + 1


@pytest.mark.parametrize("line", [
    "xm1 d g s b sg13_hv_nmos w=1u l=",
    "xm1 d g s b sg13_hv_nmos w=1u l=0.5q",
    "xm1 d g s sg13_hv_nmos w=1u l=0.5u",
    "xm1 d g s b sg13_hv_nmos w=1u",
    "xm1 d g s b sg13_hv_nmos w=1u l=1u ng=2.5",
    "xm1 d g s b sg13_hv_nmos w=1u l=1u wide=2u",
    "xm1 d g s b sg13_hv_nmos w=1u l=1u x",
    "xr1 a b rppd w=0.5u l=10u",
    "m1 d g s b sg13_hv_nmos w=1u l=1u",
    "xc1 p m cap_cmim w=-10u l=10u",
])
def test_netlist_reader_rejects_garbled_line(line):
    text = f".subckt cell d g s b\n{line}\n.ends cell\n"
    with pytest.raises(netlist.NetlistError):
        netlist.parse_text(text)


def test_netlist_reader_rejects_garbled_file():
    with pytest.raises(netlist.NetlistError, match="line 7"):
        netlist.parse_file(CASES / "garbled.spice")
    with pytest.raises(netlist.NetlistError):
        netlist.parse_text(".subckt cell a b\nxc1 a b cap_cmim w=1u l=1u\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.parse_text(".subckt top a\nxu a absent\n.ends top\n"), "top")


def test_core_netlists_read():
    core = circuit.Circuit()
    values = circuit.netlist_values(core)
    assert 1000 <= values["w_pass"] <= 3000
    assert values["i1"] > 0 and values["a1"] > 0 and values["r"] >= 1.0
    nets = {net for _, _, nets in netlist.resolve(core.cells, circuit.CORE) for net in nets}
    assert {"gate", "VOUT", "xea.n1", "xea.ld", "xea.nrep"} <= nets


# ----------------------------------------------------------------------------
# Netlist against sizes.txt
# ----------------------------------------------------------------------------
def test_check_flags_a_device_beyond_its_rounding():
    sized = {"w": 16.0, "l": 4.0, "ng": 2}
    assert check.mosfet_difference("xm1", (16.0, 4.0, 2), sized) is None
    assert check.mosfet_difference("xm1", (16.0 + 2 * 0.0024, 4.0, 2), sized) is None
    assert check.mosfet_difference("xm1", (16.02, 4.0, 2), sized)
    assert check.mosfet_difference("xm1", (16.0, 4.01, 2), sized)
    assert check.mosfet_difference("xm1", (16.0, 4.0, 4), sized)


def test_check_flags_a_passive_unit_group():
    units = netlist.parse_text(".subckt c a b\nxc1 a b cap_cmim w=57.7u l=57.7u\n"
                               "xc2 a b cap_cmim w=57.7u l=57.7u\n.ends c\n")["c"].elements
    group = list(units.values())
    assert check.unit_difference("xc", group, {"units": 2, "w": 57.7, "l": 57.7}) is None
    assert check.unit_difference("xc", group, {"units": 3, "w": 57.7, "l": 57.7})
    assert check.unit_difference("xc", group, {"units": 2, "w": 60.0, "l": 60.0})


@pytest.mark.xfail(strict=True, reason=(
    "the netlists do not carry the solved sizes yet; sizing.check lists 22 differing core elements,"
    " for example MP at W 1000 L 0.5 against W 3000 L 0.45 and M1/M2 at W 16 L 4 against W 22.215 L 1.725"))
def test_netlist_carries_solved_sizes():
    found = check.differences()
    assert not found, "\n".join(found)


# ----------------------------------------------------------------------------
# Agreement with transistor runs at tt, 3.6 V
# ----------------------------------------------------------------------------
RUN_LINE = re.compile(r"^(loop|psrr) tt cload=(\S+) iload=(\S+) vdd=3\.6: (.*)$")


def parse_runs(text):
    """Figures of each printed run keyed by (bench, load, cload pF)."""
    out = {}
    for line in text.splitlines():
        match = RUN_LINE.match(line.strip())
        if not match:
            continue
        bench, cload, iload, rest = match.groups()
        values = dict(item.split("=", 1) for item in rest.split(", ") if "=" in item)
        key = (bench, "full" if float(iload) > 0 else "idle", int(round(float(cload) * 1e12)))
        out[key] = {name: float(value) for name, value in values.items()}
    return out


def test_run_parser_reads_known_lines():
    text = ("loop tt cload=5e-11 iload=0.01 vdd=3.6: vout_op_v=1.1979, ugf_hz=3.2499e+06, phase_margin_deg=59.063\n"
            "psrr tt cload=2e-10 iload=0.0 vdd=3.6: rejection_1k_db=59.406, rejection_100k_db=9.2116\n"
            "row phase_margin, met on the schematic\n")
    runs = parse_runs(text)
    assert runs[("loop", "full", 50)]["ugf_hz"] == pytest.approx(3.2499e6)
    assert runs[("psrr", "idle", 200)]["rejection_100k_db"] == pytest.approx(9.2116)
    assert len(runs) == 2


@pytest.fixture(scope="session")
def transistor_runs():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    out = {}
    for bench in ("loop", "psrr"):
        result = subprocess.run(
            ["signoff", "sim", "signoff/wealdo.toml", bench, "--corner", "tt", "--at", "vdd=3.6",
             "-j", "2", "--out", f"build/sizing_runs/test_{bench}"],
            cwd=ROOT, capture_output=True, text=True, timeout=900)
        runs = parse_runs(result.stdout)
        if len(runs) != 4:
            pytest.fail(f"{bench} gave {len(runs)} of 4 runs:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        out.update(runs)
    return out


def compare(transistor_runs, figures):
    """(quantity, load, cload, model, transistors) for every run at tt, 3.6 V."""
    rows = []
    for (bench, load, cload), run in sorted(transistor_runs.items()):
        model = figures[("tt_3v6", load, cload)]
        if bench == "loop":
            rows.append(("ugf", load, cload, model["ugf"], run["ugf_hz"]))
            rows.append(("pm", load, cload, model["pm"], run["phase_margin_deg"]))
        elif load == "full":
            rows.append(("rejection_100k", load, cload, -model["rejection_100k"], run["rejection_100k_db"]))
    return rows


LIMITS = {"ugf": ("relative", 0.20), "pm": ("absolute", 5.0), "rejection_100k": ("absolute", 3.0)}


def misses(rows):
    out = []
    for quantity, load, cload, model, measured in rows:
        kind, limit = LIMITS[quantity]
        error = abs(model / measured - 1) if kind == "relative" else abs(model - measured)
        if error > limit:
            out.append(f"{quantity} {load} {cload} pF model {model:.4g} transistors {measured:.4g}")
    return out


@pytest.mark.xfail(strict=True, reason=(
    "the netlists do not carry the solved sizes yet, so the transistor runs are of other sizes"))
@pytest.mark.parametrize("quantity", ["ugf", "pm", "rejection_100k"])
def test_sizing_agrees_with_transistors(transistor_runs, quantity):
    differing = check.differences()
    assert not differing, "the runs are not of the solved sizes:\n" + "\n".join(differing)
    rows = [row for row in compare(transistor_runs, size.read_sizes()["figures"]) if row[0] == quantity]
    assert not misses(rows), "\n".join(misses(rows))


@pytest.mark.parametrize("quantity", ["ugf", "pm", "rejection_100k"])
def test_model_at_netlist_sizes_agrees_with_transistors(transistor_runs, quantity):
    rows = [row for row in compare(transistor_runs, size.read_sizes()["netlist_figures"]) if row[0] == quantity]
    assert not misses(rows), "\n".join(misses(rows))


# ----------------------------------------------------------------------------
# Agreement at the solved sizes, schematic with the assumed wiring
# ----------------------------------------------------------------------------
@pytest.fixture(scope="session")
def solved_runs():
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("signoff or ngspice is not installed")
    out = {}
    for (bench, name), figures in solved.run().items():
        match = re.match(r"tt_cload_(\S+)_iload_(\S+)_vdd_3\.6$", name)
        if not match:
            pytest.fail(f"unexpected run folder {name}")
        key = (bench, "full" if float(match.group(2)) > 0 else "idle", int(round(float(match.group(1)) * 1e12)))
        out[key] = figures
    if len(out) != 8:
        pytest.fail(f"{len(out)} of 8 solved runs")
    return out


def solved_rows(runs, load, quantity):
    figures = size.read_sizes()["figures"]
    rows = []
    for (bench, run_load, cload), run in sorted(runs.items()):
        if run_load != load:
            continue
        model = figures[("tt_3v6", load, cload)]
        wanted = {"ugf": ("loop", "ugf_hz", model["ugf"]), "pm": ("loop", "phase_margin_deg", model["pm"]),
                  "rejection_100k": ("psrr", "rejection_100k_db", -model["rejection_100k"])}[quantity]
        if bench != wanted[0]:
            continue
        if wanted[1] not in run:
            pytest.fail(f"{bench} {load} {cload} pF printed no {wanted[1]}")
        rows.append((quantity, load, cload, wanted[2], run[wanted[1]]))
    return rows


# The runs seed their operating point from a sweep of the load and fail on
# ngspice's transient fallback (benches/seeded_op.py), so a pass is a
# converged operating point.
@pytest.mark.parametrize("quantity", ["ugf", "pm", "rejection_100k"])
def test_solved_sizes_agree_at_10_ma(solved_runs, quantity):
    rows = solved_rows(solved_runs, "full", quantity)
    assert rows and not misses(rows), "\n".join(misses(rows))


@pytest.mark.parametrize("quantity", ["ugf", "pm"])
def test_solved_sizes_agree_at_no_load(solved_runs, quantity):
    rows = solved_rows(solved_runs, "idle", quantity)
    assert rows and not misses(rows), "\n".join(misses(rows))
