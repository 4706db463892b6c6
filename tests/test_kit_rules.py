# ----------------------------------------------------------------------------
# test_kit_rules.py  LU.b and wide-line spacing on planted layouts
# ----------------------------------------------------------------------------
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from layout import kit_rules

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

FIGURE = re.compile(r"(\w+)\s+=\s+(\S+)")
PLACE = re.compile(r"(\S+)\s+(\S+)\s+box\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) um")

# layer          GDS number
LAYER = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
}

# Far from every planted shape, so that each layout holds Activ and metal
SPARE_TIE = [("Activ", (-300, -300, -299, -299)), ("pSD", (-300, -300, -299, -299))]
SPARE_METAL = [("Metal1", (-300, -300, -299, -299))]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def write_gds(path, shapes, cell="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def check(tmp_path, shapes):
    done = run(write_gds(tmp_path / "planted.gds", shapes))
    assert done.returncode == 0, done.stderr
    figures, places = {}, []
    for line in done.stdout.splitlines():
        if match := FIGURE.fullmatch(line):
            figures[match[1]] = float(match[2])
        elif match := PLACE.fullmatch(line):
            places.append((match[1], match[2], *map(float, match.groups()[2:])))
        else:
            pytest.fail(f"unparsed line: {line!r}")
    return figures, places


def pair(layer, left, right, gap, length, offset=0.0):
    return [(layer, (0, 0, left, length)),
            (layer, (left + gap, offset, left + gap + right, offset + length))]


def same_box(place, box):
    return all(abs(a - b) < 0.0015 for a, b in zip(place[2:], box))


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------
WIDE_CASES = [
    # name                       layer        left  right  gap   length  offset  rules
    ("m1_wide_pair",             "Metal1",     1.0,  0.6,  0.20,   3.0,  0.0,   {"M1.e"}),
    ("m1_wide_pair_swapped",     "Metal1",     0.6,  1.0,  0.20,   3.0,  0.0,   {"M1.e"}),
    ("m1_narrow_neighbour",      "Metal1",     1.0,  0.2,  0.20,   3.0,  0.0,   {"M1.e"}),
    ("m1_space_just_under",      "Metal1",     1.0,  0.6,  0.21,   3.0,  0.0,   {"M1.e"}),
    ("m1_space_just_above",      "Metal1",     1.0,  0.6,  0.23,   3.0,  0.0,   set()),
    ("m1_run_at_limit",          "Metal1",     1.0,  0.6,  0.20,   1.0,  0.0,   set()),
    ("m1_run_just_above",        "Metal1",     1.0,  0.6,  0.20,   1.05, 0.0,   {"M1.e"}),
    ("m1_overlap_under",         "Metal1",     1.0,  0.6,  0.20,   3.0,  2.05,  set()),
    ("m1_overlap_above",         "Metal1",     1.0,  0.6,  0.20,   3.0,  1.9,   {"M1.e"}),
    ("m1_width_at_limit",        "Metal1",     0.3,  0.3,  0.20,   3.0,  0.0,   set()),
    ("m1_width_just_above",      "Metal1",     0.31, 0.3,  0.20,   3.0,  0.0,   {"M1.e"}),
    ("m1_m2_width_between",      "Metal1",     0.35, 0.35, 0.21,   3.0,  0.0,   {"M1.e"}),
    ("m2_wide_pair",             "Metal2",     1.0,  0.6,  0.23,   3.0,  0.0,   {"M2.e"}),
    ("m2_wide_pair_swapped",     "Metal2",     0.6,  1.0,  0.23,   3.0,  0.0,   {"M2.e"}),
    ("m2_space_just_above",      "Metal2",     1.0,  0.6,  0.25,   3.0,  0.0,   set()),
    ("m2_run_just_under",        "Metal2",     1.0,  0.6,  0.23,   0.99, 0.0,   set()),
    ("m2_width_under",           "Metal2",     0.35, 0.35, 0.21,   3.0,  0.0,   set()),
    ("m2_width_just_above",      "Metal2",     0.4,  0.35, 0.21,   3.0,  0.0,   {"M2.e"}),
    ("m3_wide_pair",             "Metal3",     1.0,  0.6,  0.23,   3.0,  0.0,   {"M3.e"}),
    ("m4_wide_pair",             "Metal4",     0.6,  1.0,  0.23,   3.0,  0.0,   {"M4.e"}),
    ("m5_wide_pair",             "Metal5",     1.0,  0.6,  0.23,   3.0,  0.0,   {"M5.e"}),
    ("m1_ten_pair",              "Metal1",    12.0,  1.0,  0.40,  12.0,  0.0,   {"M1.f"}),
    ("m1_ten_pair_swapped",      "Metal1",     1.0, 12.0,  0.40,  12.0,  0.0,   {"M1.f"}),
    ("m1_ten_both_rules",        "Metal1",    12.0,  1.0,  0.20,  12.0,  0.0,   {"M1.e", "M1.f"}),
    ("m1_ten_space_just_above",  "Metal1",    12.0,  1.0,  0.61,  12.0,  0.0,   set()),
    ("m1_ten_run_just_under",    "Metal1",    12.0,  1.0,  0.40,  20.0, 10.1,   set()),
    ("m1_ten_run_just_above",    "Metal1",    12.0,  1.0,  0.40,  20.0,  9.9,   {"M1.f"}),
    ("m1_ten_width_at_limit",    "Metal1",    10.0, 10.0,  0.40,  12.0,  0.0,   set()),
    ("m1_ten_width_just_above",  "Metal1",    10.1,  1.0,  0.40,  12.0,  0.0,   {"M1.f"}),
    ("m4_ten_pair",              "Metal4",    12.0,  1.0,  0.40,  12.0,  0.0,   {"M4.f"}),
    ("m5_ten_space_just_above",  "Metal5",    12.0,  1.0,  0.61,  12.0,  0.0,   set()),
    ("tm2_wide_pair",            "TopMetal2", 10.0,  6.0,  4.0,   60.0,  0.0,   {"TM2.bR"}),
    ("tm2_wide_pair_swapped",    "TopMetal2",  6.0, 10.0,  4.0,   60.0,  0.0,   {"TM2.bR"}),
    ("tm2_space_just_under",     "TopMetal2", 10.0,  6.0,  4.9,   60.0,  0.0,   {"TM2.bR"}),
    ("tm2_space_just_above",     "TopMetal2", 10.0,  6.0,  5.1,   60.0,  0.0,   set()),
    ("tm2_run_just_under",       "TopMetal2", 10.0,  6.0,  4.0,   49.0,  0.0,   set()),
    ("tm2_run_just_above",       "TopMetal2", 10.0,  6.0,  4.0,   51.0,  0.0,   {"TM2.bR"}),
    ("tm2_width_at_limit",       "TopMetal2",  5.0,  5.0,  4.0,   60.0,  0.0,   set()),
    ("tm2_width_just_above",     "TopMetal2",  5.1,  5.0,  4.0,   60.0,  0.0,   {"TM2.bR"}),
    ("tm1_has_no_wide_rule",     "TopMetal1", 10.0,  6.0,  2.0,   60.0,  0.0,   set()),
]


@pytest.mark.parametrize("layer, left, right, gap, length, offset, rules",
                         [case[1:] for case in WIDE_CASES], ids=[case[0] for case in WIDE_CASES])
def test_space_beside_wide_line(tmp_path, layer, left, right, gap, length, offset, rules):
    figures, places = check(tmp_path, SPARE_TIE + pair(layer, left, right, gap, length, offset))

    assert figures["wide_space_violations"] == len(rules)
    assert figures["lu_b_violations"] == 0
    assert sorted(place[0] for place in places) == sorted(rules)
    gap_box = (left, max(0.0, offset), left + gap, min(length, offset + length))
    for place in places:
        assert place[1] == layer
        assert same_box(place, gap_box), place


# rule      layer        wider than  run above  space (um)
RULES = [
    ("M1.e",   "Metal1",     0.30,   1.0,   0.22),
    ("M1.f",   "Metal1",    10.0,   10.0,   0.60),
    ("M2.e",   "Metal2",     0.39,   1.0,   0.24),
    ("M2.f",   "Metal2",    10.0,   10.0,   0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,   0.24),
    ("M3.f",   "Metal3",    10.0,   10.0,   0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,   0.24),
    ("M4.f",   "Metal4",    10.0,   10.0,   0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,   0.24),
    ("M5.f",   "Metal5",    10.0,   10.0,   0.60),
    ("TM2.bR", "TopMetal2",  5.0,   50.0,   5.00),
]

# case             width  run    space   flagged
MARGINS = [
    ("inside",      1.05,  1.05,  0.95,   True),
    ("wider_gap",   1.05,  1.05,  1.05,   False),
    ("shorter_run", 1.05,  0.95,  0.95,   False),
    ("at_width",    1.0,   1.05,  0.95,   False),
]


@pytest.mark.parametrize("margin", MARGINS, ids=[margin[0] for margin in MARGINS])
@pytest.mark.parametrize("rule", RULES, ids=[rule[0] for rule in RULES])
def test_each_rule_at_its_margins(tmp_path, rule, margin):
    name, layer, width, run_length, space = rule
    _, width_factor, run_factor, space_factor, flagged = margin
    line, overlap, gap = (round(value * factor, 3) for value, factor in
                          ((width, width_factor), (run_length, run_factor), (space, space_factor)))

    # Lines longer than the run, so that a short run never makes them narrow
    length = 3 * max(width, run_length)
    figures, places = check(tmp_path, SPARE_TIE + pair(layer, line, line, gap, length, length - overlap))
    assert [place[:2] for place in places] == ([(name, layer)] if flagged else [])
    assert figures["wide_space_violations"] == int(flagged)


def test_pairs_on_two_layers_are_counted_apart(tmp_path):
    shapes = SPARE_TIE + pair("Metal1", 1.0, 0.6, 0.2, 3.0) + pair("Metal2", 0.6, 1.0, 0.23, 3.0)
    figures, places = check(tmp_path, shapes)
    assert figures["wide_space_violations"] == 2
    assert sorted(place[:2] for place in places) == [("M1.e", "Metal1"), ("M2.e", "Metal2")]


def test_wide_line_between_two_neighbours(tmp_path):
    shapes = SPARE_TIE + [("Metal1", (0, 0, 0.6, 3)), ("Metal1", (0.8, 0, 1.8, 3)), ("Metal1", (2.0, 0, 2.2, 3))]
    figures, places = check(tmp_path, shapes)
    assert figures["wide_space_violations"] == 2
    assert same_box(places[0], (0.6, 0, 0.8, 3))
    assert same_box(places[1], (1.8, 0, 2.0, 3))


def test_neck_between_wide_lines_is_no_space(tmp_path):
    shapes = SPARE_TIE + [("Metal1", (0, 0, 3, 3)), ("Metal1", (3.2, 0, 6.2, 3)), ("Metal1", (3, 1.4, 3.2, 1.65))]
    figures, places = check(tmp_path, shapes)
    assert figures["wide_space_violations"] == 2
    assert same_box(places[0], (3, 0, 3.2, 1.4))
    assert same_box(places[1], (3, 1.65, 3.2, 3))


def test_strip_along_a_wide_line_belongs_to_it(tmp_path):
    shapes = SPARE_TIE + [("Metal1", (0, 0, 12, 12)), ("Metal1", (12, 0.5, 12.2, 11.5)), ("Metal1", (12.5, 0, 13.2, 12))]
    figures, places = check(tmp_path, shapes)
    assert figures["wide_space_violations"] == 1
    assert places[0][0] == "M1.f"
    assert same_box(places[0], (12.2, 0.5, 12.5, 11.5))


def test_top_metal_2_inside_inductor_is_not_checked(tmp_path):
    shapes = SPARE_TIE + pair("TopMetal2", 10.0, 6.0, 4.0, 60.0)
    figures, _ = check(tmp_path, shapes + [("IND", (-1, -1, 21, 61))])
    assert figures["wide_space_violations"] == 0


def test_kit_deck_approach_misses_the_wide_pair():
    metal = db.Region()
    metal.insert(db.Box(0, 0, 1000, 3000))
    metal.insert(db.Box(1200, 0, 1800, 3000))
    kit_wide = metal.sized(-150).sized(150)
    kit_found = metal.separation_check(kit_wide, 220, False, db.Region.Projection, None, 1001, None)
    assert kit_found.count() == 0
    assert kit_rules.wide_space(metal, 300, 1000, 220).count() == 1


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def n_plus(box):
    return [("Activ", box)]


def tie(box):
    return [("Activ", box), ("pSD", box)]


def test_long_finger_with_tie_at_one_end(tmp_path):
    figures, places = check(tmp_path, SPARE_METAL + n_plus((0, 0, 60, 2)) + tie((-4, 0, -3, 2)))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_far_um2"] == pytest.approx(2 * 43, abs=0.01)
    assert places[0][:2] == ("LU.b", "N+Activ")
    assert same_box(places[0], (17, 0, 60, 2))


def test_far_end_25_um_from_tie(tmp_path):
    figures, places = check(tmp_path, SPARE_METAL + n_plus((0, 0, 24, 2)) + tie((-2, 0, -1, 2)))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_far_um2"] == pytest.approx(10.0, abs=0.01)
    assert same_box(places[0], (19, 0, 24, 2))


def test_far_end_just_beyond_reach(tmp_path):
    figures, places = check(tmp_path, SPARE_METAL + n_plus((0, 0, 19.1, 2)) + tie((-2, 0, -1, 2)))
    assert figures["lu_b_violations"] == 1
    assert same_box(places[0], (19, 0, 19.1, 2))


def test_area_within_reach_is_clean(tmp_path):
    figures, places = check(tmp_path, SPARE_METAL + n_plus((0, 0, 18.9, 2)) + tie((-2, 0, -1, 2)))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_far_um2"] == 0
    assert figures["n_plus_um2"] == pytest.approx(37.8, abs=0.001)
    assert figures["ptap_count"] == 1
    assert places == []


def test_two_ties_cover_both_ends(tmp_path):
    shapes = SPARE_METAL + n_plus((0, 0, 36, 2)) + tie((-2, 0, -1, 2)) + tie((37, 0, 38, 2))
    figures, _ = check(tmp_path, shapes)
    assert figures["lu_b_violations"] == 0
    assert figures["ptap_count"] == 2


def test_tie_in_the_middle_leaves_two_far_ends(tmp_path):
    shapes = SPARE_METAL + n_plus((0, 0, 39, 2)) + tie((39, 0, 41, 2)) + n_plus((41, 0, 80, 2))
    figures, places = check(tmp_path, shapes)
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_far_um2"] == pytest.approx(2 * 19 + 2 * 19, abs=0.01)
    assert same_box(places[0], (0, 0, 19, 2))
    assert same_box(places[1], (61, 0, 80, 2))


@pytest.mark.parametrize("step, flagged", [(14.0, 0), (14.5, 1)])
def test_reach_is_a_distance_not_a_square(tmp_path, step, flagged):
    # Farthest corner 19.94 um and nearest corner 20.5 um from the tie, both within a 20 um square
    corner = 1 + step
    shapes = SPARE_METAL + tie((0, 0, 1, 1)) + n_plus((corner, corner, corner + 0.1, corner + 0.1))
    figures, _ = check(tmp_path, shapes)
    assert figures["lu_b_violations"] == flagged
    assert 14.5 * math.sqrt(2) > 20 > 14.1 * math.sqrt(2)


@pytest.mark.parametrize("cover", ["NWell", "PWell.block", "pSD", "nSD.block"])
def test_covered_activ_is_not_n_plus(tmp_path, cover):
    shapes = SPARE_METAL + tie((-300, 0, -299, 1)) + n_plus((0, 0, 60, 2)) + [(cover, (-1, -1, 61, 3))]
    figures, places = check(tmp_path, shapes)
    assert figures["n_plus_um2"] == 0
    assert figures["lu_b_violations"] == 0
    assert places == []


def test_uncovered_control_is_flagged(tmp_path):
    figures, places = check(tmp_path, SPARE_METAL + tie((-300, 0, -299, 1)) + n_plus((0, 0, 60, 2)))
    assert figures["n_plus_um2"] == pytest.approx(120.0)
    assert figures["lu_b_violations"] == 1
    assert same_box(places[0], (0, 0, 60, 2))


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = SPARE_METAL + n_plus((0, 0, 24, 2)) + tie((-2, 0, -1, 2)) + [("NWell", (-3, -1, -0.5, 3))]
    figures, places = check(tmp_path, shapes)
    assert figures["ptap_count"] == 0
    assert figures["lu_b_violations"] == 1
    assert same_box(places[0], (0, 0, 24, 2))


def test_guard_ring_keeps_its_hole():
    ring = db.Region(db.Box(0, 0, 100000, 100000)) - db.Region(db.Box(2000, 2000, 98000, 98000))
    centre = db.Region(db.Box(49000, 49000, 51000, 51000))
    near = db.Region(db.Box(2000, 40000, 21000, 42000))
    assert kit_rules.far_from_ties(centre, ring, 20000).area() == centre.area()
    assert kit_rules.far_from_ties(near, ring, 20000).is_empty()


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no such GDS file" in done.stderr
    assert done.stdout == ""


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 20)
    done = run(path)
    assert done.returncode != 0
    assert "not a GDS file" in done.stderr
    assert done.stdout == ""


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", SPARE_TIE + pair("Metal1", 1.0, 0.6, 0.2, 3.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    done = run(path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert done.stdout == ""


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "cell.gds", SPARE_TIE + SPARE_METAL)
    done = run(path, "--cell", "wealdo_core")
    assert done.returncode != 0
    assert "no cell named wealdo_core" in done.stderr
    assert run(path, "--cell", "TOP").returncode == 0


