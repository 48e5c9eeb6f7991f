# alabq core layout

import math
import os

import klayout.db as db

# Device sizes in um, as in circuits/ncap.sp, biquad.sp and trimbank.sp
# (l, w as the total width, nf fingers, m copies)
NCAP = {
    "ref": dict(l=1.0, w=20, nf=2),            # xnref
    "tail": dict(l=1.0, w=360, nf=36),         # xtp, xtn
    "pair": dict(l=0.25, w=540, nf=54),        # xnp, xnn
}
BIQUAD = {
    "pref": dict(l=1.0, w=30, nf=4),           # xpref
    "pdiode": dict(l=1.0, w=150, nf=20),     # xpdp, xpdn
    "diode": dict(l=0.25, w=80, nf=8),       # xdp, xdn
    "cg": dict(l=0.25, w=600, nf=60),        # xcgp, xcgn
    "sink": dict(l=3.0, w=48, nf=12),          # xisp, xisn
    "pfx": dict(l=1.0, w=73, nf=8),            # xpfx
    "nfx": dict(l=1.0, w=30, nf=3),            # xnfx, xnx
    "nc": dict(l=3.0, w=3, nf=1),              # xnc
    "pb": dict(l=1.0, w=40, nf=4),             # xpb, xpbo
    "pdo": dict(l=0.5, w=30, nf=3),            # xpdo
    "pout": dict(l=0.5, w=525, nf=50, m=2),    # xpop, xpon
    "rdo": dict(l=65, w=1.41, m=1),            # xrdo
    "rd": dict(l=65, w=1.41, m=35),            # xrdp, xrdn
}
TRIM = {
    "xcnc": dict(wu=10.19, nfix=20, wlsb=16),
    "xcfp": dict(wu=15.35, nfix=4, wlsb=21),
    "xcfn": dict(wu=15.35, nfix=4, wlsb=21),
    "xcip": dict(wu=19.14, nfix=4, wlsb=36),
    "xcin": dict(wu=19.14, nfix=4, wlsb=36),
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
    "met4": (71, 20), "capm": (89, 44), "met3.label": (70, 5),
}

