#!/usr/bin/env python3
# Draws vecgen from the kit's PCells and writes the GDS named on the command line
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LIB = db.Library.library_by_name("SG13_dev")
LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
TOP = LAYOUT.create_cell("vecgen")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "psd": (14, 0),
          "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "tgo": (44, 0), "via3": (49, 0), "m4": (50, 0),
          "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
# size, space, enclosure, and the wider space that one direction of a large array needs (Cnt.b1, Vn.b1)
CUTS = {"cont": (0.16, 0.18, 0.07, 0.20, 4), "via1": (0.19, 0.22, 0.06, 0.29, 3),
        "via2": (0.19, 0.22, 0.06, 0.29, 3), "via3": (0.19, 0.22, 0.06, 0.29, 3),
        "via4": (0.19, 0.22, 0.06, 0.29, 3), "topvia1": (0.42, 0.42, 0.42, 0.42, 9)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PAD = {"m1": 0.45, "m2": 0.45, "m3": 0.45, "m4": 0.45, "m5": 0.7, "tm1": 1.7}


def grid(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    TOP.shapes(LAYOUT.layer(*LAYERS[layer])).insert(box.to_itype(LAYOUT.dbu))


def label(name, layer, x, y):
    TOP.shapes(LAYOUT.layer(LAYERS[layer][0], 25)).insert(db.DText(name, db.DTrans(x, y)).to_itype(LAYOUT.dbu))


def cuts(kind, x1, y1, x2, y2):
    size, space, inset, wide, most = CUTS[kind]
    x1, y1, x2, y2 = x1 + inset, y1 + inset, x2 - inset, y2 - inset

    def count(length, gap):
        return max(1, int((length - size) / (size + gap) + 1e-6) + 1)

    nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    xspace = space
    if nx > most and ny > most:
        xspace = wide
        nx = count(x2 - x1, wide)
    x0 = grid((x1 + x2 - nx * (size + xspace) + xspace) / 2)
    y0 = grid((y1 + y2 - ny * (size + space) + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + xspace), y0 + j * (size + space)
            rect(kind, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    """The same box on every metal from low to high, with arrays of vias between."""
    first, last = METALS.index(low), METALS.index(high)
    for k in range(first, last + 1):
        rect(METALS[k], x1, y1, x2, y2)
        if k < last:
            cuts(VIAS[k], x1, y1, x2, y2)


def via(x, y, low, high):
    """One via of each level at a point, on the smallest pads."""
    first, last = METALS.index(low), METALS.index(high)
    for k in range(first, last + 1):
        half = PAD[METALS[k]] / 2
        rect(METALS[k], x - half, y - half, x + half, y + half)
        if k < last:
            half = CUTS[VIAS[k]][0] / 2
            rect(VIAS[k], grid(x - half), grid(y - half), grid(x - half) + 2 * half, grid(y - half) + 2 * half)


def frame(layer, x1, y1, x2, y2, width):
    rect(layer, x1, y1, x2, y1 + width)
    rect(layer, x1, y2 - width, x2, y2)
    rect(layer, x1, y1, x1 + width, y2)
    rect(layer, x2 - width, y1, x2, y2)


def contact_ring(x1, y1, x2, y2, splits=()):
    frame("m1", x1, y1, x2, y2, 0.5)
    cuts("cont", x1, y1, x2, y1 + 0.5)
    cuts("cont", x1, y2 - 0.5, x2, y2)
    for left in (x1, x2 - 0.5, *splits):
        rect("m1", left, y1, left + 0.5, y2)
        cuts("cont", left, y1 + 0.6, left + 0.5, y2 - 0.6)


def ptap_ring(x1, y1, x2, y2):
    frame("activ", x1, y1, x2, y2, 0.5)
    frame("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, 0.7)
    contact_ring(x1, y1, x2, y2)


def device(name, x, y, turn=False, **params):
    declaration = LIB.layout().pcell_declaration(name)
    index = LAYOUT.add_pcell_variant(LIB, declaration.id(), params)
    trans = db.DCplxTrans(1, 90 if turn else 0, False, x, y)
    TOP.insert(db.DCellInstArray(index, trans))
    return LAYOUT.cell(index), trans


def npn_row(x, y, nx, roles):
    """HBTs on shared, contacted substrate rings. Role 'd' is a dummy with every terminal on the ring's ground,
    which LVS drops, and 'l' or 'r' takes the base out at that end."""
    span = (nx - 1) * 1.85
    pitch = span + 5.8
    actives = []
    for k, role in enumerate(roles):
        ox = x + k * pitch
        device("npn13G2", ox, y, Nx=nx)
        if role == "d":
            rect("m1", ox - 3.15, y - 3.13, ox + span + 3.15, y + 3.58)
            continue
        base = ox - 1.85 if role == "l" else ox + span + 1.85
        rect("m1", base, y - 1.26, ox - 0.975 if role == "l" else ox + span + 0.975, y - 1.02)
        via(base, y - 1.14, "m1", "m3")
        actives.append({"x1": ox - 0.925, "x2": ox + span + 0.925, "mid": ox + span / 2, "base": base,
                        "c": (y + 1.02, y + (1.25 if nx == 1 else 1.46)), "e": (y - 0.785, y + 0.77)})
    right = x + (len(roles) - 1) * pitch + span + 3.15
    contact_ring(x - 3.15, y - 3.13, right, y + 3.58, [x + k * pitch - 3.15 for k in range(1, len(roles))])
    return actives, (x - 3.15, y - 3.13, right, y + 3.58)


def resistor(x, y, w, l, turn=False):
    """rppd and its two Metal1 pins, bottom then top (left then right when turned)."""
    cell, trans = device("rppd", x, y, turn, w=f"{w}u", l=f"{l}u", b="0")
    pins = [trans * shape.dbbox() for shape in cell.shapes(LAYOUT.layer(8, 2)).each()]
    return sorted(((p.left, p.bottom, p.right, p.top) for p in pins), key=lambda p: p[0] + p[1])


def capacitor(x, y, size):
    device("cmim", x, y, w=f"{size}u", l=f"{size}u")


def mos(x, y, w, ng):
    """sg13_hv_nmos with its fingers joined. The PCell leaves them apart, so the gates get a poly bar with
    contacts at both ends, the sources a strap below and the drains a strap above."""
    cell, _ = device("nmosHV", x, y, w=f"{w}u", l="0.45u", ng=str(ng))
    top = y + cell.dbbox_per_layer(LAYOUT.layer(1, 0)).height()
    right = x + ng * 0.83 + 0.3
    rect("poly", x - 1.3, top + 0.18, right + 1.3, top + 0.56)
    rect("tgo", x - 1.7, y - 0.52, right + 1.7, top + 0.9)
    for pad in (x - 1.3, right + 0.5):
        cuts("cont", pad, top + 0.18, pad + 0.8, top + 0.56)
        stack(pad, top + 0.18, pad + 0.8, top + 0.56, "m1", "m3")
    for k in range(ng + 1):
        strip = x + 0.07 + k * 0.83
        if k % 2 == 0:
            rect("m1", strip, y - 0.8, strip + 0.16, y)
        else:
            rect("m1", strip, top, strip + 0.16, top + 1.3)
    source = (x + 0.07, y - 1.4, right - 0.07, y - 0.8)
    drain = (x + 0.9, top + 1.3, right - 0.9, top + 1.9)
    rect("m1", *source)
    rect("m1", *drain)
    ring = (x - 3.2, y - 2.9, right + 3.2, top + 3.4)
    ptap_ring(*ring)
    return {"source": source, "drain": drain, "ring": ring}


def jumper(x1, x2, low, high):
    """Metal2 between two Metal1 spans (y1, y2), over x1..x2, with vias at both ends."""
    rect("m2", x1, min(low[0], high[0]), x2, max(low[1], high[1]))
    for y1, y2 in (low, high):
        cuts("via1", x1, y1, x2, y2)


def arm(ring, spine):
    """Metal1 from a ring's lower side to a ground spine."""
    x1, y1, x2, _ = ring
    rect("m1", spine, y1, x1 if spine < x1 else x2, y1 + 0.5)


def riser(x, y1, y2):
    rect("m4", x - 0.15, min(y1, y2) - 0.225, x + 0.15, max(y1, y2) + 0.225)


def track(y, x1, x2, width=0.5):
    rect("m3", min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


# rows of the columns, bottom to top
GND_STRAP = (0.0, 6.0)
Y_TAIL_RES = 6.3
Y_BLEED = 7.5
Y_MIRROR = 14.56
Y_MOS = 22.04
Y_EMITTER = 33.37
Y_PAIR = 38.43
Y_LOAD = 43.44
VCC_STRAP = (52.3, 58.3)
GROUP = (31.44, 51.255)
TAP = 42.6              # where a collector jumper is taken up to Metal3 or Metal4

# horizontal Metal3 buses and tracks
MIRROR_BASE = Y_MIRROR - 1.14
CASCODE_GATE = Y_MOS + 5.0 + 0.37
SPLIT = Y_PAIR - 1.14
A1_P, A1_N = 43.5, 45.5
REFERENCE = 46.5
A3_BIAS, BASE_BIAS = 47.5, 49.5

SPINES = [0, 76, 140, 180, 244, 308, 384]
FI, A1, A2, A3, FQ = 38, 108, 212, 276, 346


def mirror(x, nx, res_w, role):
    """Tail HBT on the mirror base bus, with its emitter resistor standing on the ground strap."""
    (q,), ring = npn_row(x, Y_MIRROR, nx, role)
    _, top = resistor(q["mid"] - res_w / 2, Y_TAIL_RES, res_w, 3.6)
    x1, x2 = max(q["x1"], top[0]), min(q["x2"], top[2])
    rect("m2", x1, top[1], x2, q["e"][1])
    cuts("via1", x1, top[1], x2, top[3])
    return q, ring


def tail(q, source, width=2.0):
    """Mirror collector up to the cascode sources."""
    x1, x2 = max(q["mid"] - width, q["x1"]), min(q["mid"] + width, q["x2"])
    jumper(x1, x2, q["c"], source[1::2])


def bleeder(x, y, node_left, source):
    """The 18.96 um rppd beside a mirror, laid flat: one pin down to ground, the other up to the cascode sources."""
    left, right = resistor(x, y, 0.5, 18.96, turn=True)
    node, ground = (left, right) if node_left else (right, left)
    for pin, (y1, y2) in ((ground, (GND_STRAP[1] - 2, GND_STRAP[1] - 1)), (node, source[1::2])):
        middle = (pin[0] + pin[2]) / 2
        rect("m2", middle - 0.25, min(pin[1], y1), middle + 0.25, max(pin[3], y2))
        cuts("via1", *pin)
        cuts("via1", middle - 0.25, y1, middle + 0.25, y2)


def pair(spine, axis, load_l, emitter_w, emitter_x):
    """Pair with a dummy at each end, its loads above (collectors straight to VCC when there are none) and
    its emitter resistors below, all in one ptap ring."""
    (left, right), ring = npn_row(axis - 19.8, Y_PAIR, 4, "dlrd")
    group = (ring[0] - 2.0, GROUP[0], ring[2] + 2.0, GROUP[1])
    ptap_ring(*group)
    rect("m1", group[0], ring[1], ring[0], ring[1] + 0.5)
    rect("m1", ring[2], ring[1], group[2], ring[1] + 0.5)
    arm(group, spine)
    emitters = []
    for q, x in zip((left, right), emitter_x):
        if load_l:
            bottom, top = resistor(q["mid"] - 2, Y_LOAD, 4, load_l)
            jumper(bottom[0], bottom[2], q["c"], (bottom[1], bottom[3]))
            rect("m2", top[0], top[1], top[2], VCC_STRAP[0] + 1)
            cuts("via1", *top)
        else:
            rect("m2", q["mid"] - 2, q["c"][0], q["mid"] + 2, VCC_STRAP[0] + 1)
            cuts("via1", q["mid"] - 2, q["c"][0], q["mid"] + 2, q["c"][1])
        bottom, top = resistor(x, Y_EMITTER, emitter_w, 0.5)
        x1, x2 = max(q["x1"], top[0]), min(q["x2"], top[2])
        rect("m2", x1, top[1], x2, q["e"][1])
        cuts("via1", x1, top[1], x2, top[3])
        emitters.append(bottom)
    return left, right, emitters


def amplifier(spine, axis, load_l, emitter_w):
    """One gain stage: pair, loads and emitter resistors over its tail."""
    left, right, (e1, e2) = pair(spine, axis, load_l, emitter_w, (axis - 0.6 - emitter_w, axis + 0.6))
    cascode = mos(axis - 26.71, Y_MOS, 320, 64)
    arm(cascode["ring"], spine)
    # the emitter resistors meet in the middle, then down to the cascode drains
    rect("m1", e1[0], e1[1], e2[2], e2[3])
    jumper(axis - 1.5, axis + 1.5, cascode["drain"][1::2], (e1[1], e1[3]))
    q, ring = mirror(spine + 5, 10, 10, "l")
    arm(ring, spine)
    tail(q, cascode["source"])
    bleeder(spine + 60, Y_BLEED, True, cascode["source"])
    return left, right


def followers(spine, axis):
    """Emitter-follower pair, each follower over its own sink (cascode, mirror, bleeder)."""
    left, right, emitters = pair(spine, axis, None, 1.15, (axis - 9.075, axis + 7.925))
    for side, q, emitter in ((-1, left, emitters[0]), (1, right, emitters[1])):
        centre = axis + 19 * side
        cascode = mos(centre - 13.43, Y_MOS, 160, 32)
        arm(cascode["ring"], spine if side < 0 else spine + 76)
        jumper(emitter[0], emitter[2], cascode["drain"][1::2], (emitter[1], emitter[3]))
        sink, ring = mirror(centre - 3.7, 5, 5, "l" if side < 0 else "r")
        arm(ring, spine if side < 0 else spine + 76)
        tail(sink, cascode["source"])
        # the two bleeders lie flat in the middle, one above the other
        if side < 0:
            bleeder(axis + 7.96, 9.0, True, cascode["source"])
        else:
            bleeder(axis + 11.0, Y_BLEED, False, cascode["source"])
    return left, right


# supply straps and ground spines
for layer in ("m1", "m2"):
    rect(layer, SPINES[0], GND_STRAP[0], SPINES[-1], GND_STRAP[1])
# Two rows of vias join the layers of each strap. With arrays over the whole strap the deck's via array
# rules (Vn.b1) ran for more than 20 minutes.
cuts("via1", SPINES[0], GND_STRAP[0] + 0.5, SPINES[-1], GND_STRAP[0] + 1.6)
for layer in ("m2", "m3"):
    rect(layer, SPINES[0], VCC_STRAP[0], SPINES[-1], VCC_STRAP[1])
cuts("via2", SPINES[0], VCC_STRAP[1] - 1.6, SPINES[-1], VCC_STRAP[1] - 0.5)

# Columns from left to right are the I followers, A1, bias and input, A2, A3 and the Q followers.
# Resistor and capacitor sizes are the schematic's rounded to the 5 nm grid (18.962 um to 18.96 um, for
# example), because the PCells draw a size as given and the deck refuses shapes off the grid.
follow_1, follow_2 = followers(SPINES[0], FI)
a1_p, a1_n = amplifier(SPINES[1], A1, 0.885, 8)
a2_n, a2_p = amplifier(SPINES[3], A2, 1.27, 8)
# A3 is drawn with QA3B on the left, which puts each A3 base under its own coupling capacitor
a3_p, a3_n = amplifier(SPINES[4], A3, 5.885, 13.33)
follow_3, follow_4 = followers(SPINES[5], FQ)

# bias and input column
bias_q, bias_ring = mirror(146, 1, 1, "l")
arm(bias_ring, SPINES[2])
bias_mos = mos(143.4, CASCODE_GATE - 0.37 - 5.33, 32, 6)
tail(bias_q, bias_mos["source"])
rect("m1", bias_mos["source"][2], bias_mos["source"][1], 151.01, bias_mos["source"][3])
bleeder(170, Y_BLEED, True, bias_mos["source"])
vbn, filtered = resistor(154, MIRROR_BASE - 0.885 - 0.28, 4, 0.885)
stack(*filtered, "m1", "m3")
# cascode gate divider, RD2 standing on the ground strap
_, divider_low = resistor(177, Y_TAIL_RES, 0.5, 33.19)
divider_mid, divider_top = resistor(177, 41.3, 0.5, 4.73)
rect("m1", divider_low[0], divider_low[1], divider_mid[2], divider_mid[3])
rect("m2", 177.0, divider_top[1], 177.5, VCC_STRAP[0] + 1)
cuts("via1", *divider_top)
via(177.25, (divider_low[1] + divider_mid[3]) / 2, "m1", "m4")
via(177.25, CASCODE_GATE, "m3", "m4")
# RI1 stands on the split track. RI2 lies flat and the reference track runs 9 um higher, because the
# two tracks side by side coupled 12 fF between the input and its reference.
low, high = resistor(163, 37.9, 0.5, 7.425)
via(163.25, (low[1] + low[3]) / 2, "m1", "m3")
via(163.25, (high[1] + high[3]) / 2, "m1", "m4")
riser(163.25, (high[1] + high[3]) / 2, BASE_BIAS)
via(163.25, BASE_BIAS, "m3", "m4")
reference_pin, bias_pin = resistor(161.0, 43.0, 0.5, 7.425, turn=True)
for pin, net in ((reference_pin, REFERENCE), (bias_pin, BASE_BIAS)):
    x = (pin[0] + pin[2]) / 2
    via(x, 43.25, "m1", "m4")
    riser(x, 43.25, net)
    via(x, net, "m3", "m4")
low, high = resistor(166.5, 49.9, 1, 2.5)
via(167.0, (low[1] + low[3]) / 2, "m1", "m3")
cuts("via1", *high)
left, right = resistor(172, 43.5, 1, 2.04, turn=True)
for pin, net in ((left, BASE_BIAS), (right, A3_BIAS)):
    x = (pin[0] + pin[2]) / 2
    via(x, 44.0, "m1", "m4")
    riser(x, 44.0, net)
    via(x, net, "m3", "m4")
via(146, (bias_mos["drain"][1] + bias_mos["drain"][3]) / 2, "m1", "m4")
via(146, A3_BIAS, "m3", "m4")

# buses and tracks between the columns
track(MIRROR_BASE, 13.45, 370.55)
track(CASCODE_GATE, 4.67, 379.33)
track(SPLIT, a1_n["base"], a2_n["base"], 0.3)
track(REFERENCE, a1_p["base"], a2_p["base"], 0.3)
for x in (a1_p["base"], a2_p["base"]):
    via(x, SPLIT, "m3", "m4")
    riser(x, SPLIT, REFERENCE)
    via(x, REFERENCE, "m3", "m4")
track(A3_BIAS, 146, max(a3_p["base"], a3_n["base"]))
track(BASE_BIAS, 158, follow_4["base"])
for q, follower, y in ((a1_p, follow_1, A1_P), (a1_n, follow_2, A1_N)):
    via(q["mid"], TAP, "m2", "m3")
    rect("m3", q["mid"] - 0.15, TAP, q["mid"] + 0.15, y)
    track(y, follower["base"], q["mid"], 0.3)
    via(follower["base"], y, "m3", "m4")
    riser(follower["base"], SPLIT, y)
    via(follower["base"], SPLIT, "m3", "m4")
for q, net in ((a3_n, A3_BIAS), (a3_p, A3_BIAS), (follow_3, BASE_BIAS), (follow_4, BASE_BIAS)):
    # base resistors from the bias tracks stand on the base risers
    bottom_y = net - 0.2 - 3.575 - 0.43
    low, high = resistor(q["base"] - 0.25, bottom_y, 0.5, 3.575)
    via(q["base"], (low[1] + low[3]) / 2, "m1", "m4")
    via(q["base"], (high[1] + high[3]) / 2, "m1", "m3")
    via(q["base"], SPLIT, "m3", "m4")
for q in (a2_n, a2_p, a3_n, a3_p):
    via(q["mid"], TAP, "m2", "m4")

# capacitors above the supply strap, each reached through a Metal3 jog at its own level
LEVEL = 60.5
CAP_Y = 68.1
TOP_STRAP = (106.5, 108.5)


def level(k):
    return LEVEL + k


def top_tab(x, y, cap_y=CAP_Y, low="m3"):
    via(x, y, low, "tm1")
    rect("tm1", x - 0.85, y, x + 0.85, cap_y + 0.5)


def bottom_tab(x, y, cap_y=CAP_Y, low="m3"):
    via(x, y, low, "m5")
    rect("m5", x - 0.4, y, x + 0.4, cap_y - 0.3)


def ground_tab(x, plate_top):
    rect("m5", x - 0.5, plate_top, x + 0.5, TOP_STRAP[1])
    stack(x - 0.5, TOP_STRAP[0], x + 0.5, TOP_STRAP[1], "m1", "m5")


def jog(k, riser_x, riser_from, *tabs):
    riser(riser_x, riser_from, level(k))
    via(riser_x, level(k), "m3", "m4")
    track(level(k), min(riser_x, *tabs), max(riser_x, *tabs), 0.3)


for x, size, net_x, net_y, k in ((3, 36.51, 160, MIRROR_BASE, 0), (43, 25.82, 177.25, CASCODE_GATE, 1),
                                 (72, 25.82, 158, BASE_BIAS, 2), (101, 25.82, 146, 28.64, 3),
                                 (160.5, 17.32, 153.295, 43.25, 4)):
    capacitor(x, CAP_Y, size)
    tab = x + size - 2.5 if size > 20 else x + 2.5
    top_tab(tab, level(k))
    jog(k, net_x, net_y, tab)
    ground_tab(x + size / 2, CAP_Y + size + 0.6)
for x, y in ((160, MIRROR_BASE), (158, BASE_BIAS), (148, SPLIT)):
    via(x, y, "m3", "m4")
capacitor(141.5, CAP_Y, 16.33)
riser(148, SPLIT, level(5))
bottom_tab(148, level(5), low="m4")

# The A2 to A3 couplings stand on the A3 base risers, so the long jogs are on the low-impedance A2 side.
# Complementary jogs are kept levels apart where they run side by side.
for x, base in ((252.0, a3_p["base"]), (285.86, a3_n["base"])):
    capacitor(x, CAP_Y, 14.14)
    riser(base, SPLIT, level(6))
    bottom_tab(base, level(6), low="m4")
jog(0, a2_n["mid"], TAP, 253.5)
top_tab(253.5, level(0))
jog(3, a2_p["mid"], TAP, 298.5)
top_tab(298.5, level(3))
for x, top_k, bottom_k, collector, follower in ((304, 1, 0, a3_p, follow_3), (318, 5, 2, a3_n, follow_4)):
    capacitor(x, CAP_Y, 10)
    top_tab(x + 1.5, level(top_k))
    bottom_tab(x + 8.5, level(bottom_k))
    jog(top_k, collector["mid"], TAP, x + 1.5)
    jog(bottom_k, follower["base"], SPLIT, x + 8.5)
for ring in ((250.4, 66.5, 301.6, 83.8), (302.4, 66.5, 329.6, 79.6)):
    ptap_ring(*ring)

# The A3 pole capacitors lie over the A3 loads beside the collector taps, so the A3 outputs need no
# long riser. Their bottom plates are ground and shield what runs beneath.
for q, side in ((a3_p, -1), (a3_n, 1)):
    x = q["mid"] - 2.08 - 7.745 if side < 0 else q["mid"] + 2.08
    ground = q["mid"] + 11.925 * side
    capacitor(x, 43.1, 7.745)
    riser(q["mid"], TAP, 47.0)
    via(q["mid"], 47.0, "m4", "tm1")
    rect("tm1", q["mid"], 46.15, x + 7.5 if side < 0 else x + 0.25, 47.85)
    rect("m5", ground, 50.65, x - 0.55 if side < 0 else x + 8.295, 51.35)
    stack(ground - 0.35, 50.755, ground + 0.35, 51.255, "m1", "m5")

# ground spines tie the two ground straps, the rings and the capacitor plates together
for x in SPINES:
    rect("m1", x - 0.75, GND_STRAP[0], x + 0.75, TOP_STRAP[1])
rect("m1", SPINES[0], TOP_STRAP[0], SPINES[-1], TOP_STRAP[1])

# ports
label("IN", "tm1", 141.5 + 8.0, CAP_Y + 8.0)
for name, q in (("VIP", follow_1), ("VIN", follow_2), ("VQP", follow_3), ("VQN", follow_4)):
    label(name, "m2", q["mid"], sum(q["e"]) / 2)
label("VBN", "m1", (vbn[0] + vbn[2]) / 2, (vbn[1] + vbn[3]) / 2)
label("VCC", "m2", 192, sum(VCC_STRAP) / 2)
label("GND", "m1", 192, sum(GND_STRAP) / 2)

LAYOUT.write(sys.argv[1])
