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

UNIT_PITCH = 5.0
UNIT_WIDTH = 7.0
UNIT_LENGTH = 3.0
UNIT_END = 0.29   # diffusion beyond the gate, as the schematic's ad and as
ROW_PITCH = 9.0
CUT = 0.17        # licon and mcon
CUT_PITCH = {"licon": 0.34, "mcon": 0.36}
VIA = 0.15
VIA2 = 0.2

# Slots of the top, middle and bottom rows, columns -5 to 5, with X a dummy. The unit at
# (column, row) has a partner of the same group at (-column, -row), so every group's centroid
# is the array's centre and a linear gradient in x or y moves no group's weight. Group 0 takes
# the centre, with a dummy above and below it.
TRIM_SLOTS = {
    1: "4 3 4 2 4 X 4 3 4 3 4",
    0: "2 4 3 4 1 0 1 4 3 4 2",
    -1: "4 3 4 3 4 X 4 2 4 3 4",
}
END_COLUMN = 6

# met2 tracks over each row, VREF then D0 to D4
BUS_OFFSET = 0.9
BUS_PITCH = 1.05
BUS_HALF = 0.25

VX_BUS = (7.20, 7.67)   # met1 over the gate contacts, from the row's base
TAP_BELOW = -1.0        # bottom of the tap strip under each row
TAP_HEIGHT = 0.41

LEFT_RING = -1.41
RIGHT_RING = 64.58
VREF_TRUNK = -3.0       # met2
VX_TRUNK = 65.6         # met1
DRAIN_TRUNK = 67.0      # met3, one for each group at 1.5 um steps
TRUNK_STEP = 1.5
TRUNK_WIDTH = 0.6

SWITCH_BASE = -13.0
SWITCH_WIDTH = 0.42
SWITCH_LENGTH = 0.15
SWITCH_VX_BUS = (-12.1, -11.7)
SWITCH_STACK = (-11.4, -10.85)
SWITCH_TAP = -14.4
BOTTOM_EDGE = -15.0


def centred_steps(start, end, size, pitch):
    count = int((end - start - size) / pitch + 1e-9) + 1
    first = start + (end - start - (count - 1) * pitch - size) / 2
    return [first + index * pitch for index in range(count)]


def cut_column(drawing, layer, x_centre, y1, y2, size=CUT, pitch=None):
    for y in centred_steps(y1, y2, size, pitch or CUT_PITCH[layer]):
        drawing.box(layer, x_centre - size / 2, y, x_centre + size / 2, y + size)


def cut_row(drawing, layer, y_centre, x1, x2, size=CUT, pitch=None):
    for x in centred_steps(x1, x2, size, pitch or CUT_PITCH[layer]):
        drawing.box(layer, x, y_centre - size / 2, x + size, y_centre + size / 2)


def square(drawing, layer, x_centre, y_centre, size):
    drawing.box(layer, x_centre - size / 2, y_centre - size / 2, x_centre + size / 2, y_centre + size / 2)


def bus_centre(base, index):
    return base + BUS_OFFSET + index * BUS_PITCH


def trunk_left(group):
    return DRAIN_TRUNK + group * TRUNK_STEP


def slot_x(column):
    return (column + END_COLUMN) * UNIT_PITCH


def draw_unit(drawing, x, y, dummy):
    right = x + 2 * UNIT_END + UNIT_LENGTH
    gate_left, gate_right = x + UNIT_END, x + UNIT_END + UNIT_LENGTH
    drawing.box("diff", x, y, right, y + UNIT_WIDTH)
    drawing.box("poly", gate_left, y - 0.13, gate_right, y + 7.60)

    # source and drain contacts
    for centre in (x + UNIT_END / 2, right - UNIT_END / 2):
        cut_column(drawing, "licon", centre, y + 0.1, y + UNIT_WIDTH - 0.1)
        cut_column(drawing, "mcon", centre, y + 0.1, y + UNIT_WIDTH - 0.1)
        drawing.box("li", centre - 0.085, y + 0.105, centre + 0.085, y + UNIT_WIDTH - 0.105)
        drawing.box("met1", centre - 0.145, y + 0.05, centre + 0.145, y + UNIT_WIDTH - 0.05)

    # gate contacts above the diffusion
    cut_row(drawing, "licon", y + 7.435, gate_left + 0.1, gate_right - 0.1)
    drawing.box("li", gate_left, y + 7.27, gate_right, y + 7.60)
    if dummy:
        drawing.box("li", x + 0.06, y + 6.8, right - 0.06, y + 7.60)
        drawing.box("li", gate_left + 1.25, y + 7.60, gate_left + 1.75, y + 8.1)
    else:
        cut_row(drawing, "mcon", y + 7.435, gate_left + 0.1, gate_right - 0.1)


