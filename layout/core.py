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
    "nc": dict(l=3.0, w=6, nf=2),              # xnc
    "pb": dict(l=1.0, w=40, nf=4),             # xpb, xpbo
    "pdo": dict(l=0.5, w=30, nf=3),            # xpdo
    "pout": dict(l=0.5, w=525, nf=50, m=2),    # xpop, xpon
    "rdo": dict(l=65, w=1.41, m=1),            # xrdo
    "rd": dict(l=65, w=1.41, m=35),            # xrdp, xrdn
}
TRIM = {
    "xcncp": dict(wu=7.195, nfix=20, wlsb=8, columns=5),
    "xcncn": dict(wu=7.195, nfix=20, wlsb=8, columns=5),
    "xcfp": dict(wu=15.35, nfix=4, wlsb=21, columns=4),
    "xcfn": dict(wu=15.35, nfix=4, wlsb=21, columns=4),
    "xcip": dict(wu=19.14, nfix=4, wlsb=36, columns=3),
    "xcin": dict(wu=19.14, nfix=4, wlsb=36, columns=3),
}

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
SWITCH_FINGER = 9.0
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
        self.straps = []
        self.copies = []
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

    def strap(self, net, x1, y1, x2, y2):
        self.rect("met4", x1, y1, x2, y2)
        self.straps.append([net, x1, y1, x2, y2])

    def place(self, sheet, x, y, nets, flip=False, mirror=False):
        """Instantiate a finished sheet in its own box, upside down if flip, left to right if mirror.

        Its exported lines and straps continue here under the parent's net names.
        """
        box = sheet.cell.dbbox()
        x_shift = snap(x + box.left + box.right) if mirror else snap(x)
        y_shift = snap(y + box.top + box.bottom) if flip else snap(y)
        rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
                    (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(flip, mirror)]
        self.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DTrans(rotation, db.DVector(x_shift, y_shift))))
        for source, target in ((sheet.lines, self.lines), (sheet.straps, self.straps), (sheet.copies, self.copies)):
            for net, x1, y1, x2, y2 in source:
                if mirror:
                    x1, x2 = x_shift - x2, x_shift - x1
                else:
                    x1, x2 = x1 + x_shift, x2 + x_shift
                if flip:
                    y1, y2 = y_shift - y2, y_shift - y1
                else:
                    y1, y2 = y1 + y_shift, y2 + y_shift
                target.append([nets[net], x1, y1, x2, y2])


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


def doubled(sheet, net, x1, y1, x2, y2, low, high):
    """A signal strap copied in met3, then in met4 from low to high; the met4 copy runs on to its trunk."""
    sheet.rect("met3", x1 + 0.2, y1, x2 - 0.2, y2)
    via2(sheet, x1 + 0.2, y1, x2 - 0.2, y2)
    via3(sheet, x1 + 0.2, y1, x2 - 0.2, y2)
    sheet.rect("met4", x1, low, x2, high)
    sheet.copies.append([net, x1, low, x2, high])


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