# Drawing rules of this script, in um
GRID = 0.005
SD = 0.29           # source or drain strip between two gates
BAR_GAP = 0.35      # diffusion to gate bar, room for a gate of the other bar to end
BAR = 0.33          # gate bar height
ROW_MARGIN = 0.4    # gate riser and clearance at each end of a row
ISLAND_GAP = 0.4
STRAP_GAP = 0.3
STRAP_MIN = 0.4     # holds a via2 where the strap meets its trunk
TAP = 0.34
TRUNK = 1.0
TRUNK_PITCH = 1.4
WELL_SPACE = 5.0    # deep n-well to a p-channel n-well, nwell.7 asks 4.5


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """A cell under construction, with the met2 lines that still have to reach a trunk."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.lines = []
        self.rings = []

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        pitch = size + space
        nx = int((x2 - x1 + space) / pitch + 1e-6)
        ny = int((y2 - y1 + space) / pitch + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        sx = snap(x1 + (x2 - x1 - (nx * pitch - space)) / 2)
        sy = snap(y1 + (y2 - y1 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def label(self, layer, text, x, y):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def line(self, net, x1, y1, x2, y2):
        self.rect("met2", x1, y1, x2, y2)
        self.lines.append([net, x1, y1, x2, y2])

    def place(self, sheet, x, y, nets, flip=False):
        """Instantiate a finished sheet, mirrored upside down in its own box if flip.

        Its exported lines continue here under the parent's net names.
        """
        if flip:
            box = sheet.cell.dbbox()
            shift = snap(y + box.top + box.bottom)
            trans = db.DTrans(db.DTrans.M0, db.DVector(snap(x), shift))
        else:
            trans = db.DTrans(db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), trans))
        for net, x1, y1, x2, y2 in sheet.lines:
            if flip:
                y1, y2 = shift - y2 - y, shift - y1 - y
            self.lines.append([nets[net], x1 + x, y1 + y, x2 + x, y2 + y])


# Contacts

def via1(sheet, x1, y1, x2, y2):
    sheet.cuts("via1", x1 + 0.055, y1 + 0.085, x2 - 0.055, y2 - 0.085, 0.15, 0.17)


def via2(sheet, x1, y1, x2, y2):
    sheet.cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.2, 0.2)


def via3(sheet, x1, y1, x2, y2, space=0.2):
    sheet.cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, 0.2, space)


def strip_contacts(sheet, x1, y1, x2, y2):
    centre = (x1 + x2) / 2
    sheet.cuts("licon", centre - 0.085, y1 + 0.08, centre + 0.085, y2 - 0.08, 0.17, 0.17)
    sheet.rect("li", centre - 0.085, y1, centre + 0.085, y2)
    sheet.cuts("mcon", centre - 0.085, y1 + 0.09, centre + 0.085, y2 - 0.09, 0.17, 0.19)
    sheet.rect("met1", centre - 0.13, y1 + 0.03, centre + 0.13, y2 - 0.03)


# Taps

def ring(sheet, x1, y1, x2, y2, kind, net):
    """Tap ring outside the box, in met1 all round."""
    t = TAP
    implant = "psdm" if kind == "p" else "nsdm"
    for layer, grow in (("tap", 0), ("li", 0), ("met1", 0), (implant, 0.125)):
        sheet.rect(layer, x1 - t - grow, y1 - t - grow, x2 + t + grow, y1 + grow)
        sheet.rect(layer, x1 - t - grow, y2 - grow, x2 + t + grow, y2 + t + grow)
        sheet.rect(layer, x1 - t - grow, y1 - t - grow, x1 + grow, y2 + t + grow)
        sheet.rect(layer, x2 - grow, y1 - t - grow, x2 + t + grow, y2 + t + grow)

    # corner contacts stay 0.12 from the tap's end (licon.7)
    for y in (y1 - t, y2):
        sheet.cuts("licon", x1 - t + 0.12, y + 0.085, x2 + t - 0.12, y + t - 0.085, 0.17, 0.17)
        sheet.cuts("mcon", x1 - t + 0.085, y + 0.085, x2 + t - 0.085, y + t - 0.085, 0.17, 0.19)
    for x in (x1 - t, x2):
        sheet.cuts("licon", x + 0.085, y1 + 0.1, x + t - 0.085, y2 - 0.1, 0.17, 0.17)
        sheet.cuts("mcon", x + 0.085, y1 + 0.12, x + t - 0.085, y2 - 0.12, 0.17, 0.19)
    sheet.rings.append((net, x1 - t, y1 - t, x2 + t, y2 + t))


def tap_strip(sheet, x1, y, x2, kind):
    for layer in ("tap", "li", "met1"):
        sheet.rect(layer, x1, y, x2, y + TAP)
    sheet.rect("psdm" if kind == "p" else "nsdm", x1, y - 0.125, x2, y + TAP + 0.125)
    sheet.cuts("licon", x1 + 0.1, y + 0.085, x2 - 0.1, y + TAP - 0.085, 0.17, 0.17)
    sheet.cuts("mcon", x1 + 0.12, y + 0.085, x2 - 0.12, y + TAP - 0.085, 0.17, 0.19)


def tie_rings(sheet):
    """Join each ring where a line of its own net crosses a side; a ring that none crosses gets a line along its foot."""
    for net, x1, y1, x2, y2 in sheet.rings:
        crossed = False
        for name, lx1, ly1, lx2, ly2 in list(sheet.lines):
            if name != net or ly1 < y1 + TAP or ly2 > y2 - TAP:
                continue
            for side in (x1, x2 - TAP):
                if lx1 <= side and lx2 >= side + TAP:
                    via1(sheet, side, ly1, side + TAP, ly2)
                    crossed = True
        if not crossed:
            via1(sheet, x1, y1, x2, y1 + TAP)
            sheet.line(net, x1, y1, x2, y1 + 0.5)


# Transistors

def fingers(devices, source):
    """Strips and gates of devices (drain, fingers, gate) that share one source, as diffusion islands.

    Pairs of fingers around a drain are interleaved between the devices. An
    odd finger goes to an end of the island, and a third one starts another.
    """
    doubles = []
    queue = [[drain, nf // 2, gate] for drain, nf, gate in devices]
    while any(item[1] for item in queue):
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
            strips.append(drain)
            gates.append(gate)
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
    """Add an end finger on net at both ends; one that would share a drain gets an island of its own."""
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
    nets = []
    for strips, gates in islands:
        for net in [g for g in gates if g in top] + strips + gates:
            if net not in nets:
                nets.append(net)
    return nets


def band_nets(rows):
    nets = []
    for row in rows:
        nets += [n for n in row_nets(row[2], row[3]) if n not in nets]
    return nets


def row_width(islands, l):
    width = 2 * ROW_MARGIN + ISLAND_GAP * (len(islands) - 1)
    for strips, gates in islands:
        width += len(strips) * SD + len(gates) * l
    return width


def row_height(w):
    return w + 2 * (BAR_GAP + BAR)


def straps_fit(w, count):
    return (w - 0.2 - (count - 1) * STRAP_GAP) / count >= STRAP_MIN


def finger_width(size):
    return snap(size["w"] / size["nf"])


def halves(size):
    if size["nf"] % 2:
        raise ValueError(f"{size} is split over two wells, so it needs an even nf")
    return size["nf"] // 2


def mos_row(sheet, x0, y0, kind, l, w, islands, top=(), lvt=False, straps=None, span=None):
    """One row of fingers with shared diffusion, its diffusion from y0 to y0 + w.

    Gates of the nets in top go to a poly bar above the row, the others to a
    bar below. Every net leaves on a met2 strap over the diffusion; straps
    and span may be wider than the row when rows share a band.
    """
    straps = straps or row_nets(islands, top)
    width = row_width(islands, l)
    x_left, x_right = span or (x0, x0 + width)

    # straps
    if not straps_fit(w, len(straps)):
        raise ValueError(f"{len(straps)} straps do not fit on a {w} um finger")
    height = snap((w - 0.2 - (len(straps) - 1) * STRAP_GAP) / len(straps))
    strap_y = {}
    for i, net in enumerate(straps):
        upper = y0 + w - 0.1 - i * (height + STRAP_GAP)
        strap_y[net] = (upper - height, upper)
        sheet.line(net, x_left, upper - height, x_right, upper)

    # diffusion, strips and gates
    bars = {"top": [], "bottom": []}
    x = x0 + ROW_MARGIN
    for strips, gates in islands:
        start = x
        for i, net in enumerate(strips):
            strip_contacts(sheet, x, y0, x + SD, y0 + w)
            if net in strap_y:
                via1(sheet, x + SD / 2 - 0.13, strap_y[net][0], x + SD / 2 + 0.13, strap_y[net][1])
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
        x += ISLAND_GAP
    diff_x1, diff_x2 = x0 + ROW_MARGIN, x - ISLAND_GAP

    # riser ends: the bar whose gates stay nearer to one end takes that end
    def reach(side, left):
        if not bars[side]:
            return 0.0
        if left:
            return bars[side][-1][0] - x0
        return x0 + width - bars[side][0][0]

    if reach("top", True) + reach("bottom", False) <= reach("top", False) + reach("bottom", True):
        risers = {"top": x0, "bottom": x0 + width - 0.26}
    else:
        risers = {"top": x0 + width - 0.26, "bottom": x0}

    # gate bars, each with a met1 riser to its strap at one end of the row
    for side, gates in bars.items():
        if not gates:
            continue
        nets = {net for _, net in gates}
        if len(nets) > 1:
            raise ValueError(f"two gate nets on the {side} bar: {sorted(nets)}")
        net = nets.pop()
        bar_y = y0 + w + BAR_GAP if side == "top" else y0 - BAR_GAP - BAR
        centres = [gx + l / 2 for gx, _ in gates]
        sheet.rect("poly", min(gates[0][0], centres[0] - 0.165), bar_y,
                   max(gates[-1][0] + l, centres[-1] + 0.165), bar_y + BAR)
        for centre in centres:
            sheet.rect("licon", centre - 0.085, bar_y + 0.08, centre + 0.085, bar_y + 0.25)
        sheet.rect("npc", centres[0] - 0.185, bar_y - 0.02, centres[-1] + 0.185, bar_y + BAR + 0.02)
        li_x1, li_x2 = centres[0] - 0.165, centres[-1] + 0.165
        sheet.rect("li", li_x1, bar_y, li_x2, bar_y + BAR)
        sheet.cuts("mcon", li_x1 + 0.03, bar_y + 0.08, li_x2 - 0.06, bar_y + 0.25, 0.17, 0.19)
        riser = risers[side]
        sheet.rect("met1", min(riser, li_x1), bar_y, max(riser + 0.26, li_x2), bar_y + BAR)
        y1, y2 = strap_y[net]
        sheet.rect("met1", riser, min(y1, bar_y), riser + 0.26, max(y2, bar_y + BAR))
        via1(sheet, riser, y1, riser + 0.26, y2)

    # implants
    sheet.rect("nsdm" if kind == "n" else "psdm", diff_x1 - 0.125, y0 - 0.125, diff_x2 + 0.125, y0 + w + 0.125)
    if lvt:
        sheet.rect("lvtn", diff_x1 - 0.18, y0 - 0.18, diff_x2 + 0.18, y0 + w + 0.18)


# Blocks

def block(sheet, x0, y0, kind, bands, ring_net, nwell=False, straps=None):
    """Bands of rows in one tap ring, bottom band first; the rows of a band sit side by side.

    A row is (l, w, islands, top, lvt). straps can give the strap order of a
    band by its index. Returns the block's box.
    """
    straps = straps or {}
    gap = 0.3 + TAP
    width = max(sum(row_width(r[2], r[0]) for r in band) + 0.5 * (len(band) - 1) for band in bands)
    x1, x2 = x0, x0 + 2 * gap + width
    tap = "n" if kind == "p" else "p"
    y = y0 + gap + BAR_GAP + BAR
    for i, band in enumerate(bands):
        # a tap strip between bands keeps every diffusion within 15 um of a tap (LU.3)
        if i:
            tap_strip(sheet, x1 + TAP, y - BAR_GAP - BAR - 0.3 - TAP, x2 - TAP, tap)
        w = band[0][1]
        if any(r[1] != w for r in band):
            raise ValueError("rows side by side need one finger width")
        nets = band_nets(band)
        order = straps.get(i, nets)
        if set(order) != set(nets):
            raise ValueError(f"strap order {order} does not name the nets {nets}")
        end = x0 + gap + sum(row_width(r[2], r[0]) for r in band) + 0.5 * (len(band) - 1)
        x = x0 + gap
        for l, _, islands, top, lvt in band:
            mos_row(sheet, x, y, kind, l, w, islands, top, lvt, order, (x1, end))
            x += row_width(islands, l) + 0.5
        y += row_height(w) + 0.6 + TAP
    y2 = y - 0.6 - TAP - BAR_GAP - BAR + gap
    ring(sheet, x1 + TAP, y0 + TAP, x2 - TAP, y2 - TAP, tap, ring_net)
    if nwell:
        sheet.rect("nwell", x1 - 0.18, y0 - 0.18, x2 + 0.18, y2 + 0.18)
    return x1, y0, x2, y2


def well_grid(sheet, x0, y0, grid, straps=None):
    """Isolated p-wells in a grid, one body net each, all on one deep n-well.

    grid: rows of wells, bottom first; a well is (l, w, islands, top, body).
    The wells of a grid row share their straps, so each well's lines cross
    its neighbours, and each p-tap ring joins where its own net crosses it.
    """
    inner = 0.3 + TAP + 0.3
    widths = [max(row_width(well[2], well[0]) for well in column) for column in zip(*grid)]
    heights = [max(row_height(well[1]) for well in row) for row in grid]
    hole_widths = [width + 2 * inner for width in widths]
    hole_heights = [height + 2 * inner for height in heights]
    stripe, outer = 1.0, 1.6
    total_w = sum(hole_widths) + stripe * (len(hole_widths) - 1)
    total_h = sum(hole_heights) + stripe * (len(hole_heights) - 1)
    x1, y1, x2, y2 = x0 + outer, y0 + outer, x0 + outer + total_w, y0 + outer + total_h

    # wells
    holes = []
    y = y1
    for r, row in enumerate(grid):
        nets = band_nets([(l, w, islands, top) for l, w, islands, top, _ in row])
        if straps and set(straps) != set(nets):
            raise ValueError(f"strap order {straps} does not name the nets {nets}")
        row_straps = straps or nets
        x = x1
        for c, (l, w, islands, top, body) in enumerate(row):
            base = y + inner + (heights[r] - row_height(w)) / 2 + BAR_GAP + BAR
            mos_row(sheet, x + inner, base, "n", l, w, islands, top, True, row_straps, (x0, x2 + outer))
            ring(sheet, x + 0.3 + TAP, y + 0.3 + TAP, x + hole_widths[c] - 0.3 - TAP,
                 y + hole_heights[r] - 0.3 - TAP, "p", body)
            holes.append(db.DBox(x, y, x + hole_widths[c], y + hole_heights[r]))
            x += hole_widths[c] + stripe
        y += hole_heights[r] + stripe

    # n-well ring and stripes with a hole per well, n-tap ring on vdd
    sheet.rect("dnwell", x1 - 1.1, y1 - 1.1, x2 + 1.1, y2 + 1.1)
    nwell = db.Region(db.DBox(x1 - outer, y1 - outer, x2 + outer, y2 + outer).to_itype(sheet.layout.dbu))
    for hole in holes:
        nwell -= db.Region(hole.to_itype(sheet.layout.dbu))
    sheet.cell.shapes(sheet.layout.layer(*LAYERS["nwell"])).insert(nwell)
    ring(sheet, x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4, "n", "vdd")
    return x0, y0, x2 + outer, y2 + outer


# Passive arrays

def mim_bank(sheet, x0, y0, wu, groups, columns, top="top"):
    """Equal MIM units in rows; each bottom plate drops to its group's bus under the row.

    groups: (net, units). The top plates are joined in met4 above each row and
    come down to a bus of their own under the first row.
    """
    order = [net for net, count in groups for _ in range(count)]
    rows = [order[i:i + columns] for i in range(0, len(order), columns)]

    # capm 1.6 apart keeps the plates 1.2 apart (capm.2b) and capm 1.34 from other met3 (capm.11)
    space = 1.6
    pitch = wu + space
    bus, bus_gap = 0.8, 0.4
    lane, lane_width = 2.4, 0.7
    spine = x0 + 0.4
    first = x0 + 3.4
    right = first + columns * pitch
    spine_y = []
    y = y0
    for r, units in enumerate(rows):
        # buses
        if r:
            y += lane
        bus_y = {}
        for net in ([top] if r == 0 else []) + list(dict.fromkeys(units)):
            bus_y[net] = (y, y + bus)
            sheet.line(net, x0, y, spine + 1.0 if net == top else right, y + bus)
            y += bus + bus_gap
        y += space - bus_gap
        if r == 0:
            y1, y2 = bus_y[top]
            sheet.rect("met3", spine, y1, spine + 1.0, y2 + 0.3)
            via2(sheet, spine, y1, spine + 1.0, y2)
            via3(sheet, spine, y1, spine + 1.0, y2 + 0.3)
            spine_y.append(y1)

        # units
        lane_y = y + wu + (lane - lane_width) / 2
        for c, net in enumerate(units):
            x = first + c * pitch
            sheet.rect("capm", x, y, x + wu, y + wu)
            sheet.rect("met3", x - 0.2, y - 0.2, x + wu + 0.2, y + wu + 0.2)
            y1, y2 = bus_y[net]
            sheet.rect("met3", x + wu / 2 - 0.6, y1, x + wu / 2 + 0.6, y)
            via2(sheet, x + wu / 2 - 0.6, y1, x + wu / 2 + 0.6, y2)

            # The top plate is contacted by one short stub at its upper edge, because
            # Magic counts every met4 over the capm as coupling to the lower plate.
            sheet.rect("met4", x + wu / 2 - 1.0, y + wu - 1.1, x + wu / 2 + 1.0, lane_y + lane_width)
            via3(sheet, x + wu / 2 - 1.0, y + wu - 1.1, x + wu / 2 + 1.0, y + wu - 0.3)

        # top plates to the spine, in the lane above the row where no met3 lies
        sheet.rect("met4", spine, lane_y, first + (len(units) - 1) * pitch + wu / 2 + 1.0, lane_y + lane_width)
        spine_y.append(lane_y + lane_width)
        y += wu
    sheet.rect("met4", spine, min(spine_y), spine + 1.0, max(spine_y))
    return x0, y0, right, y + lane


def resistor_bank(sheet, x0, y0, length, width, groups, rows, top, body):
    """Straight res_high_po bodies, interleaved by group; top heads on net top, bottom heads on their group's bus."""
    order = []
    queue = [[net, count] for net, count in groups]
    while any(item[1] for item in queue):
        for item in queue:
            if item[1]:
                order.append(item[0])
                item[1] -= 1
    per_row = math.ceil(len(order) / rows)
    pitch = width + 0.48
    head = 2.08
    gap = 0.3 + TAP + 0.5
    bus, bus_gap = 0.8, 0.4
    block_width = 2 * gap + 0.4 + per_row * pitch - 0.48
    first = x0 + gap + 0.2
    y = y0 + gap
    for r in range(rows):
        units = order[r * per_row:(r + 1) * per_row]
        last = first + len(units) * pitch - 0.48

        # buses of the bottom heads
        bus_y = {}
        for net in dict.fromkeys(units):
            bus_y[net] = (y, y + bus)
            sheet.line(net, x0, y, x0 + block_width, y + bus)
            y += bus + bus_gap

        # bodies, with heads of licon slots that end at the 66/13 edge
        body_y = y + 0.3 + head
        for c, net in enumerate(units):
            x = first + c * pitch
            sheet.rect("poly", x, body_y - head, x + width, body_y + length + head)
            sheet.rect("polyres", x, body_y, x + width, body_y + length)
            sheet.rect("npc", x - 0.095, body_y - head - 0.095, x + width + 0.095, body_y + length + head + 0.095)
            for edge, sign in ((body_y, -1), (body_y + length, 1)):
                end = edge + sign * 2.0
                for slot in (x + 0.26, x + width - 0.45):
                    sheet.rect("licon", slot, edge, slot + 0.19, end)
                sheet.rect("li", x, edge - sign * 0.08, x + width, edge + sign * head)
                sheet.cuts("mcon", x + 0.05, min(edge, end) + 0.03, x + width - 0.05, max(edge, end) - 0.03, 0.17, 0.19)
            y1, y2 = bus_y[net]
            sheet.rect("met1", x + 0.05, y1, x + width - 0.05, body_y - 0.055)
            via1(sheet, x + 0.05, y1, x + width - 0.05, y2)
            sheet.rect("met1", x + 0.05, body_y + length + 0.055, x + width - 0.05, body_y + length + 2.05)
            via1(sheet, x + 0.05, body_y + length + 0.3, x + width - 0.05, body_y + length + 2.0)
        sheet.rect("rpm", first - 0.2, body_y - head - 0.2, last + 0.2, body_y + length + head + 0.2)
        sheet.rect("psdm", first - 0.11, body_y - head - 0.11, last + 0.11, body_y + length + head + 0.11)
        sheet.line(top, x0, body_y + length + 0.3, x0 + block_width, body_y + length + 2.0)
        y = body_y + length + head + 1.2
    y2 = y - 1.0 + gap
    ring(sheet, x0 + TAP, y0 + TAP, x0 + block_width - TAP, y2 - TAP, "p", body)
    return x0, y0, x0 + block_width, y2


