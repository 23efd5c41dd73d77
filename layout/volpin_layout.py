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

# Slots of the top, middle and bottom rows, columns -5 to 5, with X a dummy. The unit at
# (column, row) has a partner of the same group at (-column, -row), so every group's centroid
# is the array's centre and a linear gradient in x or y moves no group's weight. Group 0 takes
# the centre, with a dummy above and below it. Columns -6 and 6 hold the end dummies.
TRIM_SLOTS = {
    1: "4 3 4 2 4 X 4 3 4 3 4",
    0: "2 4 3 4 1 0 1 4 3 4 2",
    -1: "4 3 4 3 4 X 4 2 4 3 4",
}
TRIM_END_COLUMN = 6


class TrimDrawing(Drawing):
    """volpin_trim, with the middle row's diffusion at y = 0 to 7 to line up with the core."""

    # M2 unit
    PITCH = 5.0
    WIDTH = 7.0
    LENGTH = 3.0
    END = 0.29            # diffusion beyond the gate, as the schematic's ad and as
    ROW_PITCH = 9.0
    GATE_TOP = 7.60

    # contacts and vias
    CUT = 0.17
    CUT_PITCH = {"licon": 0.34, "mcon": 0.36}
    VIA = 0.15
    VIA2 = 0.2

    # met2 tracks over each row, VREF then D0 to D4
    BUS_OFFSET = 0.9
    BUS_PITCH = 1.05
    BUS_HALF = 0.25
    VX_BUS = (7.20, 7.67)  # met1 over the gate contacts

    # substrate taps
    TAP_BELOW = -1.0
    TAP_HEIGHT = 0.41
    RING_GAP = 1.0

    # trunks beside the rows
    VREF_TRUNK = -3.0      # met2
    TRUNK_WIDTH = 0.6      # met3, one for each group
    TRUNK_STEP = 1.5

    # drain switches
    SWITCH_BASE = -8.7
    SWITCH_WIDTH = 0.42
    SWITCH_LENGTH = 0.15
    BOTTOM_EDGE = -10.6

    def __init__(self, layout):
        super().__init__(layout, "volpin_trim")
        unit = 2 * self.END + self.LENGTH
        self.row_left = self.slot_x(-TRIM_END_COLUMN)
        self.row_right = self.slot_x(TRIM_END_COLUMN) + unit
        self.left_ring = self.row_left - self.RING_GAP - self.TAP_HEIGHT
        self.right_ring = self.row_right + self.RING_GAP
        self.vx_trunk = self.right_ring + self.TAP_HEIGHT + 0.6
        self.first_trunk = self.vx_trunk + 1.4
        self.switch_vx_bus = (self.SWITCH_BASE + 0.9, self.SWITCH_BASE + 1.3)
        self.switch_stack = (self.SWITCH_BASE + 1.6, self.SWITCH_BASE + 2.15)

    def slot_x(self, column):
        return (column + TRIM_END_COLUMN) * self.PITCH

    def bus_centre(self, base, index):
        return base + self.BUS_OFFSET + index * self.BUS_PITCH

    def trunk_left(self, group):
        return self.first_trunk + group * self.TRUNK_STEP

    def centred_steps(self, start, end, size, pitch):
        count = int((end - start - size) / pitch + 1e-9) + 1
        first = start + (end - start - (count - 1) * pitch - size) / 2
        return [first + index * pitch for index in range(count)]

    def cut_column(self, layer, x_centre, y1, y2, pitch=None):
        half = self.CUT / 2
        for y in self.centred_steps(y1, y2, self.CUT, pitch or self.CUT_PITCH[layer]):
            self.box(layer, x_centre - half, y, x_centre + half, y + self.CUT)

    def cut_row(self, layer, y_centre, x1, x2, pitch=None):
        half = self.CUT / 2
        for x in self.centred_steps(x1, x2, self.CUT, pitch or self.CUT_PITCH[layer]):
            self.box(layer, x, y_centre - half, x + self.CUT, y_centre + half)

    def square(self, layer, x_centre, y_centre, size):
        half = size / 2
        self.box(layer, x_centre - half, y_centre - half, x_centre + half, y_centre + half)

    def unit(self, x, y, dummy):
        right = x + 2 * self.END + self.LENGTH
        gate_left, gate_right = x + self.END, x + self.END + self.LENGTH
        self.box("diff", x, y, right, y + self.WIDTH)
        self.box("poly", gate_left, y - 0.13, gate_right, y + self.GATE_TOP)

        # source and drain contacts
        for centre in (x + self.END / 2, right - self.END / 2):
            self.cut_column("licon", centre, y + 0.1, y + self.WIDTH - 0.1)
            self.cut_column("mcon", centre, y + 0.1, y + self.WIDTH - 0.1)
            self.box("li", centre - 0.085, y + 0.105, centre + 0.085, y + self.WIDTH - 0.105)
            self.box("met1", centre - 0.145, y + 0.05, centre + 0.145, y + self.WIDTH - 0.05)

        # gate contacts above the diffusion
        self.cut_row("licon", y + 7.435, gate_left + 0.1, gate_right - 0.1)
        self.box("li", gate_left, y + 7.27, gate_right, y + self.GATE_TOP)
        if dummy:
            self.box("li", x + 0.06, y + 6.8, right - 0.06, y + self.GATE_TOP)
            self.box("li", gate_left + 1.25, y + self.GATE_TOP, gate_left + 1.75, y + self.ROW_PITCH + self.TAP_BELOW + 0.1)
        else:
            self.cut_row("mcon", y + 7.435, gate_left + 0.1, gate_right - 0.1)

    def tap(self, x1, y1, x2, y2):
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("li", x1, y1, x2, y2)

    def switch(self, group):
        x = self.trunk_left(group) + self.TRUNK_WIDTH / 2 - self.END / 2
        y = self.SWITCH_BASE
        gate = x + self.END + self.SWITCH_LENGTH / 2
        source = x + self.END / 2
        drain = x + 1.5 * self.END + self.SWITCH_LENGTH
        half = self.SWITCH_LENGTH / 2

        self.box("diff", x, y, x + 2 * self.END + self.SWITCH_LENGTH, y + self.SWITCH_WIDTH)
        self.box("poly", gate - half, y - 0.18, gate + half, y + self.SWITCH_WIDTH + 0.13)

        # gate contact below the diffusion, away from VX
        self.box("poly", gate - 0.165, y - 0.45, gate + 0.165, y - 0.18)
        self.box("licon", gate - 0.085, y - 0.40, gate + 0.085, y - 0.23)
        self.box("npc", gate - 0.185, y - 0.50, gate + 0.185, y - 0.13)
        self.box("li", gate - 0.085, y - 0.48, gate + 0.085, y - 0.15)
        self.box("mcon", gate - 0.085, y - 0.40, gate + 0.085, y - 0.23)
        self.box("met1", gate - 0.115, self.BOTTOM_EDGE, gate + 0.115, y - 0.17)
        self.label("met1", f"EN{group}", gate, self.BOTTOM_EDGE + 0.2)

        # source up to its group's trunk
        low, high = self.switch_stack
        middle = (low + high) / 2
        self.box("licon", source - 0.085, y + 0.125, source + 0.085, y + 0.295)
        self.box("li", source - 0.085, y + 0.045, source + 0.085, high - 0.1)
        self.square("mcon", source, middle, self.CUT)
        self.box("met1", source - 0.25, low, source + 0.25, high)
        self.square("via1", source, middle, self.VIA)
        self.box("met2", source - 0.25, low, source + 0.25, high)
        self.square("via2", source, middle, self.VIA2)

        # drain up to VX
        self.box("licon", drain - 0.085, y + 0.125, drain + 0.085, y + 0.295)
        self.box("li", drain - 0.085, y + 0.045, drain + 0.085, self.switch_vx_bus[1] - 0.03)
        self.square("mcon", drain, sum(self.switch_vx_bus) / 2, self.CUT)


