# tamebeam Gilbert vector modulator, drawn without its two peaking coils
import os
import sys

import klayout.db as pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LAYER_OF = {"GatPoly": POLY, "Metal1": M1, "Metal2": M2, "Metal3": M3, "Metal4": M4, "Metal5": M5, "TopMetal1": TM1}

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("modulator")

# Each Gilbert half is drawn in its own frame (u, y): u runs outward from the vertical axis, and
# s = -1 (I, left) or +1 (Q, right) maps it to x = s * u, so the two halves are exact mirror images.


def pcell(name, s, u, y, rot=0, flip=False, **params):
    declaration = library.layout().pcell_declaration(name)
    values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    cell = layout.add_pcell_variant(library, declaration.id(), values)
    mirror = pya.DTrans.M90 if s < 0 else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell, pya.DTrans(s * u, y) * mirror * pya.DTrans(rot, flip, 0, 0)))


def rect(s, layer, u1, y1, u2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(s * u1, y1, s * u2, y2))


def wire(s, layer, width, *points):
    """A path of straight segments; it ends exactly on its first and last points, so a via pad caps it."""
    half = width / 2
    last = len(points) - 2
    for index, ((u1, y1), (u2, y2)) in enumerate(zip(points, points[1:])):
        du, dy = (u2 > u1) - (u2 < u1), (y2 > y1) - (y2 < y1)
        start, end = half * (index > 0), half * (index < last)
        ua, ya, ub, yb = u1 - du * start, y1 - dy * start, u2 + du * end, y2 + dy * end
        if dy == 0:
            rect(s, layer, min(ua, ub), y1 - half, max(ua, ub), y1 + half)
        else:
            rect(s, layer, u1 - half, min(ya, yb), u1 + half, max(ya, yb))


def via(s, bottom, top_metal, u, y, columns=1, rows=1):
    pcell("via_stack", s, u, y, b_layer=bottom, t_layer=top_metal, vn_columns=columns, vn_rows=rows,
          vt1_columns=1, vt1_rows=1)
    # a stack leaves bare pads on the metals between its ends, too small on their own
    names = ["GatPoly"] + METALS
    for metal in names[names.index(bottom) + 1:names.index(top_metal)]:
        rect(s, LAYER_OF[metal], u - 0.3, y - 0.13, u + 0.3, y + 0.13)


def label(s, layer, text, u, y):
    top.shapes(layout.layer(layer[0], 25)).insert(pya.DText(text, s * u, y))


