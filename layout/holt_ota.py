#!/usr/bin/env python3
import os

from kit import Drawing, ROOT, db, instances, main, micron, um

SCHEMATIC = os.path.join(ROOT, "ip", "holt_ota.sp")
CELL = "holt_ota"

# DEVICE SIZES (um, equal to ip/holt_ota.sp)
# name: (type, total width, length, fingers)
SIZES = {
    "xdn": ("n", 10, 2, 1),
    "xdp": ("p", 10, 1, 1),
    "xnbp": ("n", 10, 2, 1),
    "xdbp": ("p", 4, 2, 1),
    "xncp": ("n", 10, 2, 1),
    "xdcp": ("p", 2, 3, 1),
    "xpcn": ("p", 10, 1, 1),
    "xdcn": ("n", 1, 3, 1),
    "xtail": ("n", 160, 2, 8),
    "xinp": ("n", 120, 1, 8),
    "xinn": ("n", 120, 1, 8),
    "xsrcp": ("p", 46, 2, 4),
    "xsrcn": ("p", 46, 2, 4),
    "xpcp": ("p", 20, 0.5, 4),
    "xpcn2": ("p", 20, 0.5, 4),
    "xncp2": ("n", 20, 1, 2),
    "xncn": ("n", 20, 1, 2),
    "xsnkp": ("n", 10, 2, 2),
    "xsnkn": ("n", 10, 2, 2),
    "xtcp": ("p", 10, 1, 1),
    "xtcn": ("p", 10, 1, 1),
    "xcsp": ("p", 4, 1, 1),
    "xcrp": ("p", 4, 1, 1),
    "xcsn": ("p", 4, 1, 1),
    "xcrn": ("p", 4, 1, 1),
    "xdcm": ("n", 2.5, 2, 1),
    "xdcs": ("n", 2.5, 2, 1),
    "xhold_tail": ("n", 1, 0.45, 1),
    "xhold_vbp": ("p", 1, 0.4, 1),
    "xhold_isnk": ("p", 1, 0.4, 1),
    "xhold_cap": ("p", 10, 10, 1),
}

# name: (drain, gate, source), bulk is vss or vdd
NETS = {
    "xdn": ("isrc", "isrc", "vss"),
    "xdp": ("isnk", "isnk", "vdd"),
    "xnbp": ("vbp", "isrc", "vss"),
    "xdbp": ("vbp", "vbp", "vdd"),
    "xncp": ("vcp", "isrc", "vss"),
    "xdcp": ("vcp", "vcp", "vdd"),
    "xpcn": ("vcn", "isnk", "vdd"),
    "xdcn": ("vcn", "vcn", "vss"),
    "xtail": ("tail", "tail_gate", "vss"),
    "xinp": ("foldn", "inp", "tail"),
    "xinn": ("foldp", "inn", "tail"),
    "xsrcp": ("foldp", "vbp_held", "vdd"),
    "xsrcn": ("foldn", "vbp_held", "vdd"),
    "xpcp": ("outp", "vcp", "foldp"),
    "xpcn2": ("outn", "vcp", "foldn"),
    "xncp2": ("outp", "vcn", "sinkp"),
    "xncn": ("outn", "vcn", "sinkn"),
    "xsnkp": ("sinkp", "vcmfb", "vss"),
    "xsnkn": ("sinkn", "vcmfb", "vss"),
    "xtcp": ("ctp", "isnk_held", "vdd"),
    "xtcn": ("ctn", "isnk_held", "vdd"),
    "xcsp": ("csense", "senp", "ctp"),
    "xcrp": ("vcmfb", "vcm", "ctp"),
    "xcsn": ("csense", "senn", "ctn"),
    "xcrn": ("vcmfb", "vcm", "ctn"),
    "xdcm": ("vcmfb", "vcmfb", "vss"),
    "xdcs": ("csense", "csense", "vss"),
    "xhold_tail": ("tail_gate", "rst", "isrc"),
    "xhold_vbp": ("vbp_held", "rst_b", "vbp"),
    "xhold_isnk": ("isnk_held", "rst_b", "isnk"),
    "xhold_cap": ("vdd", "isnk_held", "vdd"),
}

