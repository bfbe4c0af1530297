"""The macro: the four drawn blocks in one column, joined on fixed tracks, with its pins and its LEF abstract.

Every block brings its ports on vertical met2 tracks in a channel at its right edge. The blocks are
right-aligned, so those channels lie one above the other, and a spine of vertical met2 tracks runs
beside them. Each port is taken from its block's track by a via2 and a short horizontal met3 stub to
its own spine track. PG, PC and IDAC lie between two VSS tracks; the trim inputs leave the DAC's
bottom edge straight down, far from the spine, and cross nothing. PD and the outputs leave at the
right edge on met3 stubs that cross the spine.
"""

import argparse
from pathlib import Path

import gdstk

from rows import BOUNDARY, MET2, MET2_LABEL, MET3, MET3_LABEL, ROOT, VIA2, snap

# PLACEMENT
# Top to bottom: the start-up under the core, whose G4 and DA leave near its bottom; the sink
# next to the DAC, so that IDAC is short; the DAC last, so that the trim inputs reach the edge.
BLOCKS = ["smidge_core", "smidge_startup", "smidge_sink", "smidge_dac"]
GAP = 4.0                   # block to block, well over the 1.27 um of unrelated n-wells
MARGIN = 1.0                # block to the macro's edge

# SPINE, LEFT TO RIGHT
# EN and ENB join the core, the start-up and the sink, and lie farthest from PG, PC and IDAC.
# G4 and DA only join the core and the start-up. The sensitive lines PG, PC and IDAC lie
# between two VSS tracks. VDD and both VSS tracks run the whole height and are the supply pins
# at the top and bottom edges.
SPINE = ["EN", "ENB", "G4", "DA", "VDD", "VSS", "PG", "PC", "IDAC", "VSS"]
SPINE_GAP = 3.0             # column to the first spine track
SPINE_PITCH = 2.0
SUPPLIES = {"VDD", "VSS"}
SUPPLY_W, SIGNAL_W = 1.0, 0.5   # spine track widths
SUPPLY_STUB, SIGNAL_STUB = 0.8, 0.4
OUTPUT_STUB = 0.5
EDGE_GAP = 2.0              # last spine track to the right edge

# VIA2 RULES (um)
CUT, CUT_SPACE = 0.20, 0.20

# Where each port is taken, in the block's own y: None at its label (the top end of its
# track), else a point on the same track chosen clear of the other stubs. A point off the
# label's own met2 is reached by extending the track along its own slot (IOUT1, whose pad
# sits 0.55 um under IOUT2's).
TAKEN = {
    "smidge_core": {"VDD": None, "PC": None, "PG": -250.0, "DA": None, "G4": None, "EN": None, "VSS": -300.0,
                    "ENB": None},
    "smidge_startup": {"VDD": None, "PG": -8.0, "ENB": None, "EN": None, "PD": None, "DA": None, "VSS": -38.0,
                       "G4": None, "PC": None},
    "smidge_sink": {"VDD": None, "PG": None, "PC": None, "IOUT2": None, "IOUT1": -47.4, "IDAC": -52.0,
                    "VSS": -58.0, "ENB": None, "EN": None},
    "smidge_dac": {"VDD": None, "PG": None, "IDAC": None, "PC": None, "VSS": -195.0},
}
OUTPUTS = ["IOUT1", "IOUT2"]
EDGE_PINS = ["PD", *OUTPUTS]  # taken straight to the right edge
TRIMS = [f"TRIM{bit}" for bit in range(6)]
PINS = ["VDD", "VSS", "PD", *TRIMS, *OUTPUTS]


def load(name):
    """A block's cell from its GDS, with each port's label point and the met2 polygon under it."""
    library = gdstk.read_gds(ROOT / f"build/gds/{name}.gds")
    cell = next(c for c in library.cells if c.name == name)
    met2 = [p for p in cell.polygons if (p.layer, p.datatype) == MET2]
    ports = {}
    for label in cell.labels:
        under = [p for p in met2 if p.contain(label.origin)]
        assert len(under) == 1, f"{name}: label {label.text} is not on one met2 polygon"
        ports[label.text] = (label.origin, under[0])
    return library, cell, ports


