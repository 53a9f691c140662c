"""Layers of SG13G2 and the drawing steps that the layout scripts share."""
import klayout.db as db

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL4: (50, 2), METAL5: (67, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL4: (50, 25), METAL5: (67, 25)}


def um(value):
    return int(round(value * 1000))


class Canvas:
    """One top cell on the kit's technology, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)),
                                                                 um(max(x0, x1)), um(max(y0, y1))))

    def label(self, layer, name, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(
            db.Text(name, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))))

    def contacts(self, x0, x1, y):
        """A row of contacts on the 0.36 um pitch, centred between x0 and x1."""
        count = int((x1 - x0 - 0.14 + 0.18) / 0.36)
        start = (x0 + x1) / 2 - (count - 1) * 0.18
        for k in range(count):
            x = start + k * 0.36
            self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
