# ------------------------------------------------------------------------------
# draw.py   Hand layouts of the bias, sense and follower blocks
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "nsdm":  (93, 44), "psdm":  (94, 20),
    "npc":   (95, 20), "rpm":   (86, 20), "polyres": (66, 13), "m2label": (69, 5),
}

# device kinds: nfet_01v8 and pfet_01v8
MOS = ("n", "p")

TRACK   = 0.26
PITCH   = 0.50
GAP     = 0.80
JOG     = 0.60


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.index["m2label"]).insert(db.DText(text, db.DTrans(x, y)))


def column(canvas, x, y1, y2, cut):
    # contacts stacked up a diffusion or tap column, joined on li and met1
    count = max(1, int((y2 - y1 - 0.17) / 0.36) + 1)
    span = 0.17 + (count - 1) * 0.36
    start = (y1 + y2) / 2 - span / 2 + 0.085
    for k in range(count):
        y = start + k * 0.36
        canvas.square(cut, x, y, 0.17)
        canvas.square("mcon", x, y, 0.17)
    top = start + (count - 1) * 0.36
    canvas.box("li", x - 0.085, start - 0.165, x + 0.085, top + 0.165)
    canvas.box("met1", x - 0.13, start - 0.145, x + 0.13, top + 0.145)
    return start - 0.145


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each device returns its width and its terminals as (net, x, y, side), where
# side "down" reaches the channel under the row and "up" the one above it.
def mosfet(canvas, x0, y0, w, l, kind, drain, gate, source):
    sd = 0.29
    width = 2 * sd + l
    canvas.box("diff", x0, y0, x0 + width, y0 + w)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)

    xs, xd, xg = x0 + 0.145, x0 + width - 0.145, x0 + sd + l / 2
    ys = column(canvas, xs, y0 + 0.06, y0 + w - 0.06, "licon")
    column(canvas, xd, y0 + 0.06, y0 + w - 0.06, "licon")

    pad = max(l, 0.33)
    yc = y0 + w + 0.335
    canvas.box("poly", x0 + sd, y0 - 0.13, x0 + sd + l, yc)
    canvas.box("poly", xg - pad / 2, yc - 0.165, xg + pad / 2, yc + 0.165)
    canvas.square("licon", xg, yc, 0.17)
    canvas.box("npc", xg - pad / 2 - 0.02, yc - 0.185, xg + pad / 2 + 0.02, yc + 0.185)
    canvas.box("li", xg - 0.165, yc - 0.085, xg + 0.165, yc + 0.085)
    canvas.square("mcon", xg, yc, 0.17)
    canvas.box("met1", xg - 0.13, yc - 0.145, xg + 0.13, yc + 0.145)

    return width, [(source, xs, ys, "down"), (drain, xd, ys, "down"), (gate, xg, yc, "up")]


def tap(canvas, x0, y0, kind, net, height=0.41):
    width = 0.41
    canvas.box("tap", x0, y0, x0 + width, y0 + height)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + height + 0.125)
    ys = column(canvas, x0 + width / 2, y0 + 0.12, y0 + height - 0.12, "licon")
    return width, [(net, x0 + width / 2, ys, "down")]


def resistor(canvas, x0, y0, length, first, second):
    # Heads are 0.35 wide so that a 0.19 by 2.0 contact sits with 0.08 all round.
    head = 2.16
    total = 2 * head + length
    yc = y0 + 0.175
    canvas.box("poly", x0, y0, x0 + total, y0 + 0.35)
    canvas.box("polyres", x0 + head, y0, x0 + head + length, y0 + 0.35)
    for layer in ("rpm", "psdm", "npc"):
        canvas.box(layer, x0 - 0.2, yc - 0.635, x0 + total + 0.2, yc + 0.635)

    ends = []
    for start, net in ((x0, first), (x0 + head + length, second)):
        canvas.box("licon", start + 0.08, yc - 0.095, start + head - 0.08, yc + 0.095)
        canvas.box("li", start, yc - 0.095, start + head, yc + 0.095)
        xm = start + head / 2
        canvas.square("mcon", xm, yc, 0.17)
        canvas.box("met1", xm - 0.13, yc - 0.145, xm + 0.13, yc + 0.145)
        ends.append((net, xm, yc - 0.145, "down"))
    return total, ends


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
def draw_row(canvas, y0, items, local=()):
    # items are (kind, w, l, d, g, s), ("tap", kind, net[, height]) or ("res", l, a, b)
    height = max([it[1] for it in items if it[0] in MOS] + [0.41, 0.35])
    x = 0.0
    pins = []
    previous = None
    for it in items:
        # Neighbouring resistors share one implant region, because separate RPM
        # boxes one gap apart would break the 0.84 um RPM spacing.
        if it[0] == "res" and previous == "res":
            for layer in ("rpm", "psdm", "npc"):
                canvas.box(layer, x - GAP - 0.2, y0 + 0.175 - 0.635, x + 0.2, y0 + 0.175 + 0.635)
        previous = it[0]
        if it[0] in MOS:
            width, found = mosfet(canvas, x, y0, it[1], it[2], it[0], it[3], it[4], it[5])
        elif it[0] == "tap":
            width, found = tap(canvas, x, y0, *it[1:])
        else:
            width, found = resistor(canvas, x, y0, it[1], it[2], it[3])
            # a net between two pieces is strapped on met1 here, with no track
            if found[0][0] in local and pins and pins[-1][0] == found[0][0]:
                yc = y0 + 0.175
                canvas.box("met1", pins[-1][1] - 0.13, yc - 0.145, found[0][1] + 0.13, yc + 0.145)
                pins.pop()
                found = found[1:]
        pins += found
        x += width + GAP

    # one well under the whole pfet row, so that no notch is left between devices
    if any(it[0] == "p" for it in items):
        canvas.box("nwell", -0.6, y0 - 0.6, x - GAP + 0.6, y0 + height + 0.6)
    return height, x, pins


