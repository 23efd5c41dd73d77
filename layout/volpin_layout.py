import os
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
    "boundary": (235, 4),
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

    def polygon(self, layer, boxes):
        """Boxes merged into one shape on a layer."""
        region = db.Region()
        for x1, y1, x2, y2 in boxes:
            region.insert(db.DBox(x1, y1, x2, y2).to_itype(DBU))
        region.merge()
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)


# VOLPIN_CORE

CORE_GRID = 0.005
CORE_CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17)}

# M2 row, shared with the trim array
UNIT_PITCH = 5.0
UNIT_SLOTS = 20  # 18 base units and a dummy at each end
UNIT_WIDTH = 7.0
UNIT_LENGTH = 3.0
UNIT_OFFSET = 0.71  # diffusion edge in its slot

# M1 row
FINGER_PITCH = 1.5
FINGER_SLOTS = 34  # 32 fingers and a dummy at each end
FINGER_WIDTH = 1.0
FINGER_LENGTH = 0.22
FINGER_BOTTOM = -3.0

# native pair
NATIVE_WIDTH = 10.3
NATIVE_LENGTH = 4.0
NATIVE_FINGERS = 9
NATIVE_X = 28.0
NATIVE_Y = -17.2

SOURCE_DRAIN = 0.29  # contacted diffusion beyond each gate edge
ENDCAP = 0.13


def core_snap(value):
    return round(round(value / CORE_GRID) * CORE_GRID, 3)


