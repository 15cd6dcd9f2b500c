"""Layer table, PCell loading and schematic reading of the kit, shared by the layout scripts."""

import os
import re
import shutil
import sys
import tempfile

# KIT PCELLS
# The kit's PCell code imports pya, which klayout.db stands in for.
KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

sys.modules.setdefault("pya", db)

# The kit's library writes each PCell module, preprocessed, to the temporary folder under a
# fixed name and deletes it after loading, so two layout scripts started together (the sign-off
# builds its faults side by side) delete each other's files. Each script loads it from a folder
# of its own.
_shared_tmp = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="holt-pycells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _shared_tmp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS (sg13g2.map and sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("SG13_dev library did not register")
        self.layers = {layer: layout.layer(*number) for layer, number in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def pin(self, net, x1, y1, x2, y2, metal="Metal3"):
        self.rect(f"{metal}.pin", x1, y1, x2, y2)
        for layer in (f"{metal}.pin", f"{metal}.text"):
            text = db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
            self.cell.shapes(self.layers[layer]).insert(text)

    def pcell(self, name, params, x, y, rotation=0):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"PCell {name} not found")
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(rotation, False, um(x), um(y))))
        return variant

    def via(self, bottom, top, x, y, rows=1, columns=1):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                 "vn_columns": columns, "vn_rows": rows}, x, y)

    def box_of(self, variant, layer):
        box = db.Box()
        iterator = variant.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not iterator.at_end():
            box += iterator.shape().bbox().transformed(iterator.trans())
            iterator.next()
        return box

    def active_box(self, variant):
        return self.box_of(variant, "Activ")


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    layout.write(path, options)


def main(build):
    """A layout script's command line, SCRIPT OUT.gds: draws the cell and writes it."""
    if len(sys.argv) != 2:
        raise SystemExit(f"usage: {os.path.basename(sys.argv[0])} OUT.gds")
    layout = db.Layout()
    build(layout)
    write_gds(layout, sys.argv[1])


# SCHEMATICS
# Each layout script checks its cell against the hand-written subcircuit in ip/.

def micron(text):
    """A SPICE length, 2.5u, 500n, 2.5e-6 or 790e-9, in micrometres."""
    match = re.fullmatch(r"([0-9.]+)(u|n|e-6|e-9)?", text)
    if match is None:
        raise SystemExit(f"cannot read the length {text}")
    scale = {"u": 1.0, "e-6": 1.0, "n": 1e-3, "e-9": 1e-3, None: 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def instances(path):
    """The device lines of a subcircuit as (name, nodes, model, parameters)."""
    found = []
    with open(path) as deck:
        for line in deck:
            fields = line.split("$")[0].split()
            if not fields or not fields[0].startswith("x"):
                continue
            params = dict(item.split("=") for item in fields if "=" in item)
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise SystemExit(f"cannot read the device line {line.strip()} in {path}")
            found.append((fields[0], nodes[:-1], nodes[-1], params))
    return found
