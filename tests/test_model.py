# ----------------------------------------------------------------------------
# test_model.py    Model of accuracy, rejection and noise
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import core, elements, figures, runs

# ----------------------------------------------------------------------------
# One-pole rejection
# ----------------------------------------------------------------------------
# With stage 2's pull-down at zero the loop is open, and its load alone holds
# GATE, which then follows VBAT exactly, so VBAT reaches VOUT through the pass
# device's gds alone: VOUT / VBAT = gdsp / (gdsp + g_divider + s c_out).
GDSP = 2e-4
G_DIVIDER = 6e-5
C_OUT = 1e-10


def open_loop_elements():
    e = {key: 0.0 for key in (
        "gm1", "g1", "gm3", "gm6", "gds6", "gds7", "gm7", "gm7d", "gm_replica", "gm7r", "gds7r", "gm_nr",
        "g_nr", "c_nr", "c_nr_vbat", "replica_share", "gds_rf", "g_drive_reference", "fixed_mirror", "fixed_copy",
        "fixed_replica", "r_divider", "c_vfb", "c_rd", "gmp", "gdsp", "gm_sense",
        "gds_sense", "gm_cascode", "gmb_cascode", "g_ld", "g_tail_reference", "c_n1", "cgd6", "pair_tau",
        "c_mirror", "cg_vbat", "cg_ground", "c_ld_vbat", "cr", "c_rep", "c_nd", "cgd_pass", "cdb_pass", "cc",
        "cd", "cf", "rd", "p_sense", "p_tail", "tail_share", "load_share", "copy", "tail_mirror",
        "load_mirror", "g_divider", "wire_vout", "gds5", "cgs1", "gmb1", "c_ref_vbat", "c_tail",
        "c_tail_vbat", "g_ref", "c_ref")}
    e.update(gm1=1e-5, g1=1e-6, gm3=3e-5, gds7=1e-7, gm7=1e-4, gm7d=1e-4, gm_replica=1e-4, gm7r=1e-4, gds7r=1e-7,
             gm_nr=1e-4, gmp=0.035, gdsp=GDSP,
             gm_cascode=1e-4, rd=1e5, cd=1e-11, p_sense=1e9, p_tail=1e8, g_divider=G_DIVIDER, g_ref=1e-5,
             gds5=1e-8)
    return e


def one_pole_db(frequency):
    pole = (GDSP + G_DIVIDER) / (2 * math.pi * C_OUT)
    return 20 * math.log10((GDSP + G_DIVIDER) / GDSP) + 10 * math.log10(1 + (frequency / pole) ** 2)


@pytest.mark.parametrize("frequency", [10.0, 1e5, 413.8e3, 4e6])
def test_one_pole_rejection(frequency):
    assert figures.rejection_db(open_loop_elements(), C_OUT, frequency) == pytest.approx(
        one_pole_db(frequency), abs=0.05)


def test_one_pole_rejection_catches_a_factor_of_two():
    pole = (GDSP + G_DIVIDER) / (2 * math.pi * C_OUT)
    found = figures.rejection_db(open_loop_elements(), C_OUT, pole)
    assert abs(found - figures.rejection_db(open_loop_elements(), 2 * C_OUT, pole)) > 1.0
    assert found > 0


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
WHITE = (40e-9) ** 2
FLICKER = (10e-6) ** 2


def test_white_flicker_fit_recovers_both_terms():
    frequency = np.logspace(1, 6, 51)
    white, flicker = figures.fit_white_flicker(frequency, WHITE + FLICKER / frequency)
    assert white == pytest.approx(WHITE, rel=1e-6)
    assert flicker == pytest.approx(FLICKER, rel=1e-6)


def test_white_flicker_fit_refuses_bad_input():
    with pytest.raises(ValueError):
        figures.fit_white_flicker([10.0], [1e-15])
    with pytest.raises(ValueError):
        figures.fit_white_flicker([10.0, 100.0], [1e-15, -1e-16])


