import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "TopMetal2": (134, 0)}


def write_gds(path, boxes):
    """boxes: (layer, left, bottom, right, top) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def tie(left, bottom, size=1.0):
    middle_x, middle_y = left + size / 2, bottom + size / 2
    return [("Activ", left, bottom, left + size, bottom + size), ("pSD", left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1),
            ("Cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)]


def result(results, name):
    return next(found for found in results if found.rule == name)


def worst_um(found):
    return float(found.worst.split("worst ")[1].split(" um")[0])


# LATCH-UP
@pytest.mark.parametrize("far_edge, passed", [(20.0, True), (22.0, False)])
def test_latchup_known_reach(tmp_path, far_edge, passed):
    gds = write_gds(tmp_path / "latchup.gds", tie(0, 0) + [("Activ", far_edge - 0.5, 0, far_edge, 1)])
    found = result(rules.check(gds), "LU.b")
    assert found.passed is passed
    assert worst_um(found) == pytest.approx(far_edge - 1.0, abs=0.02)


def test_latchup_picks_the_farther_area_in_both_orders(tmp_path):
    near = ("Activ", 5.5, 0, 6, 1)
    far = ("Activ", -16, 0, -15.5, 1)
    for order in ([near, far], [far, near]):
        found = result(rules.check(write_gds(tmp_path / "two.gds", tie(0, 0) + order)), "LU.b")
        assert worst_um(found) == pytest.approx(16.0, abs=0.02)


def test_latchup_ignores_nwell_and_untied_p_activ(tmp_path):
    boxes = tie(0, 0) + [("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)]
    assert result(rules.check(write_gds(tmp_path / "well.gds", boxes)), "LU.b").passed
    untied = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Activ", 3, 0, 4, 1)]
    found = result(rules.check(write_gds(tmp_path / "untied.gds", untied)), "LU.b")
    assert not found.passed and "no substrate tie" in found.worst


# WIDE-METAL SPACING
@pytest.mark.parametrize("space, passed", [(0.21, False), (0.23, True)])
def test_metal1_wide_space_known_answer(tmp_path, space, passed):
    boxes = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.5 + space, 0, 0.66 + space, 5)]
    found = result(rules.check(write_gds(tmp_path / "m1.gds", boxes)), "M1.e")
    assert found.passed is passed
    assert worst_um(found) == pytest.approx(space, abs=0.001)


def test_metal1_narrow_or_short_run_is_not_judged(tmp_path):
    narrow = [("Metal1", 0, 0, 0.3, 5), ("Metal1", 0.5, 0, 0.66, 5)]
    assert result(rules.check(write_gds(tmp_path / "narrow.gds", narrow)), "M1.e").passed
    short = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.7, 0, 0.86, 0.9)]
    assert result(rules.check(write_gds(tmp_path / "short.gds", short)), "M1.e").passed


def test_metal1_picks_the_nearer_neighbour_in_both_orders(tmp_path):
    left = ("Metal1", -0.21 - 0.16, 0, -0.21, 5)
    right = ("Metal1", 0.5 + 0.25, 0, 0.91, 5)
    for order in ([left, right], [right, left]):
        boxes = [("Metal1", 0, 0, 0.5, 5)] + order
        found = result(rules.check(write_gds(tmp_path / "both.gds", boxes)), "M1.e")
        assert worst_um(found) == pytest.approx(0.21, abs=0.001) and not found.passed


def test_metal2_uses_its_own_width_and_space(tmp_path):
    boxes = [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.73, 0, 0.93, 5)]
    found = result(rules.check(write_gds(tmp_path / "m2.gds", boxes)), "M2.e")
    assert not found.passed and worst_um(found) == pytest.approx(0.23, abs=0.001)
    boxes = [("Metal2", 0, 0, 0.38, 5), ("Metal2", 0.6, 0, 0.8, 5)]
    assert result(rules.check(write_gds(tmp_path / "m2narrow.gds", boxes)), "M2.e").passed


@pytest.mark.parametrize("space, passed", [(0.5, False), (0.7, True)])
def test_metal1_very_wide_line(tmp_path, space, passed):
    boxes = [("Metal1", 0, 0, 12, 12), ("Metal1", 12 + space, 0, 12.5 + space, 12)]
    found = result(rules.check(write_gds(tmp_path / "huge.gds", boxes)), "M1.f")
    assert found.passed is passed and worst_um(found) == pytest.approx(space, abs=0.001)


def test_topmetal2_wide_line(tmp_path):
    boxes = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 12, 60)]
    found = result(rules.check(write_gds(tmp_path / "tm2.gds", boxes)), "TM2.bR")
    assert not found.passed and worst_um(found) == pytest.approx(4.0, abs=0.001)


# INPUTS
def test_clean_layout_exits_zero(tmp_path, capsys):
    gds = write_gds(tmp_path / "clean.gds", tie(0, 0) + [("Activ", 3, 0, 4, 1)])
    assert rules.main([str(gds)]) == 0
    assert "LU.b     pass" in capsys.readouterr().out


def test_violation_exits_one(tmp_path):
    gds = write_gds(tmp_path / "bad.gds", [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.7, 0, 0.86, 5)])
    assert rules.main([str(gds)]) == 1


def test_missing_gds_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    assert rules.main([str(garbled)]) == 2


def test_missing_layer_map_fails(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", tie(0, 0))
    assert rules.main([str(gds), "--layers", str(tmp_path / "absent.lyp")]) == 2


def test_garbled_layer_map_fails(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", tie(0, 0))
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties>")
    assert rules.main([str(gds), "--layers", str(garbled)]) == 2
