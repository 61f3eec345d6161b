# ----------------------------------------------------------------
# test_lu_b.py  own LU.b measurement on drawn shapes
# ----------------------------------------------------------------
import klayout.db as db
import pytest

from layout import lu_b


def build(tmp_path, shapes, name="probe"):
    """GDS with boxes given in um as (layer, left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, left, bottom, right, top in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def strip(left, right):
    return (lu_b.ACTIV, left, 0, right, 1)


def tie(left, right):
    return [(lu_b.ACTIV, left, -0.5, right, 1.5), (lu_b.PSD, left - 0.1, -0.6, right + 0.1, 1.6)]


def measured_area(path):
    layout, cell = lu_b.load(path)
    return lu_b.out_of_reach(layout, cell).area() * layout.dbu ** 2


# Known answers
def test_long_strip_with_one_end_near_a_tie_is_flagged_beyond_20_um(tmp_path):
    # Tie ends 1 um left of the strip, so the strip is out of reach from x = 19 um to 60 um.
    path = build(tmp_path, [strip(0, 60)] + tie(-3, -1))
    assert measured_area(path) == pytest.approx(41.0, abs=0.2)
    assert lu_b.main(["lu_b", str(path)]) == 1


def test_strip_between_two_ties_is_clean(tmp_path):
    path = build(tmp_path, [strip(0, 36)] + tie(-3, -1) + tie(37, 39))
    assert measured_area(path) == 0
    assert lu_b.main(["lu_b", str(path)]) == 0


def test_far_end_is_flagged_from_either_side(tmp_path):
    left = build(tmp_path, [strip(0, 50)] + tie(-3, -1), "left")
    right = build(tmp_path, [strip(0, 50)] + tie(51, 53), "right")
    assert measured_area(left) == pytest.approx(31.0, abs=0.2)
    assert measured_area(right) == pytest.approx(31.0, abs=0.2)


def test_no_tie_flags_all_of_the_n_plus(tmp_path):
    path = build(tmp_path, [strip(0, 10)])
    assert measured_area(path) == pytest.approx(10.0, abs=0.01)


def test_n_plus_inside_an_nwell_and_p_plus_are_not_flagged(tmp_path):
    ntap = [(lu_b.ACTIV, 100, 0, 140, 1), (lu_b.NWELL, 99, -1, 141, 2)]
    pplus = [(lu_b.ACTIV, 0, 10, 60, 11), (lu_b.PSD, -0.1, 9.9, 60.1, 11.1)]
    path = build(tmp_path, ntap + pplus + [strip(0, 5)] + tie(-3, -1))
    assert measured_area(path) == 0


# Missing and broken input
def test_missing_file_fails(tmp_path):
    assert lu_b.main(["lu_b", str(tmp_path / "none.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    assert lu_b.main(["lu_b", str(path)]) == 1


def test_unknown_cell_fails(tmp_path):
    path = build(tmp_path, [strip(0, 5)] + tie(-3, -1))
    assert lu_b.main(["lu_b", str(path), "nocell"]) == 1


def test_layout_without_activ_fails(tmp_path):
    path = build(tmp_path, [(lu_b.NWELL, 0, 0, 5, 5)])
    assert lu_b.main(["lu_b", str(path)]) == 1
