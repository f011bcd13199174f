import math
import sys

import klayout.db as db

# DEVICE SIZES
# W and L in um, one line for each device or matched pair of cells/gm.spice and
# cells/gm_wide.spice. Pairs give the W of one side. Each tail is one finger of
# its full width, because two fingers of half the width take another model bin
# and carry 15% more current than the schematic's device.
UNIT = {
    "tail": (6, 2), "input": (24, 8), "degeneration": (8, 1),
    "cascode": (16, 1), "load": (16, 8), "sink": (6, 4), "cm_diode": (2, 4),
    "ref_top": (3, 6), "ref_cascode": (5.7, 1), "ref_load": (5.7, 8),
    "bias_top": (3, 6), "bias_cascode": (1, 1), "bias_triode": (1, 8),
    "cm_tail": (3, 6), "cm_pair": (8, 1),
    "inverter_p": (0.84, 0.15), "inverter_n": (0.42, 0.15), "pulldown": (0.42, 0.15),
}
WIDE = dict(UNIT, tail=(8, 2), degeneration=(1.3, 1), ref_cascode=(4.2, 1), ref_load=(4.2, 8))

# SECTION CAPACITORS
# W of one side in um, all at L = 20. Banks are binary from their LSB. The
# plans give fingers per side, tier by tier, and the fingers of a part share
# its W equally. Every finger stays in the model bin of its schematic device:
# the output node's LSB is one 4.3 um finger (3 um to 5 um) and its other
# banks 8.6 um fingers, and the CL node's banks are all 7.9 um fingers (7 um
# and over). No finger is wider than 14 um, so that every point of its
# diffusion stays within 15 um of the row's tap strip. A bank split over two
# tiers has its sides swapped between them, so it stays in common centroid.
CAPACITOR_LENGTH = 20
OUTPUT_FIXED = 69.2
OUTPUT_LSB = 4.3
LOAD_FIXED = 164.4
LOAD_LSB = 7.9
OUTPUT_PLAN = [{"fixed": 4, 0: 1}, {"fixed": 4, 1: 1}, {4: 4, 2: 1}, {4: 4, 2: 1}, {3: 4}]
LOAD_PLAN = [{"fixed": 4, 4: 4}, {"fixed": 4, 4: 4}, {"fixed": 4, 4: 4}, {4: 4, 3: 4},
             {3: 4, 2: 4}, {"fixed": 4, 1: 2, 0: 1}]

# CALIBRATION SWITCHES
HOLD = (20, 0.15)
CLEAR = (2, 0.15)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}

# PITCHES AND SPACES
CONTACT = 0.17
GATE_SPACE = 0.10       # diffusion contact to gate
END = 0.06 + CONTACT + GATE_SPACE
INNER = 2 * GATE_SPACE + CONTACT
GAP = 0.30              # diffusion to diffusion or tap
TAP = 0.41
STRAP = 0.32            # met1 straps and met2 tracks, wide enough for via1 pads
TRACK = 0.50
TRUNK = 0.60
ROW_SPACE = 1.40        # keeps wells of different nets apart
WELL = 0.30

layout = db.Layout()
layout.dbu = 0.001


