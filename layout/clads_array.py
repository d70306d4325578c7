"""Draws the CLADS 10T cell and steps it into the 16 x 16 array (build/gds/clads_array.gds)."""

import sys
from pathlib import Path

import klayout.db as db

ROWS = 16
COLUMNS = 16
WIDTH = 3000  # cell pitch along a row, nm
HEIGHT = 4900  # cell pitch along a column, nm

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
}
LABEL_TYPE = 25
PIN_TYPE = 2

# LINE POSITIONS IN AN UNMIRRORED CELL
# Column lines 0.85 um apart and the WL 1.1 um from VVSS: at the first drawing's 0.45 and
# 0.55 um pitches the BL took 28.6 of its 33 fF from the two write word lines beside it, and
# the WL 12 of its 23 fF from VVSS, which falls as it rises.
COLUMN_LINES = {"WWLA": 650, "BL": 1500, "WWLB": 2350}
ROW_LINES = {"VVSS": 500, "WL": 1600}
WL_CONTACT_Y = 1050  # the WL's poly contact and via stack up to Metal3
WWL_CONTACT_Y = 4380  # the write gates' contacts, where Metal2 jogs out to the column lines
VSS_RAIL_Y = 1570
CUT = 160  # Cont
VIA = 190  # Via1 to Via3

# EDGE
RING_GAP = 1500
RING_WIDTH = 600
STRAP_X = 900  # VDD strap centre, outside each side of the array
STRAP_WIDTH = 400


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        self.square("Cont", x, y, CUT)

    def via(self, level, x, y):
        self.square(f"Via{level}", x, y, VIA)

    def label(self, layer, text, x, y, pin=True):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_TYPE)).insert(db.Text(text, x, y))
        if pin:
            self.cell.shapes(self.layout.layer(number, PIN_TYPE)).insert(db.Box(x - 50, y - 50, x + 50, y + 50))


