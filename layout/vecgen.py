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
          "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0)}
# size, space, enclosure, and the wider space that one direction of a large array needs (Cnt.b1, Vn.b1)
CUTS = {"cont": (0.16, 0.18, 0.07, 0.20, 4), "via1": (0.19, 0.22, 0.06, 0.29, 3),
        "via2": (0.19, 0.22, 0.06, 0.29, 3), "via3": (0.19, 0.22, 0.06, 0.29, 3),
        "via4": (0.19, 0.22, 0.06, 0.29, 3), "topvia1": (0.42, 0.42, 0.42, 0.42, 9)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PAD = {"m1": 0.45, "m2": 0.45, "m3": 0.45, "m4": 0.45, "m5": 0.7, "tm1": 1.7}

# A cascode is drawn in its own coordinates and turned into place through this transformation
FRAME = []


def grid(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if FRAME:
        box = FRAME[-1] * box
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
    if FRAME:
        trans = FRAME[-1] * trans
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
    """cmim; returns its top plate's TopMetal1, which the PCell insets by a size-dependent margin."""
    cell, trans = device("cmim", x, y, w=f"{size}u", l=f"{size}u")
    return trans * cell.dbbox_per_layer(LAYOUT.layer(*LAYERS["tm1"]))


def edges(box):
    return box.left, box.bottom, box.right, box.top


def mos(trans, w, ng):
    """sg13_hv_nmos with its fingers joined, drawn in its own coordinates: a poly bar across the finger ends
    with contacts at both ends, a source strap at the other end and a drain strap beyond the bar."""
    FRAME.append(trans)
    cell, _ = device("nmosHV", 0, 0, w=f"{w}u", l="0.45u", ng=str(ng))
    top = cell.dbbox_per_layer(LAYOUT.layer(1, 0)).height()
    right = ng * 0.83 + 0.3
    rect("poly", -1.3, top + 0.18, right + 1.3, top + 0.56)
    rect("tgo", -1.7, -0.52, right + 1.7, top + 0.9)
    pads = [(-1.3, top + 0.18, -0.5, top + 0.56), (right + 0.5, top + 0.18, right + 1.3, top + 0.56)]
    for pad in pads:
        cuts("cont", *pad)
        stack(*pad, "m1", "m3")
    for k in range(ng + 1):
        strip = 0.07 + k * 0.83
        if k % 2 == 0:
            rect("m1", strip, -0.8, strip + 0.16, 0)
        else:
            rect("m1", strip, top, strip + 0.16, top + 1.3)
    source = (0.07, -1.8, right - 0.07, -0.8)
    drain = (0.07, top + 1.3, right - 0.07, top + 2.3)
    rect("m1", *source)
    rect("m1", *drain)
    ring = (-3.2, -2.9, right + 3.2, top + 3.4)
    ptap_ring(*ring)
    FRAME.pop()
    return {"source": trans * db.DBox(*source), "drain": trans * db.DBox(*drain), "ring": trans * db.DBox(*ring),
            "pads": [trans * db.DBox(*pad) for pad in pads]}


def header(x, y, w, ng):
    """sg13_hv_pmos with its fingers upright: a poly bar under the finger ends with contacts at both ends, the
    drain strap below the bar, the source strap above and an ntap over it that ties the n-well to the source."""
    cell, _ = device("pmosHV", x, y, w=f"{w}u", l="0.45u", ng=str(ng))
    top = cell.dbbox_per_layer(LAYOUT.layer(1, 0)).height()
    right = ng * 0.83 + 0.3
    rect("poly", x - 1.3, y - 0.56, x + right + 1.3, y - 0.18)
    pads = [(x - 1.3, y - 0.56, x - 0.5, y - 0.18), (x + right + 0.5, y - 0.56, x + right + 1.3, y - 0.18)]
    for pad in pads:
        cuts("cont", *pad)
        stack(*pad, "m1", "m3")
    for k in range(ng + 1):
        strip = x + 0.07 + k * 0.83
        if k % 2:
            rect("m1", strip, y - 1.3, strip + 0.16, y)
        else:
            rect("m1", strip, y + top, strip + 0.16, y + top + 0.8)
    drain = (x + 0.07, y - 2.3, x + right - 0.07, y - 1.3)
    source = (x + 0.07, y + top + 0.8, x + right - 0.07, y + top + 1.8)
    rect("m1", *drain)
    rect("m1", *source)
    # n-well ties over the source strap and along the left side, so no part of the p+ is 20 um from a tie
    middle = x + right / 2
    device("ntap1", middle - 0.5, y + top + 2.4, w="1u", l="1u")
    rect("m1", middle - 0.42, y + top + 1.8, middle + 0.42, y + top + 2.5)
    device("ntap1", x - 1.9, y + 1.0, w="0.78u", l=f"{top - 2.0}u")
    rect("m1", x - 1.76, y + top - 1.5, x - 1.26, y + top + 1.8)
    rect("m1", x - 1.76, y + top + 0.8, x + 0.07, y + top + 1.8)
    rect("tgo", x - 1.7, y - 0.9, x + right + 1.7, y + 0.1)
    rect("nwell", x - 2.3, y - 1.1, x + right + 1.9, y + top + 3.9)
    return {"drain": drain, "source": source, "pads": pads}


def cascode(x, y, w, ng, source_left=True):
    """A cascode laid along its row with the fingers horizontal, its ring centred on x. The gate pads sit at
    the drain end, the lower one on the cascode gate bus when the device is in the lower row."""
    half = (w / ng + 0.5) / 2
    if source_left:
        return mos(db.DCplxTrans(1, 90, True, x - half, y), w, ng)
    return mos(db.DCplxTrans(1, 90, False, x + half, y), w, ng)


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


def pins_to_tracks(pins, y):
    """Each pin of a flat resistor up a Metal4 riser to its Metal3 track."""
    for pin, net in pins:
        x = (pin[0] + pin[2]) / 2
        via(x, y, "m1", "m4")
        riser(x, y, net)
        via(x, net, "m3", "m4")


def track(y, x1, x2, width=0.5):
    rect("m3", min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


# rows, bottom to top
GND_STRAP = (0.0, 6.0)
Y_TAIL_RES = 6.3
Y_BLEED = 7.5
Y_MIRROR = 14.56
Y_LOW = 22.14           # cascodes of the amplifiers, the bias and the right followers
Y_HIGH = 32.86          # cascodes of the left followers
JOIN = 41.1             # Metal2 from the cascode drains across to the emitter resistors
Y_EMITTER = 42.37
Y_PAIR = 47.43
Y_LOAD = 52.44
GROUP = (40.44, 60.255)
TAP = 51.6              # where a collector is taken up from its load jumper
# A3 and the Q followers are stacked over A2, each group this much higher than A2's
A3_UP, FQ_UP = 38.16, 72.06
# The Q follower group ends lower, its base resistors just clear of the HBT row
FQ_TOP = 129.6
FQ_BIAS = 128.605
VCC_STRAP = (FQ_TOP + 0.7, FQ_TOP + 6.7)

# horizontal Metal3 buses and tracks
MIRROR_BASE = Y_MIRROR - 1.14
CASCODE_GATE = Y_LOW - 0.9
SPLIT = Y_PAIR - 1.14
A1_P, A1_N = 52.5, 57.0
REFERENCE = 55.5
A3_BIAS, BASE_BIAS = 56.5, 58.5

SPINES = [0, 53, 106, 146, 199, 252, 305]
FI, A1, Q, SINKS, A3_TAIL = 26.5, 79.5, 172.5, 225.5, 278.5
RAIL = 24.75            # the VCC rails of the stack, either side of its axis


def mirror(x, nx, res_w, role):
    """Tail HBT on the mirror base bus, with its emitter resistor standing on the ground strap."""
    (q,), ring = npn_row(x, Y_MIRROR, nx, role)
    _, top = resistor(q["mid"] - res_w / 2, Y_TAIL_RES, res_w, 3.6)
    x1, x2 = max(q["x1"], top[0]), min(q["x2"], top[2])
    rect("m2", x1, top[1], x2, q["e"][1])
    cuts("via1", x1, top[1], x2, top[3])
    return q, ring


def tail(q, source):
    """Mirror collector to a cascode's source strap. Returns the Metal2 over the collector."""
    x1, x2 = max(q["x1"], min(source.left, q["x2"] - 2)), min(q["x2"], max(source.right, q["x1"] + 2))
    rect("m2", min(x1, source.left), q["c"][0], max(x2, source.right), q["c"][1])
    cuts("via1", x1, q["c"][0], x2, q["c"][1])
    rect("m2", source.left, q["c"][0], source.right, source.top)
    cuts("via1", *edges(source))
    return min(x1, source.left), max(x2, source.right)


def bleeder(x, y, node_left, q, pad):
    """The 18.96 um rppd laid flat in the mirror row: one pin down to ground, the other over to its mirror's
    collector pad."""
    left, right = resistor(x, y, 0.5, 18.96, turn=True)
    node, ground = (left, right) if node_left else (right, left)
    middle = (ground[0] + ground[2]) / 2
    rect("m2", middle - 0.25, GND_STRAP[1] - 2, middle + 0.25, ground[3])
    cuts("via1", *ground)
    cuts("via1", middle - 0.25, GND_STRAP[1] - 2, middle + 0.25, GND_STRAP[1] - 1)
    middle = (node[0] + node[2]) / 2
    rect("m2", middle - 0.25, node[1], middle + 0.25, q["c"][1])
    cuts("via1", *node)
    rect("m2", min(middle - 0.25, pad[1]), q["c"][0], max(middle + 0.25, pad[0]), q["c"][1])


def feed(drain, pin):
    """Metal2 from a cascode's drain strap up to JOIN, across and up onto an emitter resistor pin."""
    rect("m2", drain.left, drain.bottom, drain.right, JOIN + 0.3)
    cuts("via1", *edges(drain))
    rect("m2", min(drain.left, pin[0]), JOIN - 0.3, max(drain.right, pin[2]), JOIN + 0.3)
    rect("m2", pin[0], JOIN - 0.3, pin[2], pin[3])
    cuts("via1", *pin)


def pair(spine, axis, load_l, emitter_w, emitter_x, up=0.0, rails=False, ceiling=None):
    """Pair with a dummy at each end, its loads above and its emitter resistors below, all in one ptap ring.
    Each collector reaches its load on a narrow jumper at the inner side, away from the emitter's Metal2, and
    each load reaches VCC at its outer side, straight up or, in the stack, out to the rails."""
    (left, right), ring = npn_row(axis - 19.8, Y_PAIR + up, 4, "dlrd")
    group = (ring[0] - 2.0, GROUP[0] + up, ring[2] + 2.0, ceiling or GROUP[1] + up)
    ptap_ring(*group)
    rect("m1", group[0], ring[1], ring[0], ring[1] + 0.5)
    rect("m1", ring[2], ring[1], group[2], ring[1] + 0.5)
    arm(group, spine)
    emitters = []
    for side, q, x in ((-1, left, emitter_x[0]), (1, right, emitter_x[1])):
        q["tap"] = q["mid"] - 1.25 * side
        if load_l:
            bottom, top = resistor(q["mid"] - 2, Y_LOAD + up, 4, load_l)
            jumper(q["tap"] - 0.75, q["tap"] + 0.75, q["c"], (bottom[1], bottom[3]))
            rect("m2", *top)
            cuts("via1", *top)
            if rails:
                x1, x2 = (axis - RAIL - 0.75, top[2]) if side < 0 else (top[0], axis + RAIL + 0.75)
                rect("m2", x1, top[1], x2, top[3] + 0.3)
            else:
                outer = top[0] if side < 0 else top[2] - 1.5
                rect("m2", outer, top[1], outer + 1.5, VCC_STRAP[0] + 1)
        bottom, top = resistor(x, Y_EMITTER + up, emitter_w, 0.5)
        x1, x2 = max(q["x1"], top[0]), min(q["x2"], top[2])
        rect("m2", x1, top[1], x2, q["e"][1])
        cuts("via1", x1, top[1], x2, top[3])
        emitters.append(bottom)
    return left, right, emitters


def amplifier(spine, axis, load_l, emitter_w, rails=False):
    """One gain stage: pair, loads and emitter resistors over its cascode, mirror and bleeder."""
    left, right, (e1, e2) = pair(spine, axis, load_l, emitter_w, (axis - 0.6 - emitter_w, axis + 0.6),
                                 rails=rails)
    rect("m1", e1[0], e1[1], e2[2], e2[3])
    sink = cascode(axis, Y_LOW, 320, 8)
    arm(edges(sink["ring"]), spine)
    feed(sink["drain"], (axis - 1.5, e1[1], axis + 1.5, e1[3]))
    q, ring = mirror(axis - 21.5, 10, 10, "l")
    arm(ring, spine)
    pad = tail(q, sink["source"])
    bleeder(axis + 19.87, Y_BLEED, True, q, pad)
    return left, right


def sinks(spines, axis):
    """Two emitter-follower sinks, stacked. The lower cascode has its mirror on the left, the upper one its
    mirror on the right, so each strap has a clear way down to its mirror or up to its follower.
    Returns the drain straps, lower then upper."""
    low = cascode(axis, Y_LOW, 160, 4)
    high = cascode(axis + 1.5, Y_HIGH, 160, 4, source_left=False)
    arm(edges(low["ring"]), spines[0])
    arm(edges(high["ring"]), spines[0])
    gate = high["pads"][0].center().x
    rect("m3", gate - 0.15, CASCODE_GATE, gate + 0.15, high["pads"][0].center().y)
    sink, ring = mirror(axis - 21.5, 5, 5, "l")
    arm(ring, spines[0])
    pad = tail(sink, low["source"])
    bleeder(axis + 9.29, 9.0, True, sink, pad)
    sink, ring = mirror(axis + 14.8, 5, 5, "r")
    arm(ring, spines[1])
    pad = tail(sink, high["source"])
    bleeder(axis + 13.0, Y_BLEED, False, sink, pad)
    return low["drain"], high["drain"]


def followers(spines, axis, up=0.0, ceiling=None):
    """Emitter-follower pair, collectors straight up to VCC."""
    left, right, emitters = pair(spines[0], axis, None, 1.15, (axis - 9.075, axis + 7.925), up=up,
                                 ceiling=ceiling)
    for side, q in ((-1, left), (1, right)):
        rect("m2", q["mid"] - 2, q["c"][0], q["mid"] + 2, q["c"][1] + 1)
        cuts("via1", q["mid"] - 2, q["c"][0], q["mid"] + 2, q["c"][1])
        outer = q["mid"] - 2 if side < 0 else q["mid"] + 0.5
        rect("m2", outer, q["c"][0], outer + 1.5, VCC_STRAP[0] + 1)
    return left, right, emitters


def base_resistors(devices, net):
    """Base resistors from a bias track standing on the base risers."""
    for q in devices:
        bottom_y = net - 0.2 - 3.575 - 0.43
        low, high = resistor(q["base"] - 0.25, bottom_y, 0.5, 3.575)
        riser(q["base"], q["base_y"], (low[1] + low[3]) / 2)
        via(q["base"], q["base_y"], "m3", "m4")
        via(q["base"], (low[1] + low[3]) / 2, "m1", "m4")
        via(q["base"], (high[1] + high[3]) / 2, "m1", "m3")


# supply straps and ground spines
for layer in ("m1", "m2"):
    rect(layer, SPINES[0], GND_STRAP[0], SPINES[-1], GND_STRAP[1])
# Two rows of vias join the layers of each strap. With arrays over the whole strap the deck's via array
# rules (Vn.b1) ran for more than 20 minutes.
cuts("via1", SPINES[0], GND_STRAP[0] + 0.5, SPINES[-1], GND_STRAP[0] + 1.6)
for layer in ("m2", "m3"):
    rect(layer, SPINES[0], VCC_STRAP[0], SPINES[-1], VCC_STRAP[1])
cuts("via2", SPINES[0], VCC_STRAP[1] - 1.6, SPINES[-1], VCC_STRAP[1] - 0.5)
for x in SPINES:
    rect("m1", x - 0.75, GND_STRAP[0], x + 0.75, FQ_TOP if x in (Q - 26.5, Q + 26.5) else GROUP[1])

# Columns from left to right are the I followers, A1, bias and input, the Q path, the Q follower sinks and
# the A3 tail. The Q path is a stack on one axis: A2 at the bottom over its own tail, A3 above it and the Q
# followers on top, with each coupling pair between two stages, so that every collector and base reaches
# its capacitor plate on a short riser. Resistor and capacitor sizes are the schematic's rounded to the
# 5 nm grid (18.962 um to 18.96 um, for example), because the PCells draw a size as given and the deck
# refuses shapes off the grid.
follow_1, follow_2, (e1, e2) = followers(SPINES[0:2], FI)
drains = sinks(SPINES[0:2], FI)
feed(drains[0], e2)
feed(drains[1], e1)
a1_p, a1_n = amplifier(SPINES[1], A1, 0.885, 8)
a2_n, a2_p = amplifier(SPINES[3], Q, 1.27, 8, rails=True)
# A3 is drawn with QA3B on the left and each follower over its own A3 collector, so no coupling crosses over
a3_p, a3_n, (e1, e2) = pair(SPINES[3], Q, 5.885, 13.33, (Q - 13.93, Q + 0.6), up=A3_UP, rails=True)
rect("m1", e1[0], e1[1], e2[2], e2[3])
junction = e1[1]
follow_3, follow_4, (e1, e2) = followers(SPINES[3:5], Q, up=FQ_UP, ceiling=FQ_TOP)
for q, up in ((a3_p, A3_UP), (a3_n, A3_UP), (follow_3, FQ_UP), (follow_4, FQ_UP)):
    q["base_y"] = SPLIT + up
for x in (Q - RAIL, Q + RAIL):
    rect("m2", x - 0.75, Y_LOAD + 1.27, x + 0.75, VCC_STRAP[0] + 1)

# Q follower sinks, their drains up beside the stack on Metal4 and across under the follower group, the
# two crossings on different metals where they run side by side
low, high = sinks(SPINES[4:6], SINKS)
for drain, pin, level, layer in ((high, e1, GROUP[0] + FQ_UP - 0.1, "m4"), (low, e2, GROUP[0] + FQ_UP + 1.1, "m5")):
    x = drain.center().x
    stack(*edges(drain), "m1", "m4")
    rect("m4", x - 0.3, drain.bottom, x + 0.3, level + 0.3)
    stack(x - 0.3, level - 0.3, x + 0.3, level + 0.3, "m4", layer)
    rect(layer, pin[0], level - 0.3, x + 0.3, level + 0.3)
    rect(layer, pin[0], level - 0.3, pin[2], pin[3])
    stack(*pin, "m1", layer)

# A3 tail, its drain across on Metal3 above the A2 to A3 couplings and on Metal4 over the A3 base riser
sink = cascode(A3_TAIL, Y_LOW, 320, 8, source_left=False)
arm(edges(sink["ring"]), SPINES[5])
q, ring = mirror(A3_TAIL + 5.5, 10, 10, "r")
arm(ring, SPINES[6])
pad = tail(q, sink["source"])
bleeder(A3_TAIL - 0.5, Y_BLEED, False, q, pad)
drain = sink["drain"]
level = junction - 1.3
rect("m2", drain.left, drain.bottom, drain.right, level + 0.5)
cuts("via1", *edges(drain))
stack(drain.left, level - 0.5, drain.right, level + 0.5, "m2", "m3")
rect("m3", Q + 11.5, level - 0.5, drain.right, level + 0.5)
stack(Q + 11.5, level - 0.5, Q + 12.5, level + 0.5, "m3", "m4")
rect("m4", Q - 0.5, level - 0.5, Q + 12.5, level + 0.5)
rect("m4", Q - 0.5, level - 0.5, Q + 0.5, junction + 0.43)
stack(Q - 1.5, junction, Q + 1.5, junction + 0.43, "m1", "m4")

# bias and input column
bias_q, bias_ring = mirror(110.7, 1, 1, "l")
arm(bias_ring, SPINES[2])
bias_mos = cascode(120.25, Y_LOW, 32, 2)
arm(edges(bias_mos["ring"]), SPINES[2])
pad = tail(bias_q, bias_mos["source"])
bleeder(135.09, Y_BLEED, True, bias_q, pad)
vbn, filtered = resistor(120, MIRROR_BASE - 0.885 - 0.28, 4, 0.885)
stack(*filtered, "m1", "m3")
# cascode gate divider, RD2 standing on the ground strap
_, divider_low = resistor(143, Y_TAIL_RES, 0.5, 33.19)
divider_mid, divider_top = resistor(143, 40.6, 0.5, 4.425)
rect("m1", divider_low[0], divider_low[1], divider_mid[2], divider_mid[3])
# RD1 reaches VCC through the header, which stands in the free column above it
switch = header(139.3, 68.0, 40, 2)
drain, source = switch["drain"], switch["source"]
rect("m1", drain[2], drain[1], 143.5, drain[3])
rect("m2", 143.0, divider_top[1], 143.5, drain[3])
cuts("via1", *divider_top)
cuts("via1", 143.0, drain[1], 143.5, drain[3])
rect("m2", source[0] + 0.4, source[1], source[2] - 0.4, VCC_STRAP[0] + 1)
cuts("via1", source[0] + 0.4, source[1], source[2] - 0.4, source[3])
via(143.25, (divider_low[1] + divider_mid[3]) / 2, "m1", "m4")
riser(143.25, CASCODE_GATE, (divider_low[1] + divider_mid[3]) / 2)
via(143.25, CASCODE_GATE, "m3", "m4")
# RI1 stands on the split track, RI2 lies flat below the reference track
low, high = resistor(133.25, SPLIT + 0.215, 0.5, 7.425)
via(133.5, (low[1] + low[3]) / 2, "m1", "m3")
via(133.5, (high[1] + high[3]) / 2, "m1", "m4")
riser(133.5, (high[1] + high[3]) / 2, BASE_BIAS)
via(133.5, BASE_BIAS, "m3", "m4")
reference_pin, bias_pin = resistor(126.0, 50.8, 0.5, 7.425, turn=True)
pins_to_tracks(((reference_pin, REFERENCE), (bias_pin, BASE_BIAS)), 51.05)
# RB3 from VCC stands on the base bias track, RB4 to the A3 bias lies flat
low, high = resistor(136.5, BASE_BIAS + 0.215, 1, 2.5)
via(137.0, (low[1] + low[3]) / 2, "m1", "m3")
rect("m2", *high)
rect("m2", 136.75, high[1], 137.25, VCC_STRAP[0] + 1)
cuts("via1", *high)
left, right = resistor(140.5, 52.2, 1, 2.04, turn=True)
pins_to_tracks(((left, BASE_BIAS), (right, A3_BIAS)), 52.7)
bias_drain = bias_mos["drain"].center()
via(bias_drain.x, bias_drain.y, "m1", "m4")
via(bias_drain.x, A3_BIAS, "m3", "m4")

# buses and tracks between the columns
track(MIRROR_BASE, 3.15, 302.55)
track(CASCODE_GATE, 6.0, 299.0)
track(SPLIT, a1_n["base"], a2_n["base"], 0.3)
track(REFERENCE, a1_p["base"], a2_p["base"], 0.3)
for x in (a1_p["base"], a2_p["base"]):
    via(x, SPLIT, "m3", "m4")
    riser(x, SPLIT, REFERENCE)
    via(x, REFERENCE, "m3", "m4")
# the A3 and Q follower bias tracks rise at the sinks' right edge and come back at their stages' levels
for net, x, level, bases in ((A3_BIAS, Q + 80.0, A3_BIAS + A3_UP, (a3_p, a3_n)),
                             (BASE_BIAS, Q + 81.0, FQ_BIAS, (follow_3, follow_4))):
    track(net, bias_drain.x if net == A3_BIAS else bias_pin[0], x)
    via(x, net, "m3", "m4")
    riser(x, net, level)
    via(x, level, "m3", "m4")
    track(level, bases[0]["base"], x)
    base_resistors(bases, level)
# A1 outputs straight to the I follower bases, A1_N on Metal4 up past the reference track
via(a1_p["tap"], TAP, "m2", "m3")
rect("m3", a1_p["tap"] - 0.15, TAP, a1_p["tap"] + 0.15, A1_P)
via(a1_n["tap"], TAP, "m2", "m4")
riser(a1_n["tap"], TAP, A1_N)
via(a1_n["tap"], A1_N, "m3", "m4")
for q, follower, y in ((a1_p, follow_1, A1_P), (a1_n, follow_2, A1_N)):
    track(y, follower["base"], q["tap"], 0.3)
    via(follower["base"], y, "m3", "m4")
    riser(follower["base"], SPLIT, y)
    via(follower["base"], SPLIT, "m3", "m4")

# A3 pole capacitors over the A3 loads, beside the collector taps, and low enough to keep their ground
# plates 1.6 um from the Q coupling plates above. Their bottom plates are ground.
POLE_TAP = 56.0 + A3_UP
for q, side in ((a3_p, -1), (a3_n, 1)):
    x = q["mid"] - 2.08 - 7.745 if side < 0 else q["mid"] + 2.08
    ground = q["mid"] + 11.925 * side
    capacitor(x, 51.3 + A3_UP, 7.745)
    via(q["tap"], POLE_TAP, "m4", "tm1")
    rect("tm1", q["tap"], POLE_TAP - 0.85, x + 7.5 if side < 0 else x + 0.25, POLE_TAP + 0.85)
    rect("m5", ground, 58.85 + A3_UP, x - 0.55 if side < 0 else x + 8.295, GROUP[1] + A3_UP)
    stack(ground - 0.35, GROUP[1] + A3_UP - 0.5, ground + 0.35, GROUP[1] + A3_UP, "m1", "m5")

# The couplings sit between the stages, the A2 to A3 pair over A2 and the A3 to Q follower pair over A3,
# each in a guard ring that shares its lower and upper sides with the groups around it. The bottom plates
# are on the collector side, where the load is lower. Each collector rises at the inner edge of its bottom
# plate, and each base comes down onto its top plate from above.
for collector, base, x, y, size, up in ((a2_n, a3_p, Q - 19.7, 62.0, 14.14, 0.0), (a2_p, a3_n, Q + 5.56, 62.0, 14.14, 0.0),
                                        (a3_p, follow_3, Q - 15.56, 100.0, 10, A3_UP),
                                        (a3_n, follow_4, Q + 5.56, 100.0, 10, A3_UP)):
    plate = capacitor(x, y, size)
    tap = collector["tap"]
    if up == 0.0:
        via(tap, TAP, "m2", "m4")
    riser(tap, TAP + up, y - 0.25)
    via(tap, y - 0.25, "m4", "m5")
    edge = Q - 5.3 if tap < Q else Q + 5.3
    rect("m5", min(tap, edge), y - 0.6, max(tap, edge), y + 0.1)
    top = y + size + 1.3
    via(base["base"], top, "m3", "tm1")
    rect("tm1", base["base"] - 0.85, plate.top - 0.5, base["base"] + 0.85, top)
    rect("m3", base["base"] - 0.15, top, base["base"] + 0.15, base["base_y"])
for up_low, up_high in ((0.0, A3_UP), (A3_UP, FQ_UP)):
    ptap_ring(Q - 24.95, GROUP[1] + up_low - 0.5, Q + 24.95, GROUP[0] + up_high + 0.5)
via(a3_p["tap"], TAP + A3_UP, "m2", "m4")
via(a3_n["tap"], TAP + A3_UP, "m2", "m4")

# Decoupling and input capacitors in a row over the I follower, A1 and bias columns, CB1 above them. Each
# top plate is reached from a riser just below its lower edge, and each bottom plate of ground drops to a
# ring or a spine.
CAP_BIAS = 63.0
for x, y, size, net_x, net_y, ground in ((0.6, CAP_BIAS, 36.51, 9.0, MIRROR_BASE, 12.0),
                                         (39.7, CAP_BIAS, 25.82, 44.0, CASCODE_GATE, 53.0),
                                         (68.1, CAP_BIAS, 17.32, 70.5, REFERENCE, 79.5),
                                         (88.0, CAP_BIAS, 16.33, 97.0, SPLIT, None),
                                         (106.9, CAP_BIAS, 25.82, bias_drain.x, bias_drain.y, 106.0),
                                         (120.0, 101.5, 25.82, 144.5, BASE_BIAS, 146.0)):
    plate = capacitor(x, y, size)
    tap = y - 2.0
    via(net_x, net_y, "m3", "m4")
    riser(net_x, net_y, tap)
    via(net_x, tap, "m3", "tm1")
    rect("tm1", net_x - 0.85, tap, net_x + 0.85, plate.bottom + 0.5)
    if ground is None:
        continue
    if y == CAP_BIAS:
        rect("m5", ground - 0.35, GROUP[1] - 0.5, ground + 0.35, CAP_BIAS - 0.3)
        stack(ground - 0.35, GROUP[1] - 0.5, ground + 0.35, GROUP[1], "m1", "m5")
    else:
        # CB1 lies over the stack's left spine
        stack(ground - 0.35, y + 1.0, ground + 0.35, y + 2.0, "m1", "m5")

# ports
label("IN", "m5", 88.0 + 8.0, CAP_BIAS + 8.0)
for name, q in (("VIP", follow_1), ("VIN", follow_2), ("VQP", follow_3), ("VQN", follow_4)):
    label(name, "m2", q["mid"], sum(q["e"]) / 2)
label("VBN", "m1", (vbn[0] + vbn[2]) / 2, (vbn[1] + vbn[3]) / 2)
pad = switch["pads"][1]
label("ENABLE_BAR", "m3", (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
label("VCC", "m2", 152, sum(VCC_STRAP) / 2)
label("GND", "m1", 152, sum(GND_STRAP) / 2)

LAYOUT.write(sys.argv[1])
