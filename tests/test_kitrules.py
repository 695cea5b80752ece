import klayout.db as db

from brunt_tools import kitrules
from brunt_tools.kitrules import LAYERS, lu_b, main, tm2_br, tv2_d


def cell_with(*shapes):
    """A layout with one cell holding (layer name, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = kitrules.DBU
    cell = layout.create_cell("top")
    for name, *corners in shapes:
        box = db.DBox(*corners)
        cell.shapes(layout.layer(*LAYERS[name])).insert(box)
    return layout, cell


def via(x, y):
    return ("TopVia2", x, y, x + 0.9, y + 0.9)


# TV2.D
def test_a_via_enclosed_by_half_a_micron_holds():
    assert tv2_d(*cell_with(("TopMetal2", 0, 0, 1.9, 1.9), via(0.5, 0.5))) == []


def test_a_via_short_of_its_enclosure_on_one_side_is_found():
    assert len(tv2_d(*cell_with(("TopMetal2", 0, 0, 1.8, 1.9), via(0.5, 0.5)))) == 1


def test_a_via_outside_topmetal2_is_found():
    # the kit's enclosure check measures only edges that TopMetal2 faces from outside
    assert len(tv2_d(*cell_with(("TopMetal2", 10, 0, 20, 10), via(0.5, 0.5)))) == 1


# TM2.BR
def test_wide_lines_at_the_least_space_over_a_long_run_are_found():
    found = tm2_br(*cell_with(("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 8, 60, 14)))
    assert len(found) == 1


def test_a_short_run_holds():
    assert tm2_br(*cell_with(("TopMetal2", 0, 0, 40, 6), ("TopMetal2", 0, 8, 40, 14))) == []


def test_five_microns_apart_holds():
    assert tm2_br(*cell_with(("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 11, 60, 17))) == []


def test_lines_of_five_microns_are_not_wide():
    assert tm2_br(*cell_with(("TopMetal2", 0, 0, 60, 5), ("TopMetal2", 0, 7, 60, 12))) == []


def test_one_wide_line_beside_a_narrow_one_is_found():
    assert len(tm2_br(*cell_with(("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 8, 60, 10)))) == 1


def test_a_notch_beside_a_wide_arm_is_found():
    # a U of two 6 um arms 3 um apart, joined at the west end
    found = tm2_br(*cell_with(("TopMetal2", 0, 0, 70, 6), ("TopMetal2", 0, 9, 70, 15), ("TopMetal2", 0, 0, 6, 15)))
    assert len(found) == 1


# LU.B
def test_n_active_beyond_the_reach_of_its_tie_is_found():
    layout, cell = cell_with(("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Activ", 2, 0, 32, 1))
    found = lu_b(layout, cell)
    assert len(found) == 1
    assert found[0].left * kitrules.DBU > 20.9


def test_n_active_within_the_reach_holds():
    assert lu_b(*cell_with(("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Activ", 2, 0, 20, 1))) == []


def test_active_in_a_well_and_p_active_are_not_n_active_in_the_p_well():
    layout, cell = cell_with(("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Activ", 30, 0, 40, 1),
                             ("NWell", 29, -1, 41, 2), ("Activ", 50, 0, 60, 1), ("pSD", 49.9, -0.1, 60.1, 1.1))
    assert lu_b(layout, cell) == []


def test_a_tie_inside_a_well_does_not_count():
    layout, cell = cell_with(("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("NWell", -1, -1, 2, 2),
                             ("Activ", 5, 0, 6, 1))
    assert len(lu_b(layout, cell)) == 1


# CELLS THAT CANNOT BE JUDGED
def test_a_missing_layout_is_refused(tmp_path, capsys):
    (tmp_path / "cell.toml").write_text('[library]\ncells = ["nokit_cell"]\nlayout = "nowhere/{cell}.gds"\n')
    assert main([str(tmp_path)]) == 2
    assert "no layout" in capsys.readouterr().err


def test_a_folder_without_drawn_cells_is_refused(tmp_path):
    assert main([str(tmp_path)]) == 2


def test_a_layout_without_the_cell_is_refused(tmp_path, capsys):
    layout, _ = cell_with(("TopMetal2", 0, 0, 10, 10))
    layout.write(str(tmp_path / "other.gds"))
    (tmp_path / "cell.toml").write_text(f'[library]\ncells = ["missing"]\nlayout = "{tmp_path}/other.gds"\n')
    assert main([str(tmp_path)]) == 2
    assert "holds no cell missing" in capsys.readouterr().err


def test_a_cell_with_an_inductor_is_refused(tmp_path, capsys):
    layout, _ = cell_with(("TopMetal2", 0, 0, 10, 10), ("IND", 0, 0, 10, 10))
    layout.write(str(tmp_path / "top.gds"))
    (tmp_path / "cell.toml").write_text(f'[library]\ncells = ["top"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    assert main([str(tmp_path)]) == 2
    assert "inductor" in capsys.readouterr().err