def draw_bit(draw):
    # READ STACK (MN6 qb, MN5 WL), VVSS diffusion shared at x = 0
    draw.box("Activ", -150, 300, 900, 700)  # MN6, w = 0.4
    draw.box("Activ", 900, 300, 1650, 800)  # MN5, w = 0.5
    draw.contact(0, 500)
    draw.contact(900, 500)
    draw.contact(1500, 550)
    draw.box("GatPoly", 1135, 120, 1265, 1200)  # WL gate
    draw.box("GatPoly", 1050, 900, 1350, 1200)
    draw.contact(1200, 1050)

    # SUBSTRATE TIE AND VSS RAIL
    draw.box("Activ", -350, 1420, 350, 1720)
    draw.box("pSD", -380, 1390, 380, 1750)
    draw.contact(0, VSS_RAIL_Y)
    draw.box("Metal1", -200, 1420, WIDTH + 200, 1720)

    # LATCH AND WRITE ACCESS: VSS | MN1 | Q | MN3 | X | MN4 | QB | MN2 | VSS
    draw.box("Activ", -150, 2050, 1050, 2950)  # MN1, w = 0.9
    draw.box("Activ", 1050, 2050, 1950, 2200)  # MN3 and MN4, w = 0.15
    draw.box("Activ", 1350, 2050, 1650, 2350)  # X contact
    draw.box("Activ", 1950, 2050, WIDTH + 150, 2950)  # MN2, w = 0.9
    for x in (0, 900, 1500, 2100, WIDTH):
        draw.contact(x, 2200 if x in (0, 1500, WIDTH) else 2500)

    # GATES: qb, WWLA, WWLB, q from left to right, all vertical
    draw.box("GatPoly", 535, 120, 665, 4330)  # qb, also MN6
    draw.box("GatPoly", 1135, 1870, 1265, 4530)  # WWLA
    draw.box("GatPoly", 1735, 1870, 1865, 4530)  # WWLB
    draw.box("GatPoly", 2335, 1870, 2465, 4330)  # q
    draw.box("GatPoly", 300, 3170, 665, 3470)
    draw.box("GatPoly", 2335, 3170, 2700, 3470)
    draw.box("GatPoly", 900, 4230, 1265, 4530)
    draw.box("GatPoly", 1735, 4230, 2100, 4530)
    draw.contact(450, 3320)
    draw.contact(2550, 3320)
    draw.contact(1050, 4380)
    draw.contact(1950, 4380)

    # PULL-UPS: Q | MP1 | np1 | MP3 | VDD | MP4 | np2 | MP2 | QB
    draw.box("NWell", -500, 3300, WIDTH + 500, HEIGHT + 400)
    draw.box("pSD", -300, 3350, WIDTH + 300, 4450)
    draw.box("Activ", 150, 3650, 2850, 4150)  # w = 0.5
    for x in (300, 1500, 2700):
        draw.contact(x, 3900)

    # WELL TIE AND VDD RAIL, shared with the row above
    draw.box("Activ", -150, HEIGHT - 150, WIDTH + 150, HEIGHT + 150)
    for x in (300, 1500, 2700):
        draw.contact(x, HEIGHT)
    draw.box("Metal1", -200, HEIGHT - 150, WIDTH + 200, HEIGHT + 150)

    # METAL1
    draw.square("Metal1", 0, 500, 310)  # VVSS
    draw.square("Metal1", 900, 500, 310)  # X, read side
    draw.square("Metal1", 1500, 550, 310)  # BL
    draw.box("Metal1", -150, 900, 1330, 1200)  # WL
    draw.box("Metal1", -100, 1570, 100, 2330)  # VSS, left
    draw.box("Metal1", WIDTH - 100, 1570, WIDTH + 100, 2330)  # VSS, right
    draw.square("Metal1", 1500, 2200, 310)  # X, latch side
    draw.box("Metal1", 795, 2370, 1005, 4005)  # Q
    draw.box("Metal1", 170, 3795, 1005, 4005)
    draw.box("Metal1", 1995, 2370, 2205, 4005)  # QB
    draw.box("Metal1", 1995, 3795, 2830, 4005)
    draw.box("Metal1", 345, 2600, 555, 3450)  # qb gate
    draw.square("Metal1", 2550, 3320, 310)  # q gate
    draw.box("Metal1", 1395, 3770, 1605, HEIGHT)  # VDD
    draw.square("Metal1", 1050, 4380, 310)  # WWLA
    draw.square("Metal1", 1950, 4380, 310)  # WWLB

    # VIA1 AND METAL2
    for x, y in ((0, 500), (900, 500), (1500, 550), (0, 1050), (1500, 2200), (2100, 2750), (450, 2750),
                 (900, 3320), (2550, 3320), (1050, 4380), (1950, 4380)):
        draw.via(1, x, y)
    draw.box("Metal2", 800, 350, 1000, 2300)  # X jumper over the VSS rail
    draw.box("Metal2", 800, 2100, 1650, 2300)
    draw.box("Metal2", 305, 2650, 2245, 2850)  # QB to the qb gate
    draw.box("Metal2", 750, 3220, 2700, 3420)  # Q to the q gate
    for x, y in ((0, 500), (0, WL_CONTACT_Y), (1500, 550)):
        draw.box("Metal2", x - 250, y - 150, x + 250, y + 150)
        draw.via(2, x, y)
    for gate_x, name in ((1050, "WWLA"), (1950, "WWLB")):
        line = COLUMN_LINES[name]
        draw.box("Metal2", min(gate_x, line) - 250, WWL_CONTACT_Y - 150, max(gate_x, line) + 250,
                 WWL_CONTACT_Y + 150)
        draw.via(2, line, WWL_CONTACT_Y)

    # METAL3 COLUMN LINES AND METAL4 ROW LINES
    for x in COLUMN_LINES.values():
        draw.box("Metal3", x - 100, 0, x + 100, HEIGHT)
    draw.box("Metal3", -250, WL_CONTACT_Y - 150, 250, ROW_LINES["WL"] + 150)  # WL riser
    for y in ROW_LINES.values():
        draw.box("Metal3", -250, y - 150, 250, y + 150)
        draw.via(3, 0, y)
        draw.box("Metal4", -250, y - 150, WIDTH + 250, y + 150)


