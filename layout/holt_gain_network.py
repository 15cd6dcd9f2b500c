#!/usr/bin/env python3
import os
import re

from kit import Drawing, ROOT, db, instances, main, micron, um

SCHEMATIC = os.path.join(ROOT, "ip", "holt_gain_network.sp")
CELL = "holt_gain_network"

# FLOORPLAN
# The n side is drawn left of x = 0 and the p side is its mirror image, so every
# place below is a distance u from the centre line. Bottom to top:
#   C   Metal3 tracks of the NMOS gates (phases and selects)
#   N   NMOS row, gate bars down
#   B   Metal3 tracks of every source and drain, the rails, vout, vcm, vn and vp
#   P   PMOS row, gate bars up
#   A   Metal3 tracks of the PMOS gates
#   PC  plate tracks of C1, C2 and the bit 4 unit
#   the array of 0.5 pF units, 4 x 3 a side inside a ring of dummies
#   the trim units of bits 0 to 3 in one row a side, dummies at the ends and above
#   TC  plate tracks of the trim units
# Sources and drains of both rows meet in B and no gate reaches it, so the vn and
# vp tracks never run beside a phase or select line. The inverted selects join
# their NMOS and PMOS gates on Metal4 trunks at the centre line. The plate nets
# come down to B on Metal4 trunks outside the rows, and vn and vp on TopMetal1.

# DEVICE PLACES (first u, devices from the centre out), the p side mirroring the n side
NMOS_ZONES = {
    "n": [(4.0, ["xns0n", "xoff0n", "xns1n", "xoff1n", "xns2n", "xoff2n", "xns3n", "xoff3n", "xns4n", "xoff4n"]),
          (48.0, ["xnfamp", "xnfaz", "xnazn"])],
    "p": [(4.0, ["xns0p", "xoff0p", "xns1p", "xoff1p", "xns2p", "xoff2p", "xns3p", "xoff3p", "xns4p", "xoff4p"]),
          (48.0, ["xnfbamp", "xnfbz", "xnazp"])],
}
PMOS_ZONES = {
    "n": [(32.0, ["xps0n", "xps1n", "xps2n", "xps3n", "xps4n"]),
          (58.0, ["xpfamp", "xpfaz", "xpazn"])],
    "p": [(32.0, ["xps0p", "xps1p", "xps2p", "xps3p", "xps4p"]),
          (58.0, ["xpfbamp", "xpfbz", "xpazp"])],
}

# side nets, the others are shared
SIDE_NETS = {
    "n": {"v": "vn", "out": "outn", "f": "fa", "b0": "b0n", "b1": "b1n", "b2": "b2n", "b3": "b3n", "b4": "b4n"},
    "p": {"v": "vp", "out": "outp", "f": "fb", "b0": "b0p", "b1": "b1p", "b2": "b2p", "b3": "b3p", "b4": "b4p"},
}
SIGN = {"n": -1, "p": 1}

# TRACKS, bottom to top
CHANNEL_C = ["az", "amp", "g0", "g1", "g2", "g3", "g4", "g0_b", "g1_b", "g2_b", "g3_b", "g4_b"]
CHANNEL_B = ["vss", "b0", "b1", "b2", "b3", "b4", "out", "f", "vout", "vcm", "v", "vdd"]
CHANNEL_A = ["az_b", "amp_b", "g0_b", "g1_b", "g2_b", "g3_b", "g4_b"]
CHANNEL_PC = ["b4", "f", "out"]
CHANNEL_TC = ["b0", "b1", "b2", "b3"]
CENTRE_TRUNKS = ["g0_b", "g1_b", "g2_b", "g3_b", "g4_b"]

# ARRAY OF 0.5 pF UNITS, columns from the centre out, rows from the bottom
# A is C1 (outn/outp), T the bit 4 unit, B is C2 (fa/fb). A and T together share
# their centroid with B, at the middle of the 4 x 3 block.
ARRAY = [
    "ABAA",
    "BATB",
    "AABA",
]
ROLE = {"A": "out", "T": "b4", "B": "f"}

