#!/usr/bin/env python3
import os

from kit import Drawing, ROOT, db, instances, main, micron, um

SCHEMATIC = os.path.join(ROOT, "ip", "holt_trim.sp")
CELL = "holt_trim"

# UNIT MAP, row 0 on top, as in ip/holt_trim.sp
MAP = [
    "5 4 5 4 5 3 5 4",
    "4 5 4 5 3 5 4 5",
    "5 3 5 1 5 2 5 4",
    "4 5 2 5 0 5 3 5",
    "5 3 5 D 5 2 5 4",
    "4 5 2 5 1 5 3 5",
    "5 4 5 3 5 4 5 4",
    "4 5 3 5 4 5 4 5",
]
BITS = 6
UNIT = 1.53                   # um, MIM side of a trim unit
SELFTEST = 18.205             # um, MIM side of the self-test capacitor

# SWITCHES, left to right: (name, left net, gate, right net, width)
SWITCHES = []
for bit in range(BITS):
    reference = "refn" if bit == BITS - 1 else "refp"
    SWITCHES.append((f"xsel{bit}", reference, f"t{bit}", f"b{bit}", 1.0))
    SWITCHES.append((f"xoff{bit}", f"b{bit}", f"t{bit}_b", "vss", 1.0))
SWITCHES += [
    ("xst_up", "refp", "stp", "bst", 4.0),
    ("xst_down", "bst", "stn", "refn", 4.0),
    ("xst_off", "bst", "stp_b", "rest", 2.0),
    ("xst_rest", "rest", "stn_b", "vss", 2.0),
]
LENGTH = 0.45

# FLOORPLAN
# The trim units sit at a 4.5 um pitch in the 8 x 8 map, inside a ring of 36 dummy units
# whose plates are all on vss. Top plates are joined on TopMetal1 by a strip along each row
# and a spine on each side, inside the ring. A vss grid of Metal5 runs between the plates.
# Bottom plates drop through Via4 onto Metal4 tracks, one a net under each column, which
# run under the plates and cross the row gaps under the grid, never under a strip. Below
# the ring the tracks land on Metal3 buses, one a net. Below the buses stands the row of
# sixteen select switches, drains up to the buses on Metal2, sources down to the refp,
# refn and vss rails, gates down to their pins. The self-test capacitor stands right of
# the ring, its bottom plate led down on Metal4 to the bst bus. inp leaves the right
# spine through a stack to Metal4, passes under the top row of dummies and feeds the
# self-test capacitor's top plate from above, so no bottom-plate, bus or gate line comes
# near it.

# GEOMETRY (um)
PITCH = 4.5
RING = 7.6                    # outer unit to ring unit, room for a spine between them
PLATE = 0.6                   # the PCell's Metal5 beyond MIM
STRIP = 1.64                  # TopMetal1 width and space (TM1.a, TM1.b)
SPINE = 1.7
SHIELD = 1.2                  # Metal5 grid between the plates, 0.26 um from each
SPINE_GAP = 2.0               # plate edge to spine, so an outer unit sees no more TopMetal1 than an inner one
DUMMY_VIA = 1.40              # TopVia1 of the inner dummy above its MIM centre
ROW_GAP = 2.6                 # row strip end to the inner dummy's centre
TRACK_WIDTH = 0.3             # Metal4 bottom-plate tracks
TRACK_PITCH = 0.55
DROP = 1.09                   # Via4 below the unit centre, in the plate's overhang
BUS_WIDTH = 0.4
BUS_PITCH = 1.0
RAIL_WIDTH = 0.6
STUB = 0.3                    # Metal2 stubs and drops
BUSES = ["bst", "b0", "b1", "b2", "b3", "b4", "b5", "vss"]   # bottom to top
RAILS = {"refp": -2.0, "refn": -3.0, "vss": -4.0}
TAP_Y = -6.2
PIN_Y = -7.6
DEVICE_X0 = -6.0
DEVICE_PITCH = 3.0
STRIPES = (0.15, 0.98)        # source and drain stripe centres of a one-finger PCell
GATE_X = 0.565
GATE_Y = -0.5                 # gate contact below the active
GATE_DROP = -0.6              # gate line left of the device
CONTACT = 0.16
VIA_PITCH = 0.41
TGO_MARGIN = 0.8
BUS_START = 5.5               # lowest bus, above the tallest switch
ARRAY_GAP = 1.5               # top bus to the ring's Metal5
CAP_GAP = 3.0                 # ring Metal5 to the self-test capacitor's Metal5
CAP_FEED = 2.0
INP_GAP = 1.5                 # ring Metal5 to the inp track above it
LEAD_X = 2.0                  # bst lead right of the capacitor's MIM edge
TAB = 1.5


