import pya

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
VIA = 0.19
# landing pad around a via: 0.01 on the sides, 0.05 on the line ends
PAD_SIDE, PAD_END = 0.21, 0.29
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, {None: datatype, "pin": 2, "label": 25}[purpose])

    def box(self, name, x0, y0, x1, y1, purpose=None):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layer(name, purpose)).insert(box)
        return box

    def square(self, name, x, y, size):
        return self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, name, x0, y0, x1, y1, width):
        """A straight horizontal or vertical wire whose ends pass the end points by half its width."""
        half = width / 2
        return self.box(name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via_stack(self, x, y, bottom, top, vertical=True):
        """Vias from metal bottom up to metal top at (x, y), with a landing pad on each metal between."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            # pads between two vias stand alone, so they are sized for the minimum area
            across, along = (PAD_SIDE, PAD_END) if level in (low, high) else (0.3, 0.5)
            if not vertical:
                across, along = along, across
            self.box(METALS[level], x - across / 2, y - along / 2, x + across / 2, y + along / 2)
        for level in range(low, high):
            self.square(VIAS[level], x, y, VIA)

    def label(self, name, x, y, text, half=0.1):
        self.box(name, x - half, y - half, x + half, y + half, "pin")
        self.cell.shapes(self.layer(name, "label")).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pcell(self, kind, params, x=0.0, y=0.0, rotation=0):
        """A kit PCell instance; returns its cell so that the caller can read its shapes."""
        device = self.layout.create_cell(kind, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))
        return device

    def shapes_of(self, device, name):
        """The merged boxes of one layer in a placed cell, in um and in the cell's own coordinates."""
        region = pya.Region(device.begin_shapes_rec(self.layer(name))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    def tap_strip(self, kind, x0, x1, y):
        """A ptap1 or ntap1 strip 1 um high from x0 to x1, with Metal1 over its whole length."""
        self.pcell(kind, {"w": f"{snap(x1 - x0):.3f}u", "l": "1u"}, x0, y)
        self.box("Metal1", x0 + 0.08, y + 0.03, x1 - 0.08, y + 0.97)

    def guard_ring(self, kind, x0, y0, x1, y1, bottom=True):
        """Tap strips 1 um wide around the box (x0, y0, x1, y1), closed in Metal1; bottom=False leaves
        the lower side to a tap row that is already there."""
        if bottom:
            self.tap_strip(kind, x0 - 1, x1 + 1, y0 - 1)
        self.tap_strip(kind, x0 - 1, x1 + 1, y1)
        # the sides stop 0.3 um short of the strips, because the contact rows of two taps
        # that abut would come closer than the contact spacing
        for left in (x0 - 1, x1):
            self.pcell(kind, {"w": "1u", "l": f"{snap(y1 - y0 - 0.6):.3f}u"}, left, y0 + 0.3)
            self.box("Metal1", left + 0.08, y0 - 0.5, left + 0.92, y1 + 0.5)
            if kind == "ptap1":
                self.box("pSD", left - 0.03, y0 - 0.1, left + 1.03, y1 + 0.1)