# TRIM ROW, bits of the 31.25 fF units from the centre out, centred on bit 0
TRIM_ROW = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]

# GEOMETRY (um)
UNIT = 18.2
UNIT_GAP = 5.0                # room for a 2 um TopMetal1 strap between two plates
UNIT_PITCH = UNIT + UNIT_GAP
CENTRE_GAP = 5.0
SMALL = 4.51
SMALL_PITCH = 6.0
SMALL_ROW_GAP = 1.5           # trim row to the dummies above it
ARRAY_TO_SMALL = 3.0
MIM_OVER = 0.6                # the PCell's Metal5 beyond MIM
SMALL_INSET = 0.365           # the PCell's TopMetal1 inside MIM, trim unit
STRAP = 6.0                   # TopMetal1 between top plates of the array
SMALL_STRAP = 2.0
EXIT_STRAP = 2.0
TIE_OFFSET = 1.5              # TopVia1 of a dummy, beyond its MIM edge
TIE_PAD = 1.64
LINE_WIDTH = 1.0              # Metal4 from a bottom plate to its plate track
LINE_OFFSET = 3.0
LINE_PITCH = 4.0
SMALL_LINE_WIDTH = 0.6
VN_UP_GAP = 1                 # column gap (from the centre) of the strap up to the trim row
VN_DOWN_GAP = 3               # column gap of the strap down to track B

FINGER_PITCH_EXTRA = 0.38     # stripe pitch is l plus this
STRIPE_OFFSET = 0.15
POLY_OFFSET = 0.34
DEVICE_GAP = 1.5
TAP_WIDTH = 1.0               # ntap1 needs 1 um for NBL.a
TAP_GAP = 1.2
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
RAIL_WIDTH = 0.6
CHANNEL_MARGIN = 1.2
STUB_WIDTH = 0.3
PAD = 0.4
TRACK_MIN_LENGTH = 2.0
TRUNK_WIDTH = 0.6
BAR_GAP = 0.18
BAR_HEIGHT = 0.5
BAR_METAL = 0.26
CONTACT = 0.16
VIA_PITCH = 0.41
WELL_MARGIN = 1.0
TGO_MARGIN = 0.8
IMPLANT_MARGIN = 0.5
ROW_END = 72.0                # tap strips and wells reach this far out
PLATE_TRUNKS = {"out": 84.0, "f": 85.5, "b4": 87.0}
TRIM_TRUNKS = {"b0": 118.0, "b1": 119.5, "b2": 121.0, "b3": 122.5}
DUMMY_TRUNK = 104.0
CENTRE_TRUNK_PITCH = 1.0

PORTS = ("outp outn vp vn vout vcm az az_b amp amp_b g0 g1 g2 g3 g4 "
         "g0_b g1_b g2_b g3_b g4_b vdd vss").split()


def read_schematic():
    transistors, capacitors = {}, {}
    for name, nodes, model, params in instances(SCHEMATIC):
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            kind = "n" if model == "sg13_hv_nmos" else "p"
            transistors[name] = {"kind": kind, "w": micron(params["w"]), "l": micron(params["l"]),
                                      "ng": int(params["ng"]), "nets": tuple(nodes[:3]), "bulk": nodes[3]}
        elif model == "cap_cmim":
            capacitors[name] = (nodes[0], nodes[1], micron(params["w"]), micron(params["l"]))
        elif model == "cparasitic":
            continue
        else:
            raise SystemExit(f"{name}: no layout for model {model}")
    return transistors, capacitors