def mos_row(sheet, x0, y0, kind, l, w, islands, top=(), lvt=False, straps=None, span=None, flip=False, copies=None):
    """One row of fingers with shared diffusion, its diffusion from y0 to y0 + w.

    Gates of the nets in top go to a poly bar above the row, the others to a
    bar below. Every net leaves on a met2 strap over the diffusion; straps
    and span may be wider than the row when rows share a band. copies maps a
    net to the straps, by net, that its met4 copy spans.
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
        strap_y.setdefault(net, []).append((upper - height, upper))
        sheet.line(net, x_left, upper - height, x_right, upper)

    # met4 copies over their neighbours, 0.4 um clear of the next copy (met4.5a)
    for net, over in (copies or {}).items():
        spans = [y for name in over for y in strap_y[name]]
        low = min(y1 for y1, _ in spans)
        high = max(y2 for _, y2 in spans)
        low += 0.05 if low > y0 + 0.2 else 0.0
        high -= 0.05 if high < y0 + w - 0.2 else 0.0
        for y1, y2 in strap_y[net]:
            doubled(sheet, net, x_left, y1, x_right, y2, low, high)

    # diffusion, strips and gates
    bars = {"top": [], "bottom": []}
    x = x0 + ROW_MARGIN
    for strips, gates in islands:
        start = x
        for i, net in enumerate(strips):
            strip_contacts(sheet, x, y0, x + SD, y0 + w)
            for y1, y2 in strap_y.get(net, []):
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
        x += ISLAND_GAP
    diff_x1, diff_x2 = x0 + ROW_MARGIN, x - ISLAND_GAP

    # riser ends: the bar whose gates stay nearer to one end takes that end
    def reach(side, left):
        if not bars[side]:
            return 0.0
        if left:
            return bars[side][-1][0] - x0
        return x0 + width - bars[side][0][0]

    # a row right of the axis takes the other ends, so the risers mirror
    if (reach("top", True) + reach("bottom", False) <= reach("top", False) + reach("bottom", True)) != flip:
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
        y1, y2 = strap_y[net][0]
        sheet.rect("met1", riser, min(y1, bar_y), riser + 0.26, max(y2, bar_y + BAR))
        via1(sheet, riser, y1, riser + 0.26, y2)

    # implants
    sheet.rect("nsdm" if kind == "n" else "psdm", diff_x1 - 0.125, y0 - 0.125, diff_x2 + 0.125, y0 + w + 0.125)
    if lvt:
        sheet.rect("lvtn", diff_x1 - 0.18, y0 - 0.18, diff_x2 + 0.18, y0 + w + 0.18)


# Blocks

def block(sheet, x0, y0, kind, bands, ring_net, nwell=False, straps=None, copies=None):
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
        x = x0 + gap + (width - sum(row_width(r[2], r[0]) for r in band) - 0.5 * (len(band) - 1)) / 2
        for k, (l, _, islands, top, lvt) in enumerate(band):
            mos_row(sheet, x, y, kind, l, w, islands, top, lvt, order, (x1, x2), flip=2 * k >= len(band) > 1,
                    copies=copies)
            x += row_width(islands, l) + 0.5
        y += row_height(w) + 0.6 + TAP
    y2 = y - 0.6 - TAP - BAR_GAP - BAR + gap
    ring(sheet, x1 + TAP, y0 + TAP, x2 - TAP, y2 - TAP, tap, ring_net)
    if nwell:
        sheet.rect("nwell", x1 - 0.18, y0 - 0.18, x2 + 0.18, y2 + 0.18)
    return x1, y0, x2, y2


def well_grid(sheet, x0, y0, grid, straps=None, copies=None):
    """Isolated p-wells in a grid, one body net each, all on one deep n-well.

    grid: rows of wells, bottom first; a well is (l, w, islands, top, body).
    straps is one strap order for every row, or a list of orders, one per row.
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
        row_straps = straps[r] if straps and isinstance(straps[0], list) else straps
        if row_straps and set(row_straps) != set(nets):
            raise ValueError(f"strap order {row_straps} does not name the nets {nets}")
        row_straps = row_straps or nets
        x = x1
        for c, (l, w, islands, top, body) in enumerate(row):
            base = y + inner + (heights[r] - row_height(w)) / 2 + BAR_GAP + BAR
            mos_row(sheet, x + inner, base, "n", l, w, islands, top, True, row_straps, (x0, x2 + outer),
                    flip=2 * c >= len(row), copies=copies)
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
    """Equal MIM units in rows at close pitch; each lower plate drops to its group's bus beneath the row.

    groups: (net, units), nets in the order the rows take them. A row's buses run
    under its units to x0, the first net's bus as wide as the row allows. The top
    plates join in met4 lanes between the rows, straps between the columns and a
    spine at x0, which leaves the bank on straps.
    """
    order = [net for net, count in groups for _ in range(count)]
    rows = [order[i:i + columns] for i in range(0, len(order), columns)]

    # capm 1.8 apart across and 2.0 up keeps other met3 1.34 from each capm (capm.11)
    space, gap = 1.8, 2.0
    spine_width = 3.0
    first = x0 + spine_width + 1.5
    pitch = wu + space
    right = first + columns * pitch - space
    y_first = y0 + 0.6
    lanes = []
    for r, units in enumerate(rows):
        y = y_first + r * (wu + gap)
        nets = list(dict.fromkeys(units))

        # buses: the first net's under the plate edges, the others deeper, stepping up at their units
        deep = 1.0
        for k, net in enumerate(nets):
            columns_of = [c for c, n in enumerate(units) if n == net]
            start = first + columns_of[0] * pitch
            end = first + columns_of[-1] * pitch + wu
            if k == 0:
                top_edge = y + wu - 0.3 - (len(nets) - 1) * (deep + 0.4)
                sheet.line(net, x0, y - 0.55, end, max(top_edge, y - 0.015))
                continue
            level = y + wu - 0.3 - (len(nets) - k) * (deep + 0.4) + 0.4
            sheet.line(net, x0, level, start - 0.6, level + deep)
            sheet.rect("met2", start - 1.4, y - 0.55, start - 0.6, level + deep)
            sheet.rect("met2", start - 1.4, y - 0.55, end, y - 0.015)

        # units, lower plates dropping on a tab below the capm, top plates rising on a stub
        for c, net in enumerate(units):
            x = first + c * pitch
            sheet.rect("capm", x, y, x + wu, y + wu)
            sheet.rect("met3", x - 0.2, y - 0.55, x + wu + 0.2, y + wu + 0.2)
            via2(sheet, x + 0.1, y - 0.55, x + wu - 0.1, y - 0.015)

            # A stub at the upper edge only, because Magic counts met4 over a capm as coupling to its lower plate
            sheet.rect("met4", x + 0.6, y + wu - 1.1, x + wu - 0.6, y + wu + 1.15)
            via3(sheet, x + 0.6, y + wu - 1.1, x + wu - 0.6, y + wu - 0.3)
        lane = (y + wu + 0.25, y + wu + 1.15)
        sheet.rect("met4", x0, lane[0], first + (len(units) - 1) * pitch + wu, lane[1])
        lanes.append(lane)

    # straps between the columns, spine at the port side
    low, high = lanes[0][0], lanes[-1][1]
    for c in range(columns - 1):
        x = first + c * pitch + wu + 0.4
        units_above = [r for r, units in enumerate(rows) if len(units) > c + 1]
        sheet.rect("met4", x, low, x + 1.0, lanes[units_above[-1]][1])
    sheet.rect("met4", x0, y0 - 3.0, x0 + spine_width, high)
    sheet.strap(top, x0, y0 - 3.0, x0 + spine_width, y0 - 0.5)
    for lane in lanes:
        sheet.strap(top, x0, lane[0], x0 + spine_width, lane[1])
    return x0, y0 - 3.0, right, high