class Macro:
    def __init__(self):
        self.cell = gdstk.Cell("smidge_bias")
        self.pins = {}              # net: [(layer, box)], each box reaching the macro's edge
        self.obstructions = []      # (layer, box) of every other top-level wire

    def box(self, layer, x0, y0, x1, y1, pin=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if pin:
            self.pins.setdefault(pin, []).append((layer, (x0, y0, x1, y1)))
        elif layer != VIA2:
            self.obstructions.append((layer, (x0, y0, x1, y1)))

    def vias(self, x, y, across):
        """A column of via2 cuts at x about y, as many as fit in across (the stub's width)."""
        count = max(1, int((across - 2 * 0.065 + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-9))
        for index in range(count):
            centre = y + (index - (count - 1) / 2) * (CUT + CUT_SPACE)
            self.box(VIA2, x - CUT / 2, centre - CUT / 2, x + CUT / 2, centre + CUT / 2)

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def assemble():
    blocks = {name: load(name) for name in BLOCKS}
    boxes = {name: cell.bounding_box() for name, (_, cell, _) in blocks.items()}
    column = max(x1 - x0 for (x0, _), (x1, _) in boxes.values())
    height = sum(y1 - y0 for (_, y0), (_, y1) in boxes.values()) + GAP * (len(BLOCKS) - 1) + 2 * MARGIN
    right = MARGIN + column
    spine = [right + SPINE_GAP + index * SPINE_PITCH for index in range(len(SPINE))]
    width = spine[-1] + EDGE_GAP

    m = Macro()
    library = gdstk.Library("smidge_bias", unit=1e-6, precision=1e-9)
    offsets, top = {}, height - MARGIN
    for name in BLOCKS:
        block_library, cell, _ = blocks[name]
        for sub in block_library.cells:
            library.add(sub)
        (x0, y0), (x1, y1) = boxes[name]
        offsets[name] = (snap(right - x1), snap(top - y1))
        m.cell.add(gdstk.Reference(cell, offsets[name]))
        top -= (y1 - y0) + GAP

    # STUBS FROM EACH BLOCK'S TRACK TO THE SPINE
    reach = {}                  # net: y of every stub, for the spine tracks' extent
    for name in BLOCKS:
        _, _, ports = blocks[name]
        dx, dy = offsets[name]
        for net, local in TAKEN[name].items():
            (lx, ly), _ = ports[net]
            y = ly if local is None else local
            x, y, ly = lx + dx, y + dy, ly + dy
            supply = net in SUPPLIES
            stub = SUPPLY_STUB if supply else OUTPUT_STUB if net in OUTPUTS else SIGNAL_STUB
            # The track is widened along its own slot, which no other net of the block uses, so
            # that its met2 encloses the via by 0.085 um at a track's end, and reaches a point
            # off the label's own pad.
            m.box(MET2, x - 0.16, min(y, ly) - 0.3, x + 0.16, max(y, ly) + 0.3)
            m.vias(x, y, 0.2)
            if net in EDGE_PINS:
                m.box(MET3, x - 0.2, y - stub / 2, spine[-1] + SIGNAL_W, y + stub / 2)
                m.box(MET3, spine[-1] + SIGNAL_W, y - stub / 2, width, y + stub / 2, pin=net)
                m.label(net, MET3_LABEL, width - 0.2, y)
                continue
            columns = [spine[i] for i, track in enumerate(SPINE) if track == net]
            end = columns[-1] + (SUPPLY_W if supply else SIGNAL_W) / 2 + 0.1
            m.box(MET3, x - 0.2, y - stub / 2, end, y + stub / 2)
            for column_x in columns:
                m.vias(column_x, y, stub)
            reach.setdefault(net, []).append(y)

    # SPINE TRACKS
    for net, x in zip(SPINE, spine):
        if net in SUPPLIES:
            half = SUPPLY_W / 2
            m.box(MET2, x - half, 0, x + half, height, pin=net)
            m.label(net, MET2_LABEL, x, height - 0.3)
            m.label(net, MET2_LABEL, x, 0.3)
        else:
            half = SIGNAL_W / 2
            low, high = min(reach[net]), max(reach[net])
            m.box(MET2, x - half, low - 0.4, x + half, high + 0.4)
            m.label(net, MET2_LABEL, x, high)

    # TRIM INPUTS, STRAIGHT DOWN FROM THE DAC'S PADS TO THE BOTTOM EDGE
    _, _, ports = blocks["smidge_dac"]
    dx, dy = offsets["smidge_dac"]
    (_, dac_bottom), _ = boxes["smidge_dac"]
    for net in TRIMS:
        (lx, ly), polygon = ports[net]
        (_, pad_bottom), _ = polygon.bounding_box()
        x = lx + dx
        m.box(MET2, x - 0.16, pad_bottom + dy, x + 0.16, dac_bottom + dy)
        m.box(MET2, x - 0.16, dac_bottom + dy, x + 0.16, 0, pin=net)
        m.label(net, MET2_LABEL, x, 0.3)

    m.box(BOUNDARY, 0, 0, width, height)
    library.add(m.cell)
    return library, m, boxes, offsets, (width, height)


LEF_LAYERS = {MET2: "met2", MET3: "met3"}
DIRECTIONS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "IOUT1": ("OUTPUT", "ANALOG"),
              "IOUT2": ("OUTPUT", "ANALOG")} | {net: ("INPUT", "SIGNAL") for net in ["PD", *TRIMS]}


def lef(m, boxes, offsets, size):
    """The abstract: the macro's size, each pin on its own metal at the edge, and obstructions over
    each block's li1, met1 and met2 and over every other top-level wire."""
    def rect(box):
        return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"

    lines = ["# Written by layout/macro.py from the macro's own geometry (make layout); do not edit.",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO smidge_bias", "  CLASS BLOCK ;", "  FOREIGN smidge_bias 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;", "  SYMMETRY X Y ;"]
    for net in PINS:
        direction, use = DIRECTIONS[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, box in m.pins[net]:
            lines += [f"      LAYER {LEF_LAYERS[layer]} ;", f"        {rect(box)}"]
        lines += ["    END", f"  END {net}"]
    lines += ["  OBS"]
    blocks = []
    for name, ((x0, y0), (x1, y1)) in boxes.items():
        dx, dy = offsets[name]
        blocks.append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    for layer in ["li1", "met1", "met2"]:
        lines += [f"    LAYER {layer} ;"] + [f"      {rect(box)}" for box in blocks]
    for layer in (MET2, MET3):
        lines += [f"    LAYER {LEF_LAYERS[layer]} ;"]
        lines += [f"      {rect(box)}" for found, box in m.obstructions if found == layer]
    lines += ["  END", "END smidge_bias", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds/smidge_bias.gds")
    parser.add_argument("--lef", type=Path, default=ROOT / "build/lef/smidge_bias.lef")
    args = parser.parse_args()
    library, m, boxes, offsets, size = assemble()
    library.write_gds(args.gds)
    args.lef.parent.mkdir(parents=True, exist_ok=True)
    args.lef.write_text(lef(m, boxes, offsets, size))


if __name__ == "__main__":
    main()