def placement(row, column):
    """Mirrored neighbours: odd columns flip in x, odd rows flip in y."""
    flip_x, flip_y = column % 2, row % 2
    x = (column + flip_x) * WIDTH
    y = (row + flip_y) * HEIGHT
    rotation = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}
    return db.Trans(rotation[(flip_x, flip_y)], x, y)


def line_x(name, column):
    local = COLUMN_LINES[name]
    return column * WIDTH + local if column % 2 == 0 else (column + 1) * WIDTH - local


def line_y(name, row):
    local = ROW_LINES[name]
    return row * HEIGHT + local if row % 2 == 0 else (row + 1) * HEIGHT - local


def rail_y(row, local):
    return row * HEIGHT + local if row % 2 == 0 else (row + 1) * HEIGHT - local


def draw_edge(draw):
    right = COLUMNS * WIDTH
    top = ROWS * HEIGHT

    # SUBSTRATE RING
    inner = (-RING_GAP, -RING_GAP, right + RING_GAP, top + RING_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]
    for side in sides:
        draw.box("Activ", *side)
        draw.box("Metal1", *side)
        left, bottom, right_edge, top_edge = side
        draw.box("pSD", left - 30, bottom - 30, right_edge + 30, top_edge + 30)
        centre_x, centre_y = (left + right_edge) // 2, (bottom + top_edge) // 2
        if right_edge - left > top_edge - bottom:
            for x in range(left + 400, right_edge - 300, 1000):
                draw.contact(x, centre_y)
        else:
            for y in range(bottom + 400, top_edge - 300, 1000):
                draw.contact(centre_x, y)

    # VSS RAILS TO THE RING, VDD RAILS TO THE STRAPS
    for row in range(ROWS):
        y = rail_y(row, VSS_RAIL_Y)
        draw.box("Metal1", -RING_GAP, y - 150, 0, y + 150)
        draw.box("Metal1", right, y - 150, right + RING_GAP, y + 150)
    for boundary in range(1, ROWS, 2):
        y = boundary * HEIGHT
        draw.box("Metal1", -STRAP_X - 250, y - 150, 0, y + 150)
        draw.box("Metal1", right, y - 150, right + STRAP_X + 250, y + 150)
        draw.via(1, -STRAP_X, y)
        draw.via(1, right + STRAP_X, y)
    for x in (-STRAP_X, right + STRAP_X):
        draw.box("Metal2", x - STRAP_WIDTH // 2, HEIGHT - 400, x + STRAP_WIDTH // 2, top - HEIGHT + 400)


def draw_ports(draw):
    for column in range(COLUMNS):
        for name in COLUMN_LINES:
            x = line_x(name, column)
            draw.box("Metal3", x - 100, -600, x + 100, 0)
            draw.label("Metal3", f"{name}{column}", x, -400)
    for row in range(ROWS):
        for name in ROW_LINES:
            y = line_y(name, row)
            draw.box("Metal4", -1200, y - 150, -250, y + 150)
            draw.label("Metal4", f"{name}{row}", -800, y)
    draw.label("Metal2", "VDD", -STRAP_X, 3 * HEIGHT)
    draw.label("Metal1", "VSS", -RING_GAP - RING_WIDTH // 2, ROWS * HEIGHT // 2)


def draw_cell_ports(draw):
    for name, x in COLUMN_LINES.items():
        draw.label("Metal3", name, x, 200)
    for name, y in ROW_LINES.items():
        draw.label("Metal4", name, 1500, y)
    draw.label("Metal1", "VDD", 1500, HEIGHT)
    draw.label("Metal1", "VSS", 1500, VSS_RAIL_Y)


def build():
    layout = db.Layout()
    layout.dbu = 0.001

    bit = layout.create_cell("clads_bit")
    draw_bit(Drawing(layout, bit))

    single = layout.create_cell("clads_cell")
    single.insert(db.CellInstArray(bit.cell_index(), db.Trans()))
    draw_cell_ports(Drawing(layout, single))

    array = layout.create_cell("clads_array")
    for row in range(ROWS):
        for column in range(COLUMNS):
            array.insert(db.CellInstArray(bit.cell_index(), placement(row, column)))
    draw = Drawing(layout, array)
    draw_edge(draw)
    draw_ports(draw)
    return layout


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "build/gds/clads_array.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write(str(target))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