def resistor_bank(sheet, x0, y0, length, width, rows, top, body):
    """Straight res_high_po bodies in rows of nets; top heads on net top, bottom heads on their net's bus."""
    per_row = max(len(units) for units in rows)
    pitch = width + 0.48
    head = 2.08
    gap = 0.3 + TAP + 0.5
    bus, bus_gap = 0.8, 0.4
    block_width = 2 * gap + 0.4 + per_row * pitch - 0.48
    y = y0 + gap
    for index, units in enumerate(rows):
        first = x0 + gap + 0.2 + (per_row - len(units)) * pitch / 2
        last = first + len(units) * pitch - 0.48

        # buses of the bottom heads, unpaired nets lowest
        # The risers of a lower bus cover the buses above it from the substrate, so the
        # paired buses swap places from row to row.
        pairs = [net for net in dict.fromkeys(units) if net in SWAP]
        if index % 2:
            pairs.reverse()
        bus_y = {}
        for net in [net for net in dict.fromkeys(units) if net not in SWAP] + pairs:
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


# Symmetry

SWAP = {"inp": "inn", "gp": "gn", "outp": "outn", "sop": "son", "sp": "sn"}
SWAP.update({n: p for p, n in SWAP.items()})


def swap(net):
    return SWAP.get(net, net)


def island(doubles, source):
    """One island of finger pairs around their drains; doubles are (drain, gate)."""
    strips, gates = [source], []
    for drain, gate in doubles:
        strips += [drain, source]
        gates += [gate, gate]
    return [(strips, gates)]


def mirrored(left, middle=()):
    """Finger pairs left, then middle, then left mirrored with p and n exchanged."""
    return list(left) + list(middle) + [(swap(drain), swap(gate)) for drain, gate in reversed(left)]


def spread(major, minor, count_major, count_minor):
    """count_minor pairs spread evenly among count_major, in an order that reads the same both ways."""
    total = count_major + count_minor
    places = {round((i + 0.5) * total / count_minor - 0.5) for i in range(count_minor)}
    if len(places) != count_minor or any(total - 1 - p not in places for p in places):
        raise ValueError(f"{count_minor} pairs do not spread evenly over {total}")
    return [minor if i in places else major for i in range(total)]


# Channels

TRUNK_GAP = 0.3
WIDE_METAL, WIDE_GAP = 3.0, 0.4     # met3 wider than 3 um needs 0.4 um (met3.3d)
BRIDGE_TOP = 5.9    # upper edge of the four trim bridges
BIAS_TRUNK = 0.6    # trim and bias trunks, which carry no signal current


def trunks_from(x0, nets, widths):
    """Trunk boxes (net, x, width) from x0 rightwards."""
    trunks, x = [], x0
    for net in nets:
        width = widths.get(net, BIAS_TRUNK)
        if trunks and max(width, trunks[-1][2]) >= WIDE_METAL:
            x += WIDE_GAP - TRUNK_GAP
        trunks.append((net, x, width))
        x += width + TRUNK_GAP
    return trunks, x - TRUNK_GAP