def grid(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def floor_grid(value):
    return math.floor(value * 200 + 1e-6) / 200


def column(cell, x, y1, y2, enclosure):
    """Contacts from diffusion to met1 along a strip, returns the bottom of its met1."""
    count = int((y2 - y1 - 2 * enclosure - CONTACT) / 0.34 + 1e-6) + 1
    span = CONTACT + (count - 1) * 0.34
    start = y1 + enclosure + floor_grid((y2 - y1 - 2 * enclosure - span) / 2)
    for k in range(count):
        box(cell, "licon", x - 0.085, start + k * 0.34, x + 0.085, start + k * 0.34 + CONTACT)
    li1, li2 = start - 0.1, start + span + 0.1
    box(cell, "li", x - 0.085, li1, x + 0.085, li2)
    mcons = int((li2 - li1 - CONTACT) / 0.36 + 1e-6) + 1
    first = li1 + floor_grid((li2 - li1 - CONTACT - (mcons - 1) * 0.36) / 2)
    for k in range(mcons):
        box(cell, "mcon", x - 0.085, first + k * 0.36, x + 0.085, first + k * 0.36 + CONTACT)
    return first - 0.06


# ROWS
# A row is one run of diffusion islands in one well, with a dummy finger and a
# tap at each end. An island is (W, L, nets) with nets "s g d g s ...".

class Row:
    def __init__(self, kind, body, islands):
        self.kind, self.body = kind, body
        first, last = islands[0], islands[-1]
        self.islands = [(first[0], first[1], [body] * 3)] + \
            [(w, l, nets.split()) for w, l, nets in islands] + [(last[0], last[1], [body] * 3)]
        self.height = max(w for w, _, _ in self.islands)
        self.width = 2 * (WELL + TAP + GAP) - GAP + sum(
            2 * END + len(n) // 2 * l + (len(n) // 2 - 1) * INNER + GAP for _, l, n in self.islands)

    def draw(self, cell, x0, y_diff, y_gate, straps, gates):
        well = self.kind != "n"
        implant, tap_implant = ("psdm", "nsdm") if well else ("nsdm", "psdm")
        x = x0 + WELL
        strip = y_diff + self.height + GAP
        self.tap(cell, x, y_diff, strip + TAP - y_diff, tap_implant, straps)
        x += TAP + GAP
        first = x
        gate_x = []
        for w, l, nets in self.islands:
            fingers = len(nets) // 2
            right = x + 2 * END + fingers * l + (fingers - 1) * INNER
            box(cell, "diff", x, y_diff, right, y_diff + w)
            for k, net in enumerate(nets[::2]):
                cx = x + 0.145 + k * (l + INNER)
                straps.append((net, cx, column(cell, cx, y_diff, y_diff + w, 0.06)))
            for k, net in enumerate(nets[1::2]):
                gx = x + END + k * (l + INNER)
                cx = gx + l / 2
                box(cell, "poly", gx, y_gate - 0.165, gx + l, y_diff + w + 0.13)
                if l < 0.27:
                    box(cell, "poly", cx - 0.135, y_gate - 0.165, cx + 0.135, y_gate + 0.165)
                square(cell, "licon", cx, y_gate, CONTACT)
                box(cell, "li", cx - 0.085, y_gate - 0.185, cx + 0.085, y_gate + 0.185)
                square(cell, "mcon", cx, y_gate, CONTACT)
                gates.append((net, cx, y_gate + 0.145))
                gate_x.append(cx)
            x = right + GAP
        last = x - GAP
        box(cell, implant, first - 0.15, y_diff - 0.125, last + 0.15, strip - 0.15)
        box(cell, "npc", min(gate_x) - 0.185, y_gate - 0.185, max(gate_x) + 0.185, y_gate + 0.185)
        if self.kind == "plvt":
            box(cell, "lvtn", first - 0.18, y_diff - 0.18, last + 0.18, y_diff + self.height + 0.18)
        self.tap(cell, x, y_diff, strip + TAP - y_diff, tap_implant, straps)

        # Tap strip along the row, so that no diffusion is 15 um from a tap
        box(cell, "tap", x0 + WELL, strip, x + TAP, strip + TAP)
        box(cell, tap_implant, x0 + WELL - 0.125, strip - 0.15, x + TAP + 0.125, strip + TAP + 0.125)
        box(cell, "li", x0 + WELL, strip + 0.07, x + TAP, strip + TAP - 0.07)
        for k in range(int((x - x0 - WELL - TAP) / 1.0)):
            cx = x0 + WELL + TAP + 0.5 + k
            box(cell, "licon", cx - 0.085, strip + 0.12, cx + 0.085, strip + 0.29)
        if well:
            box(cell, "nwell", x0, y_diff - WELL, x + TAP + WELL, strip + TAP + WELL)

    def tap(self, cell, x, y, height, implant, straps):
        box(cell, "tap", x, y, x + TAP, y + height)
        box(cell, implant, x - 0.15, y - 0.125, x + TAP + 0.15, y + height + 0.125)
        straps.append((self.body, x + TAP / 2, column(cell, x + TAP / 2, y, y + height, 0.12)))


# CELLS
# Tiers of rows stacked upwards, each with its gate tracks below and its
# source and drain tracks above. Nets that leave a tier, and the ports, run
# in met1 trunks at the right and end on the top edge.

def build(name, tiers, ports):
    cell = layout.create_cell(name)
    channels = []
    y = 0.0
    right = 0.0
    for rows in tiers:
        straps, gates = [], []
        gate_nets = []
        for row in rows:
            for _, _, nets in row.islands:
                for net in nets[1::2]:
                    if net not in gate_nets:
                        gate_nets.append(net)
        y_gate = y + 0.46 + (len(gate_nets) - 1) * TRACK + 0.7
        y_diff = y_gate + 0.085 + 0.35
        x = 0.0
        for row in rows:
            row.draw(cell, x, y_diff, y_gate, straps, gates)
            x += row.width + ROW_SPACE
        right = max(right, x - ROW_SPACE)
        strap_nets = []
        for net, _, _ in straps:
            if net not in strap_nets:
                strap_nets.append(net)
        height = max(row.height for row in rows)
        gate_y = {net: y_gate - 0.7 - k * TRACK for k, net in enumerate(gate_nets)}
        strap_y = {net: y_diff + height + GAP + TAP + 0.6 + k * TRACK for k, net in enumerate(strap_nets)}
        channels.append((gates, gate_y, -1))
        channels.append((straps, strap_y, 1))
        y = max(strap_y.values()) + 0.46

    top = y
    seen = {}
    for _, tracks, _ in channels:
        for net in tracks:
            seen[net] = seen.get(net, 0) + 1
    trunks = list(ports) + [net for net in seen if seen[net] > 1 and net not in ports]
    trunk_x = {net: right + 1.0 + k * TRUNK for k, net in enumerate(trunks)}

    spans = {}
    for stubs, tracks, direction in channels:
        for net, x, y_end in stubs:
            y_track = tracks[net]
            if direction > 0:
                box(cell, "met1", x - STRAP / 2, y_end, x + STRAP / 2, y_track + STRAP / 2)
            else:
                box(cell, "met1", x - STRAP / 2, y_track - STRAP / 2, x + STRAP / 2, y_end)
            square(cell, "via", x, y_track, 0.15)
        for net, y_track in tracks.items():
            xs = [x for n, x, _ in stubs if n == net]
            if net in trunk_x:
                xs.append(trunk_x[net])
                square(cell, "via", trunk_x[net], y_track, 0.15)
                low, high = spans.get(net, (y_track, y_track))
                spans[net] = (min(low, y_track), max(high, y_track))
            box(cell, "met2", min(xs) - STRAP / 2, y_track - STRAP / 2, max(xs) + STRAP / 2, y_track + STRAP / 2)
    for net, x in trunk_x.items():
        low, high = spans[net]
        box(cell, "met1", x - STRAP / 2, low - STRAP / 2, x + STRAP / 2, top if net in ports else high + STRAP / 2)
    pins = {net: trunk_x[net] for net in ports}
    return cell, max(trunk_x.values()) + 1.0, top, pins


def transconductor(name, s):
    def half(key, parts):
        return s[key][0] / parts
    wl, ll = half("load", 2), s["load"][1]
    ws, ls = half("sink", 2), s["sink"][1]
    wc, lc = half("cascode", 4), s["cascode"][1]
    wi, li = half("input", 4), s["input"][1]
    wd, ld = s["degeneration"]
    degeneration = [(wd / 4, ld, "sp inp mid inp sp")] if wd >= 1.68 else [(wd / 2, ld, "sp inp mid")]
    degeneration_n = [(w, l, n.replace("sp", "sn").replace("inp", "inn")) for w, l, n in degeneration]
    wm, lm = half("cm_pair", 2), s["cm_pair"][1]
    side_a = Row("plvt", "sp", [(wi, li, "sp inp outn inp sp")] + degeneration)
    side_b = Row("plvt", "sn", [(wi, li, "sn inn outp inn sn")] + degeneration_n)
    side_b2 = Row("plvt", "sn", [(wi, li, "sn inn outp inn sn")] + degeneration_n)
    side_a2 = Row("plvt", "sp", [(wi, li, "sp inp outn inp sp")] + degeneration)
    tiers = [
        [Row("n", "vss", [(wl, ll, "xp nref vss nref xn nref vss nref xp")])],
        [Row("n", "vss", [(ws, ls, "xp ncm vss ncm xn ncm vss ncm xp"), (*s["cm_diode"], "vss ncm ncm")]),
         Row("n", "vss", [(wc, lc, "xp ncas outp ncas xp"), (wc, lc, "xn ncas outn ncas xn ncas outn ncas xn"),
                          (wc, lc, "xp ncas outp ncas xp")])],
        [Row("n", "vss", [(*s["ref_cascode"], "nref ncas nrx"), (*s["bias_cascode"], "ncas ncas cbx"),
                          (*s["ref_load"], "nrx nref vss"), (*s["bias_triode"], "cbx ncas vss"),
                          (*s["inverter_n"], "enb en vss"), (*s["pulldown"], "vss enb nref"),
                          (*s["pulldown"], "ncm enb vss enb ncas")]),
         Row("plvt", "cmsp", [(wm, lm, "vss outp cmsp vcm ncm vcm cmsp outp vss")]),
         Row("plvt", "cmsn", [(wm, lm, "vss outn cmsn vcm ncm vcm cmsn outn vss")])],
        [Row("p", "vdda", [(*s["tail"], "sp vbp vdda vbp sn"), (*s["ref_top"], "nref vbp vdda"),
                           (*s["bias_top"], "vdda vbp ncas"), (*s["cm_tail"], "cmsp vbp vdda vbp cmsn"),
                           (*s["inverter_p"], "vdda en enb")])],
        [side_a, side_b],
        [side_b2, side_a2],
    ]
    return build(name, tiers, ["inp", "inn", "outp", "outn", "vcm", "vbp", "en", "vdda", "vss"])


def capacitors(name, a, b, fixed, lsb, plan):
    # Every island in common centroid, the next tier with its sides swapped
    widths = {"fixed": fixed, **{k: lsb * 2 ** k for k in range(5)}}
    fingers = {}
    for tier in plan:
        for part, count in tier.items():
            fingers[part] = fingers.get(part, 0) + count
    patterns = {1: "ab", 2: "abba", 4: "abbabaab"}
    tiers = []
    for k, tier in enumerate(plan):
        islands = []
        for part, count in tier.items():
            order = patterns[count] if k % 2 == 0 else patterns[count].translate(str.maketrans("ab", "ba"))
            terminal = "vdda" if part == "fixed" else f"t{part}"
            nets = " ".join(f"{terminal} {a if c == 'a' else b}" for c in order) + f" {terminal}"
            islands.append((widths[part] / fingers[part], CAPACITOR_LENGTH, nets))
        tiers.append([Row("plvt", "vdda", islands)])
    return build(name, tiers, [a, b, "vdda", "t0", "t1", "t2", "t3", "t4"])


def switches(name):
    row = Row("n", "vss", [(*HOLD, "hp cal outp"), (*HOLD, "outn cal hn"), (*CLEAR, "clp clr cln")])
    return build(name, [[row]], ["outp", "outn", "hp", "hn", "cal", "clp", "cln", "clr", "vss"])


# TOP CELL
# Two rows of cells face a channel of met2 buses, and the upper row is
# mirrored. The upper row is shifted until its pin drops never meet those of
# the lower row.

def main(path):
    gm = transconductor("gm", UNIT)
    wide = transconductor("gm_wide", WIDE)
    cap_out = capacitors("cap_output", "outp", "outn", OUTPUT_FIXED, OUTPUT_LSB, OUTPUT_PLAN)
    cap_load = capacitors("cap_load", "clp", "cln", LOAD_FIXED, LOAD_LSB, LOAD_PLAN)
    switch = switches("switches")
    top = layout.create_cell("biquad")

    ports = ["inp", "inn", "outp", "outn", "clp", "cln", "vcm", "vbp", "en", "t0", "t1", "t2", "t3", "t4",
             "cal", "clr", "hp", "hn", "vdda", "vss"]
    gm1 = {p: p for p in ["inp", "inn", "outp", "outn", "vcm", "vbp", "en", "vdda", "vss"]}
    gm2 = dict(gm1, inp="outp", inn="outn", outp="outn", outn="outp")
    gm4 = dict(gm1, inp="outp", inn="outn", outp="clp", outn="cln")
    gm3 = dict(gm1, inp="clp", inn="cln", outp="outn", outn="outp")
    lower = [(gm, gm1)] * 8 + [(cap_out, None), (switch, None)]
    upper = [(gm, gm1)] * 2 + [(gm, gm3), (wide, gm2), (wide, gm4), (wide, gm4), (wide, gm2), (gm, gm3),
                               (cap_load, None)]
    buses = ["vss", "vdda", "vbp", "en", "vcm", "inp", "inn", "clp", "cln", "outp", "outn",
             "t0", "t1", "t2", "t3", "t4", "cal", "clr", "hp", "hn"]
    channel_low = max(c[2] for c, _ in lower)
    bus_y = {net: channel_low + 1.0 + k * 0.8 for k, net in enumerate(buses)}
    channel_high = channel_low + 1.0 + len(buses) * 0.8 + 0.5
    drops = {net: [] for net in buses}

    def place(row, mirror, shift, insert):
        x = shift
        for (ref, width, height, pins), mapping in row:
            if insert:
                if mirror:
                    trans = db.Trans(db.Trans.M0, grid(x), grid(channel_high + height))
                else:
                    trans = db.Trans(grid(x), grid(channel_low - height))
                top.insert(db.CellInstArray(ref.cell_index(), trans))
            for port, px in pins.items():
                net = mapping[port] if mapping else port
                yield net, x + px
            x += width + 2.0

    def clash(shift):
        lower_drops = list(place(lower, False, 0.0, False))
        for net, x in place(upper, True, shift, False):
            for other, x_low in lower_drops:
                if abs(x - x_low) < STRAP + 0.2 and bus_y[net] - bus_y[other] < STRAP + 0.2:
                    return True
        return False

    shift = next(k * 0.5 for k in range(200) if not clash(k * 0.5))
    for net, x in place(lower, False, 0.0, True):
        drops[net].append((x, False))
    for net, x in place(upper, True, shift, True):
        drops[net].append((x, True))
    for net, points in drops.items():
        y = bus_y[net]
        for x, mirror in points:
            if mirror:
                box(top, "met1", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, channel_high)
            else:
                box(top, "met1", x - STRAP / 2, channel_low, x + STRAP / 2, y + STRAP / 2)
            square(top, "via", x, y, 0.15)
        xs = [x for x, _ in points]
        box(top, "met2", min(xs) - STRAP / 2, y - STRAP / 2, max(xs) + STRAP / 2, y + STRAP / 2)

    # PORT LABELS
    for net in ports:
        x = min(x for x, _ in drops[net]) - STRAP / 2 + 0.1
        y = bus_y[net]
        box(top, "met2_pin", x - 0.1, y - STRAP / 2, x + 0.5, y + STRAP / 2)
        top.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.Text(net, db.Trans(grid(x + 0.1), grid(y))))
        top.shapes(layout.layer(*LAYERS["met2_pin"])).insert(db.Text(net, db.Trans(grid(x + 0.1), grid(y))))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/biquad.gds")