PORTS = "inp inn outp outn senp senn vcm isrc isnk vdd vss rst rst_b".split()

# FLOORPLAN
# Bottom to top, with routing channels C0..C4 between the device rows:
#   C0  Metal3 tracks for the sources and drains of row N1
#   N1  NMOS tail and the common-centroid input pair ABBAABBA
#   C1  gates of N1, sources and drains of N2
#   N2  NMOS cascodes, sinks, bias mirror, CMFB loads, tail hold switch
#   C2  gates of N2, sources and drains of P1
#   P1  PMOS folding sources and cascodes (NWell from here up)
#   C3  gates of P1, sources and drains of P2
#   P2  PMOS bias mirror, CMFB tails and pairs, hold switches
#   C4  gates of P2
# In every device row the sources and drains go down on Metal2 and the gates go up
# on Metal4, so the two never meet in a channel. Channels carry horizontal Metal3
# tracks, one per net, and nets in more than one channel join on Metal4 trunks
# to the right of the rows. Each row has a tap strip along its bottom edge.

# ROWS
# Each group is a list of units (instance, fingers); "D" is a dummy of the group's
# finger size with every terminal on the rail.
ROWS = [
    ("N1", "n", [
        ["D", ("xtail", 8), "D"],
        ["D", ("xinp", 2), ("xinn", 2), ("xinn", 2), ("xinp", 2),
         ("xinp", 2), ("xinn", 2), ("xinn", 2), ("xinp", 2), "D"],
    ]),
    ("N2", "n", [
        ["D", ("xncp2", 1), ("xncn", 1), ("xncn", 1), ("xncp2", 1), "D"],
        ["D", ("xsnkp", 1), ("xsnkn", 1), ("xsnkn", 1), ("xsnkp", 1), "D"],
        ["D", ("xnbp", 1), ("xdn", 1), ("xncp", 1), "D"],
        ["D", ("xdcm", 1), ("xdcs", 1), "D"],
        [("xdcn", 1)],
        [("xhold_tail", 1)],
    ]),
    ("P1", "p", [
        ["D", ("xsrcp", 2), ("xsrcn", 2), ("xsrcn", 2), ("xsrcp", 2), "D"],
        ["D", ("xpcp", 2), ("xpcn2", 2), ("xpcn2", 2), ("xpcp", 2), "D"],
    ]),
    ("P2", "p", [
        ["D", ("xtcp", 1), ("xdp", 1), ("xpcn", 1), ("xtcn", 1), "D"],
        ["D", ("xcsp", 1), ("xcrp", 1), ("xcrn", 1), ("xcsn", 1), "D"],
        [("xdbp", 1)],
        [("xdcp", 1)],
        [("xhold_vbp", 1), ("xhold_isnk", 1)],
        [("xhold_cap", 1)],
    ]),
]

# TRACKS, bottom to top in each channel
CHANNELS = [
    ["vss", "tail", "foldn", "foldp"],
    ["vss", "tail_gate", "isrc", "inp", "inn", "sinkp", "sinkn", "outp", "outn", "vbp", "vcp", "vcn", "vcmfb", "csense"],
    ["vss", "rst", "isrc", "vcn", "vcmfb", "csense", "foldp", "foldn", "outp", "outn", "vdd"],
    ["vbp_held", "vbp", "vcp", "isnk", "isnk_held", "vcn", "ctp", "ctn", "csense", "vcmfb", "vdd"],
    ["isnk_held", "isnk", "senp", "vcm", "senn", "vbp", "vcp", "rst_b", "vdd"],
]
PORT_CHANNEL = {"inp": 1, "inn": 1, "outp": 1, "outn": 1, "isrc": 1, "vss": 0,
                "senp": 4, "senn": 4, "vcm": 4, "isnk": 4, "vdd": 4,
                "rst": 2, "rst_b": 4}

