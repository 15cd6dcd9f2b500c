#!/usr/bin/env python3
import os

from kit import Drawing, ROOT, db, instances, main, micron, um

SCHEMATIC = os.path.join(ROOT, "ip", "holt_amp.sp")
CELL = "holt_amp"

# DEVICE SIZES (um, equal to ip/holt_amp.sp)
# name: (type, total width, length, fingers)
SIZES = {
    "xmb": ("n", 10, 2, 2),
    "xmt": ("n", 160, 2, 32),
    "xm1": ("n", 160, 2, 16),
    "xm2": ("n", 160, 2, 16),
    "xm3": ("p", 80, 0.5, 16),
    "xm4": ("p", 80, 0.5, 16),
    "xm6": ("p", 180, 0.5, 36),
    "xm7": ("n", 180, 2, 36),
}

# name: (drain, gate, source), bulk is vss or vdd
NETS = {
    "xmb": ("isrc", "isrc", "vss"),
    "xmt": ("tail", "isrc", "vss"),
    "xm1": ("d1", "vn", "tail"),
    "xm2": ("n1", "vp", "tail"),
    "xm3": ("d1", "d1", "vdd"),
    "xm4": ("n1", "d1", "vdd"),
    "xm6": ("vout", "n1", "vdd"),
    "xm7": ("vout", "isrc", "vss"),
}

# name: (plus, minus, width, length)
RESISTORS = {"xrz": ("n1", "nc", 1, 6.3)}
CAPACITORS = {f"xcc{unit}": ("nc", "vout", 54.75, 54.75) for unit in range(1, 5)}

PORTS = "vp vn vout isrc vdd vss".split()

# FLOORPLAN
# Bottom to top, with routing channels C0..C4 between the device rows:
#   C0  Metal3 tracks for the sources and drains of row N1
#   N1  input pair, ABBAABBA in units of four fingers
#   C1  gates of N1 low, sources and drains of N2 high
#   N2  tail around the reference diode
#   C2  gates of N2, sources and drains of N3
#   N3  output sink
#   C3  gates of N3, sources and drains of P1
#   P1  mirror load ABBAABBA, then the output device (NWell)
#   C4  gates of P1
# As in the OTA, sources and drains go down on Metal2, gates go up on Metal4,
# channels carry one Metal3 track a net, and nets in several channels join on
# Metal4 trunks right of the rows. vp and vn only ever run in C1, which holds no
# track of vout, n1 or nc. Right of the trunks, the zero resistor stands on the
# n1 track of C4, and its far end climbs to TopMetal1 and the top plates of the
# Miller capacitor, a 2 x 2 array above the rows. Its bottom plates are one Metal5
# sheet, fed from the top of the vout trunk.

# ROWS
# Each group is a list of units (instance, fingers); "D" is a dummy of the group's
# finger size with every terminal on the rail.
ROWS = [
    ("N1", "n", [
        ["D", ("xm1", 4), ("xm2", 4), ("xm2", 4), ("xm1", 4),
         ("xm1", 4), ("xm2", 4), ("xm2", 4), ("xm1", 4), "D"],
    ]),
    ("N2", "n", [
        ["D", ("xmt", 8), ("xmt", 8), ("xmb", 2), ("xmt", 8), ("xmt", 8), "D"],
    ]),
    ("N3", "n", [
        ["D", ("xm7", 9), ("xm7", 9), ("xm7", 9), ("xm7", 9), "D"],
    ]),
    ("P1", "p", [
        ["D", ("xm3", 4), ("xm4", 4), ("xm4", 4), ("xm3", 4),
         ("xm3", 4), ("xm4", 4), ("xm4", 4), ("xm3", 4), "D"],
        ["D", ("xm6", 9), ("xm6", 9), ("xm6", 9), ("xm6", 9), "D"],
    ]),
]

# TRACKS, bottom to top in each channel
CHANNELS = [
    ["vss", "tail", "d1", "n1"],
    ["vn", "vp", "vss", "tail", "isrc"],
    ["vss", "vout", "isrc"],
    ["vss", "isrc", "vout", "n1", "d1", "vdd"],
    ["d1", "n1", "vdd"],
]
PORT_CHANNEL = {"vp": 1, "vn": 1, "vout": 2, "isrc": 1, "vss": 0, "vdd": 4}