def test_rms_of_white_and_flicker_noise():
    frequency = np.logspace(1, 7, 2001)
    density = WHITE + FLICKER / frequency
    expected = math.sqrt(WHITE * (1e7 - 10) + FLICKER * math.log(1e6))
    assert figures.rms(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_rms_refuses_falling_frequencies():
    with pytest.raises(ValueError):
        figures.rms([100.0, 10.0], [1.0, 1.0])


def test_thermal_noise_of_one_kilohm():
    # 4 k T R at 27 C: 4.07 nV per root hertz
    assert math.sqrt(figures.thermal(1e3, 27.0)) == pytest.approx(4.07e-9, rel=2e-3)


def test_output_noise_adds_the_sources_through_one_gain(monkeypatch):
    monkeypatch.setattr(figures, "input_to_output", lambda e, cload, frequency: 2.0)
    frequency = np.array([1e3, 1e5])
    reference = (1e3, 1e-15)
    found = figures.output_noise({}, 0.0, (WHITE, FLICKER), 4.5e3, reference, 27.0, frequency)
    sources = (WHITE + FLICKER / frequency + figures.thermal(4.5e3, 27.0)
               + figures.thermal(1e3, 27.0) / (1 + (frequency * 2 * math.pi * 1e3 * 1e-15) ** 2))
    assert found == pytest.approx(4 * sources, rel=1e-9)


# ----------------------------------------------------------------------------
# Accuracy and worst picks
# ----------------------------------------------------------------------------
def test_accuracy_known_offsets():
    offsets = [0.001, 0.003, -0.001, 0.001]
    result = figures.accuracy(0.6, 0.001, offsets, 0.5, [0.5] * 4)
    assert result["systematic"] == pytest.approx(1.202)
    assert result["mean"] == pytest.approx(1.202)
    assert result["three_sigma"] == pytest.approx(3 * 2 * float(np.std(offsets, ddof=1)))


def test_accuracy_divides_by_each_copy_ratio():
    result = figures.accuracy(0.6, 0.0, [0.0, 0.0], 0.5, [0.4, 0.6])
    assert result["mean"] == pytest.approx((1.5 + 1.0) / 2)


def test_accuracy_refuses_unpaired_copies():
    with pytest.raises(ValueError):
        figures.accuracy(0.6, 0.0, [0.0, 0.001], 0.5, [0.5])


@pytest.mark.parametrize("errors, key", [({50: -2.4, 200: 0.3}, 50), ({50: 0.3, 200: -2.4}, 200),
                                         ({50: 1.0, 200: 2.0}, 200), ({50: 2.0, 200: 1.0}, 50)])
def test_worst_picks_the_largest_error_in_either_order(errors, key):
    assert figures.worst(errors) == (key, errors[key])


def test_worst_refuses_nothing():
    with pytest.raises(ValueError):
        figures.worst({})


# ----------------------------------------------------------------------------
# Devices and block-run files
# ----------------------------------------------------------------------------
def mosfet(model, drain, source):
    return core.Device("x1", model, (drain, "g", source, "b"), {"w": 1e-6, "l": 1e-6})


@pytest.mark.parametrize("drain, source", [("a", "b"), ("b", "a")])
def test_effective_terminals_in_both_orientations(drain, source):
    voltages = {"a": 1.0, "b": 2.0}
    assert elements.effective_terminals(mosfet("sg13_hv_pmos", drain, source), voltages) == ("a", "b")
    assert elements.effective_terminals(mosfet("sg13_hv_nmos", drain, source), voltages) == ("b", "a")


NETLIST = """* two levels
.subckt inner A B
xm1 A G B B sg13_hv_nmos w=1u l=1u
xc1 A B cap_cmim w=10u l=10u
.ends inner
.subckt wealdo_core VBAT VSS
xi VBAT VSS inner
C1 VBAT VSS 1f
.ends wealdo_core
"""


def test_devices_flattens_and_names_inner_nets():
    parts, paths = core.devices(NETLIST)
    names = {device.path: device for device in parts}
    assert set(names) == {"xi.xm1", "xi.xc1", "c1"}
    assert names["xi.xm1"].nets == ("VBAT", "xi_G", "VSS", "VSS")
    assert paths["xi_G"] == "xi.G"
    assert names["c1"].params["c"] == pytest.approx(1e-15)


def test_devices_needs_the_core():
    with pytest.raises(core.CoreError):
        core.devices(NETLIST.replace("wealdo_core", "other"))


def test_roles_name_what_is_missing():
    parts, _ = core.devices(NETLIST)
    with pytest.raises(core.CoreError, match="no device found for MP"):
        core.roles(parts)


def test_missing_block_run_file_fails(tmp_path):
    with pytest.raises(runs.RunError, match="was not written"):
        runs.read_columns(tmp_path / "noise.txt")


@pytest.mark.parametrize("text", ["frequency value\n1 2\n", "1 2\n3\n", "1 nan\n2 3\n3 4\n", "1 2\n"])
def test_garbled_block_run_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(runs.RunError, match="garbled"):
        runs.read_columns(path)


def test_missing_printed_value_fails():
    with pytest.raises(runs.RunError, match="no value for b"):
        runs.need({"a": 1.0}, ["a", "b"], "deck")


def test_printed_nan_fails():
    with pytest.raises(runs.RunError, match="no finite value for a"):
        runs.need({"a": float("nan")}, ["a"], "deck")


HEADER = """* tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.temp 27"""


def test_mismatch_header_names_the_mismatch_sections():
    out = runs.mismatch_header(HEADER)
    assert "cornerMOShv.lib mos_tt_mismatch" in out and "cornerRES.lib res_typ_mismatch" in out


def test_mismatch_header_refuses_an_unknown_header():
    with pytest.raises(runs.RunError):
        runs.mismatch_header(HEADER.replace("cornerRES.lib res_typ", "nokit.lib typical"))
