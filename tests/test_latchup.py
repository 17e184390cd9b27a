import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from latchup import LayoutError, check, main, read_top

ROOT = Path(__file__).resolve().parent.parent
UM = 1000


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM)))


def n_plus(cell, layout, x, y, width=2.0, height=2.0):
    box(cell, layout, (1, 0), x, y, x + width, y + height)


def tie(cell, layout, x, y, contact=True, metal=True, ground=True):
    box(cell, layout, (1, 0), x, y, x + 1, y + 1)
    box(cell, layout, (14, 0), x - 0.03, y - 0.03, x + 1.03, y + 1.03)
    if contact:
        box(cell, layout, (6, 0), x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    if metal:
        box(cell, layout, (8, 0), x + 0.14, y + 0.14, x + 0.86, y + 0.86)
    if ground:
        ground_text(cell, layout, (8, 25), x + 0.5, y + 0.5)


def ground_text(cell, layout, layer, x, y, text="GND"):
    cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(round(x * UM), round(y * UM))))


def layout_with(*parts):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for part, args in parts:
        part(cell, layout, *args)
    return layout, cell


def far_count(*parts):
    layout, cell = layout_with(*parts)
    far, _, _, _ = check(layout, cell)
    return far.count()


def test_tie_within_reach_passes():
    assert far_count((n_plus, (0, 0)), (tie, (16, 0))) == 0


def test_tie_out_of_reach_fails():
    assert far_count((n_plus, (0, 0)), (tie, (23, 0))) == 1


def test_every_part_of_a_long_area_counts():
    # the strip's near end is 1 um from the tie, its far end 40 um
    assert far_count((n_plus, (0, 0, 40, 1)), (tie, (-2, 0))) == 1
    assert far_count((n_plus, (0, 0, 15, 1)), (tie, (-2, 0))) == 0


def test_uncontacted_or_unmetalled_tie_is_no_tie():
    assert far_count((n_plus, (0, 0)), (tie, (5, 0, False, True))) == 1
    assert far_count((n_plus, (0, 0)), (tie, (5, 0, True, False))) == 1


def test_n_plus_inside_nwell_is_not_judged():
    layout, cell = layout_with((n_plus, (0, 0)))
    box(cell, layout, (31, 0), -1, -1, 3, 3)
    far, areas, _, _ = check(layout, cell)
    assert far.is_empty() and areas == 0


def test_hbt_ring_is_no_tie(tmp_path):
    # an nmosHV 8 um from the npn13G2's uncontacted p+ ring, with no ptap1 anywhere,
    # which the kit's own LU.b passes; the HBT's collector contact is N+ Activ as well
    sys.path.insert(0, str(ROOT / "layout"))
    from kit import Kit
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(library, tmp_path / "pcells")
    top = library.new_cell("probe")
    top.add(gdstk.Reference(kit.fixed("npn13G2"), (0, 0)))
    top.add(gdstk.Reference(kit.pcell("nmosHV", "nmoshv_probe", w="1u", l="1u", ng="1"), (3.35 + 8, -0.5)))
    path = tmp_path / "probe.gds"
    library.write_gds(str(path))
    layout, cell = read_top(path)
    far, areas, ties, _ = check(layout, cell)
    assert areas == 2 and ties == 0 and far.count() == 2

    # a contacted ptap1 beside the ring, its Metal1 labelled GND, mends it
    top.add(gdstk.Reference(kit.pcell("ptap1", "ptap1_probe", w="1u", l="1u"), (5, 5)))
    top.add(gdstk.Label("GND", (5.5, 5.5), layer=8, texttype=25))
    library.write_gds(str(path))
    layout, cell = read_top(path)
    far, _, ties, floating = check(layout, cell)
    assert ties == 1 and floating == 0 and far.is_empty()


def test_command_exit_status(tmp_path, capsys):
    for name, x in (("near", 16), ("far", 25)):
        layout, _ = layout_with((n_plus, (0, 0)), (tie, (x, 0)))
        layout.write(str(tmp_path / f"{name}.gds"))
    assert main([str(tmp_path / "near.gds")]) == 0
    assert main([str(tmp_path / "near.gds"), str(tmp_path / "far.gds")]) == 1
    assert "FAIL probe: 1 parts" in capsys.readouterr().out


