import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("volpin_layout.py needs the klayout Python module: run it with $PYTHON_EXE")

DBU = 0.001  # um

# SKY130 GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "capm": (89, 44),
}


class Drawing:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        index = self.layout.layer(*LAYERS[f"{metal}_label"])
        self.cell.shapes(index).insert(db.DText(text, x, y))


# VOLPIN_CORE

def draw_core(layout):
    raise NotImplementedError("volpin_core is not drawn yet")


# VOLPIN_TRIM

def draw_trim(layout):
    raise NotImplementedError("volpin_trim is not drawn yet")


# VOLPIN_FILTER

MIM_SIDE = 28.0       # um, the schematic's w and l
MIM_GAP = 2.0         # capm to capm
PLATE_MARGIN = 1.0    # met3 bottom plate beyond capm
VIA3 = 0.2
VIA3_PITCH = 2.0
VIA3_MARGIN = 1.0     # capm beyond the via3 grid
STRAP_WIDTH = 3.0     # VSS strap west of the plate


def draw_filter(layout):
    drawing = Drawing(layout, "volpin_filter")
    pitch = MIM_SIDE + MIM_GAP
    units = [(column * pitch, row * pitch) for row in range(2) for column in range(2)]

    # MIM UNITS
    for x, y in units:
        drawing.box("capm", x, y, x + MIM_SIDE, y + MIM_SIDE)
        steps = int((MIM_SIDE - 2 * VIA3_MARGIN - VIA3) / VIA3_PITCH) + 1
        for i in range(steps):
            for j in range(steps):
                vx = x + VIA3_MARGIN + i * VIA3_PITCH
                vy = y + VIA3_MARGIN + j * VIA3_PITCH
                drawing.box("via3", vx, vy, vx + VIA3, vy + VIA3)

    # TOP PLATE, VREF
    # One met4 sheet joins the four top plates; over the gaps it only adds capacitance to VSS.
    extent = pitch + MIM_SIDE
    drawing.box("met4", 0, 0, extent, extent)
    drawing.label("met4", "VREF", extent / 2, extent / 2)

    # BOTTOM PLATE, VSS
    # The shared met3 plate runs out to a strap on the west edge.
    low = -PLATE_MARGIN
    high = extent + PLATE_MARGIN
    strap = low - STRAP_WIDTH
    drawing.box("met3", strap, low, high, high)
    drawing.label("met3", "VSS", strap + 0.5, extent / 2)

    # SHIELD
    # A met5 sheet on VSS covers the whole array, so no route of the level above can
    # couple supply ripple onto the top plate. It reaches the bottom plate through the strap.
    drawing.box("met4", strap + 0.4, 0, low, extent)
    y = 1.0
    while y + 0.8 <= extent - 1.0:
        drawing.box("via3", strap + 1.6, y + 0.3, strap + 1.8, y + 0.5)
        drawing.box("via4", strap + 1.3, y, strap + 2.1, y + 0.8)
        y += 4.0
    drawing.box("met5", strap + 0.4, low, high, high)
    drawing.label("met5", "VSS", strap + 1.7, extent / 2)

CELLS = {"volpin_core": draw_core, "volpin_trim": draw_trim, "volpin_filter": draw_filter}


def main(out, names):
    out.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        layout = db.Layout()
        layout.dbu = DBU
        CELLS[name](layout)
        layout.write(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main(Path("build/gds"), sys.argv[1:])
