#!/usr/bin/env python3
import os
import re

from kit import Drawing, ROOT, db, instances, main, micron, um

SCHEMATIC = os.path.join(ROOT, "ip", "holt_caps.sp")
CELL = "holt_caps"

# FLOORPLAN
# One array of 0.55 pF MIM units, seven columns by five rows inside a ring of
# dummies. Rows r4 to r0 from the top:
#   r4, r3  Cfb, with two Cn units at the ends of r3
#   r2      Ck to outn, Cn and the half unit, all with their top plate on inn
#   r1      Ck to outp and the four sense units
#   r0      the balance units and one dummy
# The Cfb units border only each other, units on inn and dummies, and the units
# with a plate on outp or sense sit two rows below them. Top plates join on
# TopMetal1 and bottom plates on Metal5, across the gaps between equal
# neighbours. inp leaves upward and inn to the left, both on TopMetal1 between
# two ring units. outp, outn, sense and vss go down on Metal3 to Metal4 tracks
# under the array, which run right to the sense resistors.
# The two 1 Mohm resistors stand right of the ring as two 170 um rhigh
# segments each, in the order dummy A B B A dummy (A from outp, B from outn),
# joined in series at the top.

# UNITS as (top plate, bottom plate, MIM side), the top plate first as in the schematic
UNIT = 19.095
HALF = 13.5
KINDS = {
    "F": ("inp", "outn", UNIT),     # Cfb
    "P": ("inn", "outp", UNIT),     # Ck to outp
    "K": ("inn", "outn", UNIT),     # Ck to outn
    "N": ("inn", "vss", UNIT),      # Cn
    "H": ("inn", "vss", HALF),      # Cn, half unit
    "B": ("outp", "vss", UNIT),     # balance
    "S": ("sense", "outp", UNIT),   # sense to outp
    "T": ("sense", "outn", UNIT),   # sense to outn
    "D": ("vss", "vss", UNIT),      # dummy
}

# ARRAY, top row first, ring included. The code names a slot (column, row) with row 0
# at the top, so r4 is row 1 and c0 is column 1.
ARRAY = [
    "DDDDDDDDD",
    "DFFFFFFFD",
    "DNFFFFFND",
    "DNNKKKHND",
    "DPSTPTSPD",
    "DBBBBBBDD",
    "DDDDDDDDD",
]

# schematic name of each kind, numbered from 1
PREFIXES = {"F": "xfb", "P": "xkp", "K": "xkn", "N": "xcn", "H": "xcn", "B": "xbal", "S": "xcsp", "T": "xcsn"}

# SENSE RESISTORS as name: (plus, minus), each drawn as two segments
RESISTORS = {"xsp": ("outp", "sense"), "xsn": ("outn", "sense")}
RES_WIDTH = 0.5
RES_LENGTH = 340.0
SEGMENT_ORDER = ["dummy", "xsp", "xsn", "xsn", "xsp", "dummy"]

PORTS = "inp inn outp outn sense vss".split()

# GEOMETRY (um)
GAP = 6.0                     # MIM to MIM
PITCH = UNIT + GAP
CENTRE = 9.55                 # slot centre from its corner, on the 5 nm grid
HALF_OFFSET = 2.795           # half unit near the middle of its slot, on the 5 nm grid
STRAP = 4.0                   # TopMetal1 and Metal5 between equal neighbours
STRAP_OVERLAP = 1.0
TAB = 2.0                     # width of ties and exit tabs
PLATE_IN = 1.5                # a TopMetal1 tab starts this far inside its plate
M5_OVER = 0.6                 # the PCell's Metal5 beyond MIM
SELF_VIA = 1.2                # dummy tie: TopVia1 this far outside the MIM
CROSS_VIA = 1.8               # balance tie: TopVia1 this far from the balance unit's MIM
VIA_SIDE = 0.42
TV1_TM1 = 0.42                # TopMetal1 around TopVia1
TV1_M5 = 0.1
CORNER_TIE = 6.0              # dummy tie beside the straps of an inner gap
EXIT_REACH = 4.0              # inp and inn stacks beyond the ring
ROUTE = 0.6                   # Metal3 drops from the array
PAD = 0.5
TRACK = 1.0                   # Metal4 tracks under the array
TRACK_PITCH = 3.0
FIRST_TRACK = 6.0             # ring MIM to the first track