def test_empty_layout_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    done = run(path)
    assert done.returncode != 0
    assert "no top cell" in done.stderr


def test_several_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("ONE", "TWO"):
        cell = layout.create_cell(name)
        for layer in ("Activ", "pSD", "Metal1"):
            cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    done = run(path)
    assert done.returncode != 0
    assert "several top cells" in done.stderr
    assert run(path, "--cell", "TWO").returncode == 0


@pytest.mark.parametrize("shapes, message", [(SPARE_METAL, "no Activ"), (SPARE_TIE, "no metal")])
def test_layout_without_activ_or_metal_fails(tmp_path, shapes, message):
    done = run(write_gds(tmp_path / "bare.gds", shapes))
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


# ----------------------------------------------------------------------------
# Agreement with the kit
# ----------------------------------------------------------------------------
def kit_folder():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    folder = pathlib.Path(root, "ihp-sg13g2", "libs.tech", "klayout")
    assert folder.is_dir(), f"no IHP SG13G2 KLayout folder under {root}"
    return folder


def test_rule_numbers_match_kit():
    folder = kit_folder()
    rules = json.loads((folder / "tech/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    rules.update(json.loads((folder / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json").read_text())["drc_rules"])

    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for number in range(2, 6):
        keys[f"M{number}.e"], keys[f"M{number}.f"] = "Mn_e", "Mn_f"
    for rule, _, width, run_length, space in kit_rules.WIDE_RULES:
        key = keys.pop(rule)
        assert (width, run_length, space) == (rules[f"{key}_w"], rules[f"{key}_cr"], rules[key]), rule
    assert keys == {}
    assert kit_rules.TIE_REACH_UM == rules["LU_b"]


def test_layer_numbers_match_kit():
    properties = ElementTree.parse(kit_folder() / "tech/sg13g2.lyp").getroot()
    kit = {entry.findtext("name"): entry.findtext("source") for entry in properties.iter("properties")}
    for name, (layer, datatype) in kit_rules.LAYERS.items():
        full = name if "." in name else f"{name}.drawing"
        assert kit[full] == f"{layer}/{datatype}", name
    for name, (layer, datatype) in LAYER.items():
        assert kit_rules.LAYERS[name] == (layer, datatype)
