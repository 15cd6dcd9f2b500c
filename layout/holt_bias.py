#!/usr/bin/env python3
import os

from kit import Drawing, ROOT, db, instances, main, micron, um

SCHEMATIC = os.path.join(ROOT, "ip", "holt_bias.sp")
CELL = "holt_bias"

# DEVICE SIZES (um, equal to ip/holt_bias.sp)
# name: (type, total width, length, fingers)
SIZES = {
    "xmp_master": ("p", 6, 5, 3),
    "xmpc_master": ("p", 12, 1, 3),
    "xmn_follow": ("n", 20, 1, 5),
    "xmp_mirror": ("p", 6, 5, 3),
    "xmpc_mirror": ("p", 12, 1, 3),
    "xmnc_ref": ("n", 12, 1, 3),
    "xmn_ref": ("n", 3, 15, 3),
    "xmp_cn": ("p", 2, 5, 1),
    "xmpc_cn": ("p", 4, 1, 1),
    "xmn_cn": ("n", 1, 30, 1),
    "xmn_cp": ("n", 1, 15, 1),
    "xmnc_cp": ("n", 4, 1, 1),
    "xmp_cp": ("p", 1, 12, 1),
    "xmp_pull": ("p", 0.3, 50, 1),
    "xmn_sense": ("n", 4, 1, 1),
    "xmn_kick": ("n", 1, 2, 1),
    "xmn_kickc": ("n", 1, 2, 1),
    "xmp_ota": ("p", 20, 5, 10),
    "xmpc_ota": ("p", 40, 1, 10),
    "xmp_amp": ("p", 20, 5, 10),
    "xmpc_amp": ("p", 40, 1, 10),
    "xmn_sink": ("n", 10, 15, 10),
    "xmnc_sink": ("n", 40, 1, 10),
}

# name: (drain, gate, source), bulk is vss or vdd
NETS = {
    "xmp_master": ("drain_master", "gate_p", "vdd"),
    "xmpc_master": ("gate_p", "casc_p", "drain_master"),
    "xmn_follow": ("gate_p", "loop_gate", "ref"),
    "xmp_mirror": ("drain_mirror", "gate_p", "vdd"),
    "xmpc_mirror": ("loop", "casc_p", "drain_mirror"),
    "xmnc_ref": ("loop", "casc_n", "drain_ref"),
    "xmn_ref": ("drain_ref", "ref", "vss"),
    "xmp_cn": ("drain_cn", "gate_p", "vdd"),
    "xmpc_cn": ("casc_n", "casc_p", "drain_cn"),
    "xmn_cn": ("casc_n", "casc_n", "vss"),
    "xmn_cp": ("drain_cp", "ref", "vss"),
    "xmnc_cp": ("casc_p", "casc_n", "drain_cp"),
    "xmp_cp": ("casc_p", "casc_p", "vdd"),
    "xmp_pull": ("start", "vss", "vdd"),
    "xmn_sense": ("start", "ref", "vss"),
    "xmn_kick": ("gate_p", "start", "ref"),
    "xmn_kickc": ("casc_p", "start", "vss"),
    "xmp_ota": ("drain_ota", "gate_p", "vdd"),
    "xmpc_ota": ("isrc_ota", "casc_p", "drain_ota"),
    "xmp_amp": ("drain_amp", "gate_p", "vdd"),
    "xmpc_amp": ("isrc_amp", "casc_p", "drain_amp"),
    "xmn_sink": ("drain_sink", "ref", "vss"),
    "xmnc_sink": ("isnk_ota", "casc_n", "drain_sink"),
}

# Passives: (first net, second net, width, length)
RESISTOR = ("xr_ref", "ref", "vss", 0.5, 790)
CAPACITOR = ("xc_comp", "loop", "vss", 30, 30)

PORTS = "vdd vss isrc_ota isnk_ota isrc_amp loop loop_gate".split()