# TRUNKS, left to right; the Miller node and the output sit next to the capacitor
TRUNKS = ["vss", "tail", "isrc", "vdd", "d1", "vout", "n1"]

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

RESISTOR_GAP = 4.0            # last trunk to the resistor body
RESISTOR_END = 0.28           # contact row centre beyond the body
CAP_GAP = 3.0                 # resistor's far contact to the lowest MIM edge
CAP_OVERHANG = 5.0            # MIM beyond the resistor feed on the right
CAP_SPACE = 3.0               # MIM to MIM inside the array
MIM_OVER = 0.6                # the PCell's Metal5 beyond MIM
PLATE_INSET = 0.285           # the PCell's TopMetal1 inside MIM
STRAP = 10.0                  # TopMetal1 between top plates
FEED = 2.0                    # TopMetal1 from the resistor, and the Metal5 tab of vout
TAB = 2.0                     # vout via below the Metal5 sheet


def check_schematic():
    transistors, resistors, capacitors = {}, {}, {}
    for name, nodes, model, params in instances(SCHEMATIC):
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            kind = "n" if model == "sg13_hv_nmos" else "p"
            transistors[name] = ((kind, micron(params["w"]), micron(params["l"]), int(params["ng"])),
                                      tuple(nodes[:3]))
        elif model == "rppd":
            resistors[name] = (nodes[0], nodes[1], micron(params["w"]), micron(params["l"]))
        elif model == "cap_cmim":
            capacitors[name] = (nodes[0], nodes[1], micron(params["w"]), micron(params["l"]))
        else:
            raise SystemExit(f"{name}: no layout for model {model}")
    for name, (size, nets) in transistors.items():
        if name not in SIZES or SIZES[name][0] != size[0] or SIZES[name][3] != size[3] \
                or any(abs(SIZES[name][index] - size[index]) > 1e-6 for index in (1, 2)):
            raise SystemExit(f"{name}: size differs from {SCHEMATIC}")
        if NETS[name] != nets:
            raise SystemExit(f"{name}: nets differ from {SCHEMATIC}")
    if set(transistors) != set(SIZES):
        raise SystemExit(f"transistor list differs from {SCHEMATIC}")
    for drawn, found in ((RESISTORS, resistors), (CAPACITORS, capacitors)):
        if set(drawn) != set(found):
            raise SystemExit(f"passive list differs from {SCHEMATIC}")
        for name, entry in found.items():
            if entry[:2] != drawn[name][:2] or any(abs(a - b) > 1e-6 for a, b in zip(entry[2:], drawn[name][2:])):
                raise SystemExit(f"{name}: nets or size differ from {SCHEMATIC}")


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

    # NWELL over the PMOS row
    pmos_rows = [row_extent[index] for index, row in enumerate(ROWS) if row[1] == "p"]
    well_bottom = min(extent[0] for extent in pmos_rows) - TAP_GAP - TAP_WIDTH - WELL_MARGIN
    well_top = max(extent[1] for extent in pmos_rows) + WELL_MARGIN
    draw.rect("NWell", ROW_START - WELL_MARGIN, well_bottom,
              max(extent[2] for extent in pmos_rows) + WELL_MARGIN, well_top)

    # TRACKS AND TRUNKS
    channels_of = {}
    for channel, net in track_ends:
        channels_of.setdefault(net, []).append(channel)
    needs_trunk = {net for net, channels in channels_of.items() if len(channels) > 1}
    if needs_trunk != set(TRUNKS):
        raise SystemExit(f"trunk list differs from the nets in several channels: {sorted(needs_trunk)}")
    trunk_x = {net: row_right + 1.0 + position * TRUNK_PITCH for position, net in enumerate(TRUNKS)}

    # the Miller node runs on to the resistor, the output up to the capacitor's bottom plate
    width, length = RESISTORS["xrz"][2:]
    resistor_x = trunk_x[TRUNKS[-1]] + RESISTOR_GAP
    centre = resistor_x + width / 2
    resistor_bottom = tracks[4]["n1"]
    resistor_y = resistor_bottom + RESISTOR_END
    far_end = resistor_y + length + RESISTOR_END
    side = CAPACITORS["xcc1"][2]
    pitch = side + CAP_SPACE
    cap_x = centre + CAP_OVERHANG - pitch - side
    cap_y = far_end + CAP_GAP
    tab_y = cap_y - MIM_OVER - TAB
    if cap_x < ROW_START:
        raise SystemExit(f"capacitor starts at {cap_x:.2f} um, left of the rows")
    reach = {(4, "n1"): centre}
    top_of = {"vout": tab_y}

    for (channel, net), (left, right) in sorted(track_ends.items()):
        track_y = tracks[channel][net]
        if net in trunk_x:
            right = trunk_x[net]
            draw.via("Metal3", "Metal4", right, track_y)
        right = max(right, left + TRACK_MIN_LENGTH, reach.get((channel, net), right))
        half = (RAIL_WIDTH if net in ("vdd", "vss") else TRACK_WIDTH) / 2
        draw.rect("Metal3", left - 0.3, track_y - half, right + 0.3, track_y + half)
    for net, x in trunk_x.items():
        heights = [tracks[channel][net] for channel in channels_of[net]]
        if net in top_of:
            heights.append(top_of[net])
        draw.rect("Metal4", x - TRUNK_WIDTH / 2, min(heights) - 0.3, x + TRUNK_WIDTH / 2, max(heights) + 0.3)
    for channel, nets in enumerate(CHANNELS):
        for net in nets:
            if (channel, net) not in track_ends:
                raise SystemExit(f"track {net} in channel {channel} is unused")

    # ZERO RESISTOR, standing on the n1 track
    variant = draw.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"}, resistor_x, resistor_y)
    if draw.box_of(variant, "PolyRes") != db.Box(0, 0, um(width), um(length)):
        raise SystemExit(f"xrz: PCell body {draw.box_of(variant, 'PolyRes')} is not {width} x {length} um")
    draw.via("Metal1", "Metal3", centre, resistor_bottom, columns=2)
    draw.rect("Metal2", centre - PAD / 2 - 0.2, resistor_bottom - PAD / 2,
              centre + PAD / 2 + 0.2, resistor_bottom + PAD / 2)
    draw.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 1,
                             "vt1_columns": 2, "vt1_rows": 2}, centre, far_end)
    for layer in ("Metal2", "Metal3", "Metal4"):
        draw.rect(layer, centre - PAD / 2 - 0.2, far_end - PAD / 2, centre + PAD / 2 + 0.2, far_end + PAD / 2)

    # MILLER CAPACITOR, 2 x 2 units
    for column in range(2):
        for row in range(2):
            variant = draw.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"},
                                 cap_x + column * pitch, cap_y + row * pitch)
            if draw.box_of(variant, "MIM") != db.Box(0, 0, um(side), um(side)):
                raise SystemExit(f"cmim: PCell MIM {draw.box_of(variant, 'MIM')} is not {side} um square")
    draw.rect("Metal5", cap_x - MIM_OVER, cap_y - MIM_OVER, cap_x + pitch + side + MIM_OVER,
              cap_y + pitch + side + MIM_OVER)

    # top plates joined across the gaps, and fed from the resistor
    middle = side / 2
    inner = side - PLATE_INSET
    for row in range(2):
        y_middle = cap_y + row * pitch + middle
        draw.rect("TopMetal1", cap_x + inner - 1.0, y_middle - STRAP / 2,
                  cap_x + pitch + PLATE_INSET + 1.0, y_middle + STRAP / 2)
    for column in range(2):
        x_middle = cap_x + column * pitch + middle
        draw.rect("TopMetal1", x_middle - STRAP / 2, cap_y + inner - 1.0,
                  x_middle + STRAP / 2, cap_y + pitch + PLATE_INSET + 1.0)
    draw.rect("TopMetal1", centre - FEED / 2, far_end - 1.0, centre + FEED / 2, cap_y + PLATE_INSET + 1.0)

    # vout tab onto the bottom plates
    vout_x = trunk_x["vout"]
    if vout_x < cap_x + pitch:
        raise SystemExit("vout trunk misses the lower right capacitor unit")
    draw.via("Metal4", "Metal5", vout_x, tab_y, rows=2, columns=2)
    draw.rect("Metal5", vout_x - FEED / 2, tab_y - 0.5, vout_x + FEED / 2, cap_y)

    # PORT LABELS
    for net in PORTS:
        channel = PORT_CHANNEL[net]
        left, _ = track_ends[(channel, net)]
        track_y = tracks[channel][net]
        draw.pin(net, left - 0.3, track_y - 0.2, left + 1.0, track_y + 0.2)

    return draw.cell


if __name__ == "__main__":
    main(build)