# GEOMETRY (um)
FINGER_PITCH_EXTRA = 0.38     # stripe pitch is l plus this
STRIPE_OFFSET = 0.15          # first source/drain stripe centre
POLY_OFFSET = 0.34            # first gate edge
UNIT_GAP = 0.6                # active to active inside a group
GROUP_GAP = 2.0
TAP_WIDTH = 1.0               # ntap1 needs 1 um for NBL.a
TAP_GAP = 1.2                 # tap strip to device active
ROW_START = 0.0
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
RAIL_WIDTH = 0.6
CHANNEL_MARGIN = 1.2
STUB_WIDTH = 0.3
PAD = 0.4                     # Metal2 and Metal3 in a gate stack, for M2.d and M3.d
TRACK_MIN_LENGTH = 2.0        # room for a pin label on a one-device track
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.4
BAR_GAP = 0.18                # gate bar starts where the finger poly ends
BAR_HEIGHT = 0.5
BAR_METAL = 0.26
CONTACT = 0.16
VIA_PITCH = 0.41              # a Via1 column stays 0.1 um inside its stripe at each end
WELL_MARGIN = 1.0
TGO_MARGIN = 0.8
IMPLANT_MARGIN = 0.5


def check_schematic():
    found = {}
    for name, nodes, model, params in instances(SCHEMATIC):
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            raise SystemExit(f"{name}: no layout for model {model}")
        kind = "n" if model == "sg13_hv_nmos" else "p"
        found[name] = ((kind, micron(params["w"]), micron(params["l"]), int(params["ng"])), tuple(nodes[:3]))
    for name, (size, nets) in found.items():
        if name not in SIZES or abs(SIZES[name][1] - size[1]) > 1e-6 or SIZES[name][0] != size[0] \
                or abs(SIZES[name][2] - size[2]) > 1e-6 or SIZES[name][3] != size[3]:
            raise SystemExit(f"{name}: size differs from {SCHEMATIC}")
        if NETS[name] != nets:
            raise SystemExit(f"{name}: nets differ from {SCHEMATIC}")
    if set(found) != set(SIZES):
        raise SystemExit(f"device list differs from {SCHEMATIC}")


def check_units():
    fingers = {name: 0 for name in SIZES}
    for _, kind, groups in ROWS:
        for group in groups:
            for unit in group:
                if unit == "D":
                    continue
                name, count = unit
                if SIZES[name][0] != kind:
                    raise SystemExit(f"{name} placed in a row of the wrong type")
                fingers[name] += count
    for name, count in fingers.items():
        if count != SIZES[name][3]:
            raise SystemExit(f"{name}: {count} fingers placed, {SIZES[name][3]} drawn in the schematic")


def check_centroids():
    for _, _, groups in ROWS:
        for group in groups:
            positions = {}
            for index, unit in enumerate(group):
                if unit != "D":
                    positions.setdefault(unit[0], []).append(index)
            for name, places in positions.items():
                if len(places) > 1 and abs(sum(places) / len(places) - (len(group) - 1) / 2) > 1e-9:
                    raise SystemExit(f"{name}: units are not centred in their group")


def finger_width(name):
    _, width, _, count = SIZES[name]
    finger = width / count
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise SystemExit(f"{name}: finger width {finger} um is no multiple of 10 nm")
    return round(finger, 3)


