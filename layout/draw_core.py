# Draws scp_transconductor and bias_mirror with the kit's PCells into build/gds
import os
import pya

OUT = "build/gds"
GRID = 0.005

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
VIA1 = (19, 0)
NWELL = (31, 0)

# devices
UNIT = (2.0, 20.0)
QUAD = (4.0, 80.0)       # one of the two rows of each 8 um quad device
STACK = (1.4, 40.0)
ENDS = 0.68             # diffusion beyond the gate, both ends together

# spacing
PMOS_GAP = 1.2          # between rows of one well, room for the gate contacts
NMOS_GAP = 0.6
TAP_GAP = 0.9           # tap diffusion to device diffusion
WELL_MARGIN = 0.5
WELL_SPACE = 1.8        # NW.b1, wells on different nets
COLUMN = 1.2            # first side column from the diffusion edge
PITCH = 0.8             # side columns
CHANNEL = 0.8           # horizontal Metal1 tracks between the NMOS and PMOS parts


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.points = {}

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def place(self, kind, params, x, y):
        pcell = self.layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise SystemExit(f"PCell {kind} not found: is KLAYOUT_PATH set to the kit?")
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(snap(x), snap(y))))

    def via(self, net, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box(METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.points.setdefault((net, snap(x)), []).append(y)

    def hline(self, x0, x1, y, width=0.3):
        self.box(METAL1, x0, y - width / 2, x1, y + width / 2)

    def spines(self):
        # one Metal2 line through every via of a net on one column
        for (net, x), ys in self.points.items():
            self.box(METAL2, x - 0.15, min(ys) - 0.19, x + 0.15, max(ys) + 0.19)

    def label(self, net, x, y):
        self.box(METAL2_PIN, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        index = self.layout.layer(*METAL2_LABEL)
        self.cell.shapes(index).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))

    def tap(self, kind, net, x0, x1, y, column):
        # horizontal tap strip, its Metal1 carried to the net's column
        self.place(kind, {"w": f"{x1 - x0:.3f}u", "l": "1u"}, x0, y)
        self.hline(column, x0 + 0.5, y + 0.5, 0.6)
        self.via(net, column, y + 0.5)


class Row:
    """One device: left and right diffusion nets, gate net, placed at (x, y)."""

    def __init__(self, kind, size, x, y, left, right, gate):
        self.kind, (self.w, self.l) = kind, size
        self.x, self.y = x, y
        self.left, self.right, self.gate = left, right, gate
        self.x1 = x + self.l + ENDS
        self.top = y + self.w

    def strip(self, side):
        return (self.x + 0.07, self.x + 0.23) if side == "left" else (self.x1 - 0.23, self.x1 - 0.07)

    def terminal(self, side):
        return self.left if side == "left" else self.right


def draw_row(drawing, row):
    drawing.place(row.kind, {"w": f"{row.w}u", "l": f"{row.l}u", "ng": "1"}, row.x, row.y)


def gate_contacts(drawing, row, x0, x1):
    # poly pad along the top of the gate, a contact every 2 um, Metal1 strip from x0 to x1
    drawing.box(POLY, row.x + 0.34, row.top, row.x1 - 0.34, row.top + 0.49)
    x = row.x + 1.0
    while x < row.x1 - 1.2:
        drawing.box(CONT, x, row.top + 0.26, x + 0.16, row.top + 0.42)
        x += 2.0
    drawing.box(METAL1, x0, row.top + 0.21, x1, row.top + 0.47)


def stub(drawing, row, side, column, net):
    low, high = row.strip(side)
    start = high if side == "left" else low
    middle = row.y + row.w / 2
    half = min(row.w, 1.0) / 2
    end = column - 0.19 if side == "left" else column + 0.19
    drawing.box(METAL1, start, middle - half, end, middle + half)
    drawing.via(net, column, middle)


def patch(drawing, row, side):
    # diffusion strip up to the gate strip: a diode or a dummy
    low, high = row.strip(side)
    drawing.box(METAL1, low, row.top - 0.2, high, row.top + 0.47)


def wire(drawing, rows, columns, gated, links=None):
    """Connect every diffusion terminal and the gates of the rows in gated.

    columns maps (net, side) to the x of that net's Metal2 column. Nets without a
    column are internal stack nodes: adjacent rows are joined on Metal1, others by a
    Metal2 link in links[side].
    """
    for side in ("left", "right"):
        internal = {}
        for index, row in enumerate(rows):
            net = row.terminal(side)
            if row in gated and net == row.gate:
                patch(drawing, row, side)
            elif (net, side) in columns:
                stub(drawing, row, side, columns[(net, side)], net)
            else:
                internal.setdefault(net, []).append(index)
        for net, indexes in internal.items():
            first, second = (rows[i] for i in indexes)
            if abs(indexes[0] - indexes[1]) == 1:
                low, high = first.strip(side)
                x0, x1 = (low - 0.6, high) if side == "left" else (low, high + 0.6)
                below, above = sorted((first, second), key=lambda row: row.y)
                drawing.box(METAL1, x0, below.y + below.w / 2 - 0.5, x1, above.y + above.w / 2 + 0.5)
            else:
                stub(drawing, first, side, links[side], net)
                stub(drawing, second, side, links[side], net)
    for row in gated:
        side = "left" if (row.gate, "left") in columns else "right"
        column = columns.get((row.gate, side))
        reach = [row.x + 0.9, row.x1 - 0.9]
        for end in ("left", "right"):
            if row.terminal(end) == row.gate:
                reach += list(row.strip(end))
        if column is not None:
            reach += [column - 0.19, column + 0.19]
            drawing.via(row.gate, column, row.top + 0.34)
        gate_contacts(drawing, row, min(reach), max(reach))


def stack_pair(drawing, x, y, diode, sink, names, columns):
    """Seven-high diode stack interdigitated with the sink stack that copies it.

    Rows run ABBA from the top so that half of each stack's links join adjacent rows.
    Odd devices have their drain on the right, even ones on the left.
    """
    order = ["A1", "B1", "B2", "A2", "A3", "B3", "B4", "A4", "A5", "B5", "B6", "A6", "A7", "B7"]
    pitch = STACK[0] + NMOS_GAP
    rows = []
    for position, key in enumerate(order):
        stack, k = key[0], int(key[1])
        top_net = diode if stack == "A" else sink
        nets = [top_net] + [f"{names[stack]}{i}" for i in range(1, 7)] + ["VSS"]
        drain, source = nets[k - 1], nets[k]
        left, right = (source, drain) if k % 2 else (drain, source)
        row_y = y + (len(order) - 1 - position) * pitch
        rows.append(Row("nmos", STACK, x, row_y, left, right, diode))
    for row in rows:
        draw_row(drawing, row)

    # one poly sheet gates all fourteen rows
    drawing.box(POLY, x + 0.34, y - 0.18, x + STACK[1] + 0.34, rows[0].top + 0.2)
    links = {"left": x - COLUMN, "right": x + STACK[1] + ENDS + COLUMN}
    wire(drawing, rows, columns, [rows[0]], links)
    return rows


# quad rows from the bottom, drain and gate of each; both rows of a device in parallel
QUAD_NETS = {"A": ("NA", "P"), "B": ("O", "O"), "C": ("X", "P"), "D": ("NB", "O"), "dummy": ("T", "T")}
QUAD_ORDER = ["dummy", "A", "B", "C", "D", "D", "C", "B", "A", "dummy"]


def draw_transconductor(layout):
    drawing = Drawing(layout, "scp_transconductor")
    quad_x1 = QUAD[1] + ENDS
    unit_x = (quad_x1 - UNIT[1] - ENDS) / 2
    unit_x1 = unit_x + UNIT[1] + ENDS
    right = [quad_x1 + COLUMN + PITCH * k for k in range(6)]
    left = [-COLUMN - PITCH * k for k in range(3)]

    # NMOS part: two stack pairs side by side between substrate ties
    stack_x1 = quad_x1 - STACK[1] - ENDS
    stack_x2 = stack_x1 - 2 * COLUMN - 4 * PITCH - STACK[1] - ENDS
    x_low = stack_x2 - COLUMN - PITCH - 0.5
    x_high = quad_x1 + COLUMN + 0.5
    drawing.tap("ptap1", "VSS", x_low, x_high, 0.0, stack_x2 - COLUMN - PITCH)
    drawing.via("VSS", stack_x1 - COLUMN - PITCH, 0.5)
    stack_y = 1.0 + TAP_GAP
    stack_x2_right = stack_x2 + STACK[1] + ENDS
    pair_columns = {("NA", "right"): right[1], ("O", "right"): right[2],
                    ("NB", "right"): stack_x2_right + COLUMN + PITCH, ("X", "right"): stack_x2_right + COLUMN + 2 * PITCH}
    first = {**pair_columns, ("VSS", "left"): stack_x1 - COLUMN - PITCH}
    second = {**pair_columns, ("VSS", "left"): stack_x2 - COLUMN - PITCH}
    rows_a = stack_pair(drawing, stack_x1, stack_y, "NA", "O", {"A": "SA", "B": "SO"}, first)
    stack_pair(drawing, stack_x2, stack_y, "NB", "X", {"A": "SB", "B": "SX"}, second)
    tie_y = rows_a[0].top + 0.8
    drawing.tap("ptap1", "VSS", x_low, x_high, tie_y, stack_x2 - COLUMN - PITCH)
    drawing.via("VSS", stack_x1 - COLUMN - PITCH, tie_y + 0.5)

    # NB and X cross over to the second pair on Metal1
    track_x = tie_y + 1.0 + CHANNEL
    track_nb = track_x + CHANNEL
    drawing.hline(pair_columns[("X", "right")] - 0.19, right[3] + 0.19, track_x)
    drawing.via("X", pair_columns[("X", "right")], track_x)
    drawing.via("X", right[3], track_x)
    drawing.hline(pair_columns[("NB", "right")] - 0.19, right[4] + 0.19, track_nb)
    drawing.via("NB", pair_columns[("NB", "right")], track_nb)
    drawing.via("NB", right[4], track_nb)

    # PMOS part: quad A B C D D C B A between dummies in its well on T, tail units above and below, mirrored
    quad_pitch = QUAD[0] + PMOS_GAP
    unit_pitch = UNIT[0] + PMOS_GAP
    # A well tie across the middle keeps every quad row within 20 um of one (LU.a).
    half = len(QUAD_ORDER) // 2
    tie_room = 0.1 + 1.0 + TAP_GAP
    quad_height = (len(QUAD_ORDER) - 1) * quad_pitch + QUAD[0] + tie_room
    rise = quad_height + PMOS_GAP + 1.0 + TAP_GAP + WELL_SPACE + 2 * WELL_MARGIN
    depth = rise + 2 * unit_pitch + UNIT[0] - quad_height + TAP_GAP + 1.0 + WELL_MARGIN
    quad_y = track_nb + CHANNEL + depth
    quad = [Row("pmos", QUAD, 0.0, quad_y + k * quad_pitch + (tie_room if k >= half else 0.0), "T", *QUAD_NETS[key])
            for k, key in enumerate(QUAD_ORDER)]
    centre = (quad[0].y + quad[-1].top) / 2
    tail_y = quad_y + rise
    upper = [tail_y + k * unit_pitch for k in range(3)]
    lower = [2 * centre - y - UNIT[0] for y in upper]
    tails = []
    for k, y in enumerate(upper + lower):
        if k % 3 == 2:
            tails.append(Row("pmos", UNIT, unit_x, y, "VDDG", "VDDG", "VDDG"))
        else:
            tails.append(Row("pmos", UNIT, unit_x, y, "T", "VDDG", "VTAIL"))
    pmos = quad + tails
    for row in pmos:
        draw_row(drawing, row)
    columns = {("T", "left"): left[0], ("P", "left"): left[1], ("VTAIL", "left"): left[2],
               ("NA", "right"): right[1], ("O", "right"): right[2], ("X", "right"): right[3],
               ("NB", "right"): right[4], ("VDDG", "right"): right[5]}
    wire(drawing, pmos, columns, pmos)

    # well ties and wells
    quad_ties = [quad[0].y - TAP_GAP - 1.0, quad[-1].top + PMOS_GAP + 0.1]
    for y in quad_ties + [quad[half - 1].top + PMOS_GAP + 0.1]:
        drawing.tap("ntap1", "T", 0.0, quad_x1, y, left[0])
    tail_ties = [upper[-1] + UNIT[0] + PMOS_GAP + 0.1, lower[-1] - TAP_GAP - 1.0]
    for y in tail_ties:
        drawing.tap("ntap1", "VDDG", unit_x, unit_x1, y, right[5])
    drawing.box(NWELL, -WELL_MARGIN, quad_ties[0] - WELL_MARGIN, quad_x1 + WELL_MARGIN, quad_ties[1] + 1.0 + WELL_MARGIN)
    for low, high in ((upper[0], tail_ties[0] + 1.0), (tail_ties[1], lower[0] + UNIT[0])):
        drawing.box(NWELL, unit_x - WELL_MARGIN, low - WELL_MARGIN, unit_x1 + WELL_MARGIN, high + WELL_MARGIN)

    drawing.spines()
    drawing.label("VDDG", right[5], tail_ties[0] + 0.5)
    drawing.label("VTAIL", left[2], upper[0] + UNIT[0] + 0.34)
    drawing.label("P", left[1], quad[QUAD_ORDER.index("C")].top + 0.34)
    drawing.label("O", right[2], quad[QUAD_ORDER.index("B")].top + 0.34)
    drawing.label("X", right[3], track_x)
    drawing.label("VSS", stack_x2 - COLUMN - PITCH, 0.5)
    return drawing


def draw_mirror(layout):
    drawing = Drawing(layout, "bias_mirror")
    x1 = UNIT[1] + ENDS
    left = -COLUMN
    right = [x1 + COLUMN, x1 + COLUMN + PITCH]
    pitch = UNIT[0] + PMOS_GAP
    y0 = 2 * (1.0 + TAP_GAP) + 1.0

    # dummy, diode, copy, copy, diode, dummy
    nets = [("VDDG", "VDDG"), ("IN", "IN"), ("OUT", "IN"), ("OUT", "IN"), ("IN", "IN"), ("VDDG", "VDDG")]
    rows = [Row("pmos", UNIT, 0.0, y0 + k * pitch, "VDDG", drain, gate) for k, (drain, gate) in enumerate(nets)]
    for row in rows:
        draw_row(drawing, row)
    columns = {("VDDG", "left"): left, ("IN", "right"): right[0], ("OUT", "right"): right[1]}
    wire(drawing, rows, columns, rows)

    ties = [y0 - TAP_GAP - 1.0, rows[-1].top + PMOS_GAP + 0.1]
    for y in ties:
        drawing.tap("ntap1", "VDDG", 0.0, x1, y, left)
    drawing.box(NWELL, -WELL_MARGIN, ties[0] - WELL_MARGIN, x1 + WELL_MARGIN, ties[1] + 1.0 + WELL_MARGIN)

    # substrate tie below the well, wired to the VSS port
    drawing.place("ptap1", {"w": f"{x1:.3f}u", "l": "1u"}, 0.0, 0.0)
    drawing.via("VSS", x1 / 2, 0.5)

    drawing.spines()
    drawing.label("VDDG", left, ties[1] + 0.5)
    drawing.label("IN", right[0], rows[1].top + 0.34)
    drawing.label("OUT", right[1], rows[2].y + UNIT[0] / 2)
    drawing.label("VSS", x1 / 2, 0.5)
    return drawing


os.makedirs(OUT, exist_ok=True)
for draw in (draw_transconductor, draw_mirror):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    drawing = draw(layout)
    path = os.path.join(OUT, drawing.cell.name + ".gds")
    layout.write(path)
    box = drawing.cell.dbbox()
    print(f"{drawing.cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2 -> {path}")
