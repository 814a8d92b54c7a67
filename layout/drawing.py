"""Napix layers, vias and port labels"""
import klayout.db as db

# the kit's GDS numbers, drawing purpose
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size and least pads below and above each via, by the number of the metal below it
CUT = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PADS = {1: (0.29, 0.29), 2: (0.29, 0.29), 3: (0.4, 0.4), 4: (0.62, 0.62), 5: (0.62, 1.64)}


class Canvas:
    """Boxes, vias and port labels on one layout."""

    def __init__(self, layout):
        self.layout = layout
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, cell, lower, x, y, pad=None):
        """One cut from metal number lower (1 is Metal1) to the metal above, with a pad on each."""
        below, above = PADS[lower]
        self.square(cell, VIAS[lower - 1], x, y, CUT[lower])
        self.square(cell, METALS[lower - 1], x, y, max(pad or 0, below))
        self.square(cell, METALS[lower], x, y, max(pad or 0, above))

    def stack(self, cell, lower, upper, x, y, pad=0.4):
        """Cuts from metal number lower up to metal number upper, all at one place."""
        for level in range(lower, upper):
            self.via(cell, level, x, y, pad)

    def port(self, cell, net, layer, x, y):
        """Label a port on metal as LVS reads it: a text and a small pin box."""
        number = LAYERS[layer][0]
        cell.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans(x, y)))
        cell.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))

