# ------------------------------------------------------------------------
# kv_ota1.py  layout of the telescopic OTA with its CMFB
# ------------------------------------------------------------------------
import math
import sys

import gdstk

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
METALS = [LI, MET1, MET2, MET3, MET4]
TEXT = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5)}

# ---- stack pads and cuts, per level ----------------------------------------
PAD = [0.35, 0.40, 0.40, 0.50, 0.50]
CUT = [(MCON, 0.17), (VIA1, 0.15), (VIA2, 0.20), (VIA3, 0.20)]
WIRE = 0.40
SPINE = 0.50

top = gdstk.Cell("kv_ota1")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(text, level, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[level][0],
                        texttype=TEXT[level][1]))


def stack(x, y, low, high):
    for level in range(low, high + 1):
        square(METALS[level], x, y, PAD[level])
    for level in range(low, high):
        square(CUT[level][0], x, y, CUT[level][1])


def positions(start, end, size, pitch):
    count = max(1, math.floor((end - start - size) / pitch + 1e-6) + 1)
    first = (start + end) / 2 - (count - 1) * pitch / 2
    return [snap(first + index * pitch) for index in range(count)]


# ---- spines: vertical metal3, one per net ----------------------------------
spine_x = {}
spine_taps = {}


def spines(names, x0, step):
    for index, name in enumerate(names):
        spine_x[name] = x0 + index * step
        spine_taps[name] = []


def connect(spine, level, y, xs):
    """Horizontal wire on metal1 or metal2 from the points xs to a spine."""
    x = spine_x[spine]
    span = list(xs) + [x]
    box(METALS[level], min(span) - WIRE / 2, y - WIRE / 2, max(span) + WIRE / 2, y + WIRE / 2)
    stack(x, y, level, 3)
    spine_taps[spine].append(y)


def draw_spines():
    for name, x in spine_x.items():
        if spine_taps[name]:
            ys = spine_taps[name]
            box(MET3, x - SPINE / 2, min(ys) - 0.3, x + SPINE / 2, max(ys) + 0.3)


# ---- finger rows -------------------------------------------------------------
def row_width(islands, length, sd=0.5, gap=0.8):
    return sum(len(nets) * sd + len(fingers) * length + gap for nets, fingers in islands) - gap