# Channel

def route(sheet, x0, order, export=()):
    """Run every line left to a met3 trunk of its net, trunks from x0 rightwards; lines of export nets run to the cell's edge."""
    nets = [n for n in order if any(line[0] == n for line in sheet.lines)]
    nets += sorted({line[0] for line in sheet.lines} - set(nets) - set(export))
    trunk_x = {net: x0 + i * TRUNK_PITCH for i, net in enumerate(nets)}
    spans = {}
    for net, x1, y1, x2, y2 in sheet.lines:
        if net in export:
            sheet.rect("met2", 0.0, y1, x1, y2)
            continue
        x = trunk_x[net]
        sheet.rect("met2", x, y1, x1, y2)
        via2(sheet, x, y1, x + TRUNK, y2)
        low, high = spans.get(net, (y1, y2))
        spans[net] = (min(low, y1), max(high, y2))
    for net, (low, high) in spans.items():
        sheet.rect("met3", trunk_x[net], low, trunk_x[net] + TRUNK, high)
    return trunk_x, spans


def channel_width(nets):
    return len(nets) * TRUNK_PITCH + 1.0


def finish(sheet, ports, order):
    """Tie the rings, route to the channel and label every port on its trunk."""
    tie_rings(sheet)
    trunk_x, spans = route(sheet, 1.0, order)
    for net in ports:
        low, high = spans[net]
        sheet.label("met3.label", net, trunk_x[net] + TRUNK / 2, (low + high) / 2)