def test_missing_garbled_or_ambiguous_layout_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        read_top(tmp_path / "none.gds")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(LayoutError, match="cannot be read"):
        read_top(tmp_path / "garbled.gds")
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(LayoutError, match="one top cell"):
        read_top(tmp_path / "two.gds")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "latchup.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and "no such file" in result.stderr


def test_tie_on_a_floating_metal1_island_is_no_tie(tmp_path, capsys):
    layout, cell = layout_with((n_plus, (0, 0)), (tie, (5, 0, True, True, False)))
    far, _, ties, floating = check(layout, cell)
    assert far.count() == 1 and ties == 0 and floating == 1

    # a GND text on another net does not join the island
    box(cell, layout, (8, 0), 10, 0, 12, 2)
    ground_text(cell, layout, (8, 25), 11, 1)
    far, _, ties, floating = check(layout, cell)
    assert far.count() == 1 and ties == 0 and floating == 1
    layout.write(str(tmp_path / "island.gds"))
    assert main([str(tmp_path / "island.gds")]) == 1
    assert "no contacted tie on GND" in capsys.readouterr().out


def test_tie_joined_to_gnd_through_vias_counts():
    # the tie's Metal1 climbs by Via1 and Via2 to a Metal3 strap that carries the GND text
    layout, cell = layout_with((n_plus, (0, 0)), (tie, (5, 0, True, True, False)))
    box(cell, layout, (19, 0), 5.4, 0.4, 5.6, 0.6)
    box(cell, layout, (10, 0), 5.1, 0.1, 8.0, 0.9)
    box(cell, layout, (29, 0), 7.4, 0.4, 7.6, 0.6)
    box(cell, layout, (30, 0), 7.0, 0.0, 30.0, 1.0)
    ground_text(cell, layout, (30, 25), 25, 0.5)
    far, _, ties, floating = check(layout, cell)
    assert far.is_empty() and ties == 1 and floating == 0

    # with the Via2 cut missing the strap is another net
    layout, cell = layout_with((n_plus, (0, 0)), (tie, (5, 0, True, True, False)))
    box(cell, layout, (19, 0), 5.4, 0.4, 5.6, 0.6)
    box(cell, layout, (10, 0), 5.1, 0.1, 8.0, 0.9)
    box(cell, layout, (30, 0), 7.0, 0.0, 30.0, 1.0)
    ground_text(cell, layout, (30, 25), 25, 0.5)
    far, _, ties, _ = check(layout, cell)
    assert far.count() == 1 and ties == 0


def test_empty_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    assert main([str(tmp_path / "empty.gds")]) == 1
    assert "FAIL empty: no N+ Activ outside NWell" in capsys.readouterr().out

    # ties alone, with no N+ area, are nothing to judge either
    layout, _ = layout_with((tie, (0, 0)))
    layout.write(str(tmp_path / "ties.gds"))
    assert main([str(tmp_path / "ties.gds")]) == 1


def test_n_plus_on_an_unjudged_datatype_is_refused(tmp_path, capsys):
    # n+ drawn as Activ filler beside a good tie: the check would not see it as N+
    layout, cell = layout_with((n_plus, (0, 0)), (tie, (5, 0)))
    box(cell, layout, (1, 22), 40, 0, 42, 2)
    with pytest.raises(LayoutError, match="datatype 22"):
        check(layout, cell)
    layout.write(str(tmp_path / "filler.gds"))
    assert main([str(tmp_path / "filler.gds")]) == 2
    assert "datatype 22" in capsys.readouterr().err

    # the mask datatype outside an HBT is refused too
    layout, cell = layout_with((n_plus, (0, 0)), (tie, (5, 0)))
    box(cell, layout, (1, 20), 40, 0, 42, 2)
    with pytest.raises(LayoutError, match="datatype 20"):
        check(layout, cell)