def read_map():
    sites = {}
    for row, line in enumerate(MAP):
        fields = line.split()
        if len(fields) != 8:
            raise SystemExit(f"map row {row} has {len(fields)} sites")
        for column, field in enumerate(fields):
            sites[(row, column)] = "vss" if field == "D" else f"b{field}"
    for bit in range(BITS):
        places = [site for site, net in sites.items() if net == f"b{bit}"]
        if len(places) != 2 ** bit:
            raise SystemExit(f"bit {bit} has {len(places)} units in the map")
        if bit > 0:
            for axis in (0, 1):
                if abs(sum(place[axis] for place in places) / len(places) - 3.5) > 1e-9:
                    raise SystemExit(f"bit {bit} is not centred in the map")
    if list(sites.values()).count("vss") != 1:
        raise SystemExit("the map needs exactly one dummy site")
    return sites


def check_schematic():
    units, switches = {}, {}
    for name, nodes, model, params in instances(SCHEMATIC):
        if model == "cap_cmim":
            side = micron(params["w"])
            if abs(micron(params["l"]) - side) > 1e-9 or nodes[0] != "inp":
                raise SystemExit(f"{name}: not a square capacitor on inp")
            units.setdefault((nodes[1], side), []).append(name)
        elif model == "sg13_hv_nmos":
            if micron(params["l"]) != LENGTH or "ng" in params or nodes[3] != "vss":
                raise SystemExit(f"{name}: size or bulk differs from the drawn switch")
            switches[name] = (nodes[0], nodes[1], nodes[2], micron(params["w"]))
        else:
            raise SystemExit(f"{name}: no layout for model {model}")
    drawn = {(f"b{bit}", UNIT): 2 ** bit for bit in range(BITS)}
    drawn[("bst", SELFTEST)] = 1
    if {key: len(names) for key, names in units.items()} != drawn:
        raise SystemExit(f"capacitors differ from {SCHEMATIC}")
    if set(switches) != {switch[0] for switch in SWITCHES}:
        raise SystemExit(f"switch list differs from {SCHEMATIC}")
    for name, left, gate, right, width in SWITCHES:
        drain, found_gate, source, found_width = switches[name]
        if found_gate != gate or {drain, source} != {left, right} or abs(found_width - width) > 1e-9:
            raise SystemExit(f"{name}: nets or width differ from {SCHEMATIC}")