def draw_trim(layout):
    drawing = TrimDrawing(layout)
    bases = {row: row * drawing.ROW_PITCH for row in TRIM_SLOTS}
    bottom = bases[-1] + drawing.TAP_BELOW
    top = bases[1] + drawing.ROW_PITCH + drawing.TAP_BELOW + drawing.TAP_HEIGHT
    drain_offset = 1.5 * drawing.END + drawing.LENGTH
    last_trunk = drawing.trunk_left(4) + drawing.TRUNK_WIDTH
    half = drawing.BUS_HALF

    # UNIT ROWS
    for row, slots in TRIM_SLOTS.items():
        base = bases[row]
        groups = dict(zip(range(-5, 6), slots.split()))
        sources, drains = [], {}
        for column in range(-TRIM_END_COLUMN, TRIM_END_COLUMN + 1):
            group = groups.get(column, "X")
            x = drawing.slot_x(column)
            drawing.unit(x, base, group == "X")
            if group != "X":
                sources.append(x + drawing.END / 2)
                drains.setdefault(int(group), []).append(x + drain_offset)
        drawing.box("nsdm", drawing.row_left - 0.25, base - 0.25, drawing.row_right + 0.25, base + drawing.WIDTH + 0.25)
        drawing.box("lvtn", drawing.row_left - 0.3, base - 0.3, drawing.row_right + 0.3, base + drawing.WIDTH + 0.3)
        drawing.box("npc", drawing.row_left + 0.3, base + 7.25, drawing.row_right - 0.3, base + 7.62)

        # VX over the gate contacts
        left = drawing.VREF_TRUNK - 0.6 if row == 0 else drawing.row_left
        drawing.box("met1", left, base + drawing.VX_BUS[0], drawing.vx_trunk + 0.5, base + drawing.VX_BUS[1])

        # VREF and group drain buses
        y = drawing.bus_centre(base, 0)
        drawing.box("met2", drawing.VREF_TRUNK, y - half, max(sources) + 0.4, y + half)
        for x in sources:
            drawing.square("via1", x, y, drawing.VIA)
        for group, xs in drains.items():
            y = drawing.bus_centre(base, group + 1)
            trunk = drawing.trunk_left(group)
            drawing.box("met2", min(xs) - 0.25, y - half, trunk + drawing.TRUNK_WIDTH, y + half)
            for x in xs:
                drawing.square("via1", x, y, drawing.VIA)
            drawing.square("via2", trunk + drawing.TRUNK_WIDTH / 2, y, drawing.VIA2)

    # SUBSTRATE TAPS
    # A ring with a strip between rows keeps every diffusion within 5 um of a tap. The bottom
    # strip runs on under the switches.
    width = drawing.TAP_HEIGHT
    for base in list(bases.values()) + [bases[1] + drawing.ROW_PITCH]:
        y = base + drawing.TAP_BELOW
        right = last_trunk + 0.8 if y == bottom else drawing.right_ring + width
        drawing.tap(drawing.left_ring, y, right, y + width)
        drawing.cut_row("licon", y + width / 2, drawing.left_ring + 0.1, right - 0.1, pitch=0.5)
    for x in (drawing.left_ring, drawing.right_ring):
        drawing.tap(x, bottom, x + width, top)
        for base in bases.values():
            y = base + drawing.TAP_BELOW
            drawing.cut_column("licon", x + width / 2, y + width + 0.2, y + drawing.ROW_PITCH - 0.2, pitch=0.5)

    # VSS pin on the left ring
    x = drawing.left_ring + width / 2
    drawing.cut_column("mcon", x, -6.0, -4.0)
    drawing.box("met1", x - 0.145, -6.1, x + 0.145, -3.9)
    drawing.label("met1", "VSS", x, -5.0)

    # VREF AND VX TRUNKS
    vref_x = drawing.VREF_TRUNK + 0.3
    drawing.box("met2", drawing.VREF_TRUNK, drawing.bus_centre(bases[-1], 0) - half, vref_x + 0.3, drawing.bus_centre(bases[1], 0) + half)
    drawing.label("met2", "VREF", vref_x, drawing.bus_centre(bases[0], 0))
    drawing.label("met1", "VX", drawing.VREF_TRUNK - 0.3, sum(drawing.VX_BUS) / 2)
    drawing.box("met1", drawing.vx_trunk, drawing.switch_vx_bus[0], drawing.vx_trunk + 0.5, bases[1] + drawing.VX_BUS[1])

    # DRAIN SWITCHES
    # The switches sit in a row under the trunks, with their gates contacted below so that the
    # EN lines leave downwards, away from VX and VREF, across the VSS tap strip.
    for group in range(5):
        top_row = 0 if group < 2 else 1
        trunk = drawing.trunk_left(group)
        drawing.box("met3", trunk, drawing.switch_stack[0], trunk + drawing.TRUNK_WIDTH, drawing.bus_centre(bases[top_row], group + 1) + half)
        drawing.switch(group)
    drawing.box("met1", drawing.vx_trunk, drawing.switch_vx_bus[0], last_trunk + 0.3, drawing.switch_vx_bus[1])
    drawing.box("nsdm", drawing.trunk_left(0) - 0.2, drawing.SWITCH_BASE - 0.2, last_trunk + 0.3, drawing.SWITCH_BASE + drawing.SWITCH_WIDTH + 0.2)

    return drawing.cell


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
