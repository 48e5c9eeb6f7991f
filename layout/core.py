# alabq core layout

import math
import os
import sys

import klayout.db as db

# Device sizes in um, as in circuits/ncap.sp, biquad.sp and trimbank.sp
# (l, w as the total width, nf fingers, m copies)
NCAP = {
    "ref": dict(l=1.0, w=20, nf=2),      # xnref
    "tail": dict(l=1.0, w=280, nf=28),   # xtp, xtn
    "pair": dict(l=0.25, w=420, nf=42),  # xnp, xnn
}
BIQUAD = {
    "pref": dict(l=1.0, w=30, nf=4),           # xpref
    "pdiode": dict(l=1.0, w=112.5, nf=15),     # xpdp, xpdn
    "diode": dict(l=0.25, w=100, nf=10),       # xdp, xdn
    "cg": dict(l=0.25, w=1000, nf=100),        # xcgp, xcgn
    "sink": dict(l=3.0, w=48, nf=12),          # xisp, xisn
    "pfx": dict(l=1.0, w=73, nf=8),            # xpfx
    "nfx": dict(l=1.0, w=10, nf=1),            # xnfx, xnx
    "nc": dict(l=3.0, w=3, nf=1),              # xnc
    "pb": dict(l=1.0, w=10, nf=1),             # xpb, xpbo
    "pdo": dict(l=0.5, w=30, nf=3),            # xpdo
    "pout": dict(l=0.5, w=525, nf=50, m=2),    # xpop, xpon
    "rdo": dict(l=65, w=1.41, m=1),            # xrdo
    "rd": dict(l=65, w=1.41, m=35),            # xrdp, xrdn
}
TRIM = {
    "xcnc": dict(wu=13.23, nfix=8, wlsb=16),
    "xcfp": dict(wu=12.55, nfix=8, wlsb=14),
    "xcfn": dict(wu=12.55, nfix=8, wlsb=14),
    "xcip": dict(wu=15.65, nfix=8, wlsb=24),
    "xcin": dict(wu=15.65, nfix=8, wlsb=24),
}
BANK_COLUMNS = 8
RESISTOR_ROWS = 1

OUT = "build/layout"
PICTURE = "doc/core.png"

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
    "met3.label": (70, 5),
}

GRID = 0.005
SD = 0.29          # source/drain strip between gates
BAR_GAP = 0.35     # diffusion edge to gate bar
BAR = 0.33         # gate bar height
ROW_MARGIN = 0.4   # riser and clearance at each row end
STRAP_GAP = 0.3
TRUNK = 1.0
TRUNK_PITCH = 1.4
TAP = 0.34


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """A cell being drawn, with its exported met2 lines and tap rings."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.lines = []
        self.rings = []

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a box with a centred array of square cuts."""
        pitch = size + space
        nx = int((x2 - x1 + space) / pitch + 1e-6)
        ny = int((y2 - y1 + space) / pitch + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} in {x2 - x1:.3f} x {y2 - y1:.3f}")
        sx = snap(x1 + (x2 - x1 - (nx * pitch - space)) / 2)
        sy = snap(y1 + (y2 - y1 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def line(self, net, x1, y1, x2, y2):
        self.rect("met2", x1, y1, x2, y2)
        self.lines.append([net, x1, y1, x2, y2])

    def place(self, sheet, x, y, nets):
        """Instantiate a sheet and take over its lines under the parent's net names."""
        self.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        for net, x1, y1, x2, y2 in sheet.lines:
            self.lines.append([nets[net], x1 + x, y1 + y, x2 + x, y2 + y])


# Contacts

def via1(sheet, x1, y1, x2, y2):
    sheet.cuts("via1", x1 + 0.055, y1 + 0.085, x2 - 0.055, y2 - 0.085, 0.15, 0.17)


def via2(sheet, x1, y1, x2, y2):
    sheet.cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.2, 0.2)


def via3(sheet, x1, y1, x2, y2, space=0.2):
    sheet.cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, 0.2, space)


def strip_contacts(sheet, x1, y1, x2, y2):
    """Licon, li, mcon and met1 up a vertical strip of diffusion or tap."""
    xc = (x1 + x2) / 2
    sheet.cuts("licon", xc - 0.085, y1 + 0.08, xc + 0.085, y2 - 0.08, 0.17, 0.17)
    sheet.rect("li", xc - 0.085, y1, xc + 0.085, y2)
    sheet.cuts("mcon", xc - 0.085, y1 + 0.09, xc + 0.085, y2 - 0.09, 0.17, 0.19)
    sheet.rect("met1", xc - 0.13, y1 + 0.03, xc + 0.13, y2 - 0.03)


