import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_GDS = PDK / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
KLAYOUT_TECH = PDK / "libs.tech" / "klayout"

# layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT_TYPE = 25

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# via rules: 0.19 um cuts, 0.22 um apart (0.29 um in arrays over three by three)
CUT = 0.19
CUT_SPACE = 0.22
CUT_SPACE_ARRAY = 0.29
CUT_ENCLOSURE = 0.05
TOPVIA_CUT = 0.42
TOPVIA_SPACE = 0.42


class KitError(Exception):
    """The kit or a device generator did not give what the layout needs."""


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on (layer, datatype), corners in any order, snapped to the 5 nm grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise KitError(f"empty rectangle on {layer} at ({x0}, {y0})")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, text, metal, x, y):
    """A port label on the metal's own text datatype, which LVS reads as the port."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=metal[0], texttype=TEXT_TYPE))


def cut_array(cell, layer, x0, y0, x1, y1, cut=CUT, space=CUT_SPACE, enclosure=CUT_ENCLOSURE):
    """As many cuts as fit in the box with the enclosure kept, centred; returns their count."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    counts = []
    for low, high in ((x0, x1), (y0, y1)):
        room = high - low - 2 * enclosure
        counts.append(max(0, int(math.floor((room + space) / (cut + space) + 1e-9))))
    if counts[0] > 3 and counts[1] > 3 and space < CUT_SPACE_ARRAY:
        return cut_array(cell, layer, x0, y0, x1, y1, cut, CUT_SPACE_ARRAY, enclosure)
    if counts[0] == 0 or counts[1] == 0:
        raise KitError(f"no {layer} cut fits in ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    pitch = cut + space
    start_x = (x0 + x1) / 2 - (counts[0] * pitch - space) / 2
    start_y = (y0 + y1) / 2 - (counts[1] * pitch - space) / 2
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = snap(start_x + i * pitch)
            y = snap(start_y + j * pitch)
            cell.add(gdstk.rectangle((x, y), (snap(x + cut), snap(y + cut)), layer=layer[0], datatype=layer[1]))
    return counts[0] * counts[1]


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over the box, and cut arrays between them."""
    low = METALS.index(bottom)
    high = METALS.index(top)
    if low > high:
        low, high = high, low
    for level in range(low, high + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        cut_array(cell, VIAS[level], x0, y0, x1, y1)


class Kit:
    """The kit's fixed cells and PCells, placed into one gdstk library."""

    def __init__(self, library, pcell_folder):
        self.library = library
        self.pcell_folder = Path(pcell_folder)
        self.pcell_folder.mkdir(parents=True, exist_ok=True)
        self._kit_cells = None
        self._cells = {}

    def fixed(self, name):
        """A cell of the kit's sg13g2_pr library, with its subcells, added once."""
        if name in self._cells:
            return self._cells[name]
        if self._kit_cells is None:
            if not KIT_GDS.is_file():
                raise KitError(f"{KIT_GDS}: the kit's device library is missing")
            kit = gdstk.read_gds(str(KIT_GDS), unit=1e-6)
            self._kit_cells = {cell.name: cell for cell in kit.cells}
        if name not in self._kit_cells:
            raise KitError(f"{KIT_GDS} has no cell {name}")
        cell = self._kit_cells[name]
        for part in [cell] + cell.dependencies(True):
            if part.name not in {existing.name for existing in self.library.cells}:
                self.library.add(part)
        self._cells[name] = cell
        return cell

    def pcell(self, kind, name, **params):
        """One of the kit's PCells (SG13_dev), flattened into a cell of its own name.

        The parameters are given as the kit writes them ("4u"). Each variant is drawn by
        KLayout once and kept as build/gds/pcells/NAME.gds.
        """
        if name in self._cells:
            return self._cells[name]
        path = self.pcell_folder / f"{name}.gds"
        _draw_pcell(kind, name, params, path)
        drawn = gdstk.read_gds(str(path), unit=1e-6)
        cells = {cell.name: cell for cell in drawn.cells}
        if name not in cells:
            raise KitError(f"{path}: KLayout wrote no cell {name}")
        cell = cells[name]
        if cell.references or not cell.polygons:
            raise KitError(f"{path}: {name} is not one flat cell of shapes")
        # the kit's own device text sits on TEXT 63/0, which LVS ignores
        self.library.add(cell)
        self._cells[name] = cell
        return cell


_pya = None


def _klayout():
    global _pya
    if _pya is None:
        sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]
        import pya
        # the kit's library writes and deletes fixed file names in the temporary folder as
        # it loads, so two drawings started together would collide: give each its own folder
        private = tempfile.mkdtemp(prefix="sg13g2_pcells_")
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = None
            shutil.rmtree(private, ignore_errors=True)
        if pya.Library.library_by_name("SG13_dev") is None:
            raise KitError("the kit's PCell library SG13_dev did not register")
        _pya = pya
    return _pya


def _draw_pcell(kind, name, params, path):
    pya = _klayout()
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None:
        raise KitError(f"SG13_dev has no PCell {kind}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise KitError(f"PCell {kind} {params} drew nothing")
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(top.cell_index())
    layout.write(str(path), options)