# Cells

def trimbank(layout, wu, nfix, wlsb):
    name = f"alabq_trimbank_{wu}_{nfix}_{wlsb}".replace(".", "p")
    sheet = Sheet(layout, name)
    local = ["x0", "x1", "x2", "x3"]
    x = channel_width(local)

    # switches on the lower plates, side by side when their straps fit
    rows = [
        (0.15, wlsb, fingers([("x0", 1, "t0"), ("x1", 2, "t1")], "bot"), ("t1",), True),
        (0.15, wlsb, fingers([("x2", 4, "t2"), ("x3", 8, "t3")], "bot"), ("t3",), True),
    ]
    bands = [rows] if straps_fit(wlsb, len(band_nets(rows))) else [[row] for row in rows]
    _, _, _, y = block(sheet, x, 0, "n", bands, "vss")

    # units
    mim_bank(sheet, x, y + 1.5, wu, [("bot", nfix), ("x3", 8), ("x2", 4), ("x1", 2), ("x0", 1)], BANK_COLUMNS)

    # internal nets on a channel of their own, ports out to the left edge
    tie_rings(sheet)
    route(sheet, 0.5, local, export=("top", "bot", "t0", "t1", "t2", "t3", "vss"))
    sheet.lines = [[line[0], 0.0] + line[2:] for line in sheet.lines if line[0] not in local]
    return sheet


