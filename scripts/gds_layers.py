# ----------------------------------------------------------------------------
# gds_layers.py    Merged SG13G2 drawing layers of one GDS cell
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db

# Layer numbers of the kit's KLayout deck
LAYERS = {
    "activ":       (1, 0),
    "gatpoly":     (5, 0),
    "cont":        (6, 0),
    "nsd_block":   (7, 21),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "psd":         (14, 0),
    "via1":        (19, 0),
    "res":         (24, 0),
    "trans":       (26, 0),
    "via2":        (29, 0),
    "metal3":      (30, 0),
    "nwell":       (31, 0),
    "mim":         (36, 0),
    "pwell_block": (46, 21),
    "via3":        (49, 0),
    "metal4":      (50, 0),
    "via4":        (66, 0),
    "metal5":      (67, 0),
    "topvia1":     (125, 0),
    "topmetal1":   (126, 0),
    "polyres":     (128, 0),
    "topvia2":     (133, 0),
    "topmetal2":   (134, 0),
}


class LayoutError(Exception):
    pass


class Cell:
    """One cell of a GDS file, flattened, with its layers merged on request."""

    def __init__(self, path, top=None):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path} cannot be read: {str(error).splitlines()[0]}") from None
        if top is not None:
            self.cell = self.layout.cell(top)
            if self.cell is None:
                raise LayoutError(f"{path} holds no cell {top}")
        else:
            tops = self.layout.top_cells()
            if not tops:
                raise LayoutError(f"{path} holds no cell")
            if len(tops) > 1:
                names = ", ".join(cell.name for cell in tops)
                raise LayoutError(f"{path} has top cells {names}, so --top must name one")
            self.cell = tops[0]
        self.name = self.cell.name
        self.dbu = self.layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, microns):
        return round(microns / self.dbu)


def arguments(argv, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    return parser.parse_args(argv)