def build(layout):
    layout.dbu = 0.001
    check_schematic()
    check_units()
    check_centroids()
    draw = Drawing(layout, CELL)

    # CHANNEL AND ROW HEIGHTS
    row_heights = []
    for _, _, groups in ROWS:
        tallest = max(finger_width(unit[0]) for group in groups for unit in group if unit != "D")
        row_heights.append(tallest)
    tracks = []
    y = 0.0
    row_base = []
    for index, nets in enumerate(CHANNELS):
        if len(set(nets)) != len(nets):
            raise SystemExit(f"channel {index} lists a net twice")
        y += CHANNEL_MARGIN
        tracks.append({net: y + position * TRACK_PITCH for position, net in enumerate(nets)})
        y += (len(nets) - 1) * TRACK_PITCH + CHANNEL_MARGIN
        if index < len(ROWS):
            y += TAP_WIDTH + TAP_GAP
            row_base.append(y)
            y += row_heights[index] + BAR_GAP + BAR_HEIGHT + CHANNEL_MARGIN

    # DEVICE ROWS
    track_ends = {}    # (channel, net) -> [x min, x max]

    def land(channel, net, x, layer_down):
        if net not in tracks[channel]:
            raise SystemExit(f"net {net} has no track in channel {channel}")
        track_y = tracks[channel][net]
        if layer_down:
            draw.via("Metal2", "Metal3", x, track_y)
        else:
            draw.via("Metal3", "Metal4", x, track_y)
        span = track_ends.setdefault((channel, net), [x, x])
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)
        return track_y

    row_right = 0.0
    row_extent = []
    for index, (row_name, kind, groups) in enumerate(ROWS):
        base = row_base[index]
        rail = "vss" if kind == "n" else "vdd"
        device = "nmosHV" if kind == "n" else "pmosHV"
        x = ROW_START + TAP_WIDTH + TAP_GAP
        row_top = base
        for group in groups:
            reference = next(unit[0] for unit in group if unit != "D")
            finger = finger_width(reference)
            length = SIZES[reference][2]
            group_start = x
            for unit in group:
                if unit == "D":
                    name, count, nets = None, 1, (rail, rail, rail)
                else:
                    name, count = unit
                    nets = NETS[name]
                    if finger_width(name) != finger or SIZES[name][2] != length:
                        raise SystemExit(f"{name} does not match its group's finger size")
                params = {"w": f"{finger * count:g}u", "l": f"{length:g}u", "ng": str(count)}
                variant = draw.pcell(device, params, x, base)
                pitch = length + FINGER_PITCH_EXTRA
                width = count * pitch + 2 * STRIPE_OFFSET
                active = draw.active_box(variant)
                if active != db.Box(0, 0, um(width), um(finger)):
                    raise SystemExit(f"{row_name} {name or 'dummy'}: PCell active {active} "
                                     f"is not {width} x {finger} um")

                # source and drain stripes down to the channel below
                for stripe in range(count + 1):
                    stripe_x = x + STRIPE_OFFSET + stripe * pitch
                    net = nets[2] if stripe % 2 == 0 else nets[0]
                    rows = max(1, int((finger - 0.08) / VIA_PITCH))
                    draw.via("Metal1", "Metal2", stripe_x, base + finger / 2, rows)
                    track_y = land(index, net, stripe_x, True)
                    draw.rect("Metal2", stripe_x - STUB_WIDTH / 2, track_y - 0.2,
                              stripe_x + STUB_WIDTH / 2, base + finger / 2)

                # gate bar on top, up to the channel above on Metal4
                bar_bottom = base + finger + BAR_GAP
                bar_top = bar_bottom + BAR_HEIGHT
                bar_y = (bar_bottom + bar_top) / 2
                first_gate = x + POLY_OFFSET
                last_gate = x + POLY_OFFSET + (count - 1) * pitch + length
                draw.rect("GatPoly", first_gate, bar_bottom, last_gate, bar_top)
                for gate in range(count):
                    gate_x = x + POLY_OFFSET + gate * pitch + length / 2
                    draw.rect("Cont", gate_x - CONTACT / 2, bar_y - CONTACT / 2,
                              gate_x + CONTACT / 2, bar_y + CONTACT / 2)
                draw.rect("Metal1", first_gate, bar_y - BAR_METAL / 2, last_gate, bar_y + BAR_METAL / 2)
                gate_x = x + width / 2
                draw.via("Metal1", "Metal4", gate_x, bar_y)
                for layer in ("Metal2", "Metal3"):
                    draw.rect(layer, gate_x - PAD / 2, bar_y - PAD / 2, gate_x + PAD / 2, bar_y + PAD / 2)
                track_y = land(index + 1, nets[1], gate_x, False)
                draw.rect("Metal4", gate_x - STUB_WIDTH / 2, bar_y - 0.1,
                          gate_x + STUB_WIDTH / 2, track_y + 0.2)
                row_top = max(row_top, bar_top)
                x += width + UNIT_GAP
            group_end = x - UNIT_GAP
            if kind == "p":
                draw.rect("pSD", group_start - IMPLANT_MARGIN, base - IMPLANT_MARGIN,
                          group_end + IMPLANT_MARGIN, row_top + IMPLANT_MARGIN)
            x += GROUP_GAP - UNIT_GAP
        x += TAP_GAP - GROUP_GAP
        row_right = max(row_right, x)
        row_extent.append((base, row_top, x))
        draw.rect("ThickGateOx", ROW_START + TAP_WIDTH + TAP_GAP - TGO_MARGIN, base - TGO_MARGIN,
                  x - TAP_GAP + TGO_MARGIN, row_top + TGO_MARGIN)

    # TAP STRIPS
    for index, (row_name, kind, _) in enumerate(ROWS):
        base, row_top, right = row_extent[index]
        tap = "ptap1" if kind == "n" else "ntap1"
        rail = "vss" if kind == "n" else "vdd"
        strip_y = base - TAP_GAP - TAP_WIDTH
        strip_length = round(right - ROW_START, 2)
        variant = draw.pcell(tap, {"w": f"{strip_length:g}u", "l": f"{TAP_WIDTH:g}u"}, ROW_START, strip_y)
        if draw.active_box(variant) != db.Box(0, 0, um(strip_length), um(TAP_WIDTH)):
            raise SystemExit(f"{row_name}: {tap} strip is not {strip_length} x {TAP_WIDTH} um")
        for tap_x in (ROW_START + TAP_WIDTH / 2, ROW_START + strip_length - TAP_WIDTH / 2):
            draw.via("Metal1", "Metal2", tap_x, strip_y + TAP_WIDTH / 2)
            track_y = land(index, rail, tap_x, True)
            draw.rect("Metal2", tap_x - STUB_WIDTH / 2, track_y - 0.2,
                      tap_x + STUB_WIDTH / 2, strip_y + TAP_WIDTH / 2)

    # NWELL over both PMOS rows
    pmos_rows = [row_extent[index] for index, row in enumerate(ROWS) if row[1] == "p"]
    well_bottom = min(extent[0] for extent in pmos_rows) - TAP_GAP - TAP_WIDTH - WELL_MARGIN
    well_top = max(extent[1] for extent in pmos_rows) + WELL_MARGIN
    draw.rect("NWell", ROW_START - WELL_MARGIN, well_bottom,
              max(extent[2] for extent in pmos_rows) + WELL_MARGIN, well_top)

    # TRACKS AND TRUNKS
    trunk_nets = sorted({net for (channel, net) in track_ends
                         if sum(1 for key in track_ends if key[1] == net) > 1},
                        key=lambda net: min(tracks[c][net] for c, n in track_ends if n == net))
    trunk_x = {net: row_right + 1.0 + position * TRUNK_PITCH for position, net in enumerate(trunk_nets)}
    for (channel, net), (left, right) in sorted(track_ends.items()):
        if net in trunk_x:
            right = trunk_x[net]
            draw.via("Metal3", "Metal4", right, tracks[channel][net])
        right = max(right, left + TRACK_MIN_LENGTH)
        half = (RAIL_WIDTH if net in ("vdd", "vss") else TRACK_WIDTH) / 2
        track_y = tracks[channel][net]
        draw.rect("Metal3", left - 0.3, track_y - half, right + 0.3, track_y + half)
    for net, x in trunk_x.items():
        heights = [tracks[channel][net] for channel, name in track_ends if name == net]
        draw.rect("Metal4", x - TRUNK_WIDTH / 2, min(heights) - 0.3, x + TRUNK_WIDTH / 2, max(heights) + 0.3)
    for channel, nets in enumerate(CHANNELS):
        for net in nets:
            if (channel, net) not in track_ends:
                raise SystemExit(f"track {net} in channel {channel} is unused")

    # PORT LABELS
    for net in PORTS:
        channel = PORT_CHANNEL[net]
        left, _ = track_ends[(channel, net)]
        track_y = tracks[channel][net]
        draw.pin(net, left - 0.3, track_y - 0.2, left + 1.0, track_y + 0.2)

    return draw.cell


if __name__ == "__main__":
    main(build)