# Tap rings

def ring(sheet, x1, y1, x2, y2, kind, net):
    """Tap ring around the box, contacted to met1 all round."""
    t = TAP
    implant = "psdm" if kind == "p" else "nsdm"
    for layer, grow in (("tap", 0), ("li", 0), ("met1", 0), (implant, 0.125)):
        sheet.rect(layer, x1 - t - grow, y1 - t - grow, x2 + t + grow, y1 + grow)
        sheet.rect(layer, x1 - t - grow, y2 - grow, x2 + t + grow, y2 + t + grow)
        sheet.rect(layer, x1 - t - grow, y1 - t - grow, x1 + grow, y2 + t + grow)
        sheet.rect(layer, x2 - grow, y1 - t - grow, x2 + t + grow, y2 + t + grow)
    for y in (y1 - t, y2):
        sheet.cuts("licon", x1 - t + 0.12, y + 0.085, x2 + t - 0.12, y + t - 0.085, 0.17, 0.17)
        sheet.cuts("mcon", x1 - t + 0.085, y + 0.085, x2 + t - 0.085, y + t - 0.085, 0.17, 0.19)
    for x in (x1 - t, x2):
        sheet.cuts("licon", x + 0.085, y1 + 0.1, x + t - 0.085, y2 - 0.1, 0.17, 0.17)
        sheet.cuts("mcon", x + 0.085, y1 + 0.12, x + t - 0.085, y2 - 0.12, 0.17, 0.19)
    sheet.rings.append((net, x1 - t, y1 - t, x2 + t, y2 + t))


def tap_strip(sheet, x1, y, x2, kind):
    """Tap across a ring, from one side to the other."""
    for layer in ("tap", "li", "met1"):
        sheet.rect(layer, x1, y, x2, y + TAP)
    sheet.rect("psdm" if kind == "p" else "nsdm", x1, y - 0.125, x2, y + TAP + 0.125)
    sheet.cuts("licon", x1 + 0.1, y + 0.085, x2 - 0.1, y + TAP - 0.085, 0.17, 0.17)
    sheet.cuts("mcon", x1 + 0.12, y + 0.085, x2 - 0.12, y + TAP - 0.085, 0.17, 0.19)


def tie_rings(sheet, rings, lines):
    """Drop via1 where a line of a ring's own net crosses its sides; give the others a line of their own."""
    for net, x1, y1, x2, y2 in rings:
        crossed = False
        for name, lx1, ly1, lx2, ly2 in lines:
            if name != net or ly1 < y1 + TAP or ly2 > y2 - TAP:
                continue
            for sx in (x1, x2 - TAP):
                if lx1 <= sx and lx2 >= sx + TAP:
                    via1(sheet, sx, ly1, sx + TAP, ly2)
                    crossed = True
        if not crossed:
            via1(sheet, x1, y1, x2, y1 + TAP)
            sheet.rect("met2", x1, y1, x2, y1 + 0.5)
            lines.append([net, x1, y1, x2, y1 + 0.5])


# Transistors