def local_nets(rows):
    # Nets that only join two neighbouring resistor pieces of one row. They get
    # no met2 track, because a track across the cell adds about 36 fF to each.
    count = {}
    for items in rows:
        for it in items:
            for net in ((it[3], it[5]) if it[0] in MOS else (it[2],) if it[0] == "tap" else (it[2], it[3])):
                count[net] = count.get(net, 0) + 1
        for it in items:
            if it[0] in MOS:
                count[it[4]] = count.get(it[4], 0) + 1
    local = set()
    for items in rows:
        for first, second in zip(items, items[1:]):
            if first[0] == second[0] == "res" and first[3] == second[2] and count[first[3]] == 2:
                local.add(first[3])
    return local


def draw_cell(layout, name, rows):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    y = 0.0
    tracks = []
    right = 0.0
    local = local_nets(rows)
    for items in rows:

        # nets of each channel
        below = []
        for it in items:
            if it[0] in MOS:
                below += [it[3], it[5]]
            elif it[0] == "tap":
                below.append(it[2])
            else:
                below += [it[2], it[3]]
        below = [net for net in dict.fromkeys(below) if net not in local]
        above = list(dict.fromkeys(it[4] for it in items if it[0] in MOS))

        # channel under the row, row, channel over it
        below_tracks = {net: y + k * PITCH for k, net in enumerate(reversed(below))}
        base = y + len(below) * PITCH + 0.6
        height, width, pins = draw_row(canvas, base, items, local)
        right = max(right, width)
        top = base + height + 1.0
        gate_tracks = {net: top + k * PITCH for k, net in enumerate(above)}
        tracks += list(below_tracks.items()) + list(gate_tracks.items())

        # drops from each terminal to its net's track
        for net, x, yp, side in pins:
            if side == "down":
                yt = below_tracks[net]
                canvas.box("met1", x - 0.13, yt - 0.16, x + 0.13, yp + 0.1)
            else:
                yt = gate_tracks[net]
                canvas.box("met1", x - 0.13, yp - 0.1, x + 0.13, yt + 0.16)
            canvas.square("via", x, yt, 0.15)
        y = top + len(above) * PITCH + 0.6

    # joiners at the right edge, one column for each net on several tracks
    nets = list(dict.fromkeys(net for net, _ in tracks))
    x = right + 0.4
    for net in nets:
        levels = [yt for n, yt in tracks if n == net]
        if len(levels) > 1:
            canvas.box("met1", x - 0.13, min(levels) - 0.16, x + 0.13, max(levels) + 0.16)
            for yt in levels:
                canvas.square("via", x, yt, 0.15)
            x += JOG
    end = x

    # tracks and labels
    for net, yt in tracks:
        canvas.box("met2", -0.3, yt - TRACK / 2, end, yt + TRACK / 2)
    for net in nets:
        yt = min(yt for n, yt in tracks if n == net)
        canvas.label(net, -0.2, yt)
    return cell


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
def n(w, l, d, g, s):
    return ("n", w, l, d, g, s)


def p(w, l, d, g, s):
    return ("p", w, l, d, g, s)


PTAP = ("tap", "p", "VSS")
NTAP = ("tap", "n", "VDD")

# Three replica cores share one resistor. Each core keeps its N1 between its
# four N2 units, and the mirror row alternates P0 and P1 of the three cores
# around the cascode copy PC.
N1 = n(5, 1, "VN", "VN", "VSS")
N2 = n(5, 1, "VBP", "VN", "VR")
CORE = [N2, N2, N1, N2, N2]
DETECTOR = n(5, 1, "KICK", "VN", "VSS")
P0 = p(4, 2, "VN", "VBP", "VDD")
P1 = p(4, 2, "VBP", "VBP", "VDD")
VZ = n(4, 2, "VZ", "VZ", "VSS")