def channel(sheet, trunks, ports, labels, bridges=(), doubled=(), bridge_y=0.3, plates=()):
    """Run every line and strap to the nearest trunk of its net on each side it faces.

    A line reaches left to a trunk that ends before its left end and right to one that
    starts after its right end; ports run down to the cell's lower edge, where the
    nets in labels are named.
    """
    spans = {}
    drawn = {"met2": [], "met4": []}
    cuts = {}

    # met4 plates across the channels, joined to every trunk of their net that they cross
    for net, x1, y1, x2, y2 in plates:
        sheet.rect("met4", x1, y1, x2, y2)
        drawn["met4"].append((net, x1, y1, x2, y2))
        for name, tx, width in trunks:
            if name == net and x1 <= tx and tx + width <= x2:
                cuts.setdefault(("met4", tx, width), []).append((y1, y2))
                low, high = spans.get((net, tx), (y1, y2))
                spans[(net, tx)] = (min(low, y1), max(high, y2))

    def reach(net, x1, x2):
        left = [t for t in trunks if t[0] == net and t[1] + t[2] <= x1]
        right = [t for t in trunks if t[0] == net and t[1] >= x2]
        found = []
        if left:
            found.append(max(left, key=lambda t: t[1]))
        if right:
            found.append(min(right, key=lambda t: t[1]))
        if not found:
            raise ValueError(f"no trunk of {net} beside the line at x {x1:.2f} to {x2:.2f}")
        return found

    for layer, items in (("met2", sheet.lines), ("met4", sheet.straps)):
        for net, x1, y1, x2, y2 in items:
            drawn[layer].append((net, x1, y1, x2, y2))
            for _, tx, width in reach(net, x1, x2):
                box = (min(tx, x2), y1, max(tx + width, x1), y2)
                sheet.rect(layer, *box)
                drawn[layer].append((net,) + box)
                cuts.setdefault((layer, tx, width), []).append((y1, y2))
                low, high = spans.get((net, tx), (y1, y2))
                spans[(net, tx)] = (min(low, y1), max(high, y2))

    # met4 copies of signal lines run on to the nearer trunk, where no other net's met4 is in the way
    for net, x1, y1, x2, y2 in sheet.copies:
        drawn["met4"].append((net, x1, y1, x2, y2))
        nearer = min(reach(net, x1, x2), key=lambda t: x1 - t[1] - t[2] if t[1] < x1 else t[1] - x2)
        for _, tx, width in [nearer]:
            box = (min(tx, x2), y1, max(tx + width, x1), y2)
            space = 0.3 - 0.001
            if any(other != net and box[0] < u2 + space and u1 < box[2] + space and y1 < v2 + space and v1 < y2 + space
                   for other, u1, v1, u2, v2 in drawn["met4"]):
                continue
            sheet.rect("met4", *box)
            drawn["met4"].append((net,) + box)
            cuts.setdefault(("met4", tx, width), []).append((y1, y2))
            low, high = spans.get((net, tx), (y1, y2))
            spans[(net, tx)] = (min(low, y1), max(high, y2))

            # close a gap under 0.4 um to met4 of the own net, which would leave a notch
            for other, u1, v1, u2, v2 in list(drawn["met4"]):
                left, right = max(box[0], u1), min(box[2], u2)
                if other != net or right - left < 0.4:
                    continue
                for g1, g2 in ((y2, v1), (v2, y1)):
                    if 0 < g2 - g1 < 0.4:
                        sheet.rect("met4", left, g1, right, g2)

    # cuts on each trunk, once where joins overlap
    for (layer, tx, width), spans_y in cuts.items():
        merged = []
        for y1, y2 in sorted(spans_y):
            if merged and y1 <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], y2)
            else:
                merged.append([y1, y2])
        for y1, y2 in merged:
            (via2 if layer == "met2" else via3)(sheet, tx, y1, tx + width, y2)

    # crossings of different nets on one layer
    for layer, boxes in drawn.items():
        for i, (net, x1, y1, x2, y2) in enumerate(boxes):
            for other, u1, v1, u2, v2 in boxes[:i]:
                if other != net and x1 < u2 + 0.14 and u1 < x2 + 0.14 and y1 < v2 + 0.14 and v1 < y2 + 0.14:
                    raise ValueError(f"{layer} of {net} at ({x1:.2f}, {y1:.2f}) meets {other} at ({u1:.2f}, {v1:.2f})")

    # The trim lines reach only the banks, so their two trunks are joined in met4 across the core.
    y = bridge_y
    for net in bridges:
        ends = sorted((x, width) for name, x, width in trunks if name == net)
        if len(ends) != 2:
            raise ValueError(f"{net} needs one trunk on each side")
        (x1, w1), (x2, w2) = ends

        # step up past met4 of other nets
        def blocking(y):
            return [v2 for other, u1, v1, u2, v2 in drawn["met4"]
                    if other != net and x1 < u2 + 0.4 and u1 < x2 + w2 + 0.4 and y < v2 + 0.4 and v1 < y + 1.2]
        while blocking(y):
            y = snap(max(blocking(y)) + 0.4)
        sheet.rect("met4", x1, y, x2 + w2, y + 0.8)
        drawn["met4"].append((net, x1, y, x2 + w2, y + 0.8))
        for x, width in ends:
            via3(sheet, x, y, x + width, y + 0.8)
            low, high = spans.get((net, x), (y, y + 0.8))
            spans[(net, x)] = (min(low, y), max(high, y + 0.8))
        y += 1.4

    # trunks, ports down to the edge
    for net, tx, width in trunks:
        if (net, tx) not in spans:
            raise ValueError(f"trunk of {net} at x {tx:.2f} has nothing to join")
        low, high = spans[(net, tx)]
        if net in ports:
            low = 0.0
        sheet.rect("met3", tx, low, tx + width, high)
        if net in labels and low == 0.0 and labels[net] == tx:
            sheet.label("met3.label", net, tx + width / 2, 0.5)

    # trunks doubled in met4 wherever no strap of another net crosses them
    for net, tx, width in trunks:
        if net not in doubled:
            continue
        low, high = spans[(net, tx)]
        # The margin keeps the wide copy clear of its own net's lines where they pass close to another net.
        margin = 3.0
        blocked = sorted((y1 - margin, y2 + margin) for other, x1, y1, x2, y2 in drawn["met4"]
                         if other != net and x1 < tx + width + 0.4 and x2 > tx - 0.4)
        own = [(y1, y2) for other, x1, y1, x2, y2 in drawn["met4"]
               if other == net and x1 < tx + width and x2 > tx]
        start = low
        for y1, y2 in blocked + [(high, high)]:
            end = min(y1, high)

            # meet a line of the own net that stops short of the copy, to leave no notch
            start = min([o2 for o1, o2 in own if 0 < start - o2 < 0.45] + [start])
            end = max([o1 for o1, o2 in own if 0 < o1 - end < 0.45] + [end])
            if end - start >= 2.0:
                sheet.rect("met4", tx, start, tx + width, end)
                joins = sorted(cuts.get(("met4", tx, width), []))
                via_start = start
                for j1, j2 in joins + [(end + 0.3, end + 0.3)]:
                    via_end = min(j1 - 0.3, end)
                    if via_end - via_start >= 0.6:
                        via3(sheet, tx, via_start, tx + width, via_end, space=1.0)
                    via_start = max(via_start, j2 + 0.3)
            start = max(start, y2)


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