def build(layout):
    layout.dbu = 0.001
    sites = read_map()
    check_schematic()
    draw = Drawing(layout, CELL)
    half = UNIT / 2
    plate = half + PLATE

    def unit(x, y):
        variant = draw.pcell("cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"}, x - half, y - half)
        if draw.box_of(variant, "MIM") != db.Box(0, 0, um(UNIT), um(UNIT)):
            raise SystemExit(f"cmim: PCell MIM {draw.box_of(variant, 'MIM')} is not {UNIT} um square")

    # BUSES AND ARRAY ORIGIN
    bus_y = {net: BUS_START + index * BUS_PITCH for index, net in enumerate(BUSES)}
    ring_bottom = bus_y[BUSES[-1]] + BUS_WIDTH / 2 + ARRAY_GAP
    origin_y = ring_bottom + plate + RING
    column_x = [column * PITCH for column in range(8)]
    row_y = [origin_y + (7 - row) * PITCH for row in range(8)]
    landings = {net: [] for net in BUSES}     # x of every drop onto a bus

    # TRIM UNITS AND THE INNER DUMMY
    for (row, column), net in sites.items():
        unit(column_x[column], row_y[row])
    dummy_row, dummy_column = next(site for site, net in sites.items() if net == "vss")
    dummy_x, dummy_y = column_x[dummy_column], row_y[dummy_row]
    # The kit's via stack pads TopMetal1 to 1.64 um about the cut, which would come within
    # TM1.b of the row strip above, so the cut is drawn here with its own enclosures.
    draw.rect("Metal5", dummy_x - 0.31, dummy_y, dummy_x + 0.31, dummy_y + PITCH / 2)
    draw.rect("TopVia1", dummy_x - 0.21, dummy_y + DUMMY_VIA - 0.21, dummy_x + 0.21, dummy_y + DUMMY_VIA + 0.21)
    draw.rect("TopMetal1", dummy_x - STRIP / 2, dummy_y - STRIP / 2,
              dummy_x + STRIP / 2, dummy_y + DUMMY_VIA + 0.21 + 0.42)

    # TOP PLATES: row strips and spines
    spine_inner = plate + SPINE_GAP
    left_spine = (column_x[0] - spine_inner - SPINE, column_x[0] - spine_inner)
    right_spine = (column_x[7] + spine_inner, column_x[7] + spine_inner + SPINE)
    for row in range(8):
        pieces = [(left_spine[0], right_spine[1])]
        if row == dummy_row:
            pieces = [(left_spine[0], dummy_x - ROW_GAP), (dummy_x + ROW_GAP, right_spine[1])]
        for left, right in pieces:
            draw.rect("TopMetal1", left, row_y[row] - STRIP / 2, right, row_y[row] + STRIP / 2)
    for left, right in (left_spine, right_spine):
        draw.rect("TopMetal1", left, row_y[7] - STRIP / 2, right, row_y[0] + STRIP / 2)

    # BOTTOM-PLATE TRACKS, one a net under each column
    for column in range(8):
        nets = sorted({sites[(row, column)] for row in range(8)} - {"vss"}, key=BUSES.index)
        for index, net in enumerate(nets):
            track_x = column_x[column] + (index - (len(nets) - 1) / 2) * TRACK_PITCH
            if abs(track_x - column_x[column]) + TRACK_WIDTH / 2 > plate - 0.1:
                raise SystemExit(f"column {column}: track {net} leaves the plates")
            drops = [row_y[row] - DROP for row in range(8) if sites[(row, column)] == net]
            for drop in drops:
                draw.via("Metal4", "Metal5", track_x, drop)
            draw.via("Metal3", "Metal4", track_x, bus_y[net])
            draw.rect("Metal4", track_x - TRACK_WIDTH / 2, bus_y[net] - 0.15,
                      track_x + TRACK_WIDTH / 2, max(drops) + 0.15)
            landings[net].append(track_x)

    # DUMMY RING
    ring_x = [column_x[0] - RING] + column_x + [column_x[7] + RING]
    ring_y = [row_y[7] - RING] + row_y[::-1] + [row_y[0] + RING]
    ring = [(x, y) for x in ring_x for y in ring_y if x in (ring_x[0], ring_x[-1]) or y in (ring_y[0], ring_y[-1])]
    if len(ring) != 36:
        raise SystemExit(f"ring has {len(ring)} dummies")
    for x, y in ring:
        unit(x, y)
    left, right, bottom, top = ring_x[0], ring_x[-1], ring_y[0], ring_y[-1]
    for layer, reach in (("Metal5", plate), ("TopMetal1", STRIP / 2)):
        draw.rect(layer, left - reach, bottom - reach, right + reach, bottom + reach)
        draw.rect(layer, left - reach, top - reach, right + reach, top + reach)
        draw.rect(layer, left - reach, bottom - reach, left + reach, top + reach)
        draw.rect(layer, right - reach, bottom - reach, right + reach, top + reach)

    # SHIELD GRID
    # A vss grid of Metal5 between the plates takes the fringe of each row strip that would
    # reach the plates of the next row, so every unit, at the edge of the map or inside it,
    # couples to inp alike. It also ties the inner dummy to vss.
    for index in range(9):
        line_y = row_y[7] - PITCH / 2 + index * PITCH
        draw.rect("Metal5", left + plate, line_y - SHIELD / 2, right - plate, line_y + SHIELD / 2)
        line_x = column_x[0] - PITCH / 2 + index * PITCH
        draw.rect("Metal5", line_x - SHIELD / 2, row_y[7] - PITCH / 2, line_x + SHIELD / 2, row_y[0] + PITCH / 2)

    # RING AND GRID TO VSS
    for gap in (0, 6):
        gap_x = (column_x[gap] + column_x[gap + 1]) / 2
        draw.pcell("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                                 "vt1_columns": 1, "vt1_rows": 1}, gap_x, bottom)
    for gap in (1, 5):
        gap_x = (column_x[gap] + column_x[gap + 1]) / 2
        draw.via("Metal3", "Metal5", gap_x, bottom)
        draw.rect("Metal4", gap_x - 0.2, bottom - 0.2, gap_x + 0.2, bottom + 0.2)   # M4.d area
        draw.rect("Metal3", gap_x - STUB / 2, bus_y["vss"] - 0.2, gap_x + STUB / 2, bottom + 0.1)
        landings["vss"].append(gap_x)

    # SELF-TEST CAPACITOR
    cap_x = right + plate + CAP_GAP + PLATE
    cap_top = top + half
    cap_y = cap_top - SELFTEST
    variant = draw.pcell("cmim", {"w": f"{SELFTEST:g}u", "l": f"{SELFTEST:g}u"}, cap_x, cap_y)
    if draw.box_of(variant, "MIM") != db.Box(0, 0, um(SELFTEST), um(SELFTEST)):
        raise SystemExit(f"cmim: PCell MIM {draw.box_of(variant, 'MIM')} is not {SELFTEST} um square")
    lead_x = cap_x + LEAD_X
    tab_y = cap_y - PLATE - TAB
    draw.rect("Metal5", lead_x - 0.5, tab_y - 0.3, lead_x + 0.5, cap_y)
    draw.via("Metal4", "Metal5", lead_x, tab_y)
    draw.via("Metal3", "Metal4", lead_x, bus_y["bst"])
    draw.rect("Metal4", lead_x - STUB / 2, bus_y["bst"] - 0.15, lead_x + STUB / 2, tab_y + 0.15)
    landings["bst"].append(lead_x)

    # INP from the right spine to the self-test capacitor
    exit_x = (right_spine[0] + right_spine[1]) / 2
    exit_y = row_y[0]
    inp_y = top + plate + INP_GAP
    feed_x = round(cap_x + SELFTEST / 2, 1)
    for x, y in ((exit_x, exit_y), (feed_x, inp_y)):
        draw.pcell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                                 "vt1_columns": 1, "vt1_rows": 1}, x, y)
    draw.rect("Metal4", exit_x - 0.2, exit_y - 0.2, exit_x + 0.2, inp_y + 0.2)
    draw.rect("Metal4", exit_x - 0.2, inp_y - 0.2, feed_x + 0.2, inp_y + 0.2)
    draw.rect("TopMetal1", feed_x - CAP_FEED / 2, cap_top - 1.5, feed_x + CAP_FEED / 2, inp_y + STRIP / 2)

    # SWITCH ROW
    tallest = max(switch[4] for switch in SWITCHES)
    if BUS_START - 1.0 < tallest:
        raise SystemExit("the lowest bus runs over a switch")
    rest_x = []
    gate_lines = []
    for index, (name, left_net, gate, right_net, width) in enumerate(SWITCHES):
        x = DEVICE_X0 + index * DEVICE_PITCH
        variant = draw.pcell("nmosHV", {"w": f"{width:g}u", "l": f"{LENGTH:g}u", "ng": "1"}, x, 0)
        if draw.active_box(variant) != db.Box(0, 0, um(STRIPES[1] + STRIPES[0]), um(width)):
            raise SystemExit(f"{name}: PCell active {draw.active_box(variant)} is not as drawn")
        rows = max(1, int((width - 0.08) / VIA_PITCH))
        for stripe, net in zip(STRIPES, (left_net, right_net)):
            stripe_x = x + stripe
            draw.via("Metal1", "Metal2", stripe_x, width / 2, rows)
            if net in bus_y:
                draw.via("Metal2", "Metal3", stripe_x, bus_y[net])
                draw.rect("Metal2", stripe_x - STUB / 2, width / 2, stripe_x + STUB / 2, bus_y[net] + 0.15)
                landings[net].append(stripe_x)
            elif net in RAILS:
                draw.via("Metal2", "Metal3", stripe_x, RAILS[net])
                draw.rect("Metal2", stripe_x - STUB / 2, RAILS[net] - 0.15, stripe_x + STUB / 2, width / 2)
            elif net == "rest":
                rest_x.append(stripe_x)
            else:
                raise SystemExit(f"{name}: no route for {net}")

        # gate contact below the active, line down to its pin
        gate_x = x + GATE_X
        line_x = x + GATE_DROP
        draw.rect("GatPoly", gate_x - LENGTH / 2, GATE_Y - 0.25, gate_x + LENGTH / 2, -0.18)
        draw.rect("Cont", gate_x - CONTACT / 2, GATE_Y - CONTACT / 2, gate_x + CONTACT / 2, GATE_Y + CONTACT / 2)
        draw.rect("Metal1", line_x - 0.145, GATE_Y - 0.13, gate_x + CONTACT / 2 + 0.05, GATE_Y + 0.13)
        draw.via("Metal1", "Metal2", line_x, GATE_Y)
        draw.via("Metal2", "Metal3", line_x, PIN_Y)
        draw.rect("Metal2", line_x - STUB / 2, PIN_Y - 0.15, line_x + STUB / 2, GATE_Y + 0.1)
        draw.rect("Metal3", line_x - 0.3, PIN_Y - 0.5, line_x + 0.3, PIN_Y + 0.5)
        gate_lines.append((gate, line_x))

    if len(rest_x) != 2:
        raise SystemExit("rest must join exactly two stripes")
    draw.rect("Metal2", min(rest_x) - STUB / 2, 0.85, max(rest_x) + STUB / 2, 1.15)
    first_x = DEVICE_X0
    last_x = DEVICE_X0 + (len(SWITCHES) - 1) * DEVICE_PITCH + STRIPES[0] + STRIPES[1]
    draw.rect("ThickGateOx", first_x - TGO_MARGIN, GATE_Y - TGO_MARGIN,
              last_x + TGO_MARGIN, tallest + TGO_MARGIN)

    # RAILS, SUBSTRATE TAP AND THE VSS DROP
    rail_left = first_x + GATE_DROP - 2.6
    rail_right = last_x + 1.5
    vss_drop = first_x + GATE_DROP - 0.9
    tap_via = rail_left + 0.5
    for net, y in RAILS.items():
        width = RAIL_WIDTH if net == "vss" else BUS_WIDTH
        draw.rect("Metal3", rail_left, y - width / 2, rail_right, y + width / 2)
    tap_length = round(rail_right - rail_left, 2)
    variant = draw.pcell("ptap1", {"w": f"{tap_length:g}u", "l": "1u"}, rail_left, TAP_Y - 0.5)
    if draw.active_box(variant) != db.Box(0, 0, um(tap_length), um(1.0)):
        raise SystemExit(f"ptap1 strip is not {tap_length} x 1 um")
    for x in (tap_via, rail_right - 0.5):
        draw.via("Metal1", "Metal2", x, TAP_Y)
        draw.via("Metal2", "Metal3", x, RAILS["vss"])
        draw.rect("Metal2", x - STUB / 2, TAP_Y - 0.15, x + STUB / 2, RAILS["vss"] + 0.15)
    for y in (RAILS["vss"], bus_y["vss"]):
        draw.via("Metal2", "Metal3", vss_drop, y)
    draw.rect("Metal2", vss_drop - STUB / 2, RAILS["vss"] - 0.15, vss_drop + STUB / 2, bus_y["vss"] + 0.15)
    landings["vss"].append(vss_drop)

    # BUSES, each from its first drop to its last
    for net, places in landings.items():
        if not places:
            raise SystemExit(f"bus {net} is unused")
        draw.rect("Metal3", min(places) - 0.3, bus_y[net] - BUS_WIDTH / 2,
                  max(places) + 0.3, bus_y[net] + BUS_WIDTH / 2)

    # PORT LABELS
    for gate, line_x in gate_lines:
        draw.pin(gate, line_x - 0.3, PIN_Y - 0.5, line_x + 0.3, PIN_Y + 0.5)
    for net, y in RAILS.items():
        draw.pin(net, rail_left, y - 0.2, rail_left + 1.0, y + 0.2)
    draw.pin("inp", exit_x + 0.5, inp_y - 0.2, exit_x + 1.5, inp_y + 0.2, metal="Metal4")

    return draw.cell


if __name__ == "__main__":
    main(build)