def draw_tap(drawing, x1, y1, x2, y2):
    drawing.box("tap", x1, y1, x2, y2)
    drawing.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    drawing.box("li", x1, y1, x2, y2)


def draw_switch(drawing, group):
    x = trunk_left(group) + TRUNK_WIDTH / 2 - UNIT_END / 2
    y = SWITCH_BASE
    gate = x + UNIT_END + SWITCH_LENGTH / 2
    source = x + UNIT_END / 2
    drain = x + 1.5 * UNIT_END + SWITCH_LENGTH

    drawing.box("diff", x, y, x + 2 * UNIT_END + SWITCH_LENGTH, y + SWITCH_WIDTH)
    drawing.box("poly", gate - SWITCH_LENGTH / 2, y - 0.18, gate + SWITCH_LENGTH / 2, y + SWITCH_WIDTH + 0.13)

    # gate contact below the diffusion, away from VX
    drawing.box("poly", gate - 0.165, y - 0.45, gate + 0.165, y - 0.18)
    drawing.box("licon", gate - 0.085, y - 0.40, gate + 0.085, y - 0.23)
    drawing.box("npc", gate - 0.185, y - 0.50, gate + 0.185, y - 0.13)
    drawing.box("li", gate - 0.085, y - 0.48, gate + 0.085, y - 0.15)
    drawing.box("mcon", gate - 0.085, y - 0.40, gate + 0.085, y - 0.23)
    drawing.box("met1", gate - 0.115, BOTTOM_EDGE, gate + 0.115, y - 0.17)
    drawing.label("met1", f"EN{group}", gate, BOTTOM_EDGE + 0.2)

    # source to its group's trunk
    drawing.box("licon", source - 0.085, y + 0.125, source + 0.085, y + 0.295)
    drawing.box("li", source - 0.085, y + 0.045, source + 0.085, SWITCH_STACK[1] - 0.1)
    stack_y = (SWITCH_STACK[0] + SWITCH_STACK[1]) / 2
    square(drawing, "mcon", source, stack_y, CUT)
    drawing.box("met1", source - 0.25, SWITCH_STACK[0], source + 0.25, SWITCH_STACK[1])
    square(drawing, "via1", source, stack_y, VIA)
    drawing.box("met2", source - 0.25, SWITCH_STACK[0], source + 0.25, SWITCH_STACK[1])
    square(drawing, "via2", source, stack_y, VIA2)

    # drain to VX
    drawing.box("licon", drain - 0.085, y + 0.125, drain + 0.085, y + 0.295)
    drawing.box("li", drain - 0.085, y + 0.045, drain + 0.085, SWITCH_VX_BUS[1] - 0.03)
    square(drawing, "mcon", drain, (SWITCH_VX_BUS[0] + SWITCH_VX_BUS[1]) / 2, CUT)