SEGMENT_PITCH = 2.0
RES_GAP = 6.0                 # ring MIM to the first segment
RES_RAISE = 3.0               # segment foot above the ring's lower MIM edge
HEAD = 0.28                   # contact row centre beyond the body
JUMPER = 0.3
DROP = 0.4
TAP_GAP = 2.0                 # segment to the substrate tap
TAP_WIDTH = 1.0
TAP_LENGTH = 4.0

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# tracks under the array, top to bottom
TRACKS = ["sense", "outp", "outn", "vss"]

# links cut where an exit passes between two ring units
CUTS = {((4, 0), (5, 0)), ((0, 2), (0, 3))}


def read_schematic():
    capacitors, resistors = {}, {}
    for name, nodes, model, params in instances(SCHEMATIC):
        if model == "cap_cmim":
            if micron(params["w"]) != micron(params["l"]):
                raise SystemExit(f"{name}: unit is not square")
            capacitors[name] = (nodes[0], nodes[1], micron(params["w"]))
        elif model == "rhigh":
            resistors[name] = (nodes[0], nodes[1], nodes[2], micron(params["w"]), micron(params["l"]))
        else:
            raise SystemExit(f"{name}: no layout for model {model}")
    return capacitors, resistors


def check_schematic(slots):
    capacitors, resistors = read_schematic()
    drawn = {}
    for slot in slots.values():
        kind = slot["kind"]
        if kind == "D":
            continue
        prefix = PREFIXES[kind]
        drawn.setdefault(prefix, []).append(KINDS[kind])
    for prefix, units in drawn.items():
        found = sorted((entry for name, entry in capacitors.items() if re.fullmatch(prefix + r"\d+", name)),
                       key=lambda entry: entry[2])
        if sorted(units, key=lambda entry: entry[2]) != found:
            raise SystemExit(f"{prefix} units differ from {SCHEMATIC}: drew {units}, found {found}")
    if sum(len(units) for units in drawn.values()) != len(capacitors):
        raise SystemExit(f"capacitor count differs from {SCHEMATIC}")
    for name, (plus, minus) in RESISTORS.items():
        if resistors.get(name) != (plus, minus, "vss", RES_WIDTH, RES_LENGTH):
            raise SystemExit(f"{name}: nets or size differ from {SCHEMATIC}")
    if set(resistors) != set(RESISTORS):
        raise SystemExit(f"resistor list differs from {SCHEMATIC}")


def array_slots():
    rows = len(ARRAY)
    slots = {}
    for row, line in enumerate(ARRAY):
        if len(line) != len(ARRAY[0]):
            raise SystemExit(f"array row {row} has {len(line)} slots")
        for column, kind in enumerate(line):
            ring = row in (0, rows - 1) or column in (0, len(line) - 1)
            if ring and kind != "D":
                raise SystemExit(f"ring slot ({column}, {row}) holds {kind}")
            top, bottom, side = KINDS[kind]
            x = column * PITCH
            y = (rows - 1 - row) * PITCH
            offset = 0.0 if side == UNIT else HALF_OFFSET
            slots[(column, row)] = {
                "kind": kind, "top": top, "bottom": bottom, "side": side,
                "mim": (x + offset, y + offset, x + offset + side, y + offset + side),
                "centre": (x + CENTRE, y + CENTRE),
            }
    return slots