# FLOORPLAN
# The resistor and the capacitor stand in a column on the left. The device rows, bottom
# to top, with routing channels C0..C7 between them:
#   C0  sources and drains of N1
#   N1  NMOS mirror, first third: xmn_sink, xmn_ref and xmn_cp interdigitated
#   C1  gates of N1, sources and drains of N2
#   N2  NMOS mirror, second third
#   C2  gates of N2, sources and drains of N3
#   N3  NMOS mirror, last third
#   C3  gates of N3, sources and drains of N4, both plates of the capacitor
#   N4  NMOS cascodes, follower, start-up devices, casc_n diode
#   C4  gates of N4, sources and drains of P1, both ends of the resistor (NWell from here up)
#   P1  PMOS cascodes, casc_p diode, start-up pull-up
#   C5  gates of P1, sources and drains of P2
#   P2  PMOS mirror, first half: master, mirror, xmp_cn and both outputs
#   C6  gates of P2, sources and drains of P3
#   P3  PMOS mirror, second half
#   C7  gates of P3
# As in the OTA, sources and drains go down on Metal2 and gates go up on Metal4, each
# channel carries one horizontal Metal3 track per net, and nets in more than one
# channel join on Metal4 trunks right of the rows. Each row has a tap strip along its
# bottom edge.

# ROWS
# Each group is a list of units (instance, fingers); "D" is a dummy of the group's
# finger size with every terminal on the rail. The mirrors are spread over rows of
# one-finger units, and every device of more than one unit is centred in its row.
SINK, REF, CP = ("xmn_sink", 1), ("xmn_ref", 1), ("xmn_cp", 1)
OTA, AMP, MASTER, MIRROR, CN = ("xmp_ota", 1), ("xmp_amp", 1), ("xmp_master", 1), ("xmp_mirror", 1), ("xmp_cn", 1)
ROWS = [
    ("N1", "n", [["D", SINK, REF, CP, REF, SINK, "D"]]),
    ("N2", "n", [["D", SINK, SINK, REF, SINK, SINK, "D"]]),
    ("N3", "n", [["D", SINK, SINK, SINK, SINK, "D"]]),
    ("N4", "n", [
        ["D", ("xmnc_ref", 3), ("xmnc_sink", 10), ("xmnc_cp", 1), "D"],
        [("xmn_follow", 5), ("xmn_sense", 1)],
        [("xmn_kick", 1), ("xmn_kickc", 1)],
        [("xmn_cn", 1)],
    ]),
    ("P1", "p", [
        ["D", ("xmpc_master", 3), ("xmpc_mirror", 3), ("xmpc_cn", 1), ("xmpc_ota", 10), ("xmpc_amp", 10), "D"],
        [("xmp_cp", 1)],
        [("xmp_pull", 1)],
    ]),
    ("P2", "p", [["D", OTA, AMP, OTA, MASTER, MIRROR, AMP, CN, AMP, MIRROR, MASTER, OTA, AMP, OTA, "D"]]),
    ("P3", "p", [["D", OTA, AMP, OTA, AMP, OTA, AMP, MASTER, MIRROR, AMP, OTA, AMP, OTA, AMP, OTA, "D"]]),
]

# TRACKS, bottom to top in each channel
CHANNELS = [
    ["vss", "drain_sink", "drain_ref", "drain_cp"],
    ["vss", "ref", "drain_sink", "drain_ref"],
    ["vss", "ref", "drain_sink"],
    ["vss", "ref", "drain_ref", "drain_sink", "drain_cp", "loop", "isnk_ota", "casc_p", "gate_p", "start", "casc_n"],
    ["vss", "casc_n", "loop_gate", "ref", "start", "gate_p", "loop", "casc_p", "isrc_ota", "isrc_amp",
     "drain_master", "drain_mirror", "drain_cn", "drain_ota", "drain_amp", "vdd"],
    ["vss", "casc_p", "drain_master", "drain_mirror", "drain_cn", "drain_ota", "drain_amp", "vdd"],
    ["gate_p", "drain_master", "drain_mirror", "drain_ota", "drain_amp", "vdd"],
    ["gate_p", "vdd"],
]
PORT_CHANNEL = {"vss": 0, "isnk_ota": 3, "loop": 3, "loop_gate": 4, "isrc_ota": 4, "isrc_amp": 4, "vdd": 7}
CAPACITOR_CHANNEL = 3
RESISTOR_CHANNEL = 4

# GEOMETRY (um)
FINGER_PITCH_EXTRA = 0.38     # stripe pitch is l plus this
STRIPE_OFFSET = 0.15          # first source/drain stripe centre
POLY_OFFSET = 0.34            # first gate edge
UNIT_GAP = 0.6                # active to active inside a group
GROUP_GAP = 2.0
TAP_WIDTH = 1.0               # ntap1 needs 1 um for NBL.a
TAP_GAP = 1.2                 # tap strip to device active
ROW_START = 37.2             # right of the passive column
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
NARROW = 0.5                  # below this the stripe Metal1 is under M1.d