def finger_row(x0, y0, width, length, islands, tracks=None, pmos=False, lvt=False, sd=0.5,
               gap=0.8):
    """Islands of (strip nets, gates); a gate is (net, side, bus level), or None for a
    dummy tied to the strip beside it. x0 None centres the row in the core."""
    if x0 is None:
        x0 = snap((CORE - row_width(islands, length, sd, gap)) / 2)
    strips, gates, x = [], [], x0
    for nets, fingers in islands:
        x1 = x + len(nets) * sd + len(fingers) * length
        box(DIFF, x, y0, x1, y0 + width)
        strips += [(x + index * (sd + length) + sd / 2, net) for index, net in enumerate(nets)]
        gates += [(x + sd + index * (sd + length), gate, nets[index])
                  for index, gate in enumerate(fingers)]
        x = x1 + gap
    x1 = x - gap
    box(PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    if lvt:
        box(LVTN, x0 - 0.3, y0 - 0.3, x1 + 0.3, y0 + width + 0.3)

    # source and drain strips
    cuts = positions(y0 + 0.1, y0 + width - 0.1, 0.17, 0.36)
    for cx, net in strips:
        for cy in cuts:
            square(LICON, cx, cy, 0.17)
            square(MCON, cx, cy, 0.17)
        box(LI, cx - 0.085, cuts[0] - 0.165, cx + 0.085, cuts[-1] + 0.165)
        box(MET1, cx - 0.16, cuts[0] - 0.145, cx + 0.16, cuts[-1] + 0.145)
        if tracks and net in tracks:
            square(VIA1, cx, y0 + tracks[net], 0.15)

    # gates, pads on one side, buses one or two levels out
    buses, npc = {}, {}
    for gx, gate, beside in gates:
        net, side, level = gate if gate else (None, "top", 0)
        cx = gx + length / 2
        pad_y = y0 + width + 0.25 if side == "top" else y0 - 0.42
        outward = 1 if side == "top" else -1
        box(POLY, gx, y0 - (0.13 if side == "top" else 0.5),
            gx + length, y0 + width + (0.5 if side == "top" else 0.13))
        if length < 0.27:
            box(POLY, cx - 0.135, pad_y - 0.08, cx + 0.135, pad_y + 0.25)
        xs = positions(gx + 0.05, gx + length - 0.05, 0.17, 0.36) if length >= 0.27 else [cx]
        for px in xs:
            box(LICON, px - 0.085, pad_y, px + 0.085, pad_y + 0.17)
        box(LI, xs[0] - 0.175, pad_y, xs[-1] + 0.175, pad_y + 0.17)
        span = npc.setdefault(side, [pad_y, cx, cx])
        span[1], span[2] = min(span[1], cx), max(span[2], cx)
        centre = pad_y + 0.085

        # Dummy gates go to their own strip, so all three terminals share one net
        # and LVS drops them.
        if net is None:
            y = y0 + tracks[beside]
            box(LI, cx - 0.085, y - 0.175, cx + 0.085, centre)
            stack(cx, y, 0, 1)
            square(VIA1, cx, y, 0.15)
        elif level == 0:
            for px in xs:
                square(MCON, px, centre, 0.17)
            buses.setdefault(net, [centre]).extend([xs[0] - 0.1, xs[-1] + 0.1])
        else:
            y = centre + outward * 0.8 * level
            box(LI, cx - 0.085, min(y, centre), cx + 0.085, max(y, centre))
            stack(cx, y, 0, 1)
            buses.setdefault(net, [y]).append(cx)
    for pad_y, left, right in npc.values():
        box(NPC, left - length / 2 - 0.3, pad_y - 0.1, right + length / 2 + 0.3, pad_y + 0.27)
    for net, (y, *xs) in buses.items():
        box(MET1, min(xs) - 0.2, y - WIRE / 2, max(xs) + 0.2, y + WIRE / 2)
    nets = {}
    for cx, net in strips:
        nets.setdefault(net, []).append(cx)
    return nets, buses


def tap_strip(x0, x1, y, ntap=False):
    """Substrate or well tie; connect() draws its metal1 rail."""
    box(TAP, x0, y - 0.25, x1, y + 0.25)
    box(NSDM if ntap else PSDM, x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)
    xs = positions(x0 + 0.1, x1 - 0.1, 0.17, 0.36)
    for x in xs:
        square(LICON, x, y, 0.17)
        square(MCON, x, y, 0.17)
    box(LI, xs[0] - 0.175, y - 0.085, xs[-1] + 0.175, y + 0.085)
    return [x0, x1]


def mim(x, y, side, plate=True):
    """cap_mim_m3_1: capm square on a metal3 plate, metal4 top plate through via3."""
    box(CAPM, x, y, x + side, y + side)
    if plate:
        box(MET3, x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    box(MET4, x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)
    for vx in positions(x + 0.3, x + side - 0.3, 0.2, 0.8):
        for vy in positions(y + 0.3, y + side - 0.3, 0.2, 0.8):
            square(VIA3, vx, vy, 0.2)


# ---- floorplan -------------------------------------------------------------
CORE = 29.7
SX = 39.5
spines(["tail", "dn1", "up1", "inp", "inn", "vcn", "vcp", "vbp", "vss", "vdd"], -1.5, -1.0)
spines(["dn2", "up2", "outp", "outn", "vbn", "vdd_r", "cmfb"], CORE + 1.5, 1.0)


def strap(y0, tracks, nets, buses):
    for net in tracks:
        if net in nets:
            connect(net, 2, y0 + tracks[net], nets[net])
    for net, (y, *xs) in buses.items():
        connect(net, 1, y, xs)


# ---- substrate ties --------------------------------------------------------
rail = tap_strip(0, SX + 16.5, 0.25)
connect("vss", 1, 0.25, rail)

# ---- tail, XM9 (vbn) and XM10 (cmfb) as ABBA, dummies at the ends ------------
y = 1.8
A, B = ("vbn", "top", 0), ("cmfb", "bottom", 0)
tracks = {"vss": 10.0, "tail": 6.0}
strap(y, tracks, *finger_row(None, y, 12, 2,
                             [(["vss", "vss", "tail", "vss", "tail", "vss", "vss"],
                               [None, A, B, B, A, None])], tracks))

rail = tap_strip(0, CORE, 15.15)
connect("vss", 1, 15.15, rail)

# ---- input pair, common centroid: ABBAABBAAB over BAABBAABBA -----------------
P, N = ("inp", "top", 0), ("inn", "bottom", 0)
tracks = {"tail": 1.5, "dn1": 3.5, "dn2": 5.5}
for y, (a, b), (ga, gb) in ((16.6, ("dn1", "dn2"), (P, N)), (28.6, ("dn2", "dn1"), (N, P))):
    strips = [a, a, "tail", b, "tail", a, "tail", b, "tail", a, "tail", b, b]
    fingers = [None, ga, gb, gb, ga, ga, gb, gb, ga, ga, gb, None]
    strap(y, tracks, *finger_row(None, y, 10, 1, [(strips, fingers)], tracks))

rail = tap_strip(0, CORE, 39.65)
connect("vss", 1, 39.65, rail)

# ---- NMOS cascodes XM3/XM4, ABBA -----------------------------------------
y = 41.0
G = ("vcn", "top", 0)
tracks = {"dn1": 1.5, "dn2": 3.5, "outn": 5.5, "outp": 7.5}
strap(y, tracks, *finger_row(None, y, 10, 1,
                             [(["dn1", "outn"], [G]), (["dn2", "outp", "dn2"], [G, G]),
                              (["outn", "dn1"], [G])], tracks))

# ---- n-well: PMOS cascodes and loads ------------------------------------------
box(NWELL, -0.6, 52.1, CORE + 0.6, 77.3)
rail = tap_strip(0, CORE, 52.6, ntap=True)
connect("vdd", 1, 52.6, rail)
connect("vdd_r", 1, 52.6, rail)

# ---- lvt PMOS cascodes XM5/XM6, ABBAABBA in islands --------------------------
y = 53.7
G = ("vcp", "top", 0)
tracks = {"up1": 1.5, "up2": 3.5, "outn": 5.5, "outp": 7.5}
side_a = ["up1", "outn", "up1"]
pair_b = ["up2", "outp", "up2", "outp", "up2"]
strap(y, tracks, *finger_row(None, y, 10, 1,
                             [(side_a, [G] * 2), (pair_b, [G] * 4),
                              (["up1", "outn", "up1", "outn", "up1"], [G] * 4),
                              (pair_b, [G] * 4), (side_a, [G] * 2)],
                             tracks, pmos=True, lvt=True))

# ---- PMOS loads XM7/XM8, ABBAAB -------------------------------------------
y = 65.7
G = ("vbp", "bottom", 0)
tracks = {"vdd": 1.5, "up1": 4.5, "up2": 7.5}
strap(y, tracks, *finger_row(None, y, 10, 4,
                             [(["up1", "vdd", "up2", "vdd", "up1", "vdd", "up2"], [G] * 6)],
                             tracks, pmos=True))

rail = tap_strip(0, CORE, 76.5, ntap=True)
connect("vdd", 1, 76.5, rail)
connect("vdd_r", 1, 76.5, rail)

# ---- CMFB switches: NMOS row, PMOS row above, strips joined in metal2 ---------
islands = [("vcm", "crp", "outp"), ("vbn", "crb1", "cmfb"),
           ("vcm", "crn", "outn"), ("vbn", "crb2", "cmfb")]
finger_row(SX, 2.3, 0.5, 0.15, [(list(nets), [("p1", "bottom", 0), ("p2", "bottom", 1)])
                                for nets in islands], lvt=True, sd=0.7, gap=2.1)
finger_row(SX + 0.1, 8.0, 1.0, 0.35, [(list(nets), [("p1b", "top", 0), ("p2b", "top", 1)])
                                      for nets in islands],
           pmos=True, lvt=True, gap=2.3)
box(NWELL, SX - 0.6, 7.6, SX + 16.5, 11.7)
rail = tap_strip(SX - 0.2, SX + 16.2, 11.0, ntap=True)
connect("vdd_r", 1, 11.0, rail)

track_y = {"vcm": 3.8, "vbn": 4.6, "cmfb": 5.4, "outp": 6.2, "outn": 7.0}
cap_y = {"crp": 15.9, "crn": 15.9, "crb1": 12.6, "crb2": 12.6}
joined = {}
for index, nets in enumerate(islands):
    for offset, net in zip((0.35, 1.2, 2.05), nets):
        x = SX + 4.5 * index + offset
        square(VIA1, x, 2.55, 0.15)
        square(VIA1, x, 8.5, 0.15)
        if net in cap_y:
            box(MET2, x - 0.15, 2.35, x + 0.15, cap_y[net] + 0.2)
            stack(x, cap_y[net], 2, 3 if net.startswith("crb") else 4)
        else:
            box(MET2, x - 0.15, 2.35, x + 0.15, 8.7)
            square(VIA1, x, track_y[net], 0.15)
            joined.setdefault(net, []).append(x)
for net, xs in joined.items():
    if net == "vcm":
        box(MET1, SX, track_y[net] - WIRE / 2, max(xs) + 0.2, track_y[net] + WIRE / 2)
        label("vcm", 1, SX + 0.2, track_y[net])
    else:
        connect(net, 1, track_y[net], xs)

# ---- CMFB capacitors ---------------------------------------------------------
# Metal3 that is not a plate must stay 1.34 um from capm (Magic's capm.11), so
# the top plates reach their nets through metal4.

# refresh capacitors Cr1 and Cr2
for index in range(2):
    x = SX + 3.0 + 9.0 * index
    mim(x, 13.5, 4.85)
    box(MET3, x - 0.2, 12.3, x + 5.05, 13.4)
    x_top = SX + 1.2 + 9.0 * index
    box(MET4, x_top - 0.3, 15.6, x + 0.5, 16.2)

# Cc1 and Cc2 on one cmfb plate
box(MET3, SX + 2.8, 20.3, SX + 13.05, 41.9)
for y, net in ((20.5, "outp"), (31.85, "outn")):
    mim(SX + 3.0, y, 9.85, plate=False)
    x = spine_x[net]
    box(MET4, x - 0.3, y + 4.6, SX + 3.6, y + 5.2)
    stack(x, y + 4.9, 3, 4)
    spine_taps[net].append(y + 4.9)
box(MET3, spine_x["cmfb"], 30.85, SX + 2.9, 31.35)
spine_taps["cmfb"].append(31.1)

draw_spines()

# ---- labels ------------------------------------------------------------------
for name, x in spine_x.items():
    if name != "vdd_r":
        ys = spine_taps[name]
        label(name, 3, x, (min(ys) + max(ys)) / 2)
label("p1", 1, SX + 0.6, 1.965)
label("p2", 1, SX + 1.45, 1.165)
label("p1b", 1, SX + 0.6, 9.335)
label("p2b", 1, SX + 1.45, 10.135)

library = gdstk.Library(unit=1e-6, precision=5e-9)
library.add(top)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/kv_ota1.gds")
