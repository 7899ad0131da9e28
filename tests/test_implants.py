import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import implants  # noqa: E402


def write(path, boxes, cell="blk"):
    # boxes: (layer name, x0, y0, x1, y1) in um
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, x0, y0, x1, y1 in boxes:
        index = layout.layer(*implants.LAYERS[name])
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def run(path, cell="blk"):
    found, dbu = implants.regions(path, cell)
    return implants.short_edges(found, dbu)


def tap(left=0.125, right=0.125, bottom=0.125, top=0.125):
    # a 0.41 by 2 um n tap and its nsdm, each side enclosed by the given margin
    return [("tap", 0, 0, 0.41, 2.0), ("nsdm", -left, -bottom, 0.41 + right, 2.0 + top)]


def test_tap_enclosed_by_the_rule_passes(tmp_path):
    assert run(write(tmp_path / "a.gds", tap())) == []
    assert implants.main(["implants.py", str(tmp_path / "a.gds"), "blk"]) == 0


def test_a_short_side_is_one_short_edge_on_that_side(tmp_path):
    shorts = run(write(tmp_path / "l.gds", tap(left=0.1)))
    assert [(rule, round(d, 4)) for rule, d, _ in shorts] == [("nsd.5a", 0.1)]
    pair = shorts[0][2]
    assert pair.first.p1.x == pytest.approx(-0.1) and pair.second.p1.x == pytest.approx(0.0)
    shorts = run(write(tmp_path / "r.gds", tap(right=0.1)))
    assert [(rule, round(d, 4)) for rule, d, _ in shorts] == [("nsd.5a", 0.1)]
    assert shorts[0][2].first.p1.x == pytest.approx(0.51)
    assert implants.main(["implants.py", str(tmp_path / "r.gds"), "blk"]) == 1


def test_p_diffusion_is_psd_5a_and_the_smallest_comes_first_in_either_order(tmp_path):
    for low, high in ((0.05, 0.10), (0.10, 0.05)):
        boxes = [("diff", 0, 0, 1.0, 1.0), ("psdm", -0.125, -low, 1.125, 1.0 + high)]
        shorts = run(write(tmp_path / f"p{low}.gds", boxes))
        assert [rule for rule, _, _ in shorts] == ["psd.5a", "psd.5a"]
        assert shorts[0][1] == pytest.approx(0.05) and shorts[1][1] == pytest.approx(0.10)
        short_y = shorts[0][2].first.p1.y
        assert short_y == pytest.approx(-0.05 if low == 0.05 else 1.05)


def test_tap_column_beyond_a_rail_end_with_nsdm_stopping_at_the_rail_centre(tmp_path):
    # the rail's nsdm ends 0.125 um past the rail's tap and the column's nsdm starts at the
    # rail's centre line, so the column's corner 0.17 um past the rail's tap is not enclosed
    boxes = [("tap", 1.2, 0.0, 10.0, 0.41), ("nsdm", 1.075, -0.125, 10.125, 0.535),
             ("tap", 1.03, 0.205, 1.44, 5.0), ("nsdm", 0.905, 0.205, 1.565, 5.125)]
    shorts = run(write(tmp_path / "s.gds", boxes))
    assert len(shorts) == 1 and shorts[0][1] == pytest.approx(0.0)
    boxes[3] = ("nsdm", 0.905, 0.08, 1.565, 5.125)
    assert run(write(tmp_path / "t.gds", boxes)) == []


def test_butting_edge_is_excepted_only_with_the_other_implant_beyond_it(tmp_path):
    butted = [("tap", 0, 0, 0.41, 1.0), ("diff", 0, 1.0, 0.41, 2.0),
              ("nsdm", -0.125, -0.125, 0.535, 1.0), ("psdm", -0.125, 1.0, 0.535, 2.125)]
    assert run(write(tmp_path / "b.gds", butted)) == []
    bare = butted[:3]
    shorts = run(write(tmp_path / "c.gds", bare))
    assert [rule for rule, _, _ in shorts] == ["nsd.5a"]
    assert shorts[0][2].second.p1.y == pytest.approx(1.0)


def test_missing_garbled_or_empty_input_is_an_error(tmp_path):
    with pytest.raises(implants.LayoutError):
        run(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    with pytest.raises(implants.LayoutError):
        run(str(garbled))
    path = write(tmp_path / "a.gds", tap())
    with pytest.raises(implants.LayoutError, match="no cell named absent"):
        run(path, cell="absent")
    empty = write(tmp_path / "e.gds", [("nsdm", 0, 0, 1, 1)])
    with pytest.raises(implants.LayoutError, match="no diffusion or tap"):
        run(empty)
    assert implants.main(["implants.py", str(garbled), "blk"]) == 2
    assert implants.main(["implants.py", path]) == 2