def neighbours(slots):
    for (column, row) in slots:
        for other in ((column + 1, row), (column, row + 1)):
            if other in slots:
                yield (column, row), other


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def build(layout):
    layout.dbu = 0.001
    slots = array_slots()
    check_schematic(slots)
    draw = Drawing(layout, CELL)
    nets = Nets()

    # u runs outward from one MIM edge of a unit, v along that edge from the slot centre
    def side_box(slot, side, u1, u2, v, width):
        x1, y1, x2, y2 = slot["mim"]
        cx, cy = slot["centre"]
        if side == "right":
            return (x2 + u1, cy + v - width / 2, x2 + u2, cy + v + width / 2)
        if side == "left":
            return (x1 - u2, cy + v - width / 2, x1 - u1, cy + v + width / 2)
        if side == "top":
            return (cx + v - width / 2, y2 + u1, cx + v + width / 2, y2 + u2)
        return (cx + v - width / 2, y1 - u2, cx + v + width / 2, y1 - u1)

    def side_point(slot, side, u, v):
        box = side_box(slot, side, u, u, v, 0.0)
        return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def top_via(x, y):
        half = VIA_SIDE / 2
        draw.rect("TopVia1", x - half, y - half, x + half, y + half)

    # a unit's top plate onto its own bottom plate, or onto the bottom plate across the gap
    def tie(slot, side, v, via_u, own):
        far = via_u + VIA_SIDE / 2 + TV1_TM1 + 0.2
        draw.rect("TopMetal1", *side_box(slot, side, -PLATE_IN, far, v, TAB))
        if own:
            draw.rect("Metal5", *side_box(slot, side, 0.0, far, v, TAB))
        else:
            near = via_u - VIA_SIDE / 2 - TV1_M5 - 0.4
            draw.rect("Metal5", *side_box(slot, side, near, GAP, v, TAB))
        top_via(*side_point(slot, side, via_u, v))

    # UNITS
    for key, slot in sorted(slots.items()):
        x1, y1, x2, y2 = slot["mim"]
        side = slot["side"]
        variant = draw.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x1, y1)
        if draw.box_of(variant, "MIM") != db.Box(0, 0, um(side), um(side)):
            raise SystemExit(f"cmim at {key}: PCell MIM {draw.box_of(variant, 'MIM')} is not {side} um square")
        plate = draw.box_of(variant, "TopMetal1")
        slot["plate"] = (x1 + plate.left / 1000, y1 + plate.bottom / 1000, x1 + plate.right / 1000,
                         y1 + plate.top / 1000)
        slot["metal5"] = (x1 - M5_OVER, y1 - M5_OVER, x2 + M5_OVER, y2 + M5_OVER)

    # STRAPS between equal neighbours
    for first, second in neighbours(slots):
        if (first, second) in CUTS:
            continue
        a, b = slots[first], slots[second]
        horizontal = first[1] == second[1]
        for net_key, layer, box_key, overlap in (("top", "TopMetal1", "plate", STRAP_OVERLAP),
                                                  ("bottom", "Metal5", "metal5", M5_OVER)):
            if a[net_key] != b[net_key]:
                continue
            if horizontal:
                y = a["centre"][1]
                draw.rect(layer, a[box_key][2] - overlap, y - STRAP / 2, b[box_key][0] + overlap, y + STRAP / 2)
            else:
                x = a["centre"][0]
                draw.rect(layer, x - STRAP / 2, b[box_key][3] - overlap, x + STRAP / 2, a[box_key][1] + overlap)
            nets.join((first, net_key), (second, net_key))

    # TIES
    # Every dummy joins its top plate to its bottom plate, the ring's on the outer side.
    last_column, last_row = len(ARRAY[0]) - 1, len(ARRAY) - 1
    for (column, row), slot in sorted(slots.items()):
        if slot["kind"] != "D":
            continue
        if row == 0:
            side, v = "top", 0.0
        elif row == last_row:
            side, v = "bottom", 0.0
        elif column == 0:
            side, v = "left", 0.0
        elif column == last_column:
            side, v = "right", 0.0
        else:
            side, v = "right", CORNER_TIE
        tie(slot, side, v, SELF_VIA, True)
        nets.join(((column, row), "top"), ((column, row), "bottom"))

    # A balance unit's top plate lands on the Metal5 of an outp unit above it.
    for (column, row), slot in sorted(slots.items()):
        above = slots.get((column, row - 1))
        if slot["kind"] == "B" and above is not None and above["bottom"] == "outp":
            if above["top"] == slot["top"] or above["bottom"] == slot["bottom"]:
                raise SystemExit(f"tie at ({column}, {row}) would cross a strap")
            tie(slot, "top", 0.0, CROSS_VIA, False)
            nets.join(((column, row), "top"), ((column, row - 1), "bottom"))

    # EXITS
    # (net, Metal3 x, Metal3 top y) of every route down to the tracks
    drops = []

    def stack(bottom, top, x, y):
        draw.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
        # the PCell's inner pads are under the minimum metal area
        inner = METALS[METALS.index(bottom) + 1:METALS.index(top)]
        for layer in inner:
            if layer != "Metal5":
                draw.rect(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def exit_node(net):
        return ("exit", net)

    ring_left = slots[(0, 0)]["mim"][0]
    ring_top = slots[(0, 0)]["mim"][3]
    ring_bottom = slots[(0, last_row)]["mim"][1]
    ring_right = slots[(last_column, 0)]["mim"][2]

    # inp climbs the gap between columns 4 and 5 from the strap of row r4
    left, right = slots[(4, 1)], slots[(5, 1)]
    x = (left["mim"][2] + right["mim"][0]) / 2
    y_strap = left["centre"][1]
    y_stack = ring_top + EXIT_REACH
    draw.rect("TopMetal1", x - TAB / 2, y_strap, x + TAB / 2, y_stack + 0.82)
    stack("Metal3", "TopMetal1", x, y_stack)
    draw.rect("Metal3", x - 0.5, y_stack - 0.5, x + 0.5, y_stack + 0.5)
    inp_pin = (x - 0.5, y_stack - 0.5, x + 0.5, y_stack + 0.5)
    nets.join(((4, 1), "top"), exit_node("inp"))

    # inn leaves left along the gap between rows r2 and r3, from the strap of column c0
    lower, upper = slots[(1, 3)], slots[(1, 2)]
    y = (lower["mim"][3] + upper["mim"][1]) / 2
    x_strap = lower["centre"][0]
    x_stack = ring_left - EXIT_REACH
    draw.rect("TopMetal1", x_stack - 0.82, y - TAB / 2, x_strap, y + TAB / 2)
    stack("Metal3", "TopMetal1", x_stack, y)
    draw.rect("Metal3", x_stack - 0.5, y - 0.5, x_stack + 0.5, y + 0.5)
    inn_pin = (x_stack - 0.5, y - 0.5, x_stack + 0.5, y + 0.5)
    nets.join(((1, 3), "top"), exit_node("inn"))

    # sense from each pair of sense units, down the gap between them to the corner below
    for first, second in (((2, 4), (3, 4)), ((5, 4), (6, 4))):
        a, b = slots[first], slots[second]
        if {a["top"], b["top"]} != {"sense"}:
            raise SystemExit(f"sense exit between {first} and {second} misses the sense units")
        x = (a["mim"][2] + b["mim"][0]) / 2
        y_corner = a["mim"][1] - GAP / 2
        draw.rect("TopMetal1", x - TAB / 2, y_corner - 0.82, x + TAB / 2, a["centre"][1])
        stack("Metal3", "TopMetal1", x, y_corner)
        drops.append(("sense", x, y_corner))
        nets.join((first, "top"), exit_node("sense"))

    # outn from the Metal5 of the left sense unit on outn, into the gap below it
    slot = slots[(3, 4)]
    if slot["bottom"] != "outn":
        raise SystemExit("outn exit misses its unit")
    draw.rect("Metal5", *side_box(slot, "bottom", -M5_OVER, GAP / 2 + 0.5, 0.0, 1.0))
    x, y = side_point(slot, "bottom", GAP / 2, 0.0)
    stack("Metal3", "Metal5", x, y)
    drops.append(("outn", x, y))
    nets.join(((3, 4), "bottom"), exit_node("outn"))

    # outp from the tie tab under the middle Ck unit on outp
    slot = slots[(4, 4)]
    if slot["bottom"] != "outp" or slots[(4, 5)]["kind"] != "B":
        raise SystemExit("outp exit misses its tie")
    x, y = side_point(slot, "bottom", GAP / 2 - 0.8, 0.0)
    stack("Metal3", "Metal5", x, y)
    drops.append(("outp", x, y))
    nets.join(((4, 4), "bottom"), exit_node("outp"))

    # vss from the tie tab of the second ring unit of the bottom row
    slot = slots[(1, last_row)]
    x, y = side_point(slot, "bottom", SELF_VIA + 0.8, 0.0)
    stack("Metal3", "Metal5", x, y)
    drops.append(("vss", x, y))
    nets.join(((1, last_row), "bottom"), exit_node("vss"))

    # CONNECTIVITY of the plates
    for net in ("inp", "inn", "outp", "outn", "sense", "vss"):
        plates = [(key, part) for key, slot in slots.items() for part in ("top", "bottom") if slot[part] == net]
        roots = {nets.find(plate) for plate in plates} | {nets.find(exit_node(net))}
        if len(roots) != 1:
            raise SystemExit(f"{net}: plates fall into {len(roots)} pieces")

    # SENSE RESISTORS
    # The segment feet sit just above the ring's lower edge, and Metal3 drops take them down to the tracks.
    segment = RES_LENGTH / 2
    foot = ring_bottom + RES_RAISE
    head_low = foot - HEAD
    head_high = foot + segment + HEAD
    first_x = ring_right + RES_GAP
    heads = []
    for index, name in enumerate(SEGMENT_ORDER):
        left_x = first_x + index * SEGMENT_PITCH
        variant = draw.pcell("rhigh", {"w": f"{RES_WIDTH:g}u", "l": f"{segment:g}u", "b": "0"}, left_x, foot)
        body = draw.box_of(variant, "PolyRes")
        if body != db.Box(0, 0, um(RES_WIDTH), um(segment)):
            raise SystemExit(f"rhigh segment {index}: body {body} is not {RES_WIDTH} x {segment} um")
        heads.append(left_x + RES_WIDTH / 2)
    if SEGMENT_ORDER[1:5] != ["xsp", "xsn", "xsn", "xsp"]:
        raise SystemExit("segment order is not dummy A B B A dummy")

    # A joins over B's heads on Metal2, B on Metal1
    for index in (1, 4):
        stack("Metal1", "Metal2", heads[index], head_high)
    draw.rect("Metal2", heads[1] - 0.2, head_high - 0.2, heads[4] + 0.2, head_high + 0.2)
    draw.rect("Metal1", heads[2] - 0.23, head_high - JUMPER / 2, heads[3] + 0.23, head_high + JUMPER / 2)
    for index in (0, 5):
        draw.rect("Metal1", heads[index] - 0.2, head_low, heads[index] + 0.2, head_high)

    foot_nets = ["vss", RESISTORS["xsp"][0], RESISTORS["xsn"][0], "sense", "sense", "vss"]
    for head_x, net in zip(heads, foot_nets):
        stack("Metal1", "Metal3", head_x, head_low)
        drops.append((net, head_x, head_low))

    # substrate tap beside the right dummy, on its foot
    tap_x = heads[5] + RES_WIDTH / 2 + TAP_GAP
    variant = draw.pcell("ptap1", {"w": f"{TAP_WIDTH:g}u", "l": f"{TAP_LENGTH:g}u"}, tap_x, head_low - 1.0)
    if draw.active_box(variant) != db.Box(0, 0, um(TAP_WIDTH), um(TAP_LENGTH)):
        raise SystemExit("ptap1 is not the drawn size")
    draw.rect("Metal1", heads[5] - 0.2, head_low - 0.15, tap_x + TAP_WIDTH / 2, head_low + 0.15)

    # TRACKS
    track_y = {net: ring_bottom - FIRST_TRACK - index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    pins = {"inp": (inp_pin, "Metal3"), "inn": (inn_pin, "Metal3")}
    for net in TRACKS:
        xs = [x for drop_net, x, _ in drops if drop_net == net]
        if not xs:
            raise SystemExit(f"track {net} has no drop")
        y = track_y[net]
        draw.rect("Metal4", min(xs) - 1.0, y - TRACK / 2, max(xs) + 1.0, y + TRACK / 2)
        pins[net] = ((min(xs) - 1.0, y - TRACK / 2, min(xs) + 0.5, y + TRACK / 2), "Metal4")
    for net, x, y in drops:
        width = ROUTE if x < ring_right else DROP
        draw.rect("Metal3", x - width / 2, track_y[net] - 0.3, x + width / 2, y + 0.1)
        stack("Metal3", "Metal4", x, track_y[net])

    # PORT LABELS
    for net in PORTS:
        box, metal = pins[net]
        draw.pin(net, *box, metal=metal)

    return draw.cell


if __name__ == "__main__":
    main(build)