SEGMENTS = 20                 # resistor pieces, 39.5 um each
SEGMENT_PITCH = 0.85          # pSD and SalBlock of neighbours overlap (pSD.b)
RESISTOR_X = 0.5
HEAD = 0.28                   # Metal1 head centre beyond the body end
JUMPER = 0.3
HEAD_RISE = 1.2               # highest track of the channel to the resistor body
PLATE_MARGIN = 0.6            # cmim Metal5 beyond its MIM
STRAP = 2.0                   # TopMetal1 strap of the capacitor
BOTTOM_VIA_X = 33.0           # capacitor strap stacks, between the column and the rows
PLATE_VIA_X = 35.4


MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "cparasitic")


def read_schematic():
    devices = {}
    for name, nodes, model, params in instances(SCHEMATIC):
        if model not in MODELS:
            raise SystemExit(f"{name}: no layout for model {model}")
        devices[name] = (model, tuple(nodes), params)
    return devices


def check_schematic():
    devices = read_schematic()
    for name, (model, nets, params) in devices.items():
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            kind = "n" if model == "sg13_hv_nmos" else "p"
            size = (kind, micron(params["w"]), micron(params["l"]), int(params.get("ng", "1")))
            if name not in SIZES or SIZES[name][0] != size[0] or SIZES[name][3] != size[3] \
                    or abs(SIZES[name][1] - size[1]) > 1e-6 or abs(SIZES[name][2] - size[2]) > 1e-6:
                raise SystemExit(f"{name}: size differs from {SCHEMATIC}")
            if NETS[name] != nets[:3]:
                raise SystemExit(f"{name}: nets differ from {SCHEMATIC}")
        elif model == "rppd":
            if (name, nets[0], nets[1]) != RESISTOR[:3] or abs(micron(params["w"]) - RESISTOR[3]) > 1e-6 \
                    or abs(micron(params["l"]) - RESISTOR[4]) > 1e-6:
                raise SystemExit(f"{name}: resistor differs from {SCHEMATIC}")
        elif model == "cap_cmim":
            if (name, nets[0], nets[1]) != CAPACITOR[:3] or abs(micron(params["w"]) - CAPACITOR[3]) > 1e-6 \
                    or abs(micron(params["l"]) - CAPACITOR[4]) > 1e-6:
                raise SystemExit(f"{name}: capacitor differs from {SCHEMATIC}")
        else:
            raise SystemExit(f"{name}: wire load in {SCHEMATIC}, which the extraction now carries")
    drawn = set(SIZES) | {RESISTOR[0], CAPACITOR[0]}
    if set(devices) != drawn:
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
    for row_name, _, groups in ROWS:
        for group in groups:
            positions = {}
            for index, unit in enumerate(group):
                if unit != "D":
                    positions.setdefault(unit[0], []).append(index)
            for name, places in positions.items():
                if len(places) > 1 and abs(sum(places) / len(places) - (len(group) - 1) / 2) > 1e-9:
                    raise SystemExit(f"{row_name} {name}: units are not centred in their group")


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
                    if finger < NARROW:
                        draw.rect("Metal1", stripe_x - STUB_WIDTH / 2, base - 0.2,
                                  stripe_x + STUB_WIDTH / 2, base + finger + 0.05)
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

    # NWELL over the PMOS rows
    pmos_rows = [row_extent[index] for index, row in enumerate(ROWS) if row[1] == "p"]
    well_bottom = min(extent[0] for extent in pmos_rows) - TAP_GAP - TAP_WIDTH - WELL_MARGIN
    well_top = max(extent[1] for extent in pmos_rows) + WELL_MARGIN
    draw.rect("NWell", ROW_START - WELL_MARGIN, well_bottom,
              max(extent[2] for extent in pmos_rows) + WELL_MARGIN, well_top)

    # RESISTOR
    # Equal straight segments in series, which LVS merges into the schematic's one
    # resistor, with a dummy segment tied to vss at each end. Both ends of the chain
    # are at the bottom, over their channel.
    _, first_net, last_net, res_width, res_length = RESISTOR
    piece = res_length / SEGMENTS
    if SEGMENTS % 2 or abs(piece * 200 - round(piece * 200)) > 1e-6:
        raise SystemExit(f"{SEGMENTS} segments of {piece} um do not give an even, on-grid chain")
    res_channel = tracks[RESISTOR_CHANNEL]
    body_bottom = max(res_channel[first_net], res_channel[last_net]) + HEAD_RISE
    body_top = body_bottom + piece
    heads = []
    for segment in range(SEGMENTS + 2):
        left = RESISTOR_X + segment * SEGMENT_PITCH
        variant = draw.pcell("rppd", {"w": f"{res_width:g}u", "l": f"{piece:g}u", "b": "0"}, left, body_bottom)
        body = draw.box_of(variant, "PolyRes")
        if body != db.Box(0, 0, um(res_width), um(piece)):
            raise SystemExit(f"rppd segment {segment}: body {body} is not {res_width} x {piece} um")
        heads.append((left + res_width / 2, body_bottom - HEAD, body_top + HEAD))
    res_end = heads[-1][0] + res_width / 2

    # Magic writes rppd without EXTBlock, so the array gets its own, and one pSD
    # that closes the gaps between segments.
    draw.rect("EXTBlock", RESISTOR_X - 0.2, body_bottom - 0.61, res_end + 0.2, body_top + 0.61)
    draw.rect("pSD", RESISTOR_X - 0.18, body_bottom - 0.61, res_end + 0.18, body_top + 0.61)

    chain = heads[1:-1]
    for index in range(SEGMENTS - 1):
        (left_x, left_low, left_high), (right_x, _, _) = chain[index], chain[index + 1]
        jumper_y = left_high if index % 2 == 0 else left_low
        draw.rect("Metal1", left_x - 0.2, jumper_y - JUMPER / 2, right_x + 0.2, jumper_y + JUMPER / 2)
    ends = [(chain[0], first_net), (chain[-1], last_net), (heads[0], "vss"), (heads[-1], "vss")]
    for (head_x, low, _), net in ends:
        draw.via("Metal1", "Metal2", head_x, low)
        track_y = land(RESISTOR_CHANNEL, net, head_x, True)
        draw.rect("Metal2", head_x - STUB_WIDTH / 2, track_y - 0.2, head_x + STUB_WIDTH / 2, low)
    for head_x, low, high in (heads[0], heads[-1]):
        draw.rect("Metal1", head_x - 0.2, low, head_x + 0.2, high)

    # CAPACITOR
    # Centred on its two tracks. The top plate (loop) leaves on TopMetal1 and the
    # bottom plate (vss) on Metal5, each to a stack in the gap before the rows.
    _, plate_net, bottom_net, cap_width, cap_length = CAPACITOR
    cap_channel = tracks[CAPACITOR_CHANNEL]
    plate_y, bottom_y = cap_channel[plate_net], cap_channel[bottom_net]
    cap_x = PLATE_MARGIN
    cap_y = (plate_y + bottom_y - cap_length) / 2
    cap_right = cap_x + cap_width
    if cap_y < PLATE_MARGIN or cap_y + cap_length + PLATE_MARGIN > body_bottom - 1.0:
        raise SystemExit("capacitor does not fit below the resistor")
    if not cap_right + PLATE_MARGIN + 1.0 < BOTTOM_VIA_X < PLATE_VIA_X - 2.0 < ROW_START - 3.0:
        raise SystemExit("capacitor strap stacks do not fit before the rows")
    variant = draw.pcell("cmim", {"w": f"{cap_width:g}u", "l": f"{cap_length:g}u"}, cap_x, cap_y)
    if draw.box_of(variant, "MIM") != db.Box(0, 0, um(cap_width), um(cap_length)):
        raise SystemExit("cmim is not the schematic's size")
    land(CAPACITOR_CHANNEL, plate_net, PLATE_VIA_X, False)
    draw.via("Metal4", "TopMetal1", PLATE_VIA_X, plate_y)
    draw.rect("Metal4", PLATE_VIA_X - PAD, plate_y - PAD, PLATE_VIA_X + PAD, plate_y + PAD)
    draw.rect("TopMetal1", cap_right - 2.0, plate_y - STRAP / 2, PLATE_VIA_X + STRAP / 2, plate_y + STRAP / 2)
    land(CAPACITOR_CHANNEL, bottom_net, BOTTOM_VIA_X, False)
    draw.via("Metal4", "Metal5", BOTTOM_VIA_X, bottom_y)
    draw.rect("Metal4", BOTTOM_VIA_X - PAD, bottom_y - PAD, BOTTOM_VIA_X + PAD, bottom_y + PAD)
    draw.rect("Metal5", cap_right, bottom_y - 0.5, BOTTOM_VIA_X + 0.5, bottom_y + 0.5)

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