# Cells

def trimbank(layout, wu, nfix, wlsb, columns):
    name = f"alabq_trimbank_{wu}_{nfix}_{wlsb}".replace(".", "p")
    sheet = Sheet(layout, name)
    local = ["x0", "x1", "x2", "x3"]
    x = channel_width(local)

    # switches on the lower plates, side by side when their straps fit
    # Wide switches are drawn as several short fingers, which keeps the row low under the bank.
    split = math.ceil(wlsb / SWITCH_FINGER - 1e-9)
    w = snap(wlsb / split)
    if abs(w * split - wlsb) > 1e-6:
        raise ValueError(f"a {wlsb} um switch does not split into {split} fingers on the grid")
    rows = [
        (0.15, w, fingers([("x0", split, "t0"), ("x1", 2 * split, "t1")], "bot"), ("t1",), True),
        (0.15, w, fingers([("x2", 4 * split, "t2"), ("x3", 8 * split, "t3")], "bot"), ("t3",), True),
    ]
    bands = [rows] if straps_fit(w, len(band_nets(rows))) else [[row] for row in rows]
    _, _, right, y = block(sheet, x, 0, "n", bands, "vss")

    # lower plate net on a met4 plate over the switches
    # Its strap leaves above the trim bridges, which run along the lower edge of the core.
    for net, x1, y1, x2, y2 in [line for line in sheet.lines if line[0] == "bot"]:
        sheet.rect("met3", x1 + 1.0, y1, x2 - 1.0, y2)
        via2(sheet, x1 + 1.0, y1, x2 - 1.0, y2)
        via3(sheet, x1 + 1.0, y1, x2 - 1.0, y2)
    if y < BRIDGE_TOP + 2.0:
        raise ValueError(f"the switch block, {y:.2f} um high, leaves no room for its strap above the bridges")
    sheet.rect("met4", 0.0, 0.3, right, y)
    sheet.strap("bot", 0.0, BRIDGE_TOP + 0.5, right, y)

    # units
    mim_bank(sheet, x, y + 3.5, wu, [("bot", nfix), ("x3", 8), ("x2", 4), ("x1", 2), ("x0", 1)], columns)

    # internal nets on a channel of their own, ports out to the left edge
    tie_rings(sheet)
    heaviest = local[-1]
    switch_straps = {net: [line[2:5:2] for line in sheet.lines if line[0] == net and line[4] <= y] for net in local}

    # The trunk of the lowest drain strap stands farthest out, so each strap's plate passes under the trunks of the straps above it.
    order = sorted(local, key=lambda net: min(y1 for y1, _ in switch_straps[net]))
    trunk_x, spans = route(sheet, 0.5, order, export=("bot", "t0", "t1", "t2", "t3", "vss"))
    sheet.lines = [[line[0], 0.0] + line[2:] for line in sheet.lines if line[0] not in local]
    for strap in sheet.straps:
        sheet.rect("met4", 0.0, strap[2], strap[1], strap[4])
        strap[1] = 0.0

    # drain straps are long and narrow, so met3 plates over the switches carry them to their trunks
    bot_straps = [line[2:5:2] for line in sheet.lines if line[0] == "bot" and line[4] <= y]
    edges = sorted(y for net in local for strap in switch_straps[net] + bot_straps for y in strap)
    for net in order:
        for y1, y2 in switch_straps[net]:
            below = max([e for e in edges if e < y1] + [0.3])
            above = min([e for e in edges if e > y2] + [y])
            low, high = max(y1 - 0.6, below + 0.3), min(y2 + 0.6, above - 0.3)
            sheet.rect("met3", trunk_x[net], low, right - 1.0, high)
            via2(sheet, trunk_x[net] + TRUNK + 0.4, y1, right - 1.4, y2)

    # largest bit's trunk doubled by a met4 stripe over the channel, between the crossing straps
    blocked = sorted((strap[2] - 0.4, strap[4] + 0.4) for strap in sheet.straps)
    low, high = spans[heaviest]
    start = y + 0.4
    stripe = (min(trunk_x.values()), max(trunk_x.values()) + TRUNK)
    for y1, y2 in blocked + [(high, high)]:
        end = min(y1, high)
        if end - start >= 2.0:
            sheet.rect("met4", stripe[0], start, stripe[1], end)
            via3(sheet, trunk_x[heaviest], start, trunk_x[heaviest] + TRUNK, end)
        start = max(start, y2)
    return sheet