BIAS = [
    [("res", 35.99, "VR", "VSS"), PTAP],
    [PTAP] + CORE + CORE + [PTAP],
    [PTAP] + CORE + [PTAP] + [DETECTOR] * 4 + [PTAP],
    [PTAP, VZ, VZ, n(4, 2, "VCAS", "VCAS", "VZ"), VZ, VZ, VZ, PTAP,
     n(0.42, 2, "VBP", "KICK", "KS"), n(1, 1, "KS", "EN", "VSS"), n(0.5, 1, "ENB", "EN", "VSS"),
     n(1, 1, "VN", "ENB", "VSS"), n(1, 1, "VCAS", "ENB", "VSS"), PTAP],
    [NTAP, P0, P1, P0, p(4, 2, "VCAS", "VBP", "VDD"), P1, P0, P1, NTAP],
    [NTAP, p(0.42, 15, "KICK", "VSS", "VDD"), p(1, 1, "ENB", "EN", "VDD"), p(1, 1, "VBP", "EN", "VDD"), NTAP],
]

DUMMY = n(0.42, 0.15, "VSS", "VSS", "VSS")
PAIR_A = n(0.42, 0.15, "X", "GA", "VSS")
PAIR_B = n(0.42, 0.15, "VA", "VA", "S1")

NS = n(7, 2, "S1", "NB", "VSS")
NL = n(10, 0.5, "GA", "GA", "S1")
NX = n(10, 0.5, "NB", "GA", "NBD")

SENSE = [
    [PTAP, DUMMY, PAIR_A, PAIR_B, PAIR_B, PAIR_A, DUMMY, PTAP,
     n(4, 8, "VSS", "VA", "VSS"), PTAP],
    [PTAP, NS, n(7, 2, "NBD", "NB", "VSS"), NS, PTAP, n(4, 2, "VA", "VCAS", "X"), PTAP],
    # NX and NL alternate, so that NBD and S1 see one threshold
    [PTAP] + [NX, NL] * 5 + [NX, PTAP],
    [PTAP, n(0.5, 1, "ENB", "EN", "VSS"), n(1, 1, "VA", "ENB", "VSS"), n(1, 1, "NB", "ENB", "VSS"),
     n(1, 1, "GA", "ENB", "VSS"), PTAP],
    [NTAP, p(4, 2, "VA", "VBP", "VDD"), p(4, 2, "GA", "VBP", "VDD"), p(4, 2, "NB", "VBP", "VDD"),
     p(4, 2, "VA", "VBP", "VDD"), NTAP, p(1, 1, "ENB", "EN", "VDD"), NTAP],
]

def pieces(length, count, first, last, inner):
    # one resistor as a series of equal pieces, with numbered inner nets
    nets = [first] + [f"{inner}{k}" for k in range(1, count)] + [last]
    return [("res", length, nets[k], nets[k + 1]) for k in range(count)]


def rows_of(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


RESISTORS = pieces(40, 3, "FS", "VSS", "RS") + pieces(36, 5, "PD", "PSENSE", "RL")

NF = n(0.42, 12, "FD", "VA", "FS")
NM_IN = n(4, 4, "FN", "FN", "VSS")
NM_OUT = n(4, 4, "PSENSE", "FN", "VSS")
PL = p(10, 0.5, "PD", "PD", "VDD")
KD = p(10, 0.5, "KB", "PD", "VDD")
TALL_NTAP = ("tap", "n", "VDD", 10)

FOLLOWER = rows_of(RESISTORS, 2) + [
    [PTAP] + [NF] * 4 + [PTAP],
    # Tracks follow the order of the devices, which keeps FN's tracks off ENB's.
    # ENB falls at wake and pulled FN 0.25 V below VSS through 24 fF.
    [PTAP, n(0.5, 1, "ENB", "EN", "VSS"), PTAP, NM_OUT, NM_IN, NM_OUT, NM_OUT, PTAP,
     n(1, 1, "FN", "ENB", "VSS"), PTAP],
    [NTAP, p(8, 2, "FD", "FD", "VDD"), p(8, 2, "FN", "FD", "VDD"), NTAP,
     p(1, 1, "ENB", "EN", "VDD"), p(1, 1, "PSENSE", "EN", "VDD"), p(1, 1, "FD", "EN", "VDD"), NTAP],
    # full-height taps keep every point of the 10 um units within 15 um of one
    [TALL_NTAP] + ([PL] * 5 + [TALL_NTAP]) * 4,
    # The kick's rows keep KB's tracks off PSENSE's and PD's, which fall at wake
    # and pulled KB 0.3 V below VSS through 19 fF.
    [PTAP, n(0.42, 4, "FD", "KF", "KS"), n(1, 1, "KS", "EN", "VSS"), n(1, 1, "KF", "KB", "VSS"),
     n(1, 1, "KB", "ENB", "VSS"), PTAP],
    [TALL_NTAP, KD, KD, KD, KD, TALL_NTAP, p(0.42, 2, "KB", "KF", "VDD"), p(0.42, 1, "KF", "KB", "VDD"), NTAP],
]

CELLS = {"ilivet_bias": BIAS, "ilivet_sense": SENSE, "ilivet_follower": FOLLOWER}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(target, exist_ok=True)
    for name, rows in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw_cell(layout, name, rows)
        layout.write(os.path.join(target, name + ".gds"))


if __name__ == "__main__":
    main()