def contacts(s, u1, y1, u2, y2):
    """Contacts over a strip of p+ diffusion, 0.36 um apart, with Metal1 over them."""
    along = [int((size - 0.3) // 0.36) + 1 for size in (u2 - u1, y2 - y1)]
    starts = [low + (size - (count - 1) * 0.36 - 0.16) / 2 for low, size, count in zip((u1, y1), (u2 - u1, y2 - y1), along)]
    for i in range(along[0]):
        for j in range(along[1]):
            u, y = starts[0] + i * 0.36, starts[1] + j * 0.36
            rect(s, CONT, u, y, u + 0.16, y + 0.16)
    rect(s, M1, starts[0] - 0.05, starts[1] - 0.05, starts[0] + (along[0] - 1) * 0.36 + 0.21, starts[1] + (along[1] - 1) * 0.36 + 0.21)


def guard(s, u1, y1, u2, y2):
    """A ptap ring on GND, 0.6 um of contacted p+ diffusion."""
    edges = [(u1, y1, u2, y1 + 0.6), (u1, y2 - 0.6, u2, y2), (u1, y1 + 0.6, u1 + 0.6, y2 - 0.6), (u2 - 0.6, y1 + 0.6, u2, y2 - 0.6)]
    for edge in edges:
        rect(s, ACTIV, *edge)
        rect(s, M1, *edge)
        rect(s, PSD, edge[0] - 0.2, edge[1] - 0.2, edge[2] + 0.2, edge[3] + 0.2)
    for u, y, u_end, y_end in edges[:2]:
        contacts(s, u, y, u_end, y_end)
    for u, y, u_end, y_end in edges[2:]:
        contacts(s, u, y + 0.1, u_end, y_end - 0.1)


def ring_ties(s, u1, u2, y):
    """Contacts all round the shared p+ ring of a row of npn13G2 at height y, which makes it the row's guard ring."""
    contacts(s, u1, y + 3.08, u2, y + 3.58)
    contacts(s, u1, y - 3.13, u2, y - 2.63)
    contacts(s, u1, y - 2.45, u1 + 0.5, y + 2.9)
    contacts(s, u2 - 0.5, y - 2.45, u2, y + 2.9)
    rect(s, M1, u1 + 0.12, y - 3.01, u1 + 0.38, y + 3.46)
    rect(s, M1, u2 - 0.38, y - 3.01, u2 - 0.12, y + 3.46)


def npn(s, u, y, nx=1):
    pcell("npn13G2", s, u, y, Nx=nx)


def dummy(s, u, y):
    """An npn13G2 with collector, base and emitter on the ring, so GND."""
    npn(s, u, y)
    rect(s, M1, u - 0.15, y + 1.25, u + 0.15, y + 3.3)
    rect(s, M1, u - 0.15, y - 2.9, u + 0.15, y - 1.26)
    wire(s, M2, 0.3, (u + 0.55, y + 0.6), (u + 0.55, y + 3.33))
    via(s, "Metal1", "Metal2", u + 0.55, y + 3.33)


def rppd(s, u, y, length, width=1, bends=0, rot=0, flip=False):
    pcell("rppd", s, u, y, rot=rot, flip=flip, w=f"{width}u", l=f"{length}u", b=bends)


def drop(s, u, y_from, y_to, width=0.3, columns=1):
    """A Metal2 drop from a Metal2 pad at y_from to a Metal3 line at y_to."""
    wire(s, M2, width, (u, y_from), (u, y_to))
    via(s, "Metal2", "Metal3", u, y_to, columns)


# floor plan
UC = 26.0                      # axis of each Gilbert core
Y_QUAD, Y_LOWER = 0.0, -13.0   # quad row, lower pair and level-shifter rows
OUTN_Y, OUTP_Y = 5.0, 8.8   # apart, because their coupling counts twice in the differential gain
Y_MOS, Y_LOAD = 12.6, 12.6   # polarity switches and loads, above the output lines
PASS_Y, INVERT_Y = -5.0, -6.4
# channel tracks (Metal3) under the lower rows
TRACK = dict(vbn=-17.8, bias=-18.8, drive_pass=-19.8, drive_invert=-20.8, shift=-21.8, tail=-22.8,
             passing=-23.8, inverting=-24.8, vcc=-25.8, gnd=-26.8, footer=-27.8)
REFERENCE_Y = -16.8            # switch_reference, Metal4 under the level-shifter row
BANK_Y = -29.0                 # resistor bank, terminals up
VCC_Y = (30.0, 34.0)
EDGE = 126.0                   # VCC riser at the outer edge
FOOTER_DROP = 123.6            # footer drain down to its track, between the bank's last drop and its guard via
FOOTER_U, FOOTER_Y = 117.5, -12.0   # footer switch of each half, outboard of the level-shifter row
ENABLE_Y = 28.9                # Metal4 line joining the three footer gates, under the VCC strap


def gilbert(s, vp, vn, tail, polarity):
    # quad: dummy, Q3, Q4, Q6, Q5, dummy; Q3/Q5 take the pass line, Q4/Q6 the invert line
    quad = [(-14.5, None, None), (-8.7, OUTN_Y, PASS_Y), (-2.9, OUTP_Y, INVERT_Y),
            (2.9, OUTN_Y, INVERT_Y), (8.7, OUTP_Y, PASS_Y), (14.5, None, None)]
    taps = {}
    for offset, collector, base in quad:
        u = UC + offset
        if collector is None:
            dummy(s, u, Y_QUAD)
            continue
        npn(s, u, Y_QUAD)
        via(s, "Metal1", "Metal2", u, Y_QUAD + 1.13, 3)
        wire(s, M2, 1.0, (u, Y_QUAD + 1.13), (u, collector))
        via(s, "Metal2", "Metal5", u, collector, 3)
        # base jog sideways first, away from the emitter riser
        side = 1 if offset > 0 else -1
        via(s, "Metal1", "Metal2", u + 0.8 * side, Y_QUAD - 1.14)
        rect(s, M2, u + 0.8 * side, Y_QUAD - 1.24, u + 2.35 * side, Y_QUAD - 1.04)
        wire(s, M2, 0.3, (u + 2.2 * side, Y_QUAD - 1.14), (u + 2.2 * side, base))
        via(s, "Metal2", "Metal3", u + 2.2 * side, base)
        taps.setdefault(collector, []).append(u)
        taps.setdefault(base, []).append(u + 2.2 * side)
        # emitter from the lower-pair collector strip below
        via(s, "Metal1", "Metal2", u, Y_LOWER + 1.24, 3)
        wire(s, M2, 0.8, (u, Y_LOWER + 1.24), (u, Y_QUAD - 0.4))
    ring_ties(s, UC - 17.65, UC + 17.65, Y_QUAD)
    for line in (OUTN_Y, OUTP_Y):
        wire(s, M5, 0.8, (0, line), (max(taps[line]) + 0.5, line))

    # lower pair, Nx=4, dummies Nx=1
    dummy(s, UC - 14.25, Y_LOWER)
    npn(s, UC - 8.45, Y_LOWER, 4)
    npn(s, UC + 2.9, Y_LOWER, 4)
    dummy(s, UC + 14.25, Y_LOWER)
    ring_ties(s, UC - 17.4, UC + 17.4, Y_LOWER)
    # GND bars between the quad and lower-pair rings
    rect(s, M1, UC - 17.55, Y_LOWER + 3.2, UC - 17.15, Y_QUAD - 2.75)
    rect(s, M1, UC + 17.15, Y_LOWER + 3.2, UC + 17.55, Y_QUAD - 2.75)

    # degeneration: REI1 above REI2, the tail between them
    rei1, rei2 = -29.5, -32.5
    rppd(s, UC - 10, rei1, 0.5, 20)
    rppd(s, UC - 10, rei2, 0.5, 20)
    rect(s, M1, UC - 9.98, rei2 + 0.63, UC + 9.98, rei1 - 0.13)
    label(s, M1, tail, UC, rei1 - 1.1)
    via(s, "Metal1", "Metal2", UC - 5.675, rei1 + 0.78, 5)
    wire(s, M2, 1.5, (UC - 5.675, Y_LOWER - 0.3), (UC - 5.675, rei1 + 0.78))
    via(s, "Metal1", "Metal2", UC + 5.675, rei2 - 0.28, 5)
    wire(s, M2, 1.5, (UC + 5.675, Y_LOWER - 0.3), (UC + 5.675, rei2 - 0.28))

    # bias feeds from lower_bias, then the coupling caps; the base lines land on tabs of the bottom plates
    cap_tab = -35.2
    for side in (-1, 1):
        base_u = UC + side * 9.05
        via(s, "Metal1", "Metal2", base_u, Y_LOWER - 1.14)
        wire(s, M2, 0.3, (base_u, Y_LOWER - 1.14), (base_u, cap_tab))
        feed_u = UC + side * 12
        rppd(s, feed_u - 0.5, -25.0, 6)
        via(s, "Metal1", "Metal3", feed_u, -18.72)
        via(s, "Metal1", "Metal2", feed_u, -25.28)
        wire(s, M2, 0.3, (feed_u, -25.28), (base_u, -25.28))
        rect(s, M5, base_u - 0.4, cap_tab - 0.5, base_u + 0.4, cap_tab + 0.35)
        via(s, "Metal2", "Metal5", base_u, cap_tab)
    guard(s, UC - 14.2, -34.4, UC + 14.2, -17.0)
    for side in (-1, 1):
        rect(s, M1, UC + side * 13.9 - 0.3, -17.1, UC + side * 13.9 + 0.3, Y_LOWER - 2.8)
    for origin, name in ((UC - 25, vp), (UC + 1, vn)):
        pcell("cmim", s, origin, -60.2, w="24u", l="24u")
        label(s, TM1, name, origin + 12, -48.2)

    # level-shifter row: QCIP, QSIP, QSII, QCII, QTI, the clamps outside the switch pair
    ls = 51.0
    row = ((ls + 3.15, PASS_Y, -0.8, None), (ls + 8.95, PASS_Y, -0.8, "drive_pass"),
           (ls + 14.75, INVERT_Y, 0.8, "drive_invert"), (ls + 20.55, INVERT_Y, 0.8, None))
    for u, line, turn, track in row:
        npn(s, u, Y_LOWER)
        via(s, "Metal1", "Metal2", u, Y_LOWER + 1.13, 3)
        wire(s, M2, 0.8, (u, Y_LOWER + 1.13), (u, line))
        via(s, "Metal2", "Metal3", u, line, 3)
        via(s, "Metal1", "Metal2", u + turn, Y_LOWER - 1.14)
        if track:
            drop(s, u + turn, Y_LOWER - 1.14, TRACK[track])
        else:
            wire(s, M2, 0.3, (u + turn, Y_LOWER - 1.14), (u + turn, REFERENCE_Y))
            via(s, "Metal2", "Metal4", u + turn, REFERENCE_Y)
        drop(s, u, Y_LOWER - 0.3, TRACK["shift"], 0.8, 2)
    # clamp bases on Metal4, clear of the channel tracks, over to the divider in the Q corner
    wire(s, M4, 0.5, (0, REFERENCE_Y), (ls + 21.35, REFERENCE_Y))
    tail_u = ls + 26.35
    npn(s, tail_u, Y_LOWER)
    via(s, "Metal1", "Metal3", tail_u - 0.75, Y_LOWER + 1.13)
    wire(s, M3, 0.3, (tail_u - 0.75, Y_LOWER + 1.13), (tail_u - 0.75, -16.9))
    via(s, "Metal2", "Metal3", tail_u - 0.75, -16.9)
    drop(s, tail_u - 0.75, -16.9, TRACK["shift"])
    via(s, "Metal1", "Metal2", tail_u + 0.8, Y_LOWER - 1.14)
    drop(s, tail_u + 0.8, Y_LOWER - 1.14, TRACK["vbn"])
    drop(s, tail_u, Y_LOWER - 0.3, TRACK["tail"], 0.6)
    ring_ties(s, ls, ls + 29.5, Y_LOWER)
    # GND from ring to ring, and down to the channel
    rect(s, M1, UC + 17.1, Y_LOWER - 3.01, ls + 0.3, Y_LOWER - 2.75)
    via(s, "Metal1", "Metal2", ls + 1.0, Y_LOWER - 2.88)
    drop(s, ls + 1.0, Y_LOWER - 2.88, TRACK["gnd"])

    # quad base lines, and their drops into the channel
    wire(s, M3, 0.6, (min(taps[PASS_Y]) - 0.3, PASS_Y), (ls + 9.5, PASS_Y))
    wire(s, M3, 0.6, (min(taps[INVERT_Y]) - 0.3, INVERT_Y), (ls + 21.1, INVERT_Y))
    for u, line, track in ((45.5, PASS_Y, "passing"), (47.5, INVERT_Y, "inverting")):
        via(s, "Metal2", "Metal3", u, line)
        drop(s, u, line, TRACK[track])

    # resistor bank, folded, both terminals up: (left edge, stripe, bends, first net, last net)
    bank = [(54.0, 25.07, 1, "passing", "footer"), (57.78, 2.79, 1, "vcc", "passing"),
            (61.56, 27.8, 3, "drive_pass", "vcc"), (67.7, 26.19, 11, "drive_pass", "gnd"),
            (83.3, 24.545, 5, "shift", "gnd"), (91.8, 26.19, 11, "drive_invert", "gnd"),
            (107.4, 27.8, 3, "drive_invert", "vcc"), (113.54, 2.79, 1, "inverting", "vcc"),
            (117.32, 25.07, 1, "inverting", "footer"), (121.1, 1.165, 1, "tail", "gnd")]
    ends = {}
    for left, stripe, bends, first, last in bank:
        rppd(s, left, BANK_Y, stripe, bends=bends, flip=True)
        for u, net in ((left + 0.5, first), (left + 0.5 + 1.18 * bends, last)):
            via(s, "Metal1", "Metal2", u, BANK_Y + 0.28)
            drop(s, u, BANK_Y + 0.28, TRACK[net])
            ends[net] = ends.get(net, []) + [u]
    guard(s, 52.6, -60.0, 124.7, -27.0)
    for u in (52.9, 75.0, 100.0, 124.4):
        via(s, "Metal1", "Metal3", u, -27.0)

    # channel tracks
    ends["gnd"] += [ls + 1.0, 124.4]
    ends["vcc"] += [EDGE]
    ends["drive_pass"] += [49.0]
    ends["drive_invert"] += [50.0]
    ends["shift"] += [ls + 3.15, tail_u - 0.75]
    ends["tail"] += [tail_u]
    ends["passing"] += [45.5]
    ends["inverting"] += [47.5]
    ends["footer"] += [51.0, FOOTER_DROP]
    for net, y in TRACK.items():
        if net in ("vbn", "bias"):
            wire(s, M3, 0.5, (0, y), (84.0, y))
        else:
            wire(s, M3, 0.8 if net == "gnd" else 0.5, (min(ends[net]), y), (max(ends[net]), y))
    wire(s, M3, 0.8, (EDGE, TRACK["vcc"]), (EDGE, VCC_Y[1]))

    # quad-line decoupling caps over the bank, top plates down onto the tracks
    for origin, net in ((56.0, "passing"), (76.0, "inverting")):
        pcell("cmim", s, origin, -49.0, w="18u", l="18u")
        rect(s, TM1, origin + 0.18, -31.5, origin + 1.82, TRACK[net] + 0.8)
        via(s, "Metal3", "TopMetal1", origin + 1.0, TRACK[net])
        rect(s, M5, origin + 14.0, -30.6, origin + 14.8, TRACK["gnd"] + 0.3)
        via(s, "Metal3", "Metal5", origin + 14.4, TRACK["gnd"])

    # polarity switches and buffers above the quad, nMOS row at y = Y_MOS
    ym = Y_MOS
    pcell("nmosHV", s, 29.5, ym, w="4u", l="0.45u")
    pcell("nmosHV", s, 32.5, ym, w="4u", l="0.45u")
    for u in (36.0, 39.0):
        pcell("nmos", s, u, ym, w="1u", l="0.13u")
        pcell("pmos", s, u, ym + 7.0, w="2u", l="0.13u")
        rect(s, POLY, u + 0.34, ym + 1.18, u + 0.47, ym + 6.82)
        rect(s, POLY, u - 0.5, ym + 3.85, u + 0.47, ym + 4.15)
        via(s, "GatPoly", "Metal1", u - 0.3, ym + 4.0)
        rect(s, M1, u - 0.6, ym + 3.8, u, ym + 4.2)
        rect(s, M1, u + 0.58, ym + 1.0, u + 0.74, ym + 7.0)
        rect(s, M1, u + 0.07, ym - 1.5, u + 0.23, ym)
        rect(s, M1, u + 0.07, ym + 9.0, u + 0.23, ym + 10.8)
    # series input resistor, folded outboard of the buffer guard, the port on its far end
    rppd(s, 43.5, 13.6, 11.87, bends=5)
    via(s, "Metal1", "Metal2", 35.7, ym + 4.0)
    wire(s, M2, 0.3, (35.7, ym + 4.0), (44.0, ym + 4.0), (44.0, 13.32))
    via(s, "Metal1", "Metal2", 44.0, 13.32)
    label(s, M1, polarity, 49.9, 13.29)
    rect(s, M1, 36.58, ym + 3.85, 38.7, ym + 4.15)
    pcell("ntap1", s, 37.4, ym + 10.5, w="1u", l="1u")
    rect(s, M1, 36.07, ym + 10.6, 39.23, ym + 11.4)
    rect(s, NWELL, 35.5, ym + 6.4, 40.3, ym + 12.0)
    via(s, "Metal1", "Metal4", 38.9, ym + 11.0)
    wire(s, M4, 0.6, (0, ym + 11.0), (38.9, ym + 11.0))
    # switch gates: polarity_bar to the pass switch, polarity to the invert switch
    rect(s, POLY, 29.84, ym + 4.18, 30.29, ym + 5.9)
    via(s, "GatPoly", "Metal2", 30.065, ym + 5.6)
    via(s, "Metal1", "Metal2", 36.66, ym + 5.6)
    wire(s, M2, 0.3, (30.065, ym + 5.6), (36.66, ym + 5.6))
    rect(s, POLY, 32.84, ym + 4.18, 33.29, ym + 5.0)
    via(s, "GatPoly", "Metal2", 33.065, ym + 4.65)
    via(s, "Metal1", "Metal2", 39.66, ym + 4.65)
    wire(s, M2, 0.3, (33.065, ym + 4.65), (39.66, ym + 4.65))
    # switch drains to the drive lines, sources over on Metal3 and down beside the drive drops to the footer
    wire(s, M3, 0.4, (29.65, ym + 2.0), (51.0, ym + 2.0))
    via(s, "Metal2", "Metal3", 51.0, ym + 2.0)
    drop(s, 51.0, ym + 2.0, TRACK["footer"])
    for source, drain, turn, riser in ((29.5, 30.48, ym - 1.0, 49.0), (32.5, 33.48, ym - 0.4, 50.0)):
        via(s, "Metal1", "Metal3", source + 0.15, ym + 2.0)
        via(s, "Metal1", "Metal2", drain, ym + 0.2)
        wire(s, M2, 0.3, (drain, ym + 0.2), (drain, turn), (riser, turn))
        drop(s, riser, turn, TRACK["drive_pass" if riser < 49.5 else "drive_invert"])
    guard(s, 28.0, ym - 1.8, 42.6, ym + 13.4)
    rect(s, M1, 28.0, Y_QUAD + 3.2, 28.6, ym - 1.2)


def lower_bias(s):
    """CBL, the diode QBD and its divider, in the outboard corner of the I half."""
    pcell("cmim", s, 54.0, -7.5, w="36u", l="36u")
    rect(s, TM1, 83.18, -10.0, 84.82, -7.0)
    via(s, "Metal2", "TopMetal1", 84.0, -9.9)
    drop(s, 84.0, -9.9, TRACK["bias"])
    rect(s, M5, 56.2, -9.8, 57.0, -7.8)
    via(s, "Metal1", "Metal5", 56.6, -9.67)
    npn(s, 96.0, 2.0)
    ring_ties(s, 92.85, 99.15, 2.0)
    via(s, "Metal1", "Metal3", 95.25, 3.13)
    via(s, "Metal1", "Metal3", 95.25, 0.86)
    wire(s, M3, 0.3, (95.25, 0.86), (95.25, 4.72), (105.0, 4.72))
    wire(s, M3, 0.3, (95.25, 0.86), (95.25, -9.9), (84.0, -9.9))
    wire(s, M2, 0.6, (96.5, 2.0), (102.0, 2.0), (102.0, 1.28))
    via(s, "Metal1", "Metal2", 102.0, 1.28)
    rppd(s, 101.5, -8.0, 9)
    rect(s, M1, 80.1, -8.43, 102.4, -8.13)
    rect(s, M1, 98.77, -8.43, 99.03, -1.0)
    rect(s, M1, 80.1, -9.6, 80.5, -8.13)
    rppd(s, 104.5, 5.0, 22.2)
    via(s, "Metal1", "Metal3", 105.0, 4.72)
    via(s, "Metal1", "Metal3", 105.0, 27.48)
    wire(s, M3, 0.6, (105.0, 27.48), (105.0, VCC_Y[0] + 0.5))


def vbn_filter(s):
    """CVF and RVF in the outboard corner of the Q half."""
    pcell("cmim", s, 54.0, 3.0, w="25u", l="25u")
    rect(s, TM1, 77.18, 4.0, 84.82, 5.64)
    via(s, "Metal2", "TopMetal1", 84.0, 4.82)
    drop(s, 84.0, 4.82, TRACK["vbn"])
    rect(s, M5, 56.2, -9.8, 57.0, 2.6)
    via(s, "Metal1", "Metal5", 56.6, -9.67)
    rppd(s, 86.5, 0.0, 3.6)
    via(s, "Metal1", "Metal2", 87.0, -0.28)
    wire(s, M2, 0.3, (87.0, -0.28), (84.0, -0.28))
    rect(s, M1, 86.6, 3.7, 87.4, 4.1)
    label(s, M1, "VBN", 87.0, 3.88)


def switch(s, u, y, width, fingers):
    """hv nMOS to GND with its fingers upright in its own ptap ring: the gate bar over the finger ends, taken
    up to Metal4 at its right end, the drain strap beyond the bar and the source strap below, tied to the ring.
    Returns the drain strap's (u1, y1, u2, y2) and the gate's Metal4 point."""
    pcell("nmosHV", s, u, y, w=f"{width}u", l="0.45u", ng=fingers)
    top = width / fingers
    right = fingers * 0.83 + 0.3
    rect(s, POLY, u - 1.3, y + top + 0.18, u + right + 1.3, y + top + 0.56)
    gate = (u + right + 0.9, y + top + 0.37)
    via(s, "GatPoly", "Metal4", *gate)
    rect(s, TGO, u - 1.7, y - 0.52, u + right + 1.7, y + top + 0.9)
    for k in range(fingers + 1):
        strip = u + 0.07 + k * 0.83
        if k % 2:
            rect(s, M1, strip, y + top, strip + 0.16, y + top + 1.3)
        else:
            rect(s, M1, strip, y - 0.8, strip + 0.16, y)
    drain = (u + 0.07, y + top + 1.3, u + right - 0.07, y + top + 2.3)
    rect(s, M1, *drain)
    rect(s, M1, u + 0.07, y - 2.4, u + right - 0.07, y - 0.8)
    guard(s, u - 3.2, y - 2.9, u + right + 3.2, y + top + 3.4)
    return drain, gate


def footer(s):
    """MFI or MFQ, which grounds its half's quad-line pull-downs and translator sources while the channel is
    on, and CFI or CFQ above it. The cap slows the quad lines' rise when the footer opens, so that the clamp
    reference is up before them and no switch sees more than 1.5 V for that moment."""
    drain, gate = switch(s, FOOTER_U, FOOTER_Y, 20, 2)
    level = (drain[1] + drain[3]) / 2
    via(s, "Metal1", "Metal2", FOOTER_U + 0.98, level, 3)
    wire(s, M2, 0.6, (FOOTER_U + 0.98, level), (FOOTER_DROP, level))
    drop(s, FOOTER_DROP, level, TRACK["footer"])
    pcell("cmim", s, 112.5, 2.5, w="12u", l="12u")
    via(s, "Metal2", "TopMetal1", 121.5, level)
    rect(s, TM1, 120.65, level, 122.35, 3.2)
    # bottom plate down to the ring's upper side
    ring_top = FOOTER_Y + 10.0 + 3.4 - 0.3
    via(s, "Metal1", "Metal5", 115.5, ring_top)
    rect(s, M5, 115.15, ring_top, 115.85, 2.2)
    wire(s, M4, 0.5, gate, (gate[0], ENABLE_Y))
    # the ring to the ground track
    via(s, "Metal1", "Metal2", 116.0, FOOTER_Y - 2.6)
    drop(s, 116.0, FOOTER_Y - 2.6, TRACK["gnd"])


def switch_divider(s):
    """RVL and RVH for the clamp bases, terminals down on the reference line, in the outboard corner of the Q half."""
    rppd(s, 91.0, REFERENCE_Y + 0.28, 26.19, bends=11)
    rppd(s, 106.5, REFERENCE_Y + 0.28, 23.28, bends=5)
    wire(s, M4, 0.5, (72.35, REFERENCE_Y), (104.48, REFERENCE_Y))
    via(s, "Metal1", "Metal4", 104.48, REFERENCE_Y)
    rect(s, M1, 104.48, REFERENCE_Y - 0.15, 107.0, REFERENCE_Y + 0.15)
    # RVL's lower end is reference_footer: over to RVX and MFR above the divider on Metal2
    via(s, "Metal1", "Metal2", 91.5, REFERENCE_Y)
    wire(s, M2, 0.3, (91.5, REFERENCE_Y), (89.6, REFERENCE_Y), (89.6, 12.5), (110.0, 12.5), (110.0, 25.8), (114.5, 25.8))
    rppd(s, 95.0, 14.0, 12.9, bends=11)
    via(s, "Metal1", "Metal2", 95.5, 13.72)
    wire(s, M2, 0.3, (95.5, 13.72), (95.5, 12.5))
    rect(s, M1, 108.2, 13.57, 111.4, 13.87)
    drain, gate = switch(s, 114.0, 16.0, 8, 1)
    via(s, "Metal1", "Metal2", 114.5, 25.8)
    wire(s, M4, 0.5, gate, (gate[0], ENABLE_Y))
    # its ring down to the footer ring below
    via(s, "Metal1", "Metal2", 117.8, 13.4)
    via(s, "Metal1", "Metal2", 117.8, FOOTER_Y + 13.1)
    wire(s, M2, 0.3, (117.8, 13.4), (117.8, FOOTER_Y + 13.1))
    via(s, "Metal1", "Metal3", 112.9, REFERENCE_Y - 0.03)
    wire(s, M3, 0.5, (112.9, REFERENCE_Y - 0.03), (EDGE, REFERENCE_Y - 0.03))


gilbert(-1, "VIP", "VIN", "TAILI", "IPOL")
gilbert(1, "VQP", "VQN", "TAILQ", "QPOL")
# The two shared bias filters take one outboard corner each, and the clamp divider shares the Q corner.
# They carry only DC, so they need no mirror image. The channel tracks take lower_bias and vbn_filtered
# to both halves, and the Metal4 reference line takes switch_reference.
lower_bias(-1)
vbn_filter(1)
switch_divider(1)
footer(-1)
footer(1)
wire(1, M4, 0.5, (-(FOOTER_U + 2.86), ENABLE_Y), (FOOTER_U + 2.86, ENABLE_Y))

# shared loads on the axis, RLP above RLN, VCC from the strap above
pcell("rppd", 1, -5.0, Y_LOAD, w="10u", l="3.6u", b=0)
pcell("rppd", 1, -5.0, Y_LOAD + 6.5, w="10u", l="3.6u", b=0)
via(1, "Metal1", "Metal2", 0, Y_LOAD + 10.38, 10)
wire(1, M2, 3.0, (0, Y_LOAD + 10.38), (0, 32.0))
via(1, "Metal2", "Metal3", 0, 32.0, 6, 3)
for x in (-3.5, 3.5):
    via(1, "Metal1", "Metal2", x, Y_LOAD + 3.88, 2)
    wire(1, M2, 0.8, (x, Y_LOAD + 3.88), (x, 32.0))
    via(1, "Metal2", "Metal3", x, 32.0, 2, 3)
guard(1, -6.8, Y_LOAD - 1.8, 6.8, Y_LOAD + 12.3)
rect(1, M1, -0.4, Y_QUAD + 3.2, 0.4, Y_LOAD - 1.2)
label(1, M1, "TAPP", 0, Y_LOAD + 6.22)
label(1, M1, "TAPN", 0, Y_LOAD - 0.28)

# GND along the top edge of both quad rings
rect(1, M1, -(UC - 17.5), Y_QUAD + 3.2, UC - 17.5, Y_QUAD + 3.46)

# VCC strap, 4 um of Metal3 for the 5 mA of loads, bias and level shifters
rect(1, M3, -EDGE - 0.4, VCC_Y[0], EDGE + 0.4, VCC_Y[1])

# ports on the shared lines
label(1, M1, "GND", 0, Y_QUAD + 3.33)
label(1, M3, "VCC", 0, sum(VCC_Y) / 2)
label(1, M5, "OUTP", 0, OUTP_Y)
label(1, M5, "OUTN", 0, OUTN_Y)
label(1, M4, "VDD", 0, Y_MOS + 11.0)
label(1, M4, "ENABLE", 0, ENABLE_Y)

layout.write(sys.argv[1])