def part(layout, name, draw):
    """A block drawn into a cell of its own, rings tied, lines left for the parent."""
    sheet = Sheet(layout, name)
    draw(sheet)
    tie_rings(sheet)
    return sheet


def core(layout, name, banks, centre, left, widths, ports, doubled=(), bridge_y=0.3, bus=None):
    """Banks in the outer columns, p side mirrored on the left; centre parts stacked on the axis.

    banks: (sheet, p nets, y) bottom first; centre: (sheet, gap below) bottom first;
    left: the left channel's trunks from the banks inwards, whose mirror is the right one;
    a pair (a, b) puts b in the right channel in place of a. bus (net, y1, y2) is a met4
    plate from the left banks to the right ones.
    """
    sheet = Sheet(layout, name)
    bank_width = max(bank.cell.dbbox().width() for bank, _, _ in banks)
    centre_width = max(part.cell.dbbox().width() for part, _ in centre)
    pairs = [item if isinstance(item, tuple) else (item, swap(item)) for item in left]
    widths = dict(widths)
    for a, b in pairs:
        widths[a] = max(widths.get(a, BIAS_TRUNK), widths.get(b, BIAS_TRUNK))
    channel_left, channel_end = trunks_from(bank_width + 1.0, [p for p, _ in pairs], widths)
    axis = snap(channel_end + 1.0 + centre_width / 2 + 0.5)
    right = [(n, 2 * axis - x - width, width) for (_, n), (_, x, width) in reversed(list(zip(pairs, channel_left)))]
    total = 2 * axis

    # banks, each pair at one height
    for bank, nets, y in banks:
        width = bank.cell.dbbox().width()
        sheet.place(bank, bank_width - width, y, nets, mirror=True)
        sheet.place(bank, total - bank_width, y, {k: swap(v) for k, v in nets.items()})

    # centre parts
    y = 0.0
    for part, gap in centre:
        y += gap
        box = part.cell.dbbox()
        sheet.place(part, axis - (box.left + box.right) / 2, y - box.bottom, {n: n for n in band_names(part)})
        y += box.height()

    labels = {}
    for net, x, _ in channel_left + right:
        labels.setdefault(net, x)
    channel(sheet, channel_left + right, ports, labels, bridges=("t0", "t1", "t2", "t3"),
            doubled={swap(net) for net in doubled} | set(doubled), bridge_y=bridge_y,
            plates=[(bus[0], bank_width, bus[1], total - bank_width, bus[2])] if bus else ())

    # close the bus up to the banks' own straps beside the channels, which leaves no narrow gap at the trunk
    if bus:
        outer = [x + width for net, x, width in channel_left if net == bus[0]]
        gap_top = BRIDGE_TOP + 0.5
        if outer and bus[2] < gap_top:
            sheet.rect("met4", bank_width, bus[2] - 0.1, outer[0], gap_top + 0.1)
            sheet.rect("met4", total - outer[0], bus[2] - 0.1, total - bank_width, gap_top + 0.1)

    return sheet