def ncap(layout):
    sheet = Sheet(layout, "alabq_ncap")
    ports = ["vdd", "vss", "inp", "inn", "ibp_nc", "t0", "t1", "t2", "t3"]
    order = ports + ["sp", "sn"]
    x = channel_width(order) + 1.0
    y = 0.0
    trims = ("t0", "t1", "t2", "t3")

    # Cnc
    bank = trimbank(layout, **TRIM["xcnc"])
    sheet.place(bank, x, y, dict(top="sp", bot="sn", vss="vss", **{t: t for t in trims}))
    y += bank.cell.dbbox().height() + 2.0

    # tails and their reference, interleaved
    ref, tail = NCAP["ref"], NCAP["tail"]
    if finger_width(ref) != finger_width(tail):
        raise ValueError("the tail reference needs the tails' finger width")
    islands = fingers([("sp", tail["nf"], "ibp_nc"), ("ibp_nc", ref["nf"], "ibp_nc"), ("sn", tail["nf"], "ibp_nc")], "vss")
    _, _, _, y = block(sheet, x, y, "n", [[(tail["l"], finger_width(tail), islands, ("ibp_nc",), True)]], "vss")
    y += 2.0

    # cross-coupled pair in wells A B / B A, dummies tied to the well's source
    pair = NCAP["pair"]
    half = halves(pair)
    a = (pair["l"], finger_width(pair), with_dummies(fingers([("inp", half, "inn")], "sp"), "sp"), ("inn",), "sp")
    b = (pair["l"], finger_width(pair), with_dummies(fingers([("inn", half, "inp")], "sn"), "sn"), ("inp",), "sn")
    well_grid(sheet, x, y, [[a, b], [b, a]])

    finish(sheet, ports, order)
    return sheet


