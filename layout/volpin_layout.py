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

    def tap(self, x1, y1, x2, y2):
        """P-tap strip, 0.41 um across, with its licons and li."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        left, bottom, right, top = self.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        if x2 - x1 > y2 - y1:
            local = (left - 0.08, bottom, right + 0.08, top)
        else:
            local = (left, bottom - 0.08, right, top + 0.08)
        self.box("li", *local)
        return local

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
    ring = (x0 - 1.0, y0 - 1.6, single_right + 1.0, native_top + 1.2)
    outer = (ring[0] - 0.41, ring[1] - 0.41, ring[2] + 0.41, ring[3] + 0.41)
    core.box("hvi", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    core.box("nsdm", x0 - 0.125, y0 - 0.125, single_right + 0.125, native_top + 0.125)
    core.box("lvtn", x0 - 0.18, y0 - 0.18, single_right + 0.18, native_top + 0.18)
    ring_sides = [
        core.tap(outer[0], outer[1], outer[2], ring[1]),
        core.tap(outer[0], ring[3], outer[2], outer[3]),
        core.tap(outer[0], ring[1], ring[0], ring[3]),
        core.tap(ring[2], ring[1], outer[2], ring[3]),
    ]
    core.box("li", ring[0] - 0.29, ring_sides[0][1], ring[0] - 0.12, ring_sides[1][3])
    core.box("li", ring[2] + 0.12, ring_sides[0][1], ring[2] + 0.29, ring_sides[1][3])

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

def draw_trim(layout):
    raise NotImplementedError("volpin_trim is not drawn yet")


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