def band_names(sheet):
    return {line[0] for line in sheet.lines + sheet.straps}


def ncap(layout):
    ports = ["vdd", "vss", "inp", "inn", "ibp_nc", "t0", "t1", "t2", "t3"]
    trims = {t: t for t in ("t0", "t1", "t2", "t3")}

    # Cnc as two half banks in anti-parallel
    bank = trimbank(layout, **TRIM["xcncp"])

    # tails and their reference, mirrored about the reference
    ref, tail = NCAP["ref"], NCAP["tail"]
    if finger_width(ref) != finger_width(tail):
        raise ValueError("the tail reference needs the tails' finger width")
    outer = tail["nf"] // 4 // 2
    bands = [mirrored([("sp", "ibp_nc"), ("sn", "ibp_nc")] * outer, [("ibp_nc", "ibp_nc")] * (ref["nf"] // 2)),
             mirrored([("sp", "ibp_nc"), ("sn", "ibp_nc")] * (tail["nf"] // 4 - outer))]
    bands = [[(tail["l"], finger_width(tail), island(pairs, "vss"), ("ibp_nc",), True)] for pairs in bands]
    straps = {i: ["sp", "vss", "ibp_nc", "vss", "sn"] for i in range(len(bands))}
    tails = part(layout, "alabq_ncap_tails", lambda sheet: block(sheet, 0, 0, "n", bands, "vss", straps=straps))

    # cross-coupled pair in wells A B / B A, dummies tied to the well's source
    pair = NCAP["pair"]
    half = halves(pair)
    a = (pair["l"], finger_width(pair), with_dummies(fingers([("inp", half, "inn")], "sp"), "sp"), ("inn",), "sp")
    b = (pair["l"], finger_width(pair), with_dummies(fingers([("inn", half, "inp")], "sn"), "sn"), ("inp",), "sn")
    straps = [["sp", "inp", "inn", "sn"], ["sn", "inn", "inp", "sp"]]
    wells = part(layout, "alabq_ncap_pair", lambda sheet: well_grid(sheet, 0, 0, [[a, b], [b, a]], straps))

    height = bank.cell.dbbox().height()
    left = ["t0", "t1", "t2", "t3", "sn", "vss", "sp", "inp", "ibp_nc", "vdd"]
    widths = {"sp": 3.0, "sn": 3.0, "inp": 4.0}
    nets = dict(top="sp", bot="sn", vss="vss", **trims)
    return core(layout, "alabq_ncap", [(bank, nets, 0.0)], [(wells, 0.0), (tails, 3.0)], left, widths, ports,
                doubled=("inp", "sp", "vss"))


def biquad(layout):
    ports = ["vdd", "vss", "inp", "inn", "outp", "outn", "vgo", "vgi", "ibn_bq", "t0", "t1", "t2", "t3"]
    trims = {t: t for t in ("t0", "t1", "t2", "t3")}
    size = BIQUAD

    # common-gate devices and diodes in wells A B / B A, each well half a CG device and half a diode
    cg, diode = size["cg"], size["diode"]
    if finger_width(diode) != finger_width(cg):
        raise ValueError("the diodes need the common-gate finger width")
    w = finger_width(cg)
    order = spread(("outp", "gp"), ("gn", "gn"), halves(cg) // 2, halves(diode) // 2)
    a = (cg["l"], w, island(order, "inp"), ("gp",), "inp")
    b = (cg["l"], w, island([(swap(d), swap(g)) for d, g in order], "inn"), ("gn",), "inn")
    copies = {"inp": ("inp", "gp", "outp"), "inn": ("outn", "gn", "inn")}
    wells = part(layout, "alabq_biquad_cg", lambda sheet: well_grid(
        sheet, 0, 0, [[a, b], [b, a]], ["inp", "gp", "outp", "outn", "gn", "inn"], copies))

    # p-channel mirrors, then the output sources with one copy per row as A B / B A
    pref, pdiode, pfx, pb, pdo, pout = (size[k] for k in ("pref", "pdiode", "pfx", "pb", "pdo", "pout"))
    if finger_width(pref) != finger_width(pdiode):
        raise ValueError("the diode sources need their reference's finger width")
    mirror = island(mirrored([("gp", "ibn_bq"), ("gn", "ibn_bq")] * (pdiode["nf"] // 4),
                             [("ibn_bq", "ibn_bq")] * (pref["nf"] // 2)), "vdd")
    a = (pout["l"], finger_width(pout), fingers([("outp", pout["nf"], "vgx")], "sop"), ("vgx",), False)
    b = (pout["l"], finger_width(pout), fingers([("outn", pout["nf"], "vgx")], "son"), ("vgx",), False)
    copies = pout.get("m", 1)
    bands = [
        [(pdiode["l"], finger_width(pdiode), mirror, ("ibn_bq",), False)],
        [(pfx["l"], finger_width(pfx), fingers([("fx", pfx["nf"], "ibn_bq")], "vdd"), ("ibn_bq",), False)],
        [(pb["l"], finger_width(pb), fingers([("pb", pb["nf"], "pb"), ("vgx", pb["nf"], "pb")], "vdd"), ("pb",), False),
         (pdo["l"], finger_width(pdo), fingers([("vgx", pdo["nf"], "vgx")], "sox"), ("vgx",), False)],
    ] + [[a, b], [b, a]] * (copies // 2) + [[a, b]] * (copies % 2)
    outputs = ["vgx", "outp", "sop", "son", "outn", "vgx"]
    straps = {0: ["vdd", "gp", "ibn_bq", "gn", "vdd"]}
    straps.update({i: outputs for i in range(3, len(bands))})
    sources = part(layout, "alabq_biquad_p", lambda sheet: block(sheet, 0, 0, "p", bands, "vdd", nwell=True, straps=straps))

    # degeneration, sop and son alternating about the diode's one unit
    rd, rdo = size["rd"], size["rdo"]
    if rd["w"] != rdo["w"] or rdo["m"] != 1 or rd["m"] % 2 == 0:
        raise ValueError("the degeneration needs one width, one diode unit and an odd count per side")
    side = rd["m"] // 2 + 1
    rows = [["sop", "son"] * (side // 2) + ["sox"] + ["sop", "son"] * (side // 2), ["sop", "son"] * (rd["m"] - side)]
    resistors = part(layout, "alabq_biquad_r", lambda sheet: resistor_bank(sheet, 0, 0, rd["l"], rd["w"], rows, "vdd", "vss"))

    # input sinks and n-channel mirrors
    sink, nfx, nc = size["sink"], size["nfx"], size["nc"]
    sink_row = (sink["l"], finger_width(sink), fingers([("inp", sink["nf"] // 2, "vgi"), ("inn", sink["nf"] // 2, "vgi")], "vss"), ("vgi",), False)
    bands = [
        [sink_row, sink_row],
        [(nfx["l"], finger_width(nfx), fingers([("fx", nfx["nf"], "fx"), ("vgx", nfx["nf"], "fx")], "vss"), ("fx",), False)],
        [(nc["l"], finger_width(nc), fingers([("pb", nc["nf"], "vgo")], "vss"), ("vgo",), False)],
    ]
    sinks = part(layout, "alabq_biquad_n", lambda sheet: block(
        sheet, 0, 0, "n", bands, "vss", straps={0: ["inp", "vss", "vgi", "vss", "inn"]}))

    # banks: Cin at the ports, C' above it
    cin = trimbank(layout, **TRIM["xcip"])
    cf = trimbank(layout, **TRIM["xcfp"])
    banks = [(cin, dict(top="inp", bot="vss", vss="vss", **trims), 0.0),
             (cf, dict(top="gp", bot="inp", vss="vss", **trims), cin.cell.dbbox().height() + 2.0)]
    left = ["t0", "t1", "t2", "t3", "vss", "inp", "gp", "outp", "sop", ("vgi", "vgo"), ("ibn_bq", "fx"), ("vgx", "pb"), "sox", "vdd"]
    widths = {"inp": 6.0, "gp": 3.0, "outp": 6.0, "vss": 2.0, "vdd": 2.0}
    # The Cin banks return their differential current through vss, so a vss plate joins their lower plates under the wells.
    lift = 3.9
    centre = [(wells, lift), (sources, WELL_SPACE), (resistors, 2.0), (sinks, 2.0)]
    lowest = min(y1 for net, x1, y1, x2, y2 in wells.copies)
    # the trim bridges cross in the gap above the wells, clear of the signal straps
    bridge_y = lift + wells.cell.dbbox().top - 2.5
    return core(layout, "alabq_biquad", banks, centre, left, widths, ports, doubled=("inp", "outp", "vss", "vdd"),
                bridge_y=bridge_y, bus=("vss", 0.3, lift + lowest - 2.0))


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
