"""Trim array layout"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT_TECH))
sys.path += [str(ROOT / "scripts"), str(KLAYOUT_TECH / "python"),
             str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

from gen_trim_array import COLUMNS, GROUPS, UNIT_L, UNIT_W, place  # noqa: E402

# Lengths in nm, every one a multiple of the 5 nm grid
PITCH = 1400
CENTRE_GAP = 1400
TRACK = 300
TRACK_PITCH = 600
VIA = 190
RING = 1000

SOURCE_NETS = ["VDD"] + [net for _, net, _ in GROUPS]
DRAIN_NETS = ["DAC_OUT", "VDD", "GATE"]
NETS = {letter: net for letter, net, _ in GROUPS}

# Row plan, from the row's base upwards
UNIT_Y = len(SOURCE_NETS) * TRACK_PITCH
ACTIVE = 40680
DRAIN_Y = UNIT_Y + ACTIVE + 300
GATE_Y = UNIT_Y + ACTIVE // 2
ROW_PITCH = DRAIN_Y + len(DRAIN_NETS) * TRACK_PITCH + 320

# Vertical straps on Metal3 beside the units, from the outside in, with their widths.
# They stay off the gate poly, since a source rail over it couples its switching onto GATE,
# and a VDD strap keeps the switching rails away from DAC_OUT.
STRAPS = [("GATE", 1000), ("DIODE", 600), ("SRC_BASE", 600), ("SRC5", 600), ("SRC4", 600),
          ("SRC3", 600), ("SRC2", 600), ("SRC1", 600), ("SRC0", 600), ("VDD", 600), ("DAC_OUT", 1000)]
STRAP_SPACE = 600

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
}


def snap(value):
    return 5 * round(value / 5)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("trim_array")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.Text(text, db.Trans(x, y)))

    def via(self, layer, x, y):
        self.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def contacts(self, left, bottom, right, top, step=400):
        # Spread contacts along the longer side of a tie segment
        along_x = right - left > top - bottom
        length = (right - left) if along_x else (top - bottom)
        count = (length - 300) // step + 1
        start = snap((length - (count - 1) * step) / 2)
        for i in range(count):
            if along_x:
                x, y = left + start + i * step, snap((bottom + top) / 2)
            else:
                x, y = snap((left + right) / 2), bottom + start + i * step
            self.box("Cont", x - 80, y - 80, x + 80, y + 80)

    def tie(self, left, bottom, right, top, implant=False):
        self.box("Activ", left, bottom, right, top)
        self.box("Metal1", left, bottom, right, top)
        self.contacts(left, bottom, right, top)
        if implant:
            self.box("pSD", left - 200, bottom - 200, right + 200, top + 200)


def unit_cell(layout):
    # Make the kit's PMOS unit once and place it everywhere
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    cell = layout.create_cell("pmos", "SG13_dev", {
        "w": f"{UNIT_W:g}u", "l": f"{UNIT_L:g}u", "ng": "1"})
    if cell is None:
        sys.exit("trim_array: the SG13_dev library has no pmos PCell")
    return cell


def column_x(column, columns):
    # Open a gap at the centre for the middle well tie
    return column * PITCH + (CENTRE_GAP if column >= columns // 2 else 0)


def draw_row(drawing, unit, letters, y0, span, straps):
    used = {"VDD"}
    gate_pads = []

    for column, letter in enumerate(letters):
        x = column_x(column, len(letters))

        # Place the unit with its channel running up the row
        drawing.top.insert(db.CellInstArray(unit.cell_index(), db.Trans(1, False, x + 600, y0 + UNIT_Y)))

        # Contact the gate on a poly tab to the right of the channel
        yc = y0 + GATE_Y
        drawing.box("GatPoly", x + 780, yc - 150, x + 990, yc + 150)
        drawing.box("Cont", x + 760, yc - 80, x + 920, yc + 80)
        drawing.box("Metal1", x + 690, yc - 250, x + 990, yc + 250)

        # Pick the source and drain nets
        if letter == "x":
            source, drain = "VDD", "VDD"
            drawing.box("Metal1", x + 690, yc, x + 990, y0 + UNIT_Y + 40610)
            drawing.box("Metal1", x, y0 + UNIT_Y + 40450, x + 990, y0 + UNIT_Y + 40610)
        else:
            source = NETS[letter]
            drain = "GATE" if letter == "D" else "DAC_OUT"
            gate_pads.append(x + 840)
        used |= {source, drain}

        # Drop the source to its track
        track = y0 + SOURCE_NETS.index(source) * TRACK_PITCH + TRACK // 2
        drawing.box("Metal1", x + 170, track - 145, x + 430, y0 + UNIT_Y + 230)
        drawing.via("Via1", x + 300, track)

        # Lift the drain to its track
        track = y0 + DRAIN_Y + DRAIN_NETS.index(drain) * TRACK_PITCH + TRACK // 2
        drawing.box("Metal1", x + 170, y0 + UNIT_Y + 40450, x + 430, track + 145)
        drawing.via("Via1", x + 300, track)

    # Run the tracks that this row uses across it
    rails = [(net, y0 + SOURCE_NETS.index(net) * TRACK_PITCH) for net in SOURCE_NETS if net in used]
    rails += [(net, y0 + DRAIN_Y + DRAIN_NETS.index(net) * TRACK_PITCH) for net in DRAIN_NETS if net in used]
    for net, y in rails:
        left, right = span if net == "VDD" else (straps[net] - 300, column_x(len(letters) - 1, len(letters)) + 500)
        drawing.box("Metal2", left, y, right, y + TRACK)
        if net in straps:
            drawing.via("Via2", straps[net], y + TRACK // 2)

    # Strap the gates of the active units
    if gate_pads:
        right = column_x(len(letters) - 1, len(letters)) + 1000
        drawing.box("Metal2", straps["GATE"] - 300, y0 + GATE_Y - 300, right, y0 + GATE_Y + 300)
        for x in gate_pads:
            drawing.via("Via1", x, y0 + GATE_Y)
        drawing.via("Via2", straps["GATE"], y0 + GATE_Y)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/gds/trim_array.gds")
    args = parser.parse_args()

    # Surround the core map with a ring of dummies
    core = place()
    rows = [["x"] * (COLUMNS + 2)] + [["x"] + row + ["x"] for row in reversed(core)] + [["x"] * (COLUMNS + 2)]
    columns = COLUMNS + 2
    print(f"trim_array: {len(rows)} rows of {columns} units, core {len(core)} x {COLUMNS}", flush=True)

    drawing = Drawing()
    print("trim_array: making the pmos PCell", flush=True)
    unit = unit_cell(drawing.layout)

    # Line up the straps to the left of the units, outside the well tie ring
    straps = {}
    x = -3000
    for net, strap in reversed(STRAPS):
        straps[net] = x - strap // 2
        x -= strap + STRAP_SPACE
    field = x + STRAP_SPACE

    # Size the tie rings around the units and straps
    last = column_x(columns - 1, columns)
    width = last + 1600
    height = (len(rows) - 1) * ROW_PITCH + DRAIN_Y + len(DRAIN_NETS) * TRACK_PITCH
    ntap = db.Box(-2000, -2000, width + RING, height + RING)
    nwell = db.Box(field - 1000, ntap.bottom - 500, ntap.right + 500, ntap.top + 500)
    ptap = nwell.enlarged(2000, 2000)

    # Draw the rows
    span = (straps["VDD"] - 300, ntap.right - 300)
    for index, letters in enumerate(rows):
        core = 0 < index < len(rows) - 1
        draw_row(drawing, unit, letters, index * ROW_PITCH, span, straps if core else {})
        print(f"trim_array: row {index} {''.join(letters)}", flush=True)

    # Run the straps up the core rows and label them
    bottom, top = ROW_PITCH, (len(rows) - 1) * ROW_PITCH
    for net, strap in STRAPS:
        left, right = straps[net] - strap // 2, straps[net] + strap // 2
        drawing.box("Metal3", left, bottom, right, top)
        drawing.box("Metal3.pin", left, top - 2000, right, top)
        drawing.label("Metal3.pin", net, straps[net], top - 1000)

    # Cover each half of the core with the P+ implant, clear of the middle tie
    middle = column_x(columns // 2 - 1, columns)
    low, high = UNIT_Y - 180, (len(rows) - 1) * ROW_PITCH + UNIT_Y + ACTIVE + 180
    drawing.box("pSD", -300, low, middle + 1200, high)
    drawing.box("pSD", middle + 2200, low, last + 1000, high)
    drawing.box("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)

    # Draw the well tie ring, the middle well tie and the substrate tie ring
    for ring, implant in ((ntap, False), (ptap, True)):
        drawing.tie(ring.left, ring.bottom, ring.right, ring.bottom + RING, implant)
        drawing.tie(ring.left, ring.top - RING, ring.right, ring.top, implant)
        drawing.tie(ring.left, ring.bottom + RING, ring.left + RING, ring.top - RING, implant)
        drawing.tie(ring.right - RING, ring.bottom + RING, ring.right, ring.top - RING, implant)
    drawing.tie(middle + 1500, ntap.bottom + RING, middle + 1900, ntap.top - RING)

    # Drop the VDD tracks onto the well ties
    for index in range(len(rows)):
        for y in (index * ROW_PITCH + SOURCE_NETS.index("VDD") * TRACK_PITCH,
                  index * ROW_PITCH + DRAIN_Y + DRAIN_NETS.index("VDD") * TRACK_PITCH):
            for x in (ntap.left + 500, middle + 1700, ntap.right - 500):
                drawing.via("Via1", x, y + TRACK // 2)
    drawing.box("Metal1.pin", ntap.left, ntap.bottom, ntap.left + RING, ntap.bottom + RING)
    drawing.label("Metal1.pin", "VDD", ntap.left + RING // 2, ntap.bottom + RING // 2)

    # Write the layout
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(args.output)
    box = drawing.top.dbbox()
    print(f"trim_array: wrote {args.output}, {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2", flush=True)


if __name__ == "__main__":
    main()