def check_schematic(transistors, capacitors):
    placed = []
    for zones, kind in ((NMOS_ZONES, "n"), (PMOS_ZONES, "p")):
        for side in zones:
            for _, names in zones[side]:
                for name in names:
                    if name not in transistors:
                        raise SystemExit(f"{name} is not in {SCHEMATIC}")
                    if transistors[name]["kind"] != kind:
                        raise SystemExit(f"{name} placed in a row of the wrong type")
                    placed.append(name)
    if sorted(placed) != sorted(transistors):
        raise SystemExit(f"placed transistors differ from {SCHEMATIC}")
    for zones in (NMOS_ZONES, PMOS_ZONES):
        for (u_n, names_n), (u_p, names_p) in zip(zones["n"], zones["p"]):
            for name_n, name_p in zip(names_n, names_p):
                size_n = [transistors[name_n][key] for key in ("w", "l", "ng")]
                size_p = [transistors[name_p][key] for key in ("w", "l", "ng")]
                if u_n != u_p or size_n != size_p:
                    raise SystemExit(f"{name_n} and {name_p} are not mirror images")

    drawn = []
    for side, nets in SIDE_NETS.items():
        for row in ARRAY:
            for role in row:
                drawn.append((nets["v"], nets[ROLE[role]], UNIT, UNIT))
        for bit in TRIM_ROW:
            drawn.append((nets["v"], nets[f"b{bit}"], SMALL, SMALL))
    found = sorted((top, bottom, round(w, 3), round(l, 3)) for top, bottom, w, l in capacitors.values())
    if sorted(drawn) != found:
        raise SystemExit(f"capacitor array differs from {SCHEMATIC}")
    for bit in range(4):
        if TRIM_ROW.count(bit) != 2 ** bit:
            raise SystemExit(f"trim bit {bit} has {TRIM_ROW.count(bit)} units")


def check_centroids():
    rows, columns = len(ARRAY), len(ARRAY[0])
    for roles in ("AT", "B"):
        places = [(column, row) for row in range(rows) for column in range(columns) if ARRAY[row][column] in roles]
        centre = (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))
        if abs(centre[0] - (columns - 1) / 2) > 1e-9 or abs(centre[1] - (rows - 1) / 2) > 1e-9:
            raise SystemExit(f"units {roles} are not centred in the array")
    middle = (len(TRIM_ROW) - 1) / 2
    for bit in range(4):
        places = [index for index, entry in enumerate(TRIM_ROW) if entry == bit]
        if abs(sum(places) / len(places) - middle) > 1e-9:
            raise SystemExit(f"trim bit {bit} is not centred in its row")


def stripe_width(device):
    finger = device["w"] / device["ng"]
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise SystemExit(f"finger width {finger} um is no multiple of 10 nm")
    return round(finger, 3)