def biquad(layout):
    sheet = Sheet(layout, "alabq_biquad")
    ports = ["vdd", "vss", "inp", "inn", "outp", "outn", "vgo", "vgi", "ibn_bq", "t0", "t1", "t2", "t3"]

    # The gate trunks sit at the channel's edge, where no other line crosses them, each
    # next to its own input. Nets whose trunks do not overlap in height keep the inputs apart.
    order = ["gp", "inp", "sop", "inn", "gn", "son", "sox"]
    order += [net for net in ports if net not in order] + ["vgx", "fx", "pb"]
    x = channel_width(order) + 1.0
    y = 0.0
    trims = ("t0", "t1", "t2", "t3")
    size = BIQUAD

    banks = {}

    def bank(name, top, bot, flip=False):
        key = tuple(sorted(TRIM[name].items()))
        if key not in banks:
            banks[key] = trimbank(layout, **TRIM[name])
        sheet.place(banks[key], x, y, dict(top=top, bot=bot, vss="vss", **{t: t for t in trims}), flip)
        return y + banks[key].cell.dbbox().height() + 2.0

    # Cin
    y = bank("xcip", "inp", "vss")
    y = bank("xcin", "inn", "vss")

    # input sinks and n-channel mirrors
    sink, nfx, nc = size["sink"], size["nfx"], size["nc"]
    bands = [
        [(sink["l"], finger_width(sink), fingers([("inp", sink["nf"], "vgi"), ("inn", sink["nf"], "vgi")], "vss"), ("vgi",), False)],
        [(nfx["l"], finger_width(nfx), fingers([("fx", nfx["nf"], "fx"), ("vgx", nfx["nf"], "fx")], "vss"), ("fx",), False)],
        [(nc["l"], finger_width(nc), fingers([("pb", nc["nf"], "vgo")], "vss"), ("vgo",), False)],
    ]
    _, _, _, y = block(sheet, x, y, "n", bands, "vss")
    y += 2.0

    # C' on both sides of the wells, upper plates nearest to them
    y = bank("xcfp", "gp", "inp", flip=True)

    # common-gate devices and diodes in wells A B / B A, each well half a CG device and half a diode
    cg, diode = size["cg"], size["diode"]
    if finger_width(diode) != finger_width(cg):
        raise ValueError("the diodes need the common-gate finger width")
    w = finger_width(cg)
    a = (cg["l"], w, fingers([("gn", halves(diode), "gn"), ("outp", halves(cg), "gp")], "inp"), ("gp",), "inp")
    b = (cg["l"], w, fingers([("gp", halves(diode), "gp"), ("outn", halves(cg), "gn")], "inn"), ("gn",), "inn")
    _, _, _, y = well_grid(sheet, x, y, [[a, b], [b, a]], ["gp", "inp", "outp", "outn", "inn", "gn"])
    y += 2.0
    y = bank("xcfn", "gn", "inn")

    # p-channel mirrors, then the output sources with one copy per row as A B / B A
    pref, pdiode, pfx, pb, pdo, pout = (size[k] for k in ("pref", "pdiode", "pfx", "pb", "pdo", "pout"))
    if finger_width(pref) != finger_width(pdiode):
        raise ValueError("the diode sources need their reference's finger width")
    mirror = fingers([("gp", pdiode["nf"], "ibn_bq"), ("ibn_bq", pref["nf"], "ibn_bq"), ("gn", pdiode["nf"], "ibn_bq")], "vdd")
    a = (pout["l"], finger_width(pout), fingers([("outp", pout["nf"], "vgx")], "sop"), ("vgx",), False)
    b = (pout["l"], finger_width(pout), fingers([("outn", pout["nf"], "vgx")], "son"), ("vgx",), False)
    copies = pout.get("m", 1)
    bands = [
        [(pdiode["l"], finger_width(pdiode), mirror, ("ibn_bq",), False)],
        [(pfx["l"], finger_width(pfx), fingers([("fx", pfx["nf"], "ibn_bq")], "vdd"), ("ibn_bq",), False)],
        [(pb["l"], finger_width(pb), fingers([("pb", pb["nf"], "pb"), ("vgx", pb["nf"], "pb")], "vdd"), ("pb",), False),
         (pdo["l"], finger_width(pdo), fingers([("vgx", pdo["nf"], "vgx")], "sox"), ("vgx",), False)],
    ] + [[a, b], [b, a]] * (copies // 2) + [[a, b]] * (copies % 2)
    _, _, _, y = block(sheet, x, y, "p", bands, "vdd", nwell=True, straps={0: ["gp", "vdd", "ibn_bq", "gn"]})
    y += 2.0

    # degeneration, interleaved
    rd, rdo = size["rd"], size["rdo"]
    if rd["w"] != rdo["w"]:
        raise ValueError("the degeneration resistors need one width")
    resistor_bank(sheet, x, y, rd["l"], rd["w"], [("sop", rd["m"]), ("son", rd["m"]), ("sox", rdo["m"])],
                  RESISTOR_ROWS, "vdd", "vss")

    finish(sheet, ports, order)
    return sheet


def picture(paths, path):
    """Both cells side by side, cuts and implants hidden."""
    import klayout.lay as lay

    layout = db.Layout()
    for gds in paths:
        layout.read(gds)
    tops = sorted(layout.top_cells(), key=lambda c: -c.dbbox().height())
    core = layout.create_cell("core")
    x = 0.0
    for cell in tops:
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
    box = core.dbbox()
    height = 900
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
