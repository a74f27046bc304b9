# ==============================================================================
# test_layout_rules.py    Tie reach and wide-metal spacing on small layouts
# ==============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from indigo_vref.layout_rules import (RuleInputError, SPACING_RULES, default_layer_map, main,
                                      measure, read_layer_map)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NUMBERS = read_layer_map(default_layer_map())
RULES = {rule.name: rule for rule in SPACING_RULES}


# ------------------------------------------------------------------------------
# Layouts drawn in code
# ------------------------------------------------------------------------------

def write_gds(path, shapes, cell_name="top", child=()):
    """shapes and child: lists of (layer key, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    targets = [(top, shapes)]
    if child:
        sub = layout.create_cell("child")
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
        targets.append((sub, child))
    for cell, items in targets:
        for key, x0, y0, x1, y1 in items:
            index = layout.layer(*NUMBERS[key])
            cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def tie(x0, y0, size=1.0, contact=True):
    shapes = [("activ", x0, y0, x0 + size, y0 + size),
              ("psd", x0 - 0.03, y0 - 0.03, x0 + size + 0.03, y0 + size + 0.03)]
    if contact:
        shapes.append(("cont", x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58))
    return shapes


def nplus(x0, y0, x1, y1):
    return [("activ", x0, y0, x1, y1)]


def result(results, name):
    return next(item for item in results if item.name == name)


def tie_reach(path, shapes, child=()):
    return result(measure(write_gds(path, shapes, child=child), "top"), "LU.b")


def worst_reach(item):
    return float(item.summary.split("farthest N+ ")[1].split(" um")[0])


def least_space(item):
    return float(item.summary.split("least space ")[1].split(" um")[0])


# ------------------------------------------------------------------------------
# Layer map
# ------------------------------------------------------------------------------

def test_kit_layer_numbers():
    assert NUMBERS["activ"] == (1, 0)
    assert NUMBERS["psd"] == (14, 0)
    assert NUMBERS["nsd_block"] == (7, 21)
    assert NUMBERS["nwell"] == (31, 0)
    assert NUMBERS["pwell_block"] == (46, 21)
    assert NUMBERS["cont"] == (6, 0)
    assert NUMBERS["Metal1"] == (8, 0)
    assert NUMBERS["Metal2"] == (10, 0)
    assert NUMBERS["Metal5"] == (67, 0)
    assert NUMBERS["TopMetal2"] == (134, 0)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_nplus_just_inside_reach(tmp_path):
    # tie edge at x = 1, far N+ edge 19.95 um beyond it
    item = tie_reach(tmp_path / "a.gds", tie(0, 0) + nplus(15.0, 0, 20.95, 1))
    assert not item.violations
    assert worst_reach(item) == pytest.approx(19.95, abs=0.002)


def test_nplus_just_beyond_reach(tmp_path):
    item = tie_reach(tmp_path / "a.gds", tie(0, 0) + nplus(15.0, 0, 21.05, 1))
    assert len(item.violations) == 1
    assert worst_reach(item) == pytest.approx(20.05, abs=0.002)


def test_reach_is_euclidean(tmp_path):
    # N+ corner 14.0 um right of and above the tie's corner: 19.80 um
    inside = tie_reach(tmp_path / "a.gds", tie(0, 0) + nplus(14.0, 14.0, 15.0, 15.0))
    assert worst_reach(inside) == pytest.approx(15.0 * 2 ** 0.5 - 1.0 * 2 ** 0.5, abs=0.01)
    assert not inside.violations
    # 14.2 um each way: 20.08 um
    beyond = tie_reach(tmp_path / "b.gds", tie(0, 0) + nplus(14.2, 14.2, 15.2, 15.2))
    assert beyond.violations


def test_nplus_between_two_ties(tmp_path):
    # ties 39.9 um apart: the middle of the N+ between them is 19.95 um from both
    shapes = tie(0, 0) + tie(40.9, 0) + nplus(1.5, 0, 40.4, 1)
    item = tie_reach(tmp_path / "a.gds", shapes)
    assert not item.violations
    assert worst_reach(item) == pytest.approx(19.95, abs=0.002)
    alone = tie_reach(tmp_path / "b.gds", tie(0, 0) + nplus(1.5, 0, 40.4, 1))
    assert alone.violations


@pytest.mark.parametrize("order", [1, -1])
def test_reach_worst_in_either_order(tmp_path, order):
    areas = [nplus(10.0, 5.0, 11.0, 6.0), nplus(15.0, -6.0, 16.0, -5.0)]
    shapes = tie(0, 0) + areas[::order][0] + areas[::order][1]
    item = tie_reach(tmp_path / "a.gds", shapes)
    # far corner (16, -6) against the tie's corner (1, 0)
    assert worst_reach(item) == pytest.approx((15.0 ** 2 + 6.0 ** 2) ** 0.5, abs=0.01)


def test_tie_without_contact_is_no_tie(tmp_path):
    item = tie_reach(tmp_path / "a.gds", tie(0, 0, contact=False) + nplus(3.0, 0, 4.0, 1))
    assert "no substrate tie" in item.summary
    assert item.violations


def test_tie_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [("nwell", -1.0, -1.0, 2.0, 2.0)] + nplus(5.0, 0, 6.0, 1)
    item = tie_reach(tmp_path / "a.gds", shapes)
    assert item.violations


def test_only_nplus_in_substrate_counts(tmp_path):
    far = 60.0
    shapes = tie(0, 0)
    shapes += nplus(far, 0, far + 1, 1) + [("nwell", far - 1, -1.0, far + 2, 2.0)]
    shapes += nplus(far, 10, far + 1, 11) + [("pwell_block", far - 1, 9.0, far + 2, 12.0)]
    shapes += nplus(far, 20, far + 1, 21) + [("psd", far - 1, 19.0, far + 2, 22.0)]
    shapes += nplus(far, 30, far + 1, 31) + [("nsd_block", far - 1, 29.0, far + 2, 32.0)]
    item = tie_reach(tmp_path / "a.gds", shapes)
    assert item.summary == "no N+ Activ outside NWell"
    assert not item.violations


def test_tie_in_a_subcell_counts(tmp_path):
    item = tie_reach(tmp_path / "a.gds", nplus(15.0, 0, 20.95, 1), child=tie(0, 0))
    assert not item.violations


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def pair(layer, width, run, space, y=0.0):
    """A line width wide and a narrow line beside it, over a run of run um."""
    return [(layer, 0, y, width, y + run),
            (layer, width + space, y, width + space + 0.2, y + run)]


def spacing(path, shapes, name):
    return result(measure(write_gds(path, shapes), "top"), name)


@pytest.mark.parametrize("name", ["M1.e", "M2.e", "M3.e", "M4.e", "M5.e"])
def test_space_beside_wide_line(tmp_path, name):
    rule = RULES[name]
    width, run = rule.width + 0.02, rule.run + 0.5
    under = spacing(tmp_path / "a.gds", pair(rule.layer, width, run, rule.space - 0.01), name)
    assert len(under.violations) == 1
    assert least_space(under) == pytest.approx(rule.space - 0.01, abs=1e-6)
    over = spacing(tmp_path / "b.gds", pair(rule.layer, width, run, rule.space + 0.01), name)
    assert not over.violations
    assert least_space(over) == pytest.approx(rule.space + 0.01, abs=1e-6)


@pytest.mark.parametrize("name", ["M1.e", "M3.e"])
def test_narrow_line_or_short_run_is_free(tmp_path, name):
    rule = RULES[name]
    narrow = spacing(tmp_path / "a.gds",
                     pair(rule.layer, rule.width, rule.run + 0.5, rule.space - 0.01), name)
    assert not narrow.violations
    short = spacing(tmp_path / "b.gds",
                    pair(rule.layer, rule.width + 0.02, rule.run, rule.space - 0.01), name)
    assert not short.violations
    exact = spacing(tmp_path / "c.gds",
                    pair(rule.layer, rule.width + 0.02, rule.run + 0.5, rule.space), name)
    assert not exact.violations


def test_two_wide_lines_give_one_violation(tmp_path):
    shapes = [("Metal2", 0, 0, 1.0, 3.0), ("Metal2", 1.2, 0, 2.2, 3.0)]
    item = spacing(tmp_path / "a.gds", shapes, "M2.e")
    assert item.violations == ["space 0.200 um at (1,0;1.2,3)"]


@pytest.mark.parametrize("name", ["M1.f", "M4.f"])
def test_space_beside_very_wide_line(tmp_path, name):
    rule = RULES[name]
    under = spacing(tmp_path / "a.gds", pair(rule.layer, 10.5, 10.5, 0.59), name)
    assert len(under.violations) == 1
    assert least_space(under) == pytest.approx(0.59, abs=1e-6)
    over = spacing(tmp_path / "b.gds", pair(rule.layer, 10.5, 10.5, 0.61), name)
    assert not over.violations
    short = spacing(tmp_path / "c.gds", pair(rule.layer, 10.5, 9.9, 0.59), name)
    assert not short.violations
    narrow = spacing(tmp_path / "d.gds", pair(rule.layer, 9.9, 10.5, 0.59), name)
    assert not narrow.violations


def test_topmetal2_wide_space(tmp_path):
    rule = RULES["TM2.bR"]
    under = spacing(tmp_path / "a.gds", pair("TopMetal2", 5.5, 51.0, 4.99), "TM2.bR")
    assert len(under.violations) == 1
    assert least_space(under) == pytest.approx(4.99, abs=1e-6)
    over = spacing(tmp_path / "b.gds", pair("TopMetal2", 5.5, 51.0, 5.01), "TM2.bR")
    assert not over.violations
    short = spacing(tmp_path / "c.gds", pair("TopMetal2", 5.5, 50.0, 4.99), "TM2.bR")
    assert not short.violations
    narrow = spacing(tmp_path / "d.gds", pair("TopMetal2", 5.0, 51.0, 4.99), "TM2.bR")
    assert not narrow.violations
    assert rule.space == 5.0


def metal1_pairs(spaces):
    """Wide Metal1 pairs at the given spaces, one above the other."""
    shapes = []
    for index, space in enumerate(spaces):
        shapes += pair("Metal1", 0.5, 2.0, space, y=index * 5.0)
    return shapes


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_in_either_order(tmp_path, order):
    item = spacing(tmp_path / "a.gds", metal1_pairs([0.30, 0.25, 0.40][::order]), "M1.e")
    assert not item.violations
    assert least_space(item) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_violations_worst_first(tmp_path, order):
    item = spacing(tmp_path / "a.gds", metal1_pairs([0.21, 0.19, 0.30][::order]), "M1.e")
    assert [line.split(" um")[0] for line in item.violations] == ["space 0.190", "space 0.210"]
    assert least_space(item) == pytest.approx(0.19, abs=1e-6)


# ------------------------------------------------------------------------------
# Command and bad inputs
# ------------------------------------------------------------------------------

def test_command_passes_and_fails(tmp_path, capsys):
    clean = write_gds(tmp_path / "a.gds", tie(0, 0) + nplus(3.0, 0, 4.0, 1))
    assert main([clean, "top"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + len(SPACING_RULES)
    assert all(" pass " in line for line in lines)

    dirty = write_gds(tmp_path / "b.gds", pair("Metal2", 0.5, 2.0, 0.2))
    assert main([dirty, "top"]) == 1
    out = capsys.readouterr().out
    assert "M2.e     FAIL" in out
    assert "space 0.200 um" in out


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(RuleInputError):
        measure(str(tmp_path / "none.gds"), "top")
    assert main([str(tmp_path / "none.gds"), "top"]) == 2
    assert "no GDS file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    # written here, because the project commits no file named .gds
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS stream\n")
    with pytest.raises(RuleInputError):
        measure(str(path), "top")


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", tie(0, 0))
    with pytest.raises(RuleInputError, match="no cell"):
        measure(path, "vref_mirror")
    assert main([path, "vref_mirror"]) == 2


def test_missing_layer_map_fails(tmp_path, monkeypatch):
    path = write_gds(tmp_path / "a.gds", tie(0, 0))
    assert main([path, "top", "--layers", str(tmp_path / "none.lyp")]) == 2
    with pytest.raises(RuleInputError, match="not readable"):
        measure(path, "top", str(CASES / "layout_layers_garbled.lyp"))
    with pytest.raises(RuleInputError, match="Metal5"):
        measure(path, "top", str(CASES / "layout_layers_no_metal5.lyp"))
    monkeypatch.delenv("PDK_ROOT")
    assert main([path, "top"]) == 2