def fingers(devices, source):
    """Strips and gates of devices sharing one source, as diffusion islands.

    devices: (drain, fingers, gate). Pairs of fingers around one drain are
    interleaved between the devices; an odd finger goes to an end, and more
    than two odd fingers start a new island.
    """
    doubles = []
    queue = [[drain, nf // 2, gate] for drain, nf, gate in devices]
    while any(n for _, n, _ in queue):
        for item in queue:
            if item[1]:
                doubles.append((item[0], item[2]))
                item[1] -= 1
    singles = [(drain, gate) for drain, nf, gate in devices if nf % 2]
    islands = []
    while singles or doubles:
        strips, gates = [], []
        if singles:
            drain, gate = singles.pop(0)
            strips += [drain]
            gates += [gate]
        strips.append(source)
        for drain, gate in doubles:
            strips += [drain, source]
            gates += [gate, gate]
        doubles = []
        if singles:
            drain, gate = singles.pop(0)
            strips.append(drain)
            gates.append(gate)
        islands.append((strips, gates))
    return islands


def with_dummies(islands, net):
    """Add a dummy finger with every terminal on net at each end of the row."""
    strips, gates = islands[0]
    if strips[0] == net:
        islands[0] = ([net] + strips, [net] + gates)
    else:
        islands.insert(0, ([net, net], [net]))
    strips, gates = islands[-1]
    if strips[-1] == net:
        islands[-1] = (strips + [net], gates + [net])
    else:
        islands.append(([net, net], [net]))
    return islands


def row_nets(islands, top):
    """Nets of a row's straps, top to bottom."""
    nets = []
    for strips, gates in islands:
        for net in [g for g in gates if g in top] + strips + gates:
            if net not in nets:
                nets.append(net)
    return nets


def row_width(islands, l):
    width = 2 * ROW_MARGIN + 0.4 * (len(islands) - 1)
    for strips, gates in islands:
        width += len(strips) * SD + len(gates) * l
    return width


def mos_row(sheet, x0, y0, kind, l, w, islands, top=(), lvt=False, straps=None, span=None):
    """One row of fingers with shared diffusion.

    Gates in top go to a poly bar above the row and the others to one below.
    Every net leaves on a met2 strap across the row; span widens the straps to
    a band shared with other rows.
    """
    straps = straps or row_nets(islands, top)
    width = row_width(islands, l)
    x_left, x_right = span or (x0, x0 + width)

    # straps
    band = w - 0.2
    height = snap((band - (len(straps) - 1) * STRAP_GAP) / len(straps))
    if height < 0.4:
        raise ValueError(f"{len(straps)} straps do not fit on a {w} um finger")
    strap_y = {}
    for i, net in enumerate(straps):
        top_y = y0 + w - 0.1 - i * (height + STRAP_GAP)
        strap_y[net] = (top_y - height, top_y)
        sheet.line(net, x_left, top_y - height, x_right, top_y)

    # diffusion, strips and gates
    bars = {"top": [], "bottom": []}
    x = x0 + ROW_MARGIN
    diff_x1 = x
    for strips, gates in islands:
        start = x
        for i, net in enumerate(strips):
            strip_contacts(sheet, x, y0, x + SD, y0 + w)
            if net in strap_y:
                y1, y2 = strap_y[net]
                via1(sheet, x + SD / 2 - 0.13, y1, x + SD / 2 + 0.13, y2)
            x += SD
            if i < len(gates):
                side = "top" if gates[i] in top else "bottom"
                if side == "top":
                    sheet.rect("poly", x, y0 - 0.13, x + l, y0 + w + BAR_GAP + BAR)
                else:
                    sheet.rect("poly", x, y0 - BAR_GAP - BAR, x + l, y0 + w + 0.13)
                bars[side].append((x, gates[i]))
                x += l
        sheet.rect("diff", start, y0, x, y0 + w)
        x += 0.4
    diff_x2 = x - 0.4

    # gate bars and risers to their straps
    for side, gates in bars.items():
        if not gates:
            continue
        nets = {net for _, net in gates}
        if len(nets) > 1:
            raise ValueError(f"two gate nets on the {side} bar: {sorted(nets)}")
        net = nets.pop()
        by = y0 + w + BAR_GAP if side == "top" else y0 - BAR_GAP - BAR
        centres = [gx + l / 2 for gx, _ in gates]
        px1 = min(gates[0][0], centres[0] - 0.165)
        px2 = max(gates[-1][0] + l, centres[-1] + 0.165)
        sheet.rect("poly", px1, by, px2, by + BAR)
        for c in centres:
            sheet.rect("licon", c - 0.085, by + 0.08, c + 0.085, by + 0.25)
        sheet.rect("npc", centres[0] - 0.185, by - 0.02, centres[-1] + 0.185, by + BAR + 0.02)
        lx1, lx2 = centres[0] - 0.165, centres[-1] + 0.165
        sheet.rect("li", lx1, by, lx2, by + BAR)
        sheet.cuts("mcon", lx1 + 0.03, by + 0.08, lx2 - 0.06, by + 0.25, 0.17, 0.19)
        rx = x0 if side == "top" else x0 + width - 0.26
        sheet.rect("met1", min(rx, lx1), by, max(rx + 0.26, lx2), by + BAR)
        y1, y2 = strap_y[net]
        if side == "top":
            sheet.rect("met1", rx, y1, rx + 0.26, by + BAR)
        else:
            sheet.rect("met1", rx, by, rx + 0.26, y2)
        via1(sheet, rx, y1, rx + 0.26, y2)

    # implants
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.rect(implant, diff_x1 - 0.125, y0 - 0.125, diff_x2 + 0.125, y0 + w + 0.125)
    if lvt:
        sheet.rect("lvtn", diff_x1 - 0.18, y0 - 0.18, diff_x2 + 0.18, y0 + w + 0.18)
    return (x0, y0 - BAR_GAP - BAR, x0 + width, y0 + w + BAR_GAP + BAR)


def row_height(w):
    return w + 2 * (BAR_GAP + BAR)


def finger_width(size):
    return snap(size["w"] / size["nf"])


# Blocks: a set of rows in one ring, or a grid of isolated p-wells

def block(sheet, x0, y0, kind, rows, ring_net, nwell=False):
    """Rows stacked in one tap ring; each entry is a band of rows side by side.

    A band is a list of (l, w, islands, top, lvt). Returns the block's box.
    """
    gap = 0.3 + TAP
    width = max(sum(row_width(r[2], r[0]) for r in band) + 0.5 * (len(band) - 1) for band in rows)
    x1, x2 = x0, x0 + 2 * gap + width
    tap = "n" if kind == "p" else "p"
    y = y0 + gap + BAR_GAP + BAR
    for i, band in enumerate(rows):
        # tap strip between bands, to keep every diffusion within 15 um of a tap
        if i:
            tap_strip(sheet, x1 + TAP, y - BAR_GAP - BAR - 0.3 - TAP, x2 - TAP, tap)
        w = band[0][1]
        if any(r[1] != w for r in band):
            raise ValueError("rows side by side need one finger width")
        straps = []
        for l, wr, islands, top, lvt in band:
            straps += [n for n in row_nets(islands, top) if n not in straps]
        x = x0 + gap
        for l, wr, islands, top, lvt in band:
            mos_row(sheet, x, y, kind, l, wr, islands, top, lvt, straps, (x1, x2))
            x += row_width(islands, l) + 0.5
        y += row_height(w) + 0.6 + TAP
    y1, y2 = y0, y - 0.6 - TAP - BAR_GAP - BAR + gap
    ring(sheet, x1 + TAP, y1 + TAP, x2 - TAP, y2 - TAP, tap, ring_net)
    if nwell:
        sheet.rect("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    return x1, y1, x2, y2


def well_grid(sheet, x0, y0, grid):
    """Isolated p-wells in a grid, one body net each, under one deep n-well.

    grid: rows of wells, bottom first; a well is (l, w, islands, top, body).
    Each row of wells shares its straps, so the lines of one well cross its
    neighbours.
    """
    inner = 0.3 + TAP
    widths = [max(row_width(cell[2], cell[0]) for cell in column) for column in zip(*grid)]
    heights = [max(row_height(cell[1]) for cell in row) for row in grid]
    hole_w = [wd + 2 * (inner + 0.3) for wd in widths]
    hole_h = [h + 2 * (inner + 0.3) for h in heights]
    stripe = 1.0
    outer = 1.6
    total_w = sum(hole_w) + stripe * (len(hole_w) - 1)
    total_h = sum(hole_h) + stripe * (len(hole_h) - 1)
    hx0, hy0 = x0 + outer, y0 + outer
    span = (x0, x0 + total_w + 2 * outer)

    y = hy0
    for r, row in enumerate(grid):
        straps = []
        for l, w, islands, top, body in row:
            straps += [n for n in row_nets(islands, top) if n not in straps]
        x = hx0
        for c, (l, w, islands, top, body) in enumerate(row):
            ry = y + 0.3 + inner + (heights[r] - row_height(w)) / 2
            mos_row(sheet, x + 0.3 + inner, ry + BAR_GAP + BAR, "n", l, w, islands, top, True, straps, span)
            ring(sheet, x + 0.3 + inner - 0.3, y + 0.3 + inner - 0.3,
                 x + hole_w[c] - 0.3 - inner + 0.3, y + hole_h[r] - 0.3 - inner + 0.3, "p", body)
            x += hole_w[c] + stripe
        y += hole_h[r] + stripe

    # n-well with a hole per well, on a deep n-well
    x1, y1, x2, y2 = hx0, hy0, hx0 + total_w, hy0 + total_h
    sheet.rect("dnwell", x1 - 1.1, y1 - 1.1, x2 + 1.1, y2 + 1.1)
    nwell = db.Region(db.DBox(x1 - outer, y1 - outer, x2 + outer, y2 + outer).to_itype(0.001))
    y = hy0
    for h in hole_h:
        x = hx0
        for wd in hole_w:
            nwell -= db.Region(db.DBox(x, y, x + wd, y + h).to_itype(0.001))
            x += wd + stripe
        y += h + stripe
    sheet.cell.shapes(sheet.layout.layer(*LAYERS["nwell"])).insert(nwell)
    ring(sheet, x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4, "n", "vdd")
    return x1 - outer, y1 - outer, x2 + outer, y2 + outer


# Passive arrays

def mim_bank(sheet, x0, y0, wu, groups, columns, top="top"):
    """Equal MIM units in rows; each unit's bottom plate drops to its group's bus below the row.

    groups: (net, units). Top plates are joined in met4 and brought down to
    a line of their own under the first row.
    """
    order = [net for net, n in groups for _ in range(n)]
    rows = [order[i:i + columns] for i in range(0, len(order), columns)]
    pitch = wu + 1.6
    bus, bus_gap = 0.8, 0.4
    y = y0
    spine = x0 + 0.4
    ax = x0 + 2.0 + 1.4
    spine_y = []
    for r, units in enumerate(rows):
        nets = ([top] if r == 0 else []) + [n for n in dict.fromkeys(units)]
        bus_y = {}
        if r > 0:
            y += 1.6
        for net in nets:
            bus_y[net] = (y, y + bus)
            sheet.line(net, x0, y, ax + columns * pitch, y + bus)
            y += bus + bus_gap
        y += 1.6 - bus_gap
        if r == 0:
            by1, by2 = bus_y[top]
            sheet.rect("met3", spine, by1, spine + 1.0, by2 + 0.3)
            via2(sheet, spine, by1, spine + 1.0, by2)
            via3(sheet, spine, by1, spine + 1.0, by2 + 0.3)
            spine_y.append(by1)
        for c, net in enumerate(units):
            cx = ax + c * pitch
            sheet.rect("capm", cx, y, cx + wu, y + wu)
            sheet.rect("met3", cx - 0.2, y - 0.2, cx + wu + 0.2, y + wu + 0.2)
            b1, b2 = bus_y[net]
            sheet.rect("met3", cx + wu / 2 - 0.6, b1, cx + wu / 2 + 0.6, y)
            via2(sheet, cx + wu / 2 - 0.6, b1, cx + wu / 2 + 0.6, b2)
            sheet.rect("met4", cx + 0.2, y + 0.2, cx + wu - 0.2, y + wu - 0.2)
            via3(sheet, cx + 0.3, y + 0.3, cx + wu - 0.3, y + wu - 0.3, 0.6)
        # join the top plates of the row to the spine
        mid = y + wu / 2
        sheet.rect("met4", spine, mid - 1.0, ax + (len(units) - 1) * pitch + 1.0, mid + 1.0)
        spine_y.append(mid + 1.0)
        y += wu
    sheet.rect("met4", spine, min(spine_y), spine + 1.0, max(spine_y))
    return x0, y0, ax + columns * pitch, y + 0.2


def resistor_bank(sheet, x0, y0, length, groups, rows, top, kind_net="vss"):
    """Straight res_high_po bodies of 1.41 um; top heads on net top, bottom heads on their group's line."""
    order = []
    queue = [[net, n] for net, n in groups]
    while any(n for _, n in queue):
        for item in queue:
            if item[1]:
                order.append(item[0])
                item[1] -= 1
    per_row = math.ceil(len(order) / rows)
    pitch = 1.41 + 0.48
    head = 2.08
    gap = 0.3 + TAP + 0.5
    bus, bus_gap = 0.8, 0.4
    y = y0 + gap
    x1 = x0 + gap + 0.2
    for r in range(rows):
        units = order[r * per_row:(r + 1) * per_row]
        nets = list(dict.fromkeys(units))
        bus_y = {}
        for net in nets:
            bus_y[net] = (y, y + bus)
            sheet.line(net, x0, y, x0 + 2 * gap + 0.4 + per_row * pitch - 0.48, y + bus)
            y += bus + bus_gap
        body0 = y + 0.3 + head
        for c, net in enumerate(units):
            px = x1 + c * pitch
            sheet.rect("poly", px, body0 - head, px + 1.41, body0 + length + head)
            sheet.rect("polyres", px, body0, px + 1.41, body0 + length)
            sheet.rect("npc", px - 0.095, body0 - head - 0.095, px + 1.505, body0 + length + head + 0.095)
            for hy, sign in ((body0, -1), (body0 + length, 1)):
                far = hy + sign * 2.0
                for sx in (0.26, 0.96):
                    sheet.rect("licon", px + sx, hy, px + sx + 0.19, far)
                sheet.rect("li", px, hy - sign * 0.08, px + 1.41, hy + sign * head)
                sheet.cuts("mcon", px + 0.05, min(hy, far) + 0.03, px + 1.36, max(hy, far) - 0.03, 0.17, 0.19)
            b1, b2 = bus_y[net]
            sheet.rect("met1", px + 0.05, b1, px + 1.36, body0 - 0.055)
            via1(sheet, px + 0.05, b1, px + 1.36, b2)
            sheet.rect("met1", px + 0.05, body0 + length + 0.055, px + 1.36, body0 + length + 2.05)
        sheet.rect("rpm", x1 - 0.2, body0 - head - 0.2, x1 + len(units) * pitch - 0.48 + 0.2, body0 + length + head + 0.2)
        sheet.rect("psdm", x1 - 0.11, body0 - head - 0.11, x1 + len(units) * pitch - 0.48 + 0.11, body0 + length + head + 0.11)
        ty = body0 + length + 0.3
        for c in range(len(units)):
            px = x1 + c * pitch
            via1(sheet, px + 0.05, ty, px + 1.36, ty + 1.7)
        sheet.line(top, x0, ty, x0 + 2 * gap + 0.4 + per_row * pitch - 0.48, ty + 1.7)
        y = body0 + length + head + 0.2 + 1.0
    width = 2 * gap + 0.4 + per_row * pitch - 0.48
    y2 = y - 1.0 + gap
    ring(sheet, x0 + TAP, y0 + TAP, x0 + width - TAP, y2 - TAP, "p", kind_net)
    return x0, y0, x0 + width, y2


# Routing to the trunks of a channel

def route(sheet, x0, order=None, export=()):
    """Run every line left to a met3 trunk of its net at x0 and up; lines of nets in export run to x0 - first trunk."""
    nets = [n for n in (order or []) if any(l[0] == n for l in sheet.lines)]
    nets += sorted({l[0] for l in sheet.lines if l[0] not in nets and l[0] not in export})
    trunk_x = {net: x0 + i * TRUNK_PITCH for i, net in enumerate(nets)}
    for net, lx1, ly1, lx2, ly2 in sheet.lines:
        if net in export:
            sheet.rect("met2", 0.0, ly1, lx1, ly2)
            continue
        tx = trunk_x[net]
        sheet.rect("met2", tx, ly1, lx1, ly2)
        via2(sheet, tx, ly1, tx + TRUNK, ly2)
    spans = {}
    for net, lx1, ly1, lx2, ly2 in sheet.lines:
        if net in trunk_x:
            lo, hi = spans.get(net, (ly1, ly2))
            spans[net] = (min(lo, ly1), max(hi, ly2))
    for net, (lo, hi) in spans.items():
        sheet.rect("met3", trunk_x[net], lo, trunk_x[net] + TRUNK, hi)
    return trunk_x, spans


def channel_width(nets):
    return len(nets) * TRUNK_PITCH + 1.0


# Cells

def trimbank(layout, name, wu, nfix, wlsb):
    sheet = Sheet(layout, name)
    local = ["x0", "x1", "x2", "x3"]
    x = channel_width(local)

    # switches, one row per pair of bits
    band = [
        (0.15, wlsb, fingers([("x0", 1, "t0"), ("x1", 2, "t1")], "bot"), ("t1",), True),
        (0.15, wlsb, fingers([("x2", 4, "t2"), ("x3", 8, "t3")], "bot"), ("t3",), True),
    ]
    _, _, _, y = block(sheet, x, 0, "n", [band], "vss")

    # units
    mim_bank(sheet, x, y + 1.5, wu, [("bot", nfix), ("x3", 8), ("x2", 4), ("x1", 2), ("x0", 1)], BANK_COLUMNS)

    tie_rings(sheet, sheet.rings, sheet.lines)
    route(sheet, 0.5, local, export=("top", "bot", "t0", "t1", "t2", "t3", "vss"))
    for l in sheet.lines:
        if l[0] not in local:
            l[1] = 0.0
    sheet.lines = [l for l in sheet.lines if l[0] not in local]
    return sheet


def trim_name(size):
    return "alabq_trimbank_{wu}_{nfix}_{wlsb}".format(**size).replace(".", "p")


def finish(sheet, ports, order, x_channel):
    """Tie the rings, route to the channel and label every port on its trunk."""
    tie_rings(sheet, sheet.rings, sheet.lines)
    trunk_x, spans = route(sheet, x_channel, order)
    for net in ports:
        lo, hi = spans[net]
        sheet.label("met3.label", net, trunk_x[net] + TRUNK / 2, (lo + hi) / 2)


def ncap(layout):
    sheet = Sheet(layout, "alabq_ncap")
    ports = ["vdd", "vss", "inp", "inn", "ibp_nc", "t0", "t1", "t2", "t3"]
    order = ports + ["sp", "sn"]
    x = channel_width(order) + 1.0
    y = 0.0

    # trim bank for Cnc
    size = TRIM["xcnc"]
    bank = trimbank(layout, trim_name(size), **size)
    sheet.place(bank, x, y, dict(top="sp", bot="sn", vss="vss", t0="t0", t1="t1", t2="t2", t3="t3"))
    y += bank.cell.dbbox().height() + 2.0

    # tails and their reference, interleaved
    ref, tail = NCAP["ref"], NCAP["tail"]
    w = finger_width(tail)
    islands = fingers([("sp", tail["nf"], "ibp_nc"), ("ibp_nc", ref["nf"], "ibp_nc"), ("sn", tail["nf"], "ibp_nc")], "vss")
    if finger_width(ref) != w:
        raise ValueError("the tail reference must have the tails' finger width")
    _, _, _, y = block(sheet, x, y, "n", [[(tail["l"], w, islands, ("ibp_nc",), True)]], "vss")
    y += 5.0

    # cross-coupled pair: wells A B / B A, dummies at the row ends
    pair = NCAP["pair"]
    half = pair["nf"] // 2
    w = finger_width(pair)
    a = (pair["l"], w, with_dummies(fingers([("inp", half, "inn")], "sp"), "sp"), ("inn",), "sp")
    b = (pair["l"], w, with_dummies(fingers([("inn", half, "inp")], "sn"), "sn"), ("inp",), "sn")
    well_grid(sheet, x, y, [[a, b], [b, a]])

    finish(sheet, ports, order, 1.0)
    return sheet


def biquad(layout):
    sheet = Sheet(layout, "alabq_biquad")
    ports = ["vdd", "vss", "inp", "inn", "outp", "outn", "vgo", "vgi", "ibn_bq", "t0", "t1", "t2", "t3"]
    order = ports + ["gp", "gn", "vgx", "fx", "pb", "sox", "sop", "son"]
    x = channel_width(order) + 1.0
    y = 0.0
    size = BIQUAD

    # trim banks for C' and Cin
    for name, top, bot in (("xcip", "inp", "vss"), ("xcin", "inn", "vss"), ("xcfp", "gp", "inp"), ("xcfn", "gn", "inn")):
        bank = trimbank(layout, trim_name(TRIM[name]), **TRIM[name])
        sheet.place(bank, x, y, dict(top=top, bot=bot, vss="vss", t0="t0", t1="t1", t2="t2", t3="t3"))
        y += bank.cell.dbbox().height() + 2.0

    # input sinks and the n-channel mirrors
    sink, nfx, nc = size["sink"], size["nfx"], size["nc"]
    bands = [
        [(sink["l"], finger_width(sink), fingers([("inp", sink["nf"], "vgi"), ("inn", sink["nf"], "vgi")], "vss"), ("vgi",), False)],
        [(nfx["l"], finger_width(nfx), fingers([("fx", nfx["nf"], "fx"), ("vgx", nfx["nf"], "fx")], "vss"), ("fx",), False)],
        [(nc["l"], finger_width(nc), fingers([("pb", nc["nf"], "vgo")], "vss"), ("vgo",), False)],
    ]
    _, _, _, y = block(sheet, x, y, "n", bands, "vss")
    y += 2.0

    # common-gate devices and diodes: wells A B / B A, each holding half of a CG device and half of a diode
    cg, diode = size["cg"], size["diode"]
    w = finger_width(cg)
    if finger_width(diode) != w:
        raise ValueError("the diodes must have the common-gate finger width")
    a = (cg["l"], w, fingers([("gn", diode["nf"] // 2, "gn"), ("outp", cg["nf"] // 2, "gp")], "inp"), ("gp",), "inp")
    b = (cg["l"], w, fingers([("gp", diode["nf"] // 2, "gp"), ("outn", cg["nf"] // 2, "gn")], "inn"), ("gn",), "inn")
    _, _, _, y = well_grid(sheet, x, y, [[a, b], [b, a]])
    y += 5.0

    # p-channel mirrors and the output sources, the latter as A B / B A
    pref, pdiode, pfx, pb, pdo, pout = (size[k] for k in ("pref", "pdiode", "pfx", "pb", "pdo", "pout"))
    half = pout["nf"]
    a = (pout["l"], finger_width(pout), fingers([("outp", half, "vgx")], "sop"), ("vgx",), False)
    b = (pout["l"], finger_width(pout), fingers([("outn", half, "vgx")], "son"), ("vgx",), False)
    mirror = fingers([("gp", pdiode["nf"], "ibn_bq"), ("ibn_bq", pref["nf"], "ibn_bq"), ("gn", pdiode["nf"], "ibn_bq")], "vdd")
    if finger_width(pref) != finger_width(pdiode):
        raise ValueError("the diode sources must have their reference's finger width")
    bands = [
        [(pdiode["l"], finger_width(pdiode), mirror, ("ibn_bq",), False)],
        [(pfx["l"], finger_width(pfx), fingers([("fx", pfx["nf"], "ibn_bq")], "vdd"), ("ibn_bq",), False)],
        [(pb["l"], finger_width(pb), fingers([("pb", pb["nf"], "pb"), ("vgx", pb["nf"], "pb")], "vdd"), ("pb",), False),
         (pdo["l"], finger_width(pdo), fingers([("vgx", pdo["nf"], "vgx")], "sox"), ("vgx",), False)],
    ] + [[a, b], [b, a]] * (pout.get("m", 1) // 2) + [[a, b]] * (pout.get("m", 1) % 2)
    _, _, _, y = block(sheet, x, y, "p", bands, "vdd", nwell=True)
    y += 2.0

    # degeneration resistors, interleaved
    rd, rdo = size["rd"], size["rdo"]
    resistor_bank(sheet, x, y, rd["l"], [("sop", rd["m"]), ("son", rd["m"]), ("sox", rdo["m"])], RESISTOR_ROWS, "vdd")

    finish(sheet, ports, order, 1.0)
    return sheet


def picture(paths, path):
    """Both cells side by side, cut layers hidden."""
    import klayout.lay as lay

    layout = db.Layout()
    tops = []
    for gds in paths:
        layout.read(gds)
    tops = [c for c in layout.top_cells()]
    core = layout.create_cell("core")
    x = 0
    for cell in sorted(tops, key=lambda c: -c.dbbox().height()):
        box = cell.dbbox()
        core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + 20
    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()
    hidden = {LAYERS[k] for k in ("licon", "mcon", "via1", "via2", "via3", "npc", "nsdm", "psdm", "lvtn", "rpm")}
    for item in view.each_layer():
        if (item.source_layer, item.source_datatype) in hidden:
            item.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    height = 900
    box = core.dbbox()
    view.save_image(path, int(height * box.width() / box.height()) + 20, height)


def main():
    os.makedirs(OUT, exist_ok=True)
    paths = []
    for build in (ncap, biquad):
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = build(layout)
        path = os.path.join(OUT, sheet.cell.name + ".gds")
        layout.write(path)
        paths.append(path)
        box = sheet.cell.dbbox()
        print(f"layout: wrote {path}, {box.width():.1f} x {box.height():.1f} um")
    picture(paths, PICTURE)
    print(f"layout: wrote {PICTURE}, {os.path.getsize(PICTURE) // 1024} kB")


if __name__ == "__main__":
    main()