def draw_trim(layout):
    drawing = Drawing(layout, "volpin_trim")
    columns = range(-END_COLUMN, END_COLUMN + 1)
    row_left, row_right = slot_x(-END_COLUMN), slot_x(END_COLUMN) + 2 * UNIT_END + UNIT_LENGTH
    drain_offset = UNIT_END * 1.5 + UNIT_LENGTH
    bases = {row: row * ROW_PITCH for row in TRIM_SLOTS}
    top = bases[1] + ROW_PITCH + TAP_BELOW + TAP_HEIGHT
    bottom = bases[-1] + TAP_BELOW

    # UNIT ROWS
    for row, slots in TRIM_SLOTS.items():
        base = bases[row]
        groups = dict(zip(range(-5, 6), slots.split()))
        sources, drains = [], {}
        for column in columns:
            group = groups.get(column, "X")
            x = slot_x(column)
            draw_unit(drawing, x, base, group == "X")
            if group != "X":
                sources.append(x + UNIT_END / 2)
                drains.setdefault(int(group), []).append(x + drain_offset)
        drawing.box("nsdm", row_left - 0.25, base - 0.25, row_right + 0.25, base + UNIT_WIDTH + 0.25)
        drawing.box("lvtn", row_left - 0.3, base - 0.3, row_right + 0.3, base + UNIT_WIDTH + 0.3)
        drawing.box("npc", row_left + 0.3, base + 7.25, row_right - 0.3, base + 7.62)

        # VX over the gate contacts
        left = VREF_TRUNK - 0.6 if row == 0 else row_left
        drawing.box("met1", left, base + VX_BUS[0], VX_TRUNK + 0.5, base + VX_BUS[1])

        # VREF and group drain buses
        y = bus_centre(base, 0)
        drawing.box("met2", VREF_TRUNK, y - BUS_HALF, max(sources) + 0.4, y + BUS_HALF)
        for x in sources:
            square(drawing, "via1", x, y, VIA)
        for group, xs in drains.items():
            y = bus_centre(base, group + 1)
            trunk = trunk_left(group)
            drawing.box("met2", min(xs) - 0.25, y - BUS_HALF, trunk + TRUNK_WIDTH, y + BUS_HALF)
            for x in xs:
                square(drawing, "via1", x, y, VIA)
            square(drawing, "via2", trunk + TRUNK_WIDTH / 2, y, VIA2)

    # SUBSTRATE TAPS
    # A ring with a strip between rows keeps every diffusion within 5 um of a tap.
    for base in list(bases.values()) + [bases[1] + ROW_PITCH]:
        y = base + TAP_BELOW
        draw_tap(drawing, LEFT_RING, y, RIGHT_RING + TAP_HEIGHT, y + TAP_HEIGHT)
        cut_row(drawing, "licon", y + TAP_HEIGHT / 2, LEFT_RING + 0.1, RIGHT_RING + TAP_HEIGHT - 0.1, pitch=0.5)
    draw_tap(drawing, LEFT_RING, bottom, LEFT_RING + TAP_HEIGHT, top)
    draw_tap(drawing, RIGHT_RING, SWITCH_TAP, RIGHT_RING + TAP_HEIGHT, top)
    for x in (LEFT_RING, RIGHT_RING):
        for base in bases.values():
            cut_column(drawing, "licon", x + TAP_HEIGHT / 2, base + TAP_BELOW + TAP_HEIGHT + 0.2, base + ROW_PITCH + TAP_BELOW - 0.2, pitch=0.5)
    cut_column(drawing, "licon", RIGHT_RING + TAP_HEIGHT / 2, SWITCH_TAP + TAP_HEIGHT + 0.2, bottom - 0.2, pitch=0.5)

    # VSS pin on the left ring
    cut_column(drawing, "mcon", LEFT_RING + TAP_HEIGHT / 2, -6.0, -4.0)
    drawing.box("met1", LEFT_RING + 0.06, -6.1, LEFT_RING + TAP_HEIGHT - 0.06, -3.9)
    drawing.label("met1", "VSS", LEFT_RING + TAP_HEIGHT / 2, -5.0)

    # VREF AND VX TRUNKS
    drawing.box("met2", VREF_TRUNK, bus_centre(bases[-1], 0) - BUS_HALF, VREF_TRUNK + 0.6, bus_centre(bases[1], 0) + BUS_HALF)
    drawing.label("met2", "VREF", VREF_TRUNK + 0.3, bus_centre(bases[0], 0))
    drawing.label("met1", "VX", VREF_TRUNK - 0.3, (VX_BUS[0] + VX_BUS[1]) / 2)
    drawing.box("met1", VX_TRUNK, SWITCH_VX_BUS[0], VX_TRUNK + 0.5, bases[1] + VX_BUS[1])

    # DRAIN SWITCHES
    # The switches sit in a row under the trunks, with their gates contacted below so that the
    # EN lines leave downwards, away from VX and VREF, across a VSS tap strip.
    for group in range(5):
        top_row = 0 if group < 2 else 1
        trunk = trunk_left(group)
        drawing.box("met3", trunk, SWITCH_STACK[0], trunk + TRUNK_WIDTH, bus_centre(bases[top_row], group + 1) + BUS_HALF)
        draw_switch(drawing, group)
    last = trunk_left(4) + TRUNK_WIDTH
    drawing.box("met1", VX_TRUNK, SWITCH_VX_BUS[0], last + 0.3, SWITCH_VX_BUS[1])
    drawing.box("nsdm", trunk_left(0) - 0.2, SWITCH_BASE - 0.2, last + 0.3, SWITCH_BASE + SWITCH_WIDTH + 0.2)
    draw_tap(drawing, RIGHT_RING, SWITCH_TAP, last + 0.8, SWITCH_TAP + TAP_HEIGHT)
    cut_row(drawing, "licon", SWITCH_TAP + TAP_HEIGHT / 2, RIGHT_RING + 0.1, last + 0.7, pitch=0.5)

    return drawing.cell


# VOLPIN_FILTER

def draw_filter(layout):
    raise NotImplementedError("volpin_filter is not drawn yet")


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