def build(layout):
    layout.dbu = 0.001
    transistors, capacitors = read_schematic()
    check_schematic(transistors, capacitors)
    check_centroids()
    draw = Drawing(layout, CELL)

    def net_of(side, key):
        return SIDE_NETS[side].get(key, key)

    def rect_u(side, layer, u1, y1, u2, y2):
        sign = SIGN[side]
        draw.rect(layer, sign * u1, y1, sign * u2, y2)

    def place(side, name, params, u, width, y):
        # a device or unit is symmetric, so the p side only moves it
        x = u if SIGN[side] > 0 else -u - width
        return draw.pcell(name, params, x, y)

    # CHANNEL AND ROW HEIGHTS
    y = CHANNEL_MARGIN
    tracks = {}

    def channel(name, nets, bottom):
        tracks[name] = {net: bottom + index * TRACK_PITCH for index, net in enumerate(nets)}
        return bottom + (len(nets) - 1) * TRACK_PITCH

    top_c = channel("C", CHANNEL_C, y)
    n_bar_bottom = top_c + CHANNEL_MARGIN
    n_base = n_bar_bottom + BAR_HEIGHT + BAR_GAP
    n_tallest = max(stripe_width(device) for device in transistors.values() if device["kind"] == "n")
    ptap_y = n_base + n_tallest + TAP_GAP
    top_b = channel("B", CHANNEL_B, ptap_y + TAP_WIDTH + CHANNEL_MARGIN)
    ntap_y = top_b + CHANNEL_MARGIN
    p_base = ntap_y + TAP_WIDTH + TAP_GAP
    p_tallest = max(stripe_width(device) for device in transistors.values() if device["kind"] == "p")
    p_bar_top = p_base + p_tallest + BAR_GAP + BAR_HEIGHT
    top_a = channel("A", CHANNEL_A, p_bar_top + CHANNEL_MARGIN)
    top_pc = channel("PC", CHANNEL_PC, top_a + 2 * CHANNEL_MARGIN)
    array_y = top_pc + 2 * CHANNEL_MARGIN + MIM_OVER + 1.0   # MIM bottom of the lower dummy row

    # LANDINGS ON TRACKS
    spans = {}    # (channel, net) -> [x min, x max]

    def land(name, net, x, layer_down):
        track_y = track_of(name, net)
        if layer_down:
            draw.via("Metal2", "Metal3", x, track_y)
        else:
            draw.via("Metal3", "Metal4", x, track_y)
        span = spans.setdefault((name, net), [x, x])
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)
        return track_y

    def track_of(name, net):
        for key, track_y in tracks[name].items():
            if net in (key, SIDE_NETS["n"].get(key), SIDE_NETS["p"].get(key)):
                return track_y
        raise SystemExit(f"net {net} has no track in channel {name}")

    # DEVICE ROWS
    stubs = []    # Metal2 from a stripe to its track: (x, y low, y high, net)
    row_end = 0.0
    for kind, zones, base in (("n", NMOS_ZONES, n_base), ("p", PMOS_ZONES, p_base)):
        for side in ("n", "p"):
            for first, names in zones[side]:
                u = first
                zone_start = u
                zone_top = base
                for name in names:
                    device = transistors[name]
                    finger = stripe_width(device)
                    count = device["ng"]
                    length = device["l"]
                    pitch = length + FINGER_PITCH_EXTRA
                    width = count * pitch + 2 * STRIPE_OFFSET
                    params = {"w": f"{device['w']:g}u", "l": f"{length:g}u", "ng": str(count)}
                    variant = place(side, "nmosHV" if kind == "n" else "pmosHV", params, u, width, base)
                    active = draw.active_box(variant)
                    if active != db.Box(0, 0, um(width), um(finger)):
                        raise SystemExit(f"{name}: PCell active {active} is not {width} x {finger} um")
                    drain, gate, source = device["nets"]
                    sign = SIGN[side]

                    # sources and drains into channel B
                    for stripe in range(count + 1):
                        stripe_x = sign * (u + STRIPE_OFFSET + stripe * pitch)
                        net = source if stripe % 2 == 0 else drain
                        rows = max(1, int((finger - 0.08) / VIA_PITCH))
                        draw.via("Metal1", "Metal2", stripe_x, base + finger / 2, rows)
                        track_y = land("B", net, stripe_x, True)
                        low, high = sorted((track_y, base + finger / 2))
                        draw.rect("Metal2", stripe_x - STUB_WIDTH / 2, low - 0.2, stripe_x + STUB_WIDTH / 2, high + 0.2)
                        stubs.append((stripe_x, low - 0.2, high + 0.2, net))

                    # gate bar, down to channel C for NMOS and up to channel A for PMOS
                    if kind == "n":
                        bar_bottom = base - BAR_GAP - BAR_HEIGHT
                    else:
                        bar_bottom = base + finger + BAR_GAP
                    bar_top = bar_bottom + BAR_HEIGHT
                    bar_y = (bar_bottom + bar_top) / 2
                    first_gate = u + POLY_OFFSET
                    last_gate = u + POLY_OFFSET + (count - 1) * pitch + length
                    rect_u(side, "GatPoly", first_gate, bar_bottom, last_gate, bar_top)
                    for index in range(count):
                        gate_u = u + POLY_OFFSET + index * pitch + length / 2
                        rect_u(side, "Cont", gate_u - CONTACT / 2, bar_y - CONTACT / 2,
                               gate_u + CONTACT / 2, bar_y + CONTACT / 2)
                    rect_u(side, "Metal1", first_gate, bar_y - BAR_METAL / 2, last_gate, bar_y + BAR_METAL / 2)
                    gate_x = sign * (u + width / 2)
                    draw.via("Metal1", "Metal4", gate_x, bar_y)
                    for layer in ("Metal2", "Metal3"):
                        draw.rect(layer, gate_x - PAD / 2, bar_y - PAD / 2, gate_x + PAD / 2, bar_y + PAD / 2)
                    track_y = land("C" if kind == "n" else "A", gate, gate_x, False)
                    low, high = sorted((track_y, bar_y))
                    draw.rect("Metal4", gate_x - STUB_WIDTH / 2, low - 0.2, gate_x + STUB_WIDTH / 2, high + 0.2)
                    zone_top = max(zone_top, bar_top)
                    u += width + DEVICE_GAP
                row_end = max(row_end, u - DEVICE_GAP)
                if kind == "p":
                    rect_u(side, "pSD", zone_start - IMPLANT_MARGIN, base - IMPLANT_MARGIN,
                           u - DEVICE_GAP + IMPLANT_MARGIN, zone_top + IMPLANT_MARGIN)

    # no two stubs of different nets may touch where the rows meet in channel B
    for index, (x1, low1, high1, net1) in enumerate(stubs):
        for x2, low2, high2, net2 in stubs[index + 1:]:
            if net1 != net2 and abs(x1 - x2) < STUB_WIDTH + 0.25 and low1 < high2 and low2 < high1:
                raise SystemExit(f"stubs of {net1} and {net2} meet at x = {x1:.2f}")

    if row_end + TAP_GAP > ROW_END:
        raise SystemExit(f"rows reach {row_end:.2f} um, beyond the tap strips")
    draw.rect("ThickGateOx", -ROW_END, n_bar_bottom - TGO_MARGIN, ROW_END, n_base + n_tallest + TGO_MARGIN)
    draw.rect("ThickGateOx", -ROW_END, p_base - TGO_MARGIN, ROW_END, p_bar_top + TGO_MARGIN)

    # TAP STRIPS, ptap above the NMOS row and ntap below the PMOS row
    for tap, strip_y, rail in (("ptap1", ptap_y, "vss"), ("ntap1", ntap_y, "vdd")):
        length = 2 * ROW_END
        variant = draw.pcell(tap, {"w": f"{length:g}u", "l": f"{TAP_WIDTH:g}u"}, -ROW_END, strip_y)
        if draw.active_box(variant) != db.Box(0, 0, um(length), um(TAP_WIDTH)):
            raise SystemExit(f"{tap} strip is not {length} x {TAP_WIDTH} um")
        for tap_x in (-ROW_END + TAP_WIDTH / 2, ROW_END - TAP_WIDTH / 2):
            draw.via("Metal1", "Metal2", tap_x, strip_y + TAP_WIDTH / 2)
            track_y = land("B", rail, tap_x, True)
            low, high = sorted((track_y, strip_y + TAP_WIDTH / 2))
            draw.rect("Metal2", tap_x - STUB_WIDTH / 2, low - 0.2, tap_x + STUB_WIDTH / 2, high + 0.2)
    draw.rect("NWell", -ROW_END - WELL_MARGIN, ntap_y - WELL_MARGIN, ROW_END + WELL_MARGIN, p_bar_top + WELL_MARGIN)

    # CENTRE TRUNKS of the inverted selects
    trunks = {}    # net -> [x, y low, y high]
    for index, net in enumerate(CENTRE_TRUNKS):
        x = (index - (len(CENTRE_TRUNKS) - 1) / 2) * CENTRE_TRUNK_PITCH
        for name in ("C", "A"):
            land(name, net, x, False)
        trunks[net] = [x, tracks["C"][net], tracks["A"][net]]

    # ARRAY OF 0.5 pF UNITS
    # column and row of a side, the dummies in row -1, row 3 and column 4
    columns, rows = len(ARRAY[0]), len(ARRAY)

    def unit_u(column):
        return CENTRE_GAP / 2 + column * UNIT_PITCH

    def unit_y(row):
        return array_y + (row + 1) * UNIT_PITCH

    def plate(side, u, y, size, inset, layer="TopMetal1"):
        rect_u(side, layer, u + inset, y + inset, u + size - inset, y + size - inset)

    def tie(side, u, y, size, direction):
        # TopVia1 stays off the MIM, so a dummy's top plate reaches out to its own Metal5
        middle_u, middle_y = u + size / 2, y + size / 2
        if direction in ("out", "in"):
            edge = u + size if direction == "out" else u
            step = 1 if direction == "out" else -1
            via_u = edge + step * TIE_OFFSET
            far = via_u + step * TIE_PAD / 2
            if far < TIE_PAD:
                far = 0.0    # meets its mirror image on the centre line
            rect_u(side, "TopMetal1", edge - step * 1.0, middle_y - TIE_PAD / 2, far, middle_y + TIE_PAD / 2)
            rect_u(side, "Metal5", edge, middle_y - TIE_PAD / 2, via_u + step * 0.5, middle_y + TIE_PAD / 2)
            draw.via("Metal5", "TopMetal1", SIGN[side] * via_u, middle_y)
        else:
            edge = y + size if direction == "up" else y
            step = 1 if direction == "up" else -1
            via_y = edge + step * TIE_OFFSET
            rect_u(side, "TopMetal1", middle_u - TIE_PAD / 2, edge - step * 1.0, middle_u + TIE_PAD / 2,
                   via_y + step * TIE_PAD / 2)
            rect_u(side, "Metal5", middle_u - TIE_PAD / 2, edge, middle_u + TIE_PAD / 2, via_y + step * 0.5)
            draw.via("Metal5", "TopMetal1", SIGN[side] * middle_u, via_y)

    def mim(side, u, y, size):
        variant = place(side, "cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, u, size, y)
        if draw.box_of(variant, "MIM") != db.Box(0, 0, um(size), um(size)):
            raise SystemExit(f"cmim: PCell MIM {draw.box_of(variant, 'MIM')} is not {size} um square")

    def gap_u(gap):
        return unit_u(gap) + UNIT + UNIT_GAP / 2

    up_u, down_u = gap_u(VN_UP_GAP), gap_u(VN_DOWN_GAP)
    plate_lines = {}    # (side, column, net) -> [u, y of the highest unit]
    trim_lines = []     # (side, u, y, net)
    for side in ("n", "p"):
        # active units, their plate lines and the top plate grid
        for row in range(rows):
            for column in range(columns):
                u, y = unit_u(column), unit_y(row)
                mim(side, u, y, UNIT)
                net = net_of(side, ROLE[ARRAY[row][column]])
                nets_here = sorted({ROLE[ARRAY[r][column]] for r in range(rows)}, key=CHANNEL_PC.index)
                line_u = u + LINE_OFFSET + LINE_PITCH * nets_here.index(ROLE[ARRAY[row][column]])
                draw.via("Metal4", "Metal5", SIGN[side] * line_u, y + UNIT / 2, rows=3, columns=2)
                entry = plate_lines.setdefault((side, column, net), [line_u, y + UNIT / 2])
                entry[1] = max(entry[1], y + UNIT / 2)
                if column + 1 < columns:
                    rect_u(side, "TopMetal1", u + UNIT - 1.0, y + UNIT / 2 - STRAP / 2, u + UNIT_PITCH + 1.0,
                           y + UNIT / 2 + STRAP / 2)
                if row + 1 < rows:
                    rect_u(side, "TopMetal1", u + UNIT / 2 - STRAP / 2, y + UNIT - 1.0, u + UNIT / 2 + STRAP / 2,
                           y + UNIT_PITCH + 1.0)

        # dummy ring, each dummy tied out through a gap that no vn or vp strap uses
        ring = [(column, -1) for column in range(columns + 1)] + [(column, rows) for column in range(columns + 1)]
        ring += [(columns, row) for row in range(rows)]
        for column, row in ring:
            u, y = unit_u(column), unit_y(row)
            mim(side, u, y, UNIT)
            if column == columns:
                direction = "out" if row in (-1, rows) else "up"
            else:
                direction = "in" if column <= (VN_DOWN_GAP if row == -1 else VN_UP_GAP) else "out"
            tie(side, u, y, UNIT, direction)
            if row in (-1, rows) and column < columns:
                rect_u(side, "Metal5", u + UNIT, y - MIM_OVER, u + UNIT_PITCH, y + UNIT + MIM_OVER)
            if column == columns and row < rows:
                rect_u(side, "Metal5", u - MIM_OVER, y + UNIT, u + UNIT + MIM_OVER, y + UNIT_PITCH)
        for row in (-1, rows):
            rect_u(side, "Metal5", 0, unit_y(row) - MIM_OVER, unit_u(0), unit_y(row) + UNIT + MIM_OVER)

        # vn and vp straps up to the trim row and down to track B
        top_row_y = unit_y(rows - 1)
        small_y = unit_y(rows) + UNIT + ARRAY_TO_SMALL
        rect_u(side, "TopMetal1", up_u - EXIT_STRAP / 2, top_row_y + UNIT / 2, up_u + EXIT_STRAP / 2,
               small_y + SMALL / 2)
        v_track = tracks["B"]["v"]
        rect_u(side, "TopMetal1", unit_u(VN_DOWN_GAP) + UNIT - 1.0, unit_y(0) + UNIT / 2 - STRAP / 2,
               down_u + EXIT_STRAP / 2, unit_y(0) + UNIT / 2 + STRAP / 2)
        rect_u(side, "TopMetal1", down_u - EXIT_STRAP / 2, v_track - 1.0, down_u + EXIT_STRAP / 2,
               unit_y(0) + UNIT / 2)
        draw.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                                 "vt1_columns": 1, "vt1_rows": 1}, SIGN[side] * down_u, v_track)
        rect_u(side, "Metal4", down_u - PAD, v_track - PAD, down_u + PAD, v_track + PAD)
        span = spans.setdefault(("B", net_of(side, "v")), [SIGN[side] * down_u] * 2)
        span[0], span[1] = min(span[0], SIGN[side] * down_u), max(span[1], SIGN[side] * down_u)

        # dummy ring to vss
        dummy_y = unit_y(-1) + UNIT / 2
        draw.via("Metal4", "Metal5", SIGN[side] * DUMMY_TRUNK, dummy_y, rows=2, columns=2)
        land("B", "vss", SIGN[side] * DUMMY_TRUNK, False)
        trunks[("vss", side)] = [SIGN[side] * DUMMY_TRUNK, tracks["B"]["vss"], dummy_y]

        # TRIM ROW, its dummies and their lines up to channel TC
        slots = ["D"] + TRIM_ROW + ["D"]
        strap_first, strap_last = None, None
        for slot, entry in enumerate(slots):
            u = CENTRE_GAP / 2 + slot * SMALL_PITCH
            mim(side, u, small_y, SMALL)
            above_y = small_y + SMALL + SMALL_ROW_GAP
            mim(side, u, above_y, SMALL)
            tie(side, u, above_y, SMALL, "up")
            if slot + 1 < len(slots):
                rect_u(side, "Metal5", u + SMALL, above_y - MIM_OVER, u + SMALL_PITCH, above_y + SMALL + MIM_OVER)
            if entry == "D":
                tie(side, u, small_y, SMALL, "in" if slot == 0 else "out")
                rect_u(side, "Metal5", u - MIM_OVER, small_y - ARRAY_TO_SMALL, u + SMALL + MIM_OVER, above_y)
                continue
            strap_first = u if strap_first is None else strap_first
            strap_last = u
            line_u = u + SMALL / 2
            draw.via("Metal4", "Metal5", SIGN[side] * line_u, small_y + SMALL / 2, rows=2, columns=2)
            trim_lines.append((side, line_u, small_y + SMALL / 2, net_of(side, f"b{entry}")))
        rect_u(side, "Metal5", 0, small_y + SMALL + SMALL_ROW_GAP - MIM_OVER, CENTRE_GAP / 2,
               small_y + 2 * SMALL + SMALL_ROW_GAP + MIM_OVER)
        rect_u(side, "TopMetal1", strap_first + SMALL_INSET, small_y + SMALL / 2 - SMALL_STRAP / 2,
               strap_last + SMALL - SMALL_INSET, small_y + SMALL / 2 + SMALL_STRAP / 2)
        if not strap_first < up_u < strap_last + SMALL:
            raise SystemExit("strap up from the array misses the trim row")

    # PLATE AND TRIM CHANNELS
    small_y = unit_y(rows) + UNIT + ARRAY_TO_SMALL
    top_tc = small_y + 2 * SMALL + SMALL_ROW_GAP + TIE_OFFSET + TIE_PAD / 2 + 2 * CHANNEL_MARGIN
    channel("TC", CHANNEL_TC, top_tc)
    for (side, _, net), (u, top) in plate_lines.items():
        x = SIGN[side] * u
        track_y = land("PC", net, x, False)
        draw.rect("Metal4", x - LINE_WIDTH / 2, track_y - 0.3, x + LINE_WIDTH / 2, top)
    for side, u, bottom, net in trim_lines:
        x = SIGN[side] * u
        track_y = land("TC", net, x, False)
        draw.rect("Metal4", x - SMALL_LINE_WIDTH / 2, bottom, x + SMALL_LINE_WIDTH / 2, track_y + 0.3)
    for side in ("n", "p"):
        for key, u in PLATE_TRUNKS.items():
            x = SIGN[side] * u
            net = net_of(side, key)
            land("PC", net, x, False)
            land("B", net, x, False)
            trunks[(net, side)] = [x, tracks["B"][key], tracks["PC"][key]]
        for key, u in TRIM_TRUNKS.items():
            x = SIGN[side] * u
            net = net_of(side, key)
            land("TC", net, x, False)
            land("B", net, x, False)
            trunks[(net, side)] = [x, tracks["B"][key], tracks["TC"][key]]
    for x, low, high in trunks.values():
        draw.rect("Metal4", x - TRUNK_WIDTH / 2, min(low, high) - 0.3, x + TRUNK_WIDTH / 2, max(low, high) + 0.3)

    # TRACKS
    for (name, net), (left, right) in sorted(spans.items()):
        track_y = track_of(name, net)
        if right - left < TRACK_MIN_LENGTH:
            if right <= 0:
                left = right - TRACK_MIN_LENGTH
            else:
                right = left + TRACK_MIN_LENGTH
        half = (RAIL_WIDTH if net in ("vdd", "vss") else TRACK_WIDTH) / 2
        draw.rect("Metal3", left - 0.3, track_y - half, right + 0.3, track_y + half)

    # PORT LABELS, on the track of each port's channel
    port_channel = {net: "B" for net in PORTS}
    port_channel.update({net: "C" for net in CHANNEL_C})
    port_channel.update({"az_b": "A", "amp_b": "A"})
    for net in PORTS:
        name = port_channel[net]
        if (name, net) not in spans:
            raise SystemExit(f"port {net} has no track in channel {name}")
        left, right = spans[(name, net)]
        track_y = track_of(name, net)
        if right <= 0:
            draw.pin(net, right - 1.0, track_y - 0.2, right + 0.3, track_y + 0.2)
        else:
            draw.pin(net, left - 0.3, track_y - 0.2, left + 1.0, track_y + 0.2)

    return draw.cell


if __name__ == "__main__":
    main(build)