class CoreDrawing(Drawing):
    """Cuts, contacts and devices of the reference core."""

    def box(self, layer, x1, y1, x2, y2):
        super().box(layer, core_snap(x1), core_snap(y1), core_snap(x2), core_snap(y2))

    def cuts(self, layer, x1, y1, x2, y2):
        """Centred array of square cuts inside a box; returns the array's extent."""
        size, space = CORE_CUTS[layer]
        columns = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
        rows = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
        left = core_snap(x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2)
        bottom = core_snap(y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + columns * size + (columns - 1) * space, bottom + rows * size + (rows - 1) * space

    def diffusion_contacts(self, x, y1, y2):
        """Licon column on source or drain and its li; returns the li box."""
        left, bottom, right, top = self.cuts("licon", x, y1 + 0.04, x + 0.17, y2 - 0.04)
        self.box("li", left, bottom - 0.08, right, top + 0.08)
        return left, bottom - 0.08, right, top + 0.08

    def gate_contacts(self, x1, x2, diffusion_top):
        """Poly pad above the diffusion with its licons, NPC and li; returns the li box."""
        y = diffusion_top + 0.2
        left, bottom, right, top = self.cuts("licon", x1 + 0.08, y, x2 - 0.08, y + 0.17)
        self.box("poly", x1, diffusion_top, x2, top + 0.08)
        self.box("npc", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        self.box("li", left - 0.08, bottom, right + 0.08, top)
        return left - 0.08, bottom, right + 0.08, top

    def strap(self, x1, y1, x2, y2):
        """Mcons along an li box and the met1 over them; returns the met1 box."""
        left, bottom, right, top = self.cuts("mcon", x1, y1, x2, y2)
        if x2 - x1 > y2 - y1:
            metal = (left - 0.06, bottom - 0.03, right + 0.06, top + 0.03)
        else:
            metal = (left - 0.03, bottom - 0.06, right + 0.03, top + 0.06)
        self.box("met1", *metal)
        return metal

    def via(self, x, y):
        """Via1 centred on a point, with met1 and met2 pads."""
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def gate_pad(self, centre, bottom, top):
        """Poly pad with one licon, a narrow li, mcon and a via1 to met2; returns its centre height."""
        middle = (bottom + top) / 2
        self.box("poly", centre - 0.25, bottom, centre + 0.25, top)
        self.box("licon", centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
        self.box("npc", centre - 0.185, middle - 0.185, centre + 0.185, middle + 0.185)
        self.box("li", centre - 0.085, middle - 0.165, centre + 0.085, middle + 0.165)
        self.box("mcon", centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
        self.via(centre, middle)
        return middle

    def tap(self, x1, y1, x2, y2, implant="psdm"):
        """Tap strip, 0.41 um across, with its licons and li; a p-tap unless nsdm is given."""
        self.box("tap", x1, y1, x2, y2)
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        left, bottom, right, top = self.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        if x2 - x1 > y2 - y1:
            local = (left - 0.08, bottom, right + 0.08, top)
        else:
            local = (left, bottom - 0.08, right, top + 0.08)
        self.box("li", *local)
        return local

    def native_frame(self, x1, y1, x2, y2, below):
        """NSDM, LVTN and HVI over native diffusion and a VSS tap ring inside HVI.

        The ring clears the diffusion by 1.0 um at the sides, 1.2 um above and by below um
        underneath. Returns the ring's outer box and its li strips (bottom, top, left, right).
        """
        ring = (x1 - 1.0, y1 - below, x2 + 1.0, y2 + 1.2)
        outer = (ring[0] - 0.41, ring[1] - 0.41, ring[2] + 0.41, ring[3] + 0.41)
        self.box("hvi", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
        self.box("nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("lvtn", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        sides = [
            self.tap(outer[0], outer[1], outer[2], ring[1]),
            self.tap(outer[0], ring[3], outer[2], outer[3]),
            self.tap(outer[0], ring[1], ring[0], ring[3]),
            self.tap(ring[2], ring[1], outer[2], ring[3]),
        ]
        self.box("li", ring[0] - 0.29, sides[0][1], ring[0] - 0.12, sides[1][3])
        self.box("li", ring[2] + 0.12, sides[0][1], ring[2] + 0.29, sides[1][3])
        return outer, sides

    def mosfet(self, x, y, width, length):
        """Diffusion, gate and contacted source (left) and drain (right); returns both li boxes."""
        right = x + 2 * SOURCE_DRAIN + length
        self.box("diff", x, y, right, y + width)
        self.box("poly", x + SOURCE_DRAIN, y - ENDCAP, right - SOURCE_DRAIN, y + width + ENDCAP)
        source = self.diffusion_contacts(x + 0.06, y, y + width)
        drain = self.diffusion_contacts(right - 0.23, y, y + width)
        return source, drain


def draw_core(layout):
    core = CoreDrawing(layout, "volpin_core")

    # M2 ROW
    # Every unit and dummy has the source on the left and the gate contacted above,
    # as in the trim array, so that the rows continue across the two cells.
    row_end = UNIT_PITCH * UNIT_SLOTS
    unit_left = UNIT_OFFSET
    unit_right = row_end - UNIT_OFFSET
    core.box("nsdm", unit_left - 0.125, -0.175, unit_right + 0.125, UNIT_WIDTH + 0.125)
    core.box("lvtn", unit_left - 0.18, -0.18, unit_right + 0.18, UNIT_WIDTH + 0.6)
    row_tap = core.tap(0.2, -0.71, row_end - 0.2, -0.3)
    vx_bus = (UNIT_PITCH + 1.0, 7.1, row_end - UNIT_PITCH - 1.0, 7.8)
    vref_bus = (UNIT_PITCH + 0.5, -1.35, row_end - UNIT_PITCH - 0.5, -0.95)
    core.box("met1", *vx_bus)
    core.box("met1", *vref_bus)
    for slot in range(UNIT_SLOTS):
        x = slot * UNIT_PITCH + UNIT_OFFSET
        source, drain = core.mosfet(x, 0.0, UNIT_WIDTH, UNIT_LENGTH)
        gate = core.gate_contacts(x + SOURCE_DRAIN, x + SOURCE_DRAIN + UNIT_LENGTH, UNIT_WIDTH)
        # gate to drain
        core.box("li", gate[0], gate[1], drain[2], gate[3])
        core.box("li", drain[0], drain[1], drain[2], gate[3])
        if slot in (0, UNIT_SLOTS - 1):
            core.box("li", source[0], row_tap[1], source[2], source[3])
            core.box("li", drain[0], row_tap[1], drain[2], drain[3])
            continue
        core.strap(*gate)
        source_metal = core.strap(*source)
        core.box("met1", source_metal[0], vref_bus[1], source_metal[2], source_metal[3])

    # M1 ROW
    # Thirty-two separate fingers, so that each keeps its own mismatch draw and
    # model bin. The active gates hang from one poly bar below the row.
    finger_start = row_end / 2 - FINGER_SLOTS * FINGER_PITCH / 2 + (FINGER_PITCH - 0.8) / 2
    finger_right = finger_start + (FINGER_SLOTS - 1) * FINGER_PITCH + 0.8
    bar = (finger_start + FINGER_PITCH + SOURCE_DRAIN, -3.6,
           finger_start + (FINGER_SLOTS - 2) * FINGER_PITCH + SOURCE_DRAIN + FINGER_LENGTH, -3.3)
    finger_tap = (2.2, -4.45, finger_right + 0.85, -4.04)
    vx_finger_bus = (finger_start - 0.15, -3.6, finger_right + 0.15, -3.3)
    core.box("nsdm", finger_start - 0.125, FINGER_BOTTOM - 0.125, finger_right + 0.125,
             FINGER_BOTTOM + FINGER_WIDTH + 0.125)
    core.box("poly", *bar)
    core.box("npc", finger_start - 0.05, -3.635, finger_right + 0.05, -3.265)
    core.box("met1", *vx_finger_bus)
    tap_li = core.tap(*finger_tap)
    core.strap(*tap_li)
    for slot in range(FINGER_SLOTS):
        x = finger_start + slot * FINGER_PITCH
        gate_left = x + SOURCE_DRAIN
        gate_right = gate_left + FINGER_LENGTH
        source, drain = core.mosfet(x, FINGER_BOTTOM, FINGER_WIDTH, FINGER_LENGTH)
        core.box("poly", gate_left, bar[1], gate_right, FINGER_BOTTOM)
        core.box("li", source[0], tap_li[1], source[2], source[3])
        if slot in (0, FINGER_SLOTS - 1):
            # dummy gate pad, tied with source and drain to the tap
            core.box("poly", gate_left - 0.025, -3.62, gate_right + 0.025, -3.28)
            core.cuts("licon", gate_left + 0.025, -3.535, gate_right - 0.025, -3.365)
            core.box("li", source[0], -3.535, drain[2], -3.365)
            core.box("li", drain[0], -3.535, drain[2], drain[3])
            continue
        drain_metal = core.strap(*drain)
        core.box("met1", drain_metal[0], drain_metal[1], drain_metal[2], vref_bus[1] + 0.15)
        if slot % 4 == 3 and slot < FINGER_SLOTS - 2:
            # bar contact between this finger and the next
            pad = (x + 0.9, -3.535, x + 1.25, -3.365)
            core.cuts("licon", *pad)
            core.box("li", *pad)
            core.cuts("mcon", *pad)

    # VSS LINKS
    # The tap under the M2 row joins the tap under M1 over the left dummy slot,
    # clear of the VREF bus.
    core.cuts("mcon", 2.3, row_tap[1], 2.7, row_tap[3])
    core.box("met1", 2.2, finger_tap[1], 2.8, row_tap[3] + 0.06)

    # VX LINK
    # VX runs in met2 from the M2 gates down to the M1 bar, between slots 4 and 5.
    core.via(25.0, 7.45)
    core.via(25.0, -3.45)
    core.box("met2", 24.8, -3.61, 25.2, 7.61)

    # NATIVE PAIR
    # M3B's nine fingers share 0.29 um regions, which gives the schematic's junction
    # areas. Magic reads diffusion under poly with NSDM, LVTN and HVI as the native
    # device, and the tap ring sits inside HVI.
    x0, y0 = NATIVE_X, NATIVE_Y
    finger_step = NATIVE_LENGTH + SOURCE_DRAIN
    stack_right = x0 + NATIVE_FINGERS * finger_step + SOURCE_DRAIN
    single_left = stack_right + 0.6
    single_right = single_left + 2 * SOURCE_DRAIN + NATIVE_LENGTH
    native_top = y0 + NATIVE_WIDTH
    outer, ring_sides = core.native_frame(x0, y0, single_right, native_top, below=1.6)

    vdd_bus = (x0, y0 - 1.2, stack_right - finger_step, y0 - 0.7)
    core.box("diff", x0, y0, stack_right, native_top)
    core.box("met1", *vdd_bus)
    pads = []
    for finger in range(NATIVE_FINGERS + 1):
        region = x0 + finger * finger_step
        contacts = core.diffusion_contacts(region + 0.06, y0, native_top)
        if finger % 2 == 0:
            metal = core.strap(*contacts)
            core.box("met1", metal[0], vdd_bus[1], metal[2], metal[3])
        else:
            core.box("li", contacts[0], contacts[1], contacts[2], native_top + 0.37)
        if finger < NATIVE_FINGERS:
            gate_left = region + SOURCE_DRAIN
            core.box("poly", gate_left, y0 - ENDCAP, gate_left + NATIVE_LENGTH, native_top)
            pads.append(core.gate_contacts(gate_left, gate_left + NATIVE_LENGTH, native_top))

    # M3A drain on NL at the left, source and gate on VX at the right
    nl_side, vx_side = core.mosfet(single_left, y0, NATIVE_WIDTH, NATIVE_LENGTH)
    core.box("li", nl_side[0], nl_side[1], nl_side[2], native_top + 0.37)
    core.box("li", pads[0][0], native_top + 0.2, nl_side[2], native_top + 0.37)
    gate = core.gate_contacts(single_left + SOURCE_DRAIN + 0.3, single_right - SOURCE_DRAIN, native_top)
    core.box("poly", single_left + SOURCE_DRAIN, native_top, single_right - SOURCE_DRAIN, native_top + 0.45)
    core.box("li", gate[0], gate[1], vx_side[2], gate[3])
    core.box("li", vx_side[0], vx_side[1], vx_side[2], gate[3])

    # VX from M3A up to the M1 bar
    vx_x = single_left + 1.5
    core.cuts("mcon", vx_x - 0.5, gate[1], vx_x + 0.5, gate[3])
    core.box("met1", vx_x - 0.6, gate[1] - 0.06, vx_x + 0.6, native_top + 0.8)
    core.via(vx_x, native_top + 0.6)
    core.via(vx_x, -3.45)
    core.box("met2", vx_x - 0.2, native_top + 0.44, vx_x + 0.2, -3.29)

    # ring to the VSS strip over the M1 tap
    for x in (x0 + 2.0, x0 + 22.0):
        core.cuts("mcon", x, ring_sides[1][1], x + 0.4, ring_sides[1][3])
        core.box("met1", x - 0.1, ring_sides[1][1] - 0.06, x + 0.5, finger_tap[3])

    # VDD from the bottom edge
    vdd_lead = (x0 + 17.0, outer[1] - 0.6, x0 + 18.0, vdd_bus[3])
    core.box("met1", *vdd_lead)

    # PORTS
    core.label("met1", "VSS", 2.5, -2.5)
    core.label("met1", "VX", row_end / 2, 7.45)
    core.label("met1", "VREF", row_end / 2, -1.15)
    core.label("met1", "VDD", x0 + 17.5, outer[1] - 0.3)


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

    def switch_span(self, group):
        """Left and right edges of a drain switch's diffusion, its source contact under the group's trunk."""
        left = self.trunk_left(group) + self.TRUNK_WIDTH / 2 - self.END / 2
        return left, left + 2 * self.END + self.SWITCH_LENGTH

    def switch(self, group):
        x, right = self.switch_span(group)
        y = self.SWITCH_BASE
        gate = x + self.END + self.SWITCH_LENGTH / 2
        source = x + self.END / 2
        drain = x + 1.5 * self.END + self.SWITCH_LENGTH
        half = self.SWITCH_LENGTH / 2

        self.box("diff", x, y, right, y + self.SWITCH_WIDTH)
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
    # NSDM 0.2 um around the switches' diffusion on every side (nsd.5a asks 0.125 um)
    switch_left, switch_right = drawing.switch_span(0)[0], drawing.switch_span(4)[1]
    drawing.box("nsdm", switch_left - 0.2, drawing.SWITCH_BASE - 0.2, switch_right + 0.2, drawing.SWITCH_BASE + drawing.SWITCH_WIDTH + 0.2)

    return drawing.cell


# VOLPIN_FILTER

MIM_SIDE = 28.0       # um, the schematic's w and l
MIM_GAP = 2.0         # capm to capm
PLATE_MARGIN = 1.0    # met3 bottom plate beyond capm
VIA3 = 0.2
VIA3_PITCH = 2.0
VIA3_MARGIN = 1.0     # capm beyond the via3 grid
STRAP_WIDTH = 3.0     # VSS strap west of the plate


def draw_mim(drawing, x, y, side, height=None):
    """Capm, square unless a height is given, with its via3 grid; the met3 and met4 plates are the caller's."""
    height = side if height is None else height
    drawing.box("capm", x, y, x + side, y + height)
    columns = int((side - 2 * VIA3_MARGIN - VIA3) / VIA3_PITCH) + 1
    rows = int((height - 2 * VIA3_MARGIN - VIA3) / VIA3_PITCH) + 1
    for i in range(columns):
        for j in range(rows):
            vx = x + VIA3_MARGIN + i * VIA3_PITCH
            vy = y + VIA3_MARGIN + j * VIA3_PITCH
            drawing.box("via3", vx, vy, vx + VIA3, vy + VIA3)


def draw_filter(layout):
    drawing = Drawing(layout, "volpin_filter")
    pitch = MIM_SIDE + MIM_GAP
    units = [(column * pitch, row * pitch) for row in range(2) for column in range(2)]

    # MIM UNITS
    for x, y in units:
        draw_mim(drawing, x, y, MIM_SIDE)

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


# VOLPIN_CURV

# leaker well
WELL_WIDTH = 21.84
WELL_HEIGHT = 23.10
WELL_TAP = 0.18  # n-tap ring in from the well edge
TAP_WIDTH = 0.41

# XJ's drain comb
COMB_FINGERS = 29
COMB_PITCH = 0.69
COMB_WIDTH = 0.42
COMB_HEIGHT = 20.0  # fingers and spine
SPINE = 0.27
COMB_X = 1.05
COMB_Y = 1.01

# XS, XC and XJ
SWITCH_WIDTH = 0.42
SWITCH_LENGTH = 0.5

# device row over the well
ROW_Y = 25.5
ROW_X = 5.0
RECENTRE_SLOTS = 8  # six fingers and a dummy at each end
CLEAR_X = 1.0       # XC
CHARGE_X = 3.2      # XS
GROUND_X = 17.0     # XSM
GROUND_WIDTH = 1.0
PIN_TOP = ROW_Y + 3.1

# kick cancellation, XDB then XDA in the row after XSM and XK over the leaker
DROP_X = 20.42      # XDB
DUMP_GAP = 0.6      # XDB to XDA, where DUMP rises
KICK_SIDE = 10.0    # um, XK's w and l
KICK_MARGIN = 0.2   # met3 bottom plate beyond capm

# native leaker
LEAKER_X = 25.41
LEAKER_Y = 11.01


def draw_curv(layout):
    curv = CoreDrawing(layout, "volpin_curv")

    def stack(x, y):
        """Via1 and via2 on one point, with the met2 pad that via2 needs."""
        curv.via(x, y)
        curv.box("met2", x - 0.16, y - 0.21, x + 0.16, y + 0.21)
        curv.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # WELL
    # The well is the net WELL, tied by an n-tap ring open at the top, where XJ sits.
    curv.box("nwell", 0, 0, WELL_WIDTH, WELL_HEIGHT)
    inner_left = WELL_TAP + TAP_WIDTH
    inner_right = WELL_WIDTH - WELL_TAP - TAP_WIDTH
    tap_top = WELL_HEIGHT - WELL_TAP
    well_bottom = curv.tap(WELL_TAP, WELL_TAP, WELL_WIDTH - WELL_TAP, inner_left, implant="nsdm")
    well_left = curv.tap(WELL_TAP, inner_left, inner_left, tap_top, implant="nsdm")
    well_right = curv.tap(inner_right, inner_left, WELL_WIDTH - WELL_TAP, tap_top, implant="nsdm")
    for side in (well_left, well_right):
        curv.box("li", side[0], well_bottom[1], side[2], side[3])

    # JUNCTION COMB
    # Fingers, spine and XJ's drain side are one p+ shape. Magic measures only one side of a
    # device whose source and drain share a net and gives the other all of the net's p+. As
    # drawn it measures the small side above XJ's gate, so the comb is counted once. Turned
    # by 180 or 270 degrees or mirrored top to bottom, the cell extracts with the comb twice.
    spine_top = COMB_Y + COMB_HEIGHT
    gate_bottom = spine_top + SOURCE_DRAIN
    gate_top = gate_bottom + SWITCH_LENGTH
    leaker_top = gate_top + SOURCE_DRAIN
    comb_right = COMB_X + (COMB_FINGERS - 1) * COMB_PITCH + COMB_WIDTH
    comb = [(COMB_X, spine_top - SPINE, comb_right, spine_top),
            (COMB_X, spine_top, COMB_X + COMB_WIDTH, leaker_top)]
    for finger in range(COMB_FINGERS):
        x = COMB_X + finger * COMB_PITCH
        comb.append((x, COMB_Y, x + COMB_WIDTH, spine_top))
    curv.polygon("diff", comb)
    curv.box("psdm", COMB_X - 0.125, COMB_Y - 0.125, comb_right + 0.125, leaker_top + 0.125)

    # XJ, with source, gate and drain on VREF
    pad_right = COMB_X + COMB_WIDTH + 1.1
    cut_left = COMB_X + (COMB_WIDTH - 0.17) / 2
    cut_bottom = gate_bottom + (SWITCH_LENGTH - 0.17) / 2
    curv.box("poly", COMB_X - ENDCAP, gate_bottom, pad_right, gate_top)
    curv.box("licon", pad_right - 0.25, cut_bottom, pad_right - 0.08, cut_bottom + 0.17)
    curv.box("npc", pad_right - 0.35, cut_bottom - 0.1, pad_right + 0.02, cut_bottom + 0.27)
    for y in (gate_bottom - 0.23, gate_top + 0.06):
        curv.box("licon", cut_left, y, cut_left + 0.17, y + 0.17)
    curv.box("li", cut_left, gate_bottom - 0.31, cut_left + 0.17, leaker_top + 0.02)
    curv.box("li", cut_left, cut_bottom, pad_right, cut_bottom + 0.17)
    leaker_metal = curv.strap(COMB_X + 0.65, cut_bottom, COMB_X + 0.92, cut_bottom + 0.17)

    # DEVICE ROW
    # XC and XS at the left, the six recentring fingers between dummies, then XSM, every
    # device with its source on the left. The VSS tap runs under the row, the VX bar and
    # the SRC li bus over it.
    small_y = ROW_Y + FINGER_WIDTH - SWITCH_WIDTH
    bar_bottom, bar_top = ROW_Y + FINGER_WIDTH + 0.3, ROW_Y + FINGER_WIDTH + 0.6
    pad_bottom, pad_top = bar_bottom + 0.065, bar_top - 0.065
    src_bus = (ROW_X + FINGER_PITCH + 0.06, bar_top + 0.3, GROUND_X + 1.02, bar_top + 0.6)
    row_tap = curv.tap(0.5, ROW_Y - 0.71, LEAKER_X + 6.0, ROW_Y - 0.3)
    vref_bus = (CLEAR_X, WELL_HEIGHT + 0.55, LEAKER_X + 4.55, WELL_HEIGHT + 0.95)
    row_right = ROW_X + (RECENTRE_SLOTS - 1) * FINGER_PITCH + 0.8
    short_x = DROP_X + 2 * SOURCE_DRAIN + SWITCH_LENGTH + DUMP_GAP
    curv.box("nsdm", CLEAR_X - 0.125, ROW_Y - 0.125, short_x + 1.205, ROW_Y + FINGER_WIDTH + 0.125)
    curv.box("met1", *vref_bus)
    curv.box("met1", leaker_metal[0], leaker_metal[1], leaker_metal[2], vref_bus[3])
    curv.box("li", *src_bus)

    # XC, VREF on the left and WELL on the right
    clear_vref, clear_well = curv.mosfet(CLEAR_X, small_y, SWITCH_WIDTH, SWITCH_LENGTH)
    metal = curv.strap(*clear_vref)
    curv.box("met1", metal[0], vref_bus[1], metal[2], metal[3])
    clear_gate = CLEAR_X + SOURCE_DRAIN + SWITCH_LENGTH / 2
    curv.box("poly", clear_gate - 0.25, ROW_Y + FINGER_WIDTH, clear_gate + 0.25, bar_bottom)
    curv.gate_pad(clear_gate, bar_bottom, bar_top)
    curv.box("met2", clear_gate - 0.16, bar_bottom, clear_gate + 0.16, PIN_TOP)

    # XS, WELL on the left and VX on the right, gate contacted below
    charge_well, charge_vx = curv.mosfet(CHARGE_X, small_y, SWITCH_WIDTH, SWITCH_LENGTH)
    charge_gate = CHARGE_X + SOURCE_DRAIN + SWITCH_LENGTH / 2
    curv.box("poly", charge_gate - 0.25, small_y - 0.2, charge_gate + 0.25, small_y)
    charge_y = curv.gate_pad(charge_gate, small_y - 0.5, small_y - 0.2)
    curv.box("li", charge_vx[0], charge_vx[1], charge_vx[2], pad_top)
    curv.box("mcon", charge_vx[0], pad_bottom, charge_vx[2], pad_top)

    # WELL between the switches, down to the well's left n-tap strip in met2
    well_x = (clear_well[2] + charge_well[0]) / 2
    well_y = (charge_well[1] + charge_well[3]) / 2
    curv.box("li", clear_well[0], well_y - 0.085, charge_well[2], well_y + 0.085)
    curv.box("mcon", well_x - 0.085, well_y - 0.085, well_x + 0.085, well_y + 0.085)
    curv.via(well_x, well_y)
    tap_x = (well_left[0] + well_left[2]) / 2
    tap_y = tap_top - 0.5
    curv.box("mcon", tap_x - 0.085, tap_y - 0.085, tap_x + 0.085, tap_y + 0.085)
    curv.via(tap_x, tap_y)
    curv.box("met2", tap_x - 0.16, tap_y - 0.16, well_x + 0.16, tap_y + 0.16)
    curv.box("met2", well_x - 0.16, tap_y - 0.16, well_x + 0.16, well_y)

    # RECENTRING FINGERS
    # Six fingers between two dummies, all in one orientation. The active gates rise to
    # one poly bar under VX, and the sources meet on the SRC li bus above it.
    bar = (ROW_X + FINGER_PITCH + SOURCE_DRAIN, bar_bottom,
           ROW_X + (RECENTRE_SLOTS - 2) * FINGER_PITCH + SOURCE_DRAIN + FINGER_LENGTH, bar_top)
    vx_bus = (charge_vx[0] - 0.06, bar_bottom, row_right + 0.15, bar_top)
    curv.box("poly", *bar)
    curv.box("npc", ROW_X - 0.05, bar_bottom - 0.035, row_right + 0.05, bar_top + 0.035)
    curv.box("met1", *vx_bus)
    for slot in range(RECENTRE_SLOTS):
        x = ROW_X + slot * FINGER_PITCH
        gate_left = x + SOURCE_DRAIN
        gate_right = gate_left + FINGER_LENGTH
        source, drain = curv.mosfet(x, ROW_Y, FINGER_WIDTH, FINGER_LENGTH)
        curv.box("poly", gate_left, ROW_Y + FINGER_WIDTH, gate_right, bar_top)
        if slot in (0, RECENTRE_SLOTS - 1):
            # dummy gate pad, tied with source and drain to the tap below
            curv.box("poly", gate_left - 0.025, bar_bottom - 0.02, gate_right + 0.025, bar_top + 0.02)
            curv.cuts("licon", gate_left + 0.025, pad_bottom, gate_right - 0.025, pad_top)
            curv.box("li", source[0], pad_bottom, drain[2], pad_top)
            curv.box("li", drain[0], drain[1], drain[2], pad_top)
            curv.box("li", source[0], row_tap[1], source[2], pad_top)
            continue
        curv.box("li", source[0], source[1], source[2], src_bus[3])
        metal = curv.strap(*drain)
        curv.box("met1", metal[0], vref_bus[1], metal[2], metal[3])
        if slot % 2 == 1:
            # bar contact between this finger and the next
            pad = (x + 0.9, pad_bottom, x + 1.25, pad_top)
            curv.cuts("licon", *pad)
            curv.box("li", *pad)
            curv.cuts("mcon", *pad)

    # XSM, VSS on the left and SRC on the right
    ground, src = curv.mosfet(GROUND_X, ROW_Y, GROUND_WIDTH, SWITCH_LENGTH)
    curv.box("li", ground[0], row_tap[1], ground[2], ground[3])
    curv.box("li", src[0], src[1], src[2], src_bus[3])
    ground_gate = GROUND_X + SOURCE_DRAIN + SWITCH_LENGTH / 2
    curv.box("poly", ground_gate - 0.25, ROW_Y + FINGER_WIDTH, ground_gate + 0.25, bar_bottom)
    curv.gate_pad(ground_gate, bar_bottom, bar_top)

    # XDB, VSS on the left and DUMP on the right, and XDA, DUMP on the left and VREF on the right
    drop_vss, drop_dump = curv.mosfet(DROP_X, small_y, SWITCH_WIDTH, SWITCH_LENGTH)
    short_dump, short_vref = curv.mosfet(short_x, small_y, SWITCH_WIDTH, SWITCH_LENGTH)
    curv.box("li", drop_vss[0], row_tap[1], drop_vss[2], drop_vss[3])
    metal = curv.strap(*short_vref)
    curv.box("met1", metal[0], vref_bus[1], metal[2], metal[3])
    drop_gate = DROP_X + SOURCE_DRAIN + SWITCH_LENGTH / 2
    short_gate = short_x + SOURCE_DRAIN + SWITCH_LENGTH / 2
    for gate in (drop_gate, short_gate):
        curv.box("poly", gate - 0.25, ROW_Y + FINGER_WIDTH, gate + 0.25, bar_bottom)
        curv.gate_pad(gate, bar_bottom, bar_top)

    # DUMP between the two, taken up to a met3 island for the MIM's top plate. Magic wants
    # 1.34 um from capm to any other met3, so the island stays in the row.
    dump_x = (drop_dump[2] + short_dump[0]) / 2
    dump_y = small_y + SWITCH_WIDTH / 2
    curv.box("li", drop_dump[0], dump_y - 0.085, short_dump[2], dump_y + 0.085)
    curv.box("mcon", dump_x - 0.085, dump_y - 0.085, dump_x + 0.085, dump_y + 0.085)
    stack(dump_x, dump_y)
    curv.box("met3", dump_x - 0.3, dump_y - 0.3, dump_x + 0.3, dump_y + 0.3)
    curv.box("via3", dump_x - 0.1, dump_y - 0.1, dump_x + 0.1, dump_y + 0.1)

    # CURV in met2 from XS up and along to XSM and XDB
    curv_y = PIN_TOP - 0.3
    curv.box("met2", charge_gate - 0.16, charge_y, charge_gate + 0.16, PIN_TOP)
    curv.box("met2", charge_gate - 0.16, curv_y - 0.32, drop_gate + 0.16, curv_y)
    for gate in (ground_gate, drop_gate):
        curv.box("met2", gate - 0.16, bar_bottom, gate + 0.16, curv_y)

    # CURV_N from XC's gate to XDA's on a met3 track over the CURV line
    track_y = curv_y - 0.16
    curv.box("met2", short_gate - 0.16, bar_bottom, short_gate + 0.16, curv_y + 0.04)
    for gate in (clear_gate, short_gate):
        curv.box("via2", gate - 0.1, track_y - 0.1, gate + 0.1, track_y + 0.1)
    curv.box("met3", clear_gate - 0.25, track_y - 0.2, short_gate + 0.25, track_y + 0.2)

    # NATIVE LEAKER
    # A copy of M3A with the core's native layers and a VSS tap ring inside HVI. WELL
    # leaves on the left to the well's right n-tap strip, VREF on the right up to the bus.
    x0, y0 = LEAKER_X, LEAKER_Y
    native_right = x0 + 2 * SOURCE_DRAIN + NATIVE_LENGTH
    native_top = y0 + NATIVE_WIDTH
    outer, ring_sides = curv.native_frame(x0, y0, native_right, native_top, below=1.0)

    native_well, native_vref = curv.mosfet(x0, y0, NATIVE_WIDTH, NATIVE_LENGTH)
    gate = curv.gate_contacts(x0 + SOURCE_DRAIN, native_right - SOURCE_DRAIN, native_top)
    curv.box("li", x0 + 2.0, gate[1], x0 + 2.5, ring_sides[1][3])
    metal = curv.strap(*native_well)
    link_y = y0 + NATIVE_WIDTH / 2
    curv.cuts("mcon", well_right[0], link_y - 0.2, well_right[2], link_y + 0.2)
    curv.box("met1", well_right[0] - 0.06, link_y - 0.25, metal[2], link_y + 0.25)
    metal = curv.strap(*native_vref)
    curv.box("met1", metal[0], metal[1], metal[2], vref_bus[3])

    # VSS from the ring's top corner up to the row tap
    link_x = outer[2] - 0.6
    curv.cuts("mcon", link_x, ring_sides[1][1], link_x + 0.4, ring_sides[1][3])
    curv.cuts("mcon", link_x, row_tap[1], link_x + 0.4, row_tap[3])
    curv.box("met1", link_x - 0.1, ring_sides[1][1] - 0.06, link_x + 0.5, row_tap[3] + 0.06)

    # KICK MIM
    # XK lies over the leaker with its top edge just under the VREF bus. The kit allows no via2
    # under capm, so the bottom plate reaches up over the bus and takes VREF there.
    kick_right = outer[2] + 0.18 - KICK_MARGIN
    kick_left = kick_right - KICK_SIDE
    kick_top = vref_bus[1] - 0.15
    kick_bottom = kick_top - KICK_SIDE
    draw_mim(curv, kick_left, kick_bottom, KICK_SIDE)
    curv.box("met3", kick_left - KICK_MARGIN, kick_bottom - KICK_MARGIN, kick_right + KICK_MARGIN, vref_bus[3] + 0.05)
    curv.box("met4", kick_left, kick_bottom, kick_right, kick_top)
    curv.box("met4", dump_x - 0.3, kick_top, dump_x + 0.3, dump_y + 0.3)
    vref_y = (vref_bus[1] + vref_bus[3]) / 2
    x = kick_left + 0.6
    while x < vref_bus[2] - 0.3:
        stack(x, vref_y)
        x += 1.5

    # SHIELD
    # A met5 sheet on VSS covers XK, as over the filter. Here the bottom plate is VREF, so the
    # sheet takes VSS from its own stack on the ring's link at the row tap.
    shield_x, shield_y = link_x + 0.2, row_tap[3] + 0.02
    stack(shield_x, shield_y)
    curv.box("met3", shield_x - 0.25, shield_y - 0.2, shield_x + 0.25, shield_y + 0.3)
    curv.box("via3", shield_x - 0.1, shield_y - 0.1, shield_x + 0.1, shield_y + 0.1)
    curv.box("met4", shield_x - 0.79, shield_y - 0.19, shield_x + 0.39, shield_y + 0.99)
    curv.box("via4", shield_x - 0.6, shield_y, shield_x + 0.2, shield_y + 0.8)
    curv.box("met5", kick_left - KICK_MARGIN, kick_bottom - KICK_MARGIN, kick_right + KICK_MARGIN, shield_y + 1.11)

    # PORTS
    # VDD reaches no device of the branch and is drawn only as its pin, over nothing.
    vdd_x = outer[2] - 2.0
    curv.box("met2", vdd_x - 0.16, PIN_TOP - 0.6, vdd_x + 0.16, PIN_TOP)
    curv.label("met2", "VDD", vdd_x, PIN_TOP - 0.15)
    curv.label("met1", "VSS", link_x + 0.2, WELL_HEIGHT)
    curv.label("met1", "VX", (ROW_X + row_right) / 2, (bar_bottom + bar_top) / 2)
    curv.label("met1", "VREF", (vref_bus[0] + vref_bus[2]) / 2, (vref_bus[1] + vref_bus[3]) / 2)
    curv.label("met2", "CURV", charge_gate, PIN_TOP - 0.15)
    curv.label("met2", "CURV_N", clear_gate, PIN_TOP - 0.15)


# VOLPIN_BUF

# MIM array, five columns of 22 um units in four rows. Rows 0 to 2 share the VSS bottom plate and
# row 3, the Miller capacitance, has OUT below. The island column between columns 2 and 3 takes
# the top plates of SENSE, NW and D2 down to met2.
BUF_UNIT = 22.0
BUF_GAP = 0.86          # capm to capm on one bottom plate
ISLAND_COLUMN = 3.1     # capm to capm across the island column
CAPM_CLEAR = 1.34       # capm to any met3 but its own bottom plate
PLATE_RIM = 0.14        # bottom plate beyond capm
BUF_LEFT = 0.5
BUF_ROWS = (6.85, 29.71, 52.57, 76.45)

# xch and xck in the strip under row 0
HOLD_X, HOLD_Y = 84.5, 0.49
HOLD_WIDTH, HOLD_HEIGHT = 22.0, 5.5
KICK_X, KICK_Y = 110.5, 0.2
KICK_SIDE_BUF = 5.15
PC_PLATE_LEFT = 109.1

# devices, lower left of the first diffusion
PAIR_X, PAIR_Y = 80.0, 44.0
PAIR_PITCH = 5.0
PAIR_SLOTS = "DABBAD"   # A xp1, B xp2, D dummy
PAIR_WIDTH, PAIR_LENGTH = 20.0, 3.65
MIRROR_X, MIRROR_Y = 48.5, 24.0
MIRROR_PITCH = 11.0
MIRROR_SLOTS = "DABBAD"  # A xn3, B xn4
MIRROR_WIDTH, MIRROR_LENGTH = 12.25, 9.8
OUTPUT_X, OUTPUT_Y = 30.0, 8.0
OUTPUT_UNITS = 10
SUPPLY_X, SUPPLY_Y = 3.0, 50.0   # xpo1 to xpo5, xpb, xpt
SMALL_Y = 46.08                  # xpc and xpw
HOLD_PFET_X, WELL_PFET_X = 8.4, 36.0
BIAS_X, BIAS_Y = 2.0, 10.0       # xnb, xnm, xnc
SINK_X, SINK_Y = 2.5, 17.2       # xpd
RESISTOR_X, RESISTOR_Y = 74.0, 69.2
UNIT_STEP = 5.2

# tracks
TAIL_Y = 41.8
D1_Y = 40.2
D2_Y = 38.8
NW_Y = 46.21
SENSE_Y = 66.5
VIN_Y = 69.7
PC_Y = 1.2
VSS_Y = 6.4
OUT_LOW_Y = 19.4      # output stage
OUT_HIGH_Y = 67.2     # supply row
OUT_PAIR_Y = 65.65    # xp1 gates
OUT_PLATE_Y = 76.2    # via2 row along the bottom rim of the OUT plate
OUT_PIN_X = 19.0
OUT_X = 45.79         # OUT from the output stage up to its plate, in the gap between columns 1 and 2
OUT_RISER_X = 104.5   # OUT from the xp1 gates up to its plate
ISLAND_X = 69.77
D2_ISLAND_Y = 78.0
D2_X = 68.4
BUF_TOP = 99.3        # VSS tap strip along the top edge


class BufDrawing(CoreDrawing):
    """Fingers, ties and via stacks of the test buffer."""

    def finger(self, x, y, width, length):
        """Diffusion with source (left), drain (right) and a gate pad above; returns the three li boxes."""
        right = x + 2 * SOURCE_DRAIN + length
        top = y + width
        self.box("diff", x, y, right, top)
        self.box("poly", x + SOURCE_DRAIN, y - ENDCAP, right - SOURCE_DRAIN, top + 0.55)
        source = self.diffusion_contacts(x + 0.06, y, top)
        drain = self.diffusion_contacts(right - 0.23, y, top)
        left, bottom, cut_right, cut_top = self.cuts("licon", x + SOURCE_DRAIN + 0.08, top + 0.3,
                                                     right - SOURCE_DRAIN - 0.08, top + 0.47)
        self.box("npc", left - 0.1, bottom - 0.1, cut_right + 0.1, cut_top + 0.1)
        gate = (left - 0.08, bottom, cut_right + 0.08, cut_top)
        self.box("li", *gate)
        return source, drain, gate

    def diode(self, drain, gate):
        self.box("li", gate[2] - 0.2, drain[3] - 0.2, drain[2], gate[3])

    def tie(self, source, gate):
        self.box("li", source[0], source[3] - 0.2, gate[0] + 0.2, gate[3])

    def dummy(self, source, drain, gate, rail):
        """Gate, source and drain of an end dummy joined and taken down in li to a rail at height rail."""
        self.tie(source, gate)
        self.diode(drain, gate)
        for side in (source, drain):
            self.box("li", side[0], rail, side[2], side[3])

    def contact(self, x, y):
        """Mcon on li with a met1 pad."""
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def stack(self, x, y):
        """Via1 and via2 on one point, with the met2 pad that via2 needs."""
        self.via(x, y)
        self.box("met2", x - 0.16, y - 0.21, x + 0.16, y + 0.21)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def island(self, y):
        """Met3 island in the island column, via2 at its foot and via3 at its head; returns the via3 centre."""
        self.box("met3", ISLAND_X - 0.2, y, ISLAND_X + 0.2, y + 1.3)
        self.box("via2", ISLAND_X - 0.1, y + 0.1, ISLAND_X + 0.1, y + 0.3)
        self.box("met2", ISLAND_X - 0.16, y, ISLAND_X + 0.16, y + 0.4)
        self.box("via3", ISLAND_X - 0.1, y + 1.0, ISLAND_X + 0.1, y + 1.2)
        return y + 1.1

    def well_ring(self, x1, y1, x2, y2):
        """N-tap strips 0.41 um wide along the bottom, top and left of the box; returns their li strips."""
        bottom = self.tap(x1, y1, x2, y1 + 0.41, implant="nsdm")
        top = self.tap(x1, y2 - 0.41, x2, y2, implant="nsdm")
        left = self.tap(x1, y1 + 0.41, x1 + 0.41, y2 - 0.41, implant="nsdm")
        self.box("li", left[0], bottom[1], left[2], top[3])
        return bottom, top, left


SHIELD_TIE = (2.0, 1.0, 17.0, 5.2)  # met4 on the bottom plate under row 0


def draw_buf(layout):
    buf = BufDrawing(layout, "volpin_buf")
    columns = [BUF_LEFT + index * (BUF_UNIT + BUF_GAP) for index in range(3)]
    columns += [columns[2] + BUF_UNIT + ISLAND_COLUMN + index * (BUF_UNIT + BUF_GAP) for index in range(2)]
    right_edge = columns[4] + BUF_UNIT
    sheet_top = BUF_ROWS[2] + BUF_UNIT + PLATE_RIM
    plate_bottom = BUF_ROWS[2] + BUF_UNIT + CAPM_CLEAR + 0.04

    # MIM UNITS
    for y in BUF_ROWS:
        for x in columns:
            draw_mim(buf, x, y, BUF_UNIT)
    draw_mim(buf, HOLD_X, HOLD_Y, HOLD_WIDTH, HOLD_HEIGHT)
    draw_mim(buf, KICK_X, KICK_Y, KICK_SIDE_BUF)

    # BOTTOM PLATES
    # One VSS sheet under rows 0 to 2 and the strip, with holes for the islands and for xck, whose
    # bottom plate is PC. OUT is the plate of row 3.
    nw_island_y = NW_Y - 0.16
    sense_island_y = SENSE_Y - 0.15
    sheet = db.Region(db.DBox(BUF_LEFT - PLATE_RIM, HOLD_Y - PLATE_RIM, right_edge + PLATE_RIM, sheet_top).to_itype(DBU))
    holes = [(PC_PLATE_LEFT - 0.45, 0.0, right_edge + 1.0, KICK_Y + KICK_SIDE_BUF + CAPM_CLEAR + 0.01),
             (ISLAND_X - 0.7, nw_island_y - 0.5, ISLAND_X + 0.7, nw_island_y + 1.8),
             (ISLAND_X - 0.7, sense_island_y - 0.5, ISLAND_X + 0.7, sense_island_y + 1.8)]
    for hole in holes:
        sheet -= db.Region(db.DBox(*hole).to_itype(DBU))
    buf.cell.shapes(layout.layer(*LAYERS["met3"])).insert(sheet)
    out_plate = db.Region(db.DBox(BUF_LEFT - PLATE_RIM, plate_bottom, right_edge + PLATE_RIM,
                                  BUF_ROWS[3] + BUF_UNIT + PLATE_RIM).to_itype(DBU))
    out_plate -= db.Region(db.DBox(ISLAND_X - 0.7, D2_ISLAND_Y - 0.5, ISLAND_X + 0.7, D2_ISLAND_Y + 1.8).to_itype(DBU))
    buf.cell.shapes(layout.layer(*LAYERS["met3"])).insert(out_plate)
    buf.box("met3", PC_PLATE_LEFT, KICK_Y - PLATE_RIM, KICK_X + KICK_SIDE_BUF + PLATE_RIM,
            KICK_Y + KICK_SIDE_BUF + PLATE_RIM)

    # TOP PLATES
    # SENSE on columns 3 and 4 and the unit of column 2 in row 0, with xck. NW on the rest of
    # rows 0 to 2, D2 on row 3. Each reaches its island with a finger of met4.
    nw_via = buf.island(nw_island_y)
    sense_via = buf.island(sense_island_y)
    buf.island(D2_ISLAND_Y)
    sense = [(columns[2], BUF_ROWS[0], right_edge, BUF_ROWS[0] + BUF_UNIT),
             (columns[3], BUF_ROWS[0], right_edge, BUF_ROWS[2] + BUF_UNIT),
             (KICK_X, KICK_Y, KICK_X + KICK_SIDE_BUF, BUF_ROWS[0]),
             (ISLAND_X - 0.27, sense_via - 0.2, columns[3], sense_via + 0.2)]
    nw = [(columns[0], BUF_ROWS[0], columns[1] + BUF_UNIT, BUF_ROWS[2] + BUF_UNIT),
          (columns[1], BUF_ROWS[1], columns[2] + BUF_UNIT, BUF_ROWS[2] + BUF_UNIT),
          (columns[2] + BUF_UNIT, nw_via - 0.2, ISLAND_X + 0.27, nw_via + 0.2)]
    buf.polygon("met4", sense)
    buf.polygon("met4", nw)
    buf.box("met4", columns[0], BUF_ROWS[3], right_edge, BUF_ROWS[3] + BUF_UNIT)

    # PC between xch and xck
    pc_x = PC_PLATE_LEFT + 0.35
    buf.polygon("met4", [(HOLD_X, HOLD_Y, HOLD_X + HOLD_WIDTH, HOLD_Y + HOLD_HEIGHT),
                         (HOLD_X + HOLD_WIDTH, 2.7, pc_x + 0.3, 3.5)])
    buf.box("via3", pc_x - 0.1, 3.0, pc_x + 0.1, 3.2)
    buf.stack(pc_x, PC_Y)

    # SUPPLY ROW
    # xpo1 to xpo5, xpb and xpt in the VDD well, with xpc and xpw under the VDD bus. The well's
    # tap ring is open on the right, where OUT, TAIL and NW leave.
    buf.box("nwell", 0.72, 44.82, 41.3, 68.39)
    buf.well_ring(0.9, 45.0, 41.0, 68.21)
    buf.box("psdm", SUPPLY_X - 0.125, SUPPLY_Y - 0.125, SUPPLY_X + 6 * UNIT_STEP + 4.705, SUPPLY_Y + 16.125)
    vdd_bus = (0.9, SUPPLY_Y - 1.8, 36.4, SUPPLY_Y - 1.2)
    buf.box("met1", *vdd_bus)
    supply = [buf.finger(SUPPLY_X + slot * UNIT_STEP, SUPPLY_Y, 16.0, 4.0) for slot in range(7)]
    buf.box("li", supply[0][2][0], supply[0][2][1], supply[6][2][2], supply[0][2][3])
    out_bus = (supply[0][1][0] - 0.03, OUT_HIGH_Y - 0.15, OUT_X + 0.16, OUT_HIGH_Y + 0.15)
    buf.box("met1", *out_bus)
    for slot, (source, drain, gate) in enumerate(supply):
        metal = buf.strap(*source)
        buf.box("met1", metal[0], vdd_bus[1], metal[2], metal[3])
        if slot < 5:
            metal = buf.strap(*drain)
            buf.box("met1", metal[0], metal[1], metal[2], out_bus[3])
        elif slot == 5:
            buf.diode(drain, gate)
        else:
            metal = buf.strap(*drain)
            tail_x = (drain[0] + drain[2]) / 2
    buf.cuts("mcon", 1.02, vdd_bus[1] + 0.05, 1.19, vdd_bus[3] - 0.05)

    buf.box("psdm", HOLD_PFET_X - 0.125, SMALL_Y - 0.125, WELL_PFET_X + 4.705, SMALL_Y + 0.545)
    hold_source, hold_drain, hold_gate = buf.finger(HOLD_PFET_X, SMALL_Y, 0.42, 8.0)
    well_source, well_drain, well_gate = buf.finger(WELL_PFET_X, SMALL_Y, 0.42, 4.0)
    for source in (hold_source, well_source):
        metal = buf.strap(*source)
        buf.box("met1", metal[0], metal[1], metal[2], vdd_bus[3])
    buf.diode(hold_drain, hold_gate)
    buf.diode(well_drain, well_gate)
    pc_line_x = (hold_drain[0] + hold_drain[2]) / 2
    buf.contact(pc_line_x, NW_Y)
    buf.via(pc_line_x, NW_Y)

    # VDD pin
    buf.box("met2", 0.0, 47.4, 2.5, 49.6)
    for x in (1.6, 2.1):
        buf.via(x, (vdd_bus[1] + vdd_bus[3]) / 2)
    buf.label("met2", "VDD", 1.25, 48.5)

    # PB from xnm up the left of the supply row
    pb_x = BIAS_X + UNIT_STEP + 4.58 - 0.145
    buf.contact(pb_x, supply[0][2][1] + 0.085)
    buf.via(pb_x, supply[0][2][1] + 0.085)
    buf.box("met2", pb_x - 0.16, BIAS_Y + 3.44, pb_x + 0.16, supply[0][2][3] + 0.08)

    # TAIL from xpt down under the supply row and right to the pair
    buf.via(tail_x, SUPPLY_Y + 0.4)
    buf.box("met2", tail_x - 0.16, TAIL_Y - 0.16, tail_x + 0.16, SUPPLY_Y + 0.56)
    buf.via(tail_x, TAIL_Y)

    # NW from xpw right to the pair's well
    well_x = (well_drain[0] + well_drain[2]) / 2
    buf.contact(well_x, NW_Y)

    # BIAS
    buf.box("nsdm", BIAS_X - 0.125, BIAS_Y - 0.125, BIAS_X + 2 * UNIT_STEP + 4.705, BIAS_Y + 4.125)
    bias_tap = buf.tap(1.5, BIAS_Y - 1.7, 17.5, BIAS_Y - 1.29)
    bias_tap_metal = buf.strap(*bias_tap)
    bias = [buf.finger(BIAS_X + slot * UNIT_STEP, BIAS_Y, 4.0, 4.0) for slot in range(3)]
    buf.box("li", bias[0][2][0], bias[0][2][1], bias[2][2][2], bias[0][2][3])
    for slot, (source, drain, gate) in enumerate(bias):
        metal = buf.strap(*source)
        buf.box("met1", metal[0], bias_tap_metal[1], metal[2], metal[3])
        if slot == 0:
            buf.diode(drain, gate)
        else:
            buf.strap(*drain)
            buf.via((drain[0] + drain[2]) / 2, BIAS_Y + 3.6)
    buf.box("met2", pc_line_x - 0.16, PC_Y - 0.16, pc_line_x + 0.16, NW_Y + 0.16)
    buf.via(pc_line_x, PC_Y)
    buf.box("met1", pc_line_x - 0.16, PC_Y - 0.16, pc_x + 0.16, PC_Y + 0.16)

    # IBIAS pin over xnb's gate, and the open-input native xpd above the row
    ibias_x = BIAS_X + 1.2
    buf.box("met2", 0.0, 11.7, ibias_x + 0.3, 12.3)
    buf.via(ibias_x, 12.0)
    buf.box("met1", ibias_x - 0.16, 11.84, ibias_x + 0.16, bias[0][2][3] + 0.08)
    buf.box("mcon", ibias_x - 0.085, bias[0][2][1], ibias_x + 0.085, bias[0][2][3])
    buf.label("met2", "IBIAS", 0.6, 12.0)

    outer, ring = buf.native_frame(SINK_X, SINK_Y, SINK_X + 2 * SOURCE_DRAIN + 4.0, SINK_Y + 1.0, below=1.0)
    sink_source, sink_drain, sink_gate = buf.finger(SINK_X, SINK_Y, 1.0, 4.0)
    buf.tie(sink_source, sink_gate)
    buf.box("li", outer[0] + 0.12, sink_source[1] + 0.3, sink_source[2], sink_source[1] + 0.47)
    metal = buf.strap(*sink_drain)
    sink_x = (sink_drain[0] + sink_drain[2]) / 2
    buf.box("met1", metal[0], bias[0][2][1] - 0.06, metal[2], metal[3])
    buf.box("mcon", sink_x - 0.085, bias[0][2][1], sink_x + 0.085, bias[0][2][3])

    # VSS pin on the left, to the ring of xpd and down to the bias tap and the VSS line
    buf.box("met2", 0.0, 20.5, 2.5, 23.0)
    buf.via(2.0, 21.75)
    buf.box("met1", 1.84, ring[1][1] - 0.06, 2.16, 21.91)
    buf.box("mcon", 1.915, ring[1][1], 2.085, ring[1][3])
    buf.label("met2", "VSS", 1.25, 21.75)
    link_x = 1.295
    buf.box("mcon", link_x - 0.085, 16.0 - 0.085, link_x + 0.085, 16.0 + 0.085)
    buf.box("met1", link_x - 0.15, VSS_Y - 0.15, link_x + 0.15, 16.16)
    buf.box("met1", link_x - 0.15, VSS_Y - 0.15, OUTPUT_X + 0.3, VSS_Y + 0.15)
    buf.box("met1", link_x - 0.15, bias_tap_metal[1], bias_tap_metal[0], bias_tap_metal[3])

    # OUTPUT STAGE
    # Ten xno units with their gates on one li strip, drains up to the OUT bus.
    last = OUTPUT_X + (OUTPUT_UNITS - 1) * UNIT_STEP + 4.58
    buf.box("nsdm", OUTPUT_X - 0.125, OUTPUT_Y - 0.125, last + 0.125, OUTPUT_Y + 10.125)
    output_tap = buf.tap(OUTPUT_X - 0.5, VSS_Y - 0.2, last + 0.6, VSS_Y + 0.21)
    output_tap_metal = buf.strap(*output_tap)
    output = [buf.finger(OUTPUT_X + slot * UNIT_STEP, OUTPUT_Y, 10.0, 4.0) for slot in range(OUTPUT_UNITS)]
    buf.box("li", output[0][2][0], output[0][2][1], output[-1][2][2], output[0][2][3])
    out_line = (OUT_PIN_X - 0.3, OUT_LOW_Y - 0.15, last, OUT_LOW_Y + 0.15)
    buf.box("met1", *out_line)
    for source, drain, gate in output:
        metal = buf.strap(*source)
        buf.box("met1", metal[0], output_tap_metal[1], metal[2], metal[3])
        metal = buf.strap(*drain)
        buf.box("met1", metal[0], metal[1], metal[2], out_line[3])
    d2_low_x = (output[3][2][0] + output[3][2][2]) / 2
    buf.contact(d2_low_x, output[3][2][1] + 0.085)
    buf.via(d2_low_x, output[3][2][1] + 0.085)

    # OUT pin and OUT up to its plate
    buf.via(OUT_PIN_X, OUT_LOW_Y)
    buf.box("met2", OUT_PIN_X - 0.3, 0.0, OUT_PIN_X + 0.3, OUT_LOW_Y + 0.16)
    buf.label("met2", "OUT", OUT_PIN_X, 0.5)
    buf.via(OUT_X, OUT_LOW_Y)
    buf.via(OUT_X, OUT_HIGH_Y)
    buf.box("met2", OUT_X - 0.16, OUT_LOW_Y - 0.16, OUT_X + 0.16, OUT_PLATE_Y + 0.21)
    buf.box("via2", OUT_X - 0.1, OUT_PLATE_Y - 0.1, OUT_X + 0.1, OUT_PLATE_Y + 0.1)

    # VSS pin at the bottom
    buf.box("met2", 24.0, 0.0, 26.5, VSS_Y + 0.2)
    for x in (24.6, 25.9):
        buf.via(x, VSS_Y)
    buf.box("met1", 24.3, VSS_Y - 0.16, 26.2, VSS_Y + 0.16)
    buf.box("via2", 25.15, 2.9, 25.35, 3.1)
    buf.label("met2", "VSS", 25.25, 0.5)
    for x in (40.0, 60.0, 80.0):
        buf.stack(x, VSS_Y)

    # MIRROR
    # Two fingers of each device, ABBA between dummies, every finger with its source on the left.
    mirror_last = MIRROR_X + 5 * MIRROR_PITCH + 2 * SOURCE_DRAIN + MIRROR_LENGTH
    buf.box("nsdm", MIRROR_X - 0.125, MIRROR_Y - 0.125, mirror_last + 0.125, MIRROR_Y + MIRROR_WIDTH + 0.125)
    mirror_tap = buf.tap(MIRROR_X - 0.3, MIRROR_Y - 1.8, mirror_last + 0.3, MIRROR_Y - 1.39)
    mirror_tap_metal = buf.strap(*mirror_tap)
    mirror = [buf.finger(MIRROR_X + slot * MIRROR_PITCH, MIRROR_Y, MIRROR_WIDTH, MIRROR_LENGTH) for slot in range(6)]
    buf.box("li", mirror[1][2][0], mirror[1][2][1], mirror[4][2][2], mirror[1][2][3])
    d2_bus = (d2_low_x - 0.16, D2_Y - 0.15, 99.35, D2_Y + 0.15)
    buf.box("met1", *d2_bus)
    d1_left = None
    for kind, (source, drain, gate) in zip(MIRROR_SLOTS, mirror):
        if kind == "D":
            buf.dummy(source, drain, gate, mirror_tap[1])
            continue
        metal = buf.strap(*source)
        buf.box("met1", metal[0], mirror_tap_metal[1], metal[2], metal[3])
        metal = buf.strap(*drain)
        x = (drain[0] + drain[2]) / 2
        if kind == "B":
            buf.box("met1", metal[0], metal[1], metal[2], d2_bus[3])
        else:
            buf.via(x, MIRROR_Y + MIRROR_WIDTH - 0.3)
            buf.box("met2", x - 0.16, MIRROR_Y + MIRROR_WIDTH - 0.46, x + 0.16, D1_Y + 0.16)
            buf.via(x, D1_Y)
            d1_left = x if d1_left is None else d1_left
    gate_x = (mirror[4][2][0] + mirror[4][2][2]) / 2 - 2.5
    buf.contact(gate_x, mirror[4][2][1] + 0.085)
    buf.via(gate_x, mirror[4][2][1] + 0.085)
    buf.box("met2", gate_x - 0.16, mirror[4][2][1] - 0.08, gate_x + 0.16, D1_Y + 0.16)
    buf.via(gate_x, D1_Y)
    for x in (ISLAND_X, (columns[3] + BUF_UNIT + columns[4]) / 2):
        buf.stack(x, (mirror_tap[1] + mirror_tap[3]) / 2)

    # D2 down from the output stage's gates to the mirror, and from the island
    buf.box("met2", d2_low_x - 0.16, output[3][2][1], d2_low_x + 0.16, D2_Y + 0.16)
    buf.via(d2_low_x, D2_Y)
    buf.via(D2_X, D2_Y)
    buf.box("met2", D2_X - 0.15, D2_Y - 0.16, D2_X + 0.15, D2_ISLAND_Y + 0.35)
    buf.box("met2", D2_X - 0.15, D2_ISLAND_Y + 0.05, ISLAND_X + 0.16, D2_ISLAND_Y + 0.35)

    # PAIR
    # xp1 and xp2 as ABBA in the NW well between dummies tied to the well. Sources go down to the
    # TAIL bus, xp1's drains to the D1 bus and xp2's to the D2 bus.
    pair_last = PAIR_X + 5 * PAIR_PITCH + 2 * SOURCE_DRAIN + PAIR_LENGTH
    buf.box("nwell", PAIR_X - 1.09, PAIR_Y - 1.09, pair_last + 1.09, PAIR_Y + PAIR_WIDTH + 1.49)
    ring_bottom, ring_top, ring_left = buf.well_ring(PAIR_X - 0.91, PAIR_Y - 0.91, pair_last + 0.91,
                                                     PAIR_Y + PAIR_WIDTH + 1.31)
    right_side = buf.tap(pair_last + 0.5, PAIR_Y - 0.5, pair_last + 0.91, PAIR_Y + PAIR_WIDTH + 0.9, implant="nsdm")
    buf.box("li", right_side[0], ring_bottom[1], right_side[2], ring_top[3])
    buf.box("psdm", PAIR_X - 0.125, PAIR_Y - 0.125, pair_last + 0.125, PAIR_Y + PAIR_WIDTH + 0.125)
    pair = [buf.finger(PAIR_X + slot * PAIR_PITCH, PAIR_Y, PAIR_WIDTH, PAIR_LENGTH) for slot in range(6)]
    out_line_top = (pair[1][2][0], OUT_PAIR_Y - 0.15, OUT_RISER_X + 0.16, OUT_PAIR_Y + 0.15)
    buf.box("met1", *out_line_top)
    tail_bus = (pair[1][0][0] - 0.2, TAIL_Y - 0.16, pair[4][0][2] + 0.2, TAIL_Y + 0.16)
    buf.box("met2", *tail_bus)
    buf.box("met1", tail_x - 0.16, TAIL_Y - 0.15, pair[1][0][2] + 0.03, TAIL_Y + 0.15)
    d1_bus = (d1_left - 0.16, D1_Y - 0.16, (pair[4][1][0] + pair[4][1][2]) / 2 + 0.16, D1_Y + 0.16)
    buf.box("met2", *d1_bus)
    for kind, (source, drain, gate) in zip(PAIR_SLOTS, pair):
        if kind == "D":
            buf.dummy(source, drain, gate, ring_bottom[1])
            continue
        metal = buf.strap(*source)
        x = (source[0] + source[2]) / 2
        buf.box("met1", metal[0], TAIL_Y - 0.15, metal[2], metal[3])
        buf.via(x, TAIL_Y)
        metal = buf.strap(*drain)
        x = (drain[0] + drain[2]) / 2
        if kind == "A":
            buf.box("met1", metal[0], D1_Y - 0.16, metal[2], metal[3])
            buf.via(x, D1_Y)
            centre = (gate[0] + gate[2]) / 2
            buf.contact(centre, gate[1] + 0.085)
            buf.box("met1", centre - 0.16, gate[1], centre + 0.16, out_line_top[3])
        else:
            buf.box("met1", metal[0], d2_bus[1], metal[2], metal[3])
    buf.box("li", pair[2][2][0], pair[2][2][1], pair[3][2][2], pair[2][2][3])
    buf.box("met1", well_x - 0.16, NW_Y - 0.16, ring_left[2] + 0.1, NW_Y + 0.16)
    buf.box("mcon", ring_left[0], NW_Y - 0.085, ring_left[2], NW_Y + 0.085)
    buf.via(ISLAND_X, NW_Y)

    # SENSE from the B gates and xr to its island
    sense_x = (pair[2][1][2] + pair[3][0][0]) / 2
    buf.contact(sense_x, pair[2][2][1] + 0.085)
    buf.via(sense_x, pair[2][2][1] + 0.085)
    buf.box("met2", sense_x - 0.16, pair[2][2][1] - 0.08, sense_x + 0.16, SENSE_Y + 0.15)
    buf.box("met2", ISLAND_X - 0.27, SENSE_Y - 0.15, sense_x + 0.16, SENSE_Y + 0.15)

    # OUT from the A gates up to its plate
    buf.via(OUT_RISER_X, OUT_PAIR_Y)
    buf.box("met2", OUT_RISER_X - 0.16, OUT_PAIR_Y - 0.16, OUT_RISER_X + 0.16, OUT_PLATE_Y + 0.21)
    buf.box("via2", OUT_RISER_X - 0.1, OUT_PLATE_Y - 0.1, OUT_RISER_X + 0.1, OUT_PLATE_Y + 0.1)

    # INPUT RESISTOR
    # xr's source on SENSE at the left, drain and gate on VIN at the right.
    resistor_right = RESISTOR_X + 2 * SOURCE_DRAIN + 12.5
    outer, ring = buf.native_frame(RESISTOR_X, RESISTOR_Y, resistor_right, RESISTOR_Y + 1.0, below=1.0)
    input_source, input_drain, input_gate = buf.finger(RESISTOR_X, RESISTOR_Y, 1.0, 12.5)
    buf.diode(input_drain, input_gate)
    metal = buf.strap(*input_source)
    x = (input_source[0] + input_source[2]) / 2
    buf.box("met1", metal[0], SENSE_Y - 0.16, metal[2], metal[3])
    buf.via(x, SENSE_Y)
    metal = buf.strap(*input_drain)
    buf.box("met1", metal[0], VIN_Y - 0.15, right_edge - 0.5, VIN_Y + 0.15)
    vin_x = right_edge - 0.66
    buf.via(vin_x, VIN_Y)
    buf.box("met2", vin_x - 0.16, 25.0, vin_x + 0.16, VIN_Y + 0.16)
    buf.box("met2", vin_x - 0.16, 25.0, right_edge + 0.32, 27.0)
    buf.label("met2", "VIN", right_edge + 0.1, 26.0)

    # VSS from xr's ring to the sheet and up to the tap strip along the top edge
    top_tap = buf.tap(BUF_LEFT + 0.1, BUF_TOP, right_edge - 0.2, BUF_TOP + 0.41)
    gap_x = (columns[3] + BUF_UNIT + columns[4]) / 2
    ring_y = (ring[1][1] + ring[1][3]) / 2
    link_x = 80.0
    for x in (link_x, outer[2] - 0.4):
        buf.box("mcon", x - 0.085, ring[1][1], x + 0.085, ring[1][3])
    # met1 stops short of the top edge, which the strip meets in li
    buf.box("li", link_x - 0.085, BUF_TOP - 0.7, link_x + 0.085, top_tap[3])
    buf.box("mcon", link_x - 0.085, BUF_TOP - 0.6, link_x + 0.085, BUF_TOP - 0.43)
    buf.box("met1", link_x - 0.16, ring[1][1] - 0.06, link_x + 0.16, BUF_TOP - 0.37)
    buf.box("met1", outer[2] - 0.56, ring_y - 0.16, gap_x + 0.16, ring_y + 0.16)
    buf.stack(gap_x, ring_y)

    # SHIELD
    # A met5 sheet on VSS over the whole cell, so that no route above reaches SENSE, NW or D2.
    # It takes VSS from the bottom plate in the strip under row 0, clear of every capm.
    left, bottom, right, top = SHIELD_TIE
    buf.box("met4", left, bottom, right, top)
    x = left + 0.3
    while x + 0.5 < right:
        buf.box("via3", x, top - 0.5, x + 0.2, top - 0.3)
        buf.box("via4", x, bottom + 0.3, x + 0.8, bottom + 1.1)
        x += 1.6
    buf.box("met5", 0.5, 0.5, right_edge + PLATE_RIM, BUF_TOP - 0.5)


# VOLPIN_TGATE

GATE_WIDTH = 0.84   # both devices, as the schematic
GATE_LENGTH = 0.15
GATE_ROW = 2.0      # bottom of both diffusions
NFET_X = 1.2
PFET_X = 3.4
WELL_TAP_X = 4.6
TGATE_WIDTH = 5.6
TGATE_HEIGHT = 4.4


def draw_tgate(layout):
    tgate = CoreDrawing(layout, "volpin_tgate")
    device = 2 * SOURCE_DRAIN + GATE_LENGTH
    row_top = GATE_ROW + GATE_WIDTH

    # DEVICES
    # The nfet in the substrate and the pfet in the well stand side by side with B on the
    # outer sides and A between them. Both gates are contacted below, so ON and ON_N run
    # straight down to their pins with the same length of met2.
    b_nfet, a_nfet = tgate.mosfet(NFET_X, GATE_ROW, GATE_WIDTH, GATE_LENGTH)
    a_pfet, b_pfet = tgate.mosfet(PFET_X, GATE_ROW, GATE_WIDTH, GATE_LENGTH)
    tgate.box("nsdm", NFET_X - 0.125, GATE_ROW - 0.125, NFET_X + device + 0.125, row_top + 0.125)
    tgate.box("psdm", PFET_X - 0.125, GATE_ROW - 0.125, PFET_X + device + 0.125, row_top + 0.125)
    for x, name in ((NFET_X, "ON"), (PFET_X, "ON_N")):
        centre = x + SOURCE_DRAIN + GATE_LENGTH / 2
        tgate.box("poly", centre - GATE_LENGTH / 2, 1.65, centre + GATE_LENGTH / 2, GATE_ROW - ENDCAP)
        middle = tgate.gate_pad(centre, 1.2, 1.65)
        tgate.box("met2", centre - 0.16, 0, centre + 0.16, middle)
        tgate.label("met2", name, centre, 0.2)

    # A between the devices, up to the top edge
    a_y = 3.25
    left = tgate.strap(*a_nfet)
    right = tgate.strap(*a_pfet)
    tgate.box("met1", left[0], left[1], left[2], a_y + 0.15)
    tgate.box("met1", right[0], right[1], right[2], a_y + 0.15)
    tgate.box("met1", left[0], a_y - 0.15, right[2], a_y + 0.15)
    a_x = (left[2] + right[0]) / 2
    tgate.via(a_x, a_y)
    tgate.box("met2", a_x - 0.16, a_y, a_x + 0.16, TGATE_HEIGHT)
    tgate.label("met2", "A", a_x, TGATE_HEIGHT - 0.2)

    # B over A's link, out to the left edge
    b_y = 3.95
    left = tgate.strap(*b_nfet)
    right = tgate.strap(*b_pfet)
    tgate.box("met1", left[0], left[1], left[2], b_y + 0.15)
    tgate.box("met1", right[0], right[1], right[2], b_y + 0.15)
    tgate.box("met1", 0.34, b_y - 0.15, right[2], b_y + 0.15)
    tgate.via(0.5, b_y)
    tgate.box("met2", 0, b_y - 0.16, 0.5, b_y + 0.16)
    tgate.label("met2", "B", 0.2, b_y)

    # WELL AND TAPS
    # The pfet's well is tied to VDD by an n-tap beside it, and a p-tap under the nfet
    # takes the substrate to VSS. Both leave on met2 at the right edge.
    tap_right = WELL_TAP_X + 0.41
    tgate.box("nwell", PFET_X - 0.6, 1.0, tap_right + 0.3, row_top + 0.4)
    well_tap = tgate.tap(WELL_TAP_X, GATE_ROW, tap_right, row_top, implant="nsdm")
    tgate.strap(*well_tap)
    vdd_x = (WELL_TAP_X + tap_right) / 2
    vdd_y = (GATE_ROW + row_top) / 2
    tgate.via(vdd_x, vdd_y)
    tgate.box("met2", vdd_x, vdd_y - 0.16, TGATE_WIDTH, vdd_y + 0.16)
    tgate.label("met2", "VDD", TGATE_WIDTH - 0.2, vdd_y)

    substrate_tap = tgate.tap(0.6, 0.45, 2.3, 0.86)
    tgate.cuts("mcon", *substrate_tap)
    vss_y = (substrate_tap[1] + substrate_tap[3]) / 2
    tgate.box("met1", 0.6, vss_y - 0.15, TGATE_WIDTH - 0.16, vss_y + 0.15)
    tgate.via(TGATE_WIDTH - 0.32, vss_y)
    tgate.box("met2", TGATE_WIDTH - 0.32, vss_y - 0.16, TGATE_WIDTH, vss_y + 0.16)
    tgate.label("met2", "VSS", TGATE_WIDTH - 0.2, vss_y)


# VOLPIN_CTRL

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_ROW_HEIGHT = 2.72
KIT_RAIL = 0.24          # half width of the met1 rails
KIT_WIDTHS = {"clkinvlp_2": 1.84, "clkinvlp_4": 2.76, "tapvpwrvgnd_1": 0.46}
KIT_CONTACTS = {"clkinvlp_2": (0.37, 1.02), "clkinvlp_4": (0.255, 1.85)}  # x of mcons on A and Y

CTRL_ROW_X = 0.5
CTRL_ROW_Y = KIT_RAIL    # VGND rail on the bottom edge
CTRL_LINK_Y = CTRL_ROW_Y + 1.16  # inner nets on met1, over A of both inverters
CTRL_PIN_Y = CTRL_ROW_Y + 1.9    # outputs leave Y here, under the VPWR rail
CTRL_SUPPLY = 1.0        # side of the VDD and VSS pins


def ctrl_row():
    """Kit cells left to right, each inverter with its input and output nets."""
    tap = ("tapvpwrvgnd_1", None, None)
    row = [tap,
           ("clkinvlp_2", "TEST_EN", "test_n"),
           ("clkinvlp_2", "test_n", "ON"),
           ("clkinvlp_4", "test_n", "test_p"),
           ("clkinvlp_2", "test_p", "ON_N")]
    for bit in range(5):
        if bit == 2:
            row.append(tap)
        row.append(("clkinvlp_2", f"TRIM{bit}", f"trim_n{bit}"))
        row.append(("clkinvlp_2", f"trim_n{bit}", f"EN{bit}"))
    row += [("clkinvlp_2", "CURV_EN", "curv_in_n"),
            ("clkinvlp_2", "curv_in_n", "CURV"),
            ("clkinvlp_2", "curv_in_n", "curv_buf"),
            ("clkinvlp_2", "curv_buf", "CURV_N"),
            tap]
    return row


def kit_cells(layout, names):
    """Copies of the kit's own cell layouts, under their kit names."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("volpin_layout.py needs PDK_ROOT for the kit's standard cells")
    library = db.Layout()
    library.read(str(Path(root) / KIT_LIBRARY))
    cells = {}
    for name in names:
        cells[name] = layout.create_cell(KIT_PREFIX + name)
        cells[name].copy_tree(library.cell(KIT_PREFIX + name))
    return cells


def draw_ctrl(layout):
    ctrl = CoreDrawing(layout, "volpin_ctrl")
    row = ctrl_row()
    cells = kit_cells(layout, sorted({name for name, _, _ in row}))
    width = 2 * CTRL_ROW_X + sum(KIT_WIDTHS[name] for name, _, _ in row)
    height = CTRL_ROW_Y + KIT_ROW_HEIGHT + KIT_RAIL

    # ROW
    # One row on shared rails, with a tap at each end and one in the middle, so every cell
    # lies within 10 um of a tap. The cells keep the netlist's order, which puts the inputs
    # and outputs in pin order along the edges.
    drivers, loads = {}, {}
    x = CTRL_ROW_X
    for name, net_in, net_out in row:
        ctrl.cell.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(x, CTRL_ROW_Y)))
        if net_in:
            input_x, output_x = KIT_CONTACTS[name]
            loads.setdefault(net_in, []).append(x + input_x)
            drivers[net_out] = x + output_x
        x += KIT_WIDTHS[name]

    # INNER NETS
    # Each runs on one met1 segment between the rails from its driver's Y to its last load's A.
    for net, source in drivers.items():
        if net not in loads:
            continue
        points = [source] + loads[net]
        for point in points:
            ctrl.box("mcon", point - 0.085, CTRL_LINK_Y - 0.085, point + 0.085, CTRL_LINK_Y + 0.085)
        ctrl.box("met1", min(points) - 0.145, CTRL_LINK_Y - 0.115, max(points) + 0.145, CTRL_LINK_Y + 0.115)

    # PINS
    # Inputs rise on met2 from the bottom edge to A, and outputs leave Y on met2 to the top
    # edge. ON and ON_N leave two clkinvlp_2 through equal stubs, so their loads match.
    for net, points in loads.items():
        if net in drivers:
            continue
        x = points[0]
        ctrl.box("mcon", x - 0.085, CTRL_LINK_Y - 0.085, x + 0.085, CTRL_LINK_Y + 0.085)
        ctrl.via(x, CTRL_LINK_Y)
        ctrl.box("met2", x - 0.16, 0, x + 0.16, CTRL_LINK_Y)
        ctrl.label("met2", net, x, 0.2)
    for net, x in drivers.items():
        if net in loads:
            continue
        ctrl.box("mcon", x - 0.085, CTRL_PIN_Y - 0.085, x + 0.085, CTRL_PIN_Y + 0.085)
        ctrl.via(x, CTRL_PIN_Y)
        ctrl.box("met2", x - 0.16, CTRL_PIN_Y, x + 0.16, height)
        ctrl.label("met2", net, x, height - 0.2)

    # SUPPLY PINS
    # The rails run on to both edges, where each meets a met2 square through two vias.
    rails = {"VSS": CTRL_ROW_Y, "VDD": CTRL_ROW_Y + KIT_ROW_HEIGHT}
    for net, rail in rails.items():
        ctrl.box("met1", 0, rail - KIT_RAIL, CTRL_ROW_X, rail + KIT_RAIL)
        ctrl.box("met1", width - CTRL_ROW_X, rail - KIT_RAIL, width, rail + KIT_RAIL)
        bottom = 0 if net == "VSS" else height - CTRL_SUPPLY
        for left in (0, width - CTRL_SUPPLY):
            ctrl.box("met2", left, bottom, left + CTRL_SUPPLY, bottom + CTRL_SUPPLY)
            for x in (left + 0.2, left + 0.8):
                ctrl.box("via1", x - 0.075, rail - 0.075, x + 0.075, rail + 0.075)
            ctrl.label("met2", net, left + CTRL_SUPPLY / 2, bottom + CTRL_SUPPLY / 2)


# VOLPIN

# Leaf origins in the macro, um. The trim array sits one M2 pitch past the end of the
# core's row, so both rows keep one pitch and orientation.
CORE_AT = (3.0, 23.8)
TRIM_AT = (CORE_AT[0] + UNIT_PITCH * (UNIT_SLOTS + 1) + UNIT_OFFSET, CORE_AT[1])
CURV_AT = (5.0, 33.6)
FILTER_AT = (8.0, 67.0)

BUFFER_AT = (69.0, 42.5)  # lower-left corner as placed, mirrored
LOGIC_AT = (110.0, 4.0)   # lower-left corner as placed, mirrored
GATE_LEFT = 191.0         # mirrored, its east edge on the macro's
GATE_BOTTOM = 36.0
LEAVES = ("volpin_core", "volpin_trim", "volpin_filter", "volpin_curv", "volpin_buf", "volpin_ctrl", "volpin_tgate")

# ports of the mirrored leaves in their own coordinates, where they reach the cell's edge
BUFFER_PINS = {"VIN": (116.5, 26.0), "OUT": (19.0, 0.0), "IBIAS": (0.0, 12.0), "VDD": (0.0, 48.5), "VSS": (0.0, 21.75)}
LOGIC_PINS = {"height": 3.2, "VSS": (35.92, 0.5), "VDD": (0.5, 2.7),
              "TEST_EN": 1.33, "TRIM0": 9.61, "TRIM1": 13.29, "TRIM2": 17.43, "TRIM3": 21.11, "TRIM4": 24.79,
              "CURV_EN": 28.47, "ON": 3.82, "ON_N": 8.42, "EN0": 12.1, "EN1": 15.78, "EN2": 19.92, "EN3": 23.6,
              "EN4": 27.28, "CURV": 30.96, "CURV_N": 34.64}
GATE_PINS = {"A": (2.665, 4.4), "B": (0.0, 3.95), "ON": (1.565, 0.0), "ON_N": (3.765, 0.0),
             "VDD": (5.6, 2.42), "VSS": (5.6, 0.655)}

# tracks, um
EDGE_TRACK = (0.3, 1.9)   # west edge: VSS in met3 over the two mode lines in met2
VSS_TRUNK = (0.3, 1.9)    # bottom edge, met3
VDD_TRUNK = (2.2, 3.6)    # bottom edge, met3, east of the core's VDD lead
VDD_RISER = (187.0, 188.5)  # east edge, met3
VSS_RISER = (189.0, 190.5)
MODE_TRACK = (4.3, 5.0)   # mode lines in met2 under the core's native pair
MODE_COLUMN = 108.3       # where they turn up to the logic
CHANNEL = (7.9, 0.6)      # first level over the logic and the pitch of the levels
GATE_COLUMN = 183.9       # ON_N, with ON beside it, up to the gate
PIN_VSS = 20.0
PIN_VDD = 60.0

# cut sizes and the pads that the level above needs around them
VIAS = {
    "via1": ("met1", "met2", 0.15, 0.085),
    "via2": ("met2", "met3", 0.2, 0.085),
    "via3": ("met3", "met4", 0.2, 0.09),
    "via4": ("met4", "met5", 0.8, 0.31),
}
STACK_ORDER = ["met1", "met2", "met3", "met4", "met5"]
PAD = 0.25  # half a pad on met3 and above, for their minimum area


class TopDrawing(CoreDrawing):
    """The macro's own wiring, with its leaves placed as instances."""

    def place(self, name, origin, mirror=False):
        """An instance of a leaf, mirrored left to right if asked; returns the map from the
        leaf's own coordinates to the macro's."""
        cell = self.layout.cell(name)
        rotation = db.DTrans.M90 if mirror else db.DTrans.R0
        transform = db.DTrans(rotation, origin[0], origin[1])
        self.cell.insert(db.DCellInstArray(cell.cell_index(), transform))

        def to_macro(x, y):
            point = transform * db.DPoint(x, y)
            return point.x, point.y
        return to_macro

    def stack(self, x, y, low, high):
        """Cuts from metal low up to metal high at one point, with their pads."""
        for via, (below, above, size, margin) in VIAS.items():
            if STACK_ORDER.index(below) < STACK_ORDER.index(low) or STACK_ORDER.index(above) > STACK_ORDER.index(high):
                continue
            half = size / 2
            self.box(via, x - half, y - half, x + half, y + half)
            for metal in (below, above):
                pad = max(half + margin, PAD if metal in ("met3", "met4") else 0)
                self.box(metal, x - pad, y - pad, x + pad, y + pad)

    def wire(self, layer, width, points):
        """A route through points, each leg straight, width um across."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def draw_top(layout):
    for name in LEAVES:
        CELLS[name](layout)
    top = TopDrawing(layout, "volpin")
    core_x, core_y = CORE_AT
    trim_x, trim_y = TRIM_AT
    curv_x, curv_y = CURV_AT
    top.place("volpin_core", CORE_AT)
    top.place("volpin_trim", TRIM_AT)
    top.place("volpin_curv", CURV_AT)
    top.place("volpin_filter", FILTER_AT)

    # The buffer, logic and gate are mirrored left to right: the buffer takes VREF on its
    # west edge, the logic meets the mode lines at its west end, and the gate's ATEST side
    # is the macro's east edge.
    buffer_width = layout.cell("volpin_buf").dbbox().right
    logic_width = layout.cell("volpin_ctrl").dbbox().right
    gate_width = layout.cell("volpin_tgate").dbbox().right
    right = GATE_LEFT + gate_width
    on_buffer = top.place("volpin_buf", (BUFFER_AT[0] + buffer_width, BUFFER_AT[1]), mirror=True)
    on_logic = top.place("volpin_ctrl", (LOGIC_AT[0] + logic_width, LOGIC_AT[1]), mirror=True)
    on_gate = top.place("volpin_tgate", (right, GATE_BOTTOM), mirror=True)

    # VX
    # Core to trim in met1 along the core's bus, then up to the branch in met3, clear of
    # the branch's right edge. The branch takes VX on a met3 track over its CURV pads.
    vx_y = core_y + TrimDrawing.VX_BUS[0] + 0.235
    top.box("met1", core_x + 93.0, core_y + TrimDrawing.VX_BUS[0], trim_x - 3.0, core_y + TrimDrawing.VX_BUS[1])
    bar = (curv_x + 16.1, curv_y + 27.05)
    riser_x = curv_x + WELL_WIDTH + 17.9
    top.stack(*bar, "met1", "met3")
    top.box("met3", bar[0] - PAD, curv_y + 26.9, riser_x + 0.3, curv_y + 27.3)
    top.wire("met3", 0.6, [(riser_x, curv_y + 27.1), (riser_x, vx_y)])
    top.stack(riser_x, vx_y, "met1", "met3")

    # VREF
    # The core's bus reaches the trim's trunk in met2. The branch gives VREF on the met3
    # plate of its kick MIM at its right edge, where it steps up to met4 for the filter
    # and the buffer before VX's riser. The met4 stays off the branch, whose VSS shield
    # and the MIM's free plate reach its edge on met4.
    vref_y = core_y - 1.15
    top.stack(core_x + 94.2, vref_y, "met1", "met2")
    top.box("met2", core_x + 94.0, vref_y - 0.16, trim_x - 2.5, vref_y + 0.16)
    edge = curv_x + 31.58
    plate = (edge + 0.3, curv_y + 14.5, riser_x - 0.7, curv_y + 22.5)
    top.box("met3", edge - 0.5, plate[1], plate[2], plate[3])
    step_x = plate[0] + 0.2
    while step_x + 0.3 < plate[2]:
        step_y = plate[1] + 0.5
        while step_y + 0.3 < plate[3]:
            top.box("via3", step_x, step_y, step_x + 0.2, step_y + 0.2)
            step_y += 1.0
        step_x += 0.8
    top.box("met4", plate[0], plate[1], plate[2], FILTER_AT[1] + 1.0)

    # The core's bus takes VREF from the same met4, over the core's row.
    tie = (plate[0] + 1.5, vref_y)
    top.box("met4", tie[0] - 0.8, tie[1] - PAD, tie[0] + 0.8, plate[1] + 1.0)
    top.stack(*tie, "met1", "met4")
    vin = on_buffer(*BUFFER_PINS["VIN"])
    # The buffer's MIMs keep met3 1.3 um off its edge, so VREF comes down to met2 under
    # the filter's corner and runs up the buffer's edge to VIN.
    drop = (vin[0] - 1.5, FILTER_AT[1] - 2.5)
    top.box("met4", plate[0], drop[1] - 1.0, drop[0] + 0.5, drop[1] + 1.0)
    top.stack(*drop, "met2", "met4")
    top.wire("met2", 0.32, [drop, (vin[0] - 0.6, drop[1]), (vin[0] - 0.6, vin[1]), (vin[0] + 0.2, vin[1])])

    # VSS
    # A met3 trunk runs along the bottom edge and up the west edge to the filter's strap,
    # over the mode lines. The core joins it from its left VSS link, the branch from the
    # left end of its row tap, the trim from its left ring, the logic from its west end.
    trunk = sum(VSS_TRUNK) / 2
    top.box("met3", EDGE_TRACK[0], VSS_TRUNK[0], VSS_RISER[1], VSS_TRUNK[1])
    top.box("met3", EDGE_TRACK[0], VSS_TRUNK[0], EDGE_TRACK[1], FILTER_AT[1] + 4.0)
    top.box("met3", EDGE_TRACK[0], FILTER_AT[1] + 2.5, FILTER_AT[0] - 3.5, FILTER_AT[1] + 4.0)
    link = (core_x + 2.5, core_y - 4.3)
    top.box("met1", link[0] - 0.3, trunk, link[0] + 0.3, link[1])
    top.stack(link[0], trunk, "met1", "met3")
    tap = (curv_x + 0.66, curv_y + 24.91)
    top.box("mcon", tap[0], tap[1], tap[0] + 0.17, tap[1] + 0.17)
    top.box("met1", curv_x - 2.3, tap[1] - 0.05, tap[0] + 0.23, tap[1] + 0.22)
    top.stack(curv_x - 2.0, tap[1] + 0.085, "met1", "met3")
    top.box("met3", EDGE_TRACK[0], tap[1] - 0.165, curv_x - 1.75, tap[1] + 0.335)
    ring = trim_x - 1.205
    top.box("met1", ring - 0.145, trunk, ring + 0.145, trim_y - 4.0)
    top.stack(ring, trunk, "met1", "met3")
    logic_vss = on_logic(*LOGIC_PINS["VSS"])
    top.box("met2", logic_vss[0] - 0.3, trunk, logic_vss[0] + 0.3, logic_vss[1])
    top.stack(logic_vss[0], trunk, "met2", "met3")

    # VDD
    # The core's lead drops to a met3 trunk over the VSS trunk, which the logic joins
    # from its east end.
    lead = (core_x + 45.5, core_y + NATIVE_Y - 2.3)
    supply = sum(VDD_TRUNK) / 2
    top.box("met1", lead[0] - 0.5, supply, lead[0] + 0.5, lead[1])
    top.stack(lead[0], supply, "met1", "met3")
    top.box("met3", lead[0] - 0.5, VDD_TRUNK[0], VDD_RISER[1], VDD_TRUNK[1])
    logic_vdd = on_logic(*LOGIC_PINS["VDD"])
    drop = logic_vdd[0] + 1.6
    top.wire("met2", 0.6, [logic_vdd, (drop, logic_vdd[1]), (drop, supply)])
    top.stack(drop, supply, "met2", "met3")

    # EAST EDGE
    # VDD and VSS rise in met3 beside the buffer to its pins and the gate's, VDD inside.
    buffer_vdd = on_buffer(*BUFFER_PINS["VDD"])
    buffer_vss = on_buffer(*BUFFER_PINS["VSS"])
    top.box("met3", VDD_RISER[0], VDD_TRUNK[0], VDD_RISER[1], buffer_vdd[1] + 0.5)
    top.box("met3", VSS_RISER[0], VSS_TRUNK[0], VSS_RISER[1], buffer_vss[1] + 0.5)
    middle = {"VDD": sum(VDD_RISER) / 2, "VSS": sum(VSS_RISER) / 2}
    for net, (x, y) in (("VDD", buffer_vdd), ("VSS", buffer_vss),
                        ("VDD", on_gate(*GATE_PINS["VDD"])), ("VSS", on_gate(*GATE_PINS["VSS"]))):
        top.box("met2", min(x, middle[net]) - 0.16, y - 0.16, max(x, middle[net]) + 0.16, y + 0.16)
        top.stack(middle[net], y, "met2", "met3")

    # LOGIC OUTPUTS
    # A channel between the logic and the trim array. Each EN line rises in met2 to a
    # level of its own, crosses in met2 and climbs to the trim's pin in met1, so the lines
    # change order without crossing. ON and ON_N run below them to the east edge and up
    # to the gate.
    pins_top = LOGIC_AT[1] + LOGIC_PINS["height"]
    for bit in range(5):
        x, _ = on_logic(LOGIC_PINS[f"EN{bit}"], 0)
        level = CHANNEL[0] + (bit + 2) * CHANNEL[1]
        target = trim_x + 67.51 + 1.5 * bit
        top.wire("met2", 0.3, [(x, pins_top - 0.2), (x, level), (target, level)])
        top.stack(target, level, "met1", "met2")
        top.box("met1", target - 0.115, level, target + 0.115, trim_y + TrimDrawing.BOTTOM_EDGE + 0.3)
    for net, level, column, turn in (("ON", 0, GATE_COLUMN + 0.7, GATE_BOTTOM - 1.4),
                                     ("ON_N", 1, GATE_COLUMN, GATE_BOTTOM - 0.7)):
        x, _ = on_logic(LOGIC_PINS[net], 0)
        pin = on_gate(*GATE_PINS[net])
        height = CHANNEL[0] + level * CHANNEL[1]
        top.wire("met2", 0.3, [(x, pins_top - 0.2), (x, height), (column, height), (column, turn),
                               (pin[0], turn), (pin[0], pin[1] + 0.2)])

    # MODE LINES
    # CURV and CURV_N leave the branch's top edge to the west edge, run down it under the
    # VSS trunk and east under the core's native pair to the logic's west end.
    # CURV climbs to its level in met1, under CURV_N's last leg.
    for net, pin, track, level, bottom, column, entry in (
            ("CURV", 3.74, EDGE_TRACK[0] + 0.35, curv_y + 29.45, MODE_TRACK[0], MODE_COLUMN + 0.7, pins_top + 1.3),
            ("CURV_N", 1.54, EDGE_TRACK[0] + 1.05, curv_y + 28.9, MODE_TRACK[1], MODE_COLUMN, pins_top + 0.6)):
        x, _ = on_logic(LOGIC_PINS[net], 0)
        top.wire("met2", 0.3, [(curv_x + pin, curv_y + 28.4), (curv_x + pin, level), (track, level), (track, bottom),
                               (column, bottom)])
        top.wire("met2", 0.3, [(column, entry), (x, entry), (x, pins_top - 0.2)])
        climb = "met1" if net == "CURV" else "met2"
        top.wire(climb, 0.3, [(column, bottom), (column, entry)])
        if climb == "met1":
            top.stack(column, bottom, "met1", "met2")
            top.stack(column, entry, "met1", "met2")

    # TEST PATH
    # BUFOUT runs in met2 under the buffer's bottom edge to the gate.
    out = on_buffer(*BUFFER_PINS["OUT"])
    gate_a = on_gate(*GATE_PINS["A"])
    above = BUFFER_AT[1] - 0.7
    top.wire("met2", 0.3, [(out[0], out[1] + 0.2), (out[0], above), (gate_a[0], above), (gate_a[0], gate_a[1] - 0.2)])

    # OUTLINE AND PINS
    height = BUFFER_AT[1] + layout.cell("volpin_buf").dbbox().top + 0.5
    top.box("boundary", 0, 0, right, height)

    # SHIELD
    # A met5 sheet on VSS over the whole macro, joined to the filter's and the branch's, so
    # that no route above the macro reaches SENSE, VREF or VX and the LEF blocks met5 too.
    top.box("met5", 0.5, 0.5, right - 0.5, height - 0.5)
    sheet_top = FILTER_AT[1] + 2 * MIM_SIDE + MIM_GAP
    top.box("met4", FILTER_AT[0] + 20.0, sheet_top - 1.0, FILTER_AT[0] + 22.0, height)
    top.label("met4", "VREF", FILTER_AT[0] + 21.0, height - 0.5)
    vss_pin = (PIN_VSS, 0.0, PIN_VSS + 2.0, VSS_TRUNK[1])
    top.box("met3", *vss_pin)
    top.label("met3", "VSS", PIN_VSS + 1.0, 0.5)
    vdd_pin = (PIN_VDD, 0.0, PIN_VDD + 2.0, VDD_TRUNK[1])
    top.box("met4", *vdd_pin)
    for step in range(4):
        x = PIN_VDD + 0.3 + step * 0.45
        top.box("via3", x, VDD_TRUNK[0] + 0.4, x + 0.2, VDD_TRUNK[0] + 0.6)
    top.label("met4", "VDD", PIN_VDD + 1.0, 0.5)
    for net in ("TEST_EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "CURV_EN"):
        x, _ = on_logic(LOGIC_PINS[net], 0)
        top.box("met2", x - 0.16, 0.0, x + 0.16, LOGIC_AT[1] + 0.2)
        top.label("met2", net, x, 0.2)
    ibias = on_buffer(*BUFFER_PINS["IBIAS"])
    top.box("met2", ibias[0] - 0.2, ibias[1] - 0.16, right, ibias[1] + 0.16)
    top.label("met2", "IBIAS", right - 0.2, ibias[1])
    atest = on_gate(*GATE_PINS["B"])
    top.box("met2", atest[0] - 0.5, atest[1] - 0.16, atest[0], atest[1] + 0.16)
    top.label("met2", "ATEST", atest[0] - 0.2, atest[1])

    return top.cell


CELLS = {"volpin_core": draw_core, "volpin_trim": draw_trim, "volpin_filter": draw_filter,
         "volpin_curv": draw_curv, "volpin_buf": draw_buf, "volpin_tgate": draw_tgate, "volpin_ctrl": draw_ctrl,
         "volpin": draw_top}


def main(out, names):
    out.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        layout = db.Layout()
        layout.dbu = DBU
        CELLS[name](layout)
        layout.write(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main(Path("build/gds"), sys.argv[1:])
