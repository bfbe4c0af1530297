from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3 = (69, 44), (70, 20)
NSDM, PSDM = (93, 44), (94, 20)
MET2_LABEL, MET3_LABEL = (69, 5), (70, 5)
BOUNDARY = (235, 4)

# RULES AND PITCHES (um)
GRID = 0.005
CUT, CUT_SPACE = 0.17, 0.17         # licon and mcon
MCON_SPACE = 0.19
VIA_CUT = 0.15
REGION = 0.30                       # source or drain between gates
ENDCAP = 0.15
BAR_GAP, BAR = 0.20, 0.35           # gate bar under the diffusion; licon on poly keeps 0.235 from pdiff
STRAP = 0.35                        # met1 strap height
FIRST, BAR_FIRST = 0.40, 0.865      # first strap from the diffusion, without and across the bar
LEVEL = 0.55                        # strap to strap
TAP_CLEAR = 0.15                    # more before a strap over a tap
TAP_H, TAP_PITCH = 0.50, 1.0
IMPLANT = 0.125
WELL = 0.30                         # nwell beyond pMOS diffusion and taps
WELL_GAP = 1.0
TRACK, TRACK_PITCH = 0.32, 0.70     # met2 channel
ROW_GAP = 0.60
ISLAND_GAP = 0.50
CHANNEL_GAP = 1.5
GATE_PAD = 0.23
NPC_HALF = 0.185


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.cuts, self.near, self.spares = set(), {}, []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, size=CUT):
        key = (layer, snap(x), snap(y))
        if key not in self.cuts:
            self.cuts.add(key)
            self.near.setdefault((layer, round(x), round(y)), []).append((x, y))
            self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def spare(self, layer, x, y):
        """A tap's cut, placed last and dropped where it would crowd a cut of the wiring."""
        self.spares.append((layer, snap(x), snap(y)))

    def finish(self):
        pitch = {LICON: CUT + CUT_SPACE, MCON: CUT + MCON_SPACE}
        for layer, x, y in self.spares:
            found = [point for i in (-1, 0, 1) for j in (-1, 0, 1) for point in self.near.get((layer, round(x) + i, round(y) + j), [])]
            if all(abs(x - a) > pitch[layer] - 1e-6 or abs(y - b) > pitch[layer] - 1e-6 for a, b in found):
                self.cut(layer, x, y)
        self.spares = []

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))


def cut_column(span):
    """Offsets of as many contacts as fit in span at the minimum spacing, about the centre."""
    count = int((span + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-9)
    return [(index - (count - 1) / 2) * (CUT + CUT_SPACE) for index in range(count)]


class Row:
    """Vertical gate fingers on one or more diffusions, with every source and drain taken by li1 to a met1 strap.

    above and below list the straps' nets outward from the diffusion, and the gate bar lies under it. A strap
    whose net is in taps sits over a tap when it is the outermost. spaced gives every strap a tap's clearance.
    """

    def __init__(self, kind, w, l, gate, above, below, taps=(), spaced=False):
        self.kind, self.w, self.l, self.gate = kind, w, l, gate
        self.above, self.below, self.taps, self.spaced = list(above), list(below), set(taps), spaced
        self.segments = []

    def add(self, x, regions, dummies=(), w=None):
        """A diffusion from x with one net (or None, uncontacted) a region; returns its right edge."""
        self.segments.append((x, list(regions), set(dummies), w or self.w))
        return x + len(regions) * REGION + (len(regions) - 1) * self.l

    def height(self):
        return max(w for *_, w in self.segments)

    def levels(self, side):
        """Strap centres outward from the diffusion's edge, above (+1) or below (-1)."""
        names = self.above if side > 0 else self.below
        offset, found = FIRST if side > 0 else BAR_FIRST, []
        for index, net in enumerate(names):
            tapped = self.spaced or net in self.taps and index == len(names) - 1
            found.append(offset + TAP_CLEAR * tapped)
            offset += LEVEL
        return found

    def extent(self):
        """Reach above the diffusion's top and below its bottom, to the outer edge of the outermost strap."""
        up = (self.levels(+1) or [ENDCAP])[-1] + TAP_H / 2
        down = (self.levels(-1) or [BAR_GAP + BAR])[-1] + TAP_H / 2
        return up, down

    def draw(self, d, bottom, straps):
        """Draws with the diffusion's bottom edge at bottom, adds (net, y, x0, x1) to straps; returns the x extent."""
        top = bottom + self.height()
        above = {net: top + y for net, y in zip(self.above, self.levels(+1))}
        below = {net: bottom - y for net, y in zip(self.below, self.levels(-1))}
        bar = bottom - BAR_GAP - BAR / 2
        gates, edges = [], []
        for x, regions, dummies, w in self.segments:
            right = x + len(regions) * REGION + (len(regions) - 1) * self.l
            d.box(DIFF, x, bottom, right, bottom + w)
            edges += [x, right]
            centres = [x + REGION / 2 + index * (REGION + self.l) for index in range(len(regions))]

            # fingers
            ties = set()
            for finger in range(len(regions) - 1):
                left = x + REGION + finger * (REGION + self.l)
                if finger in dummies:
                    outer = 0 if finger == 0 else len(regions) - 1
                    ties.add(outer)
                    self.dummy(d, left, bottom + w, bar, centres[outer])
                else:
                    gates.append(left)

            # sources and drains
            for index, (net, centre) in enumerate(zip(regions, centres)):
                if net is None:
                    continue
                ys = [bottom + w / 2 + offset for offset in cut_column(w - 0.12)]
                for y in ys:
                    d.cut(LICON, centre, y)
                target = above[net] if net in above else below[net]
                low = min(ys[0] - CUT / 2 - 0.08, target - CUT / 2, bar - CUT / 2 if index in ties else target)
                high = max(ys[-1] + CUT / 2 + 0.08, target + CUT / 2)
                d.box(LI, centre - CUT / 2, low, centre + CUT / 2, high)
                d.cut(MCON, centre, target)
                straps.append((net, target, centre, centre))

        # gate bar
        if gates:
            for left in gates:
                d.box(POLY, left, bar, left + self.l, top + ENDCAP)
                self.contact(d, left + self.l / 2, bar)
                straps.append((self.gate, bar, left + self.l / 2, left + self.l / 2))
            d.box(POLY, min(gates), bar - BAR / 2, max(gates) + self.l, bar + BAR / 2)
            d.box(NPC, min(gates) + self.l / 2 - NPC_HALF, bar - NPC_HALF, max(gates) + self.l / 2 + NPC_HALF, bar + NPC_HALF)

        # implant and taps
        left, right = min(edges), max(edges)
        d.box(NSDM if self.kind == "n" else PSDM, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
        x0, x1 = left - 0.3, right + 0.3
        for side in (above, below):
            names = list(side)
            if names and names[-1] in self.taps:
                self.tap(d, x0, x1, side[names[-1]])
                straps.append((names[-1], side[names[-1]], x0 + 0.2, x1 - 0.2))
        return x0, x1

    def dummy(self, d, left, top, bar, tie):
        """A finger on its own poly, tied by li1 to the region at tie, so that Magic extracts a device that LVS drops."""
        d.box(POLY, left, bar - BAR / 2, left + self.l, top + ENDCAP)
        centre = left + self.l / 2
        self.contact(d, centre, bar, metal=False)
        d.box(NPC, centre - NPC_HALF, bar - NPC_HALF, centre + NPC_HALF, bar + NPC_HALF)
        d.box(LI, min(centre, tie), bar - CUT / 2, max(centre, tie), bar + CUT / 2)

    def contact(self, d, x, y, metal=True):
        d.cut(LICON, x, y)
        d.box(LI, x - GATE_PAD / 2, y - CUT / 2 - 0.08, x + GATE_PAD / 2, y + CUT / 2 + 0.08)
        if metal:
            d.cut(MCON, x, y)

    def tap(self, d, x0, x1, y):
        d.box(TAP, x0, y - TAP_H / 2, x1, y + TAP_H / 2)
        d.box(PSDM if self.kind == "n" else NSDM, x0 - IMPLANT, y - TAP_H / 2 - IMPLANT, x1 + IMPLANT, y + TAP_H / 2 + IMPLANT)
        d.box(LI, x0 + 0.05, y - CUT / 2 - 0.08, x1 - 0.05, y + CUT / 2 + 0.08)
        count = int((x1 - x0 - 0.4) / TAP_PITCH) + 1
        for index in range(count):
            x = (x0 + x1) / 2 + (index - (count - 1) / 2) * TAP_PITCH
            d.spare(LICON, x, y)
            d.spare(MCON, x, y)


def stack(rows, top):
    """Places rows downward from top, the first row's outer edge. Neighbours share a strap where their outer nets agree."""
    placed, edge, last, shared = [], top, None, None
    for row in rows:
        up, down = row.extent()
        if last and row.above and last.below and row.above[-1] == last.below[-1] \
                and (row.above[-1] in row.taps) == (last.below[-1] in last.taps):
            bottom = shared - row.levels(+1)[-1] - row.height()
        else:
            bottom = edge - (ROW_GAP if last else 0) - up - row.height()
        placed.append((row, bottom))
        shared = bottom - row.levels(-1)[-1] if row.below else None
        edge, last = bottom - down, row
    return placed, edge


def channel(d, straps, tracks):
    """Draws the straps, each joined to the met2 track of its net (tracks: net to x); returns the tracks' y spans."""
    merged = {}
    for net, y, x0, x1 in straps:
        a, b = merged.get((net, snap(y)), (x0, x1))
        merged[net, snap(y)] = (min(a, x0), max(b, x1))
    spans = {}
    for (net, y), (x0, x1) in merged.items():
        reach = 0.145
        if net in tracks:
            x0, x1, reach = min(x0, tracks[net]), max(x1, tracks[net]), 0.165
            d.cut(VIA, tracks[net], y, VIA_CUT)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
        d.box(MET1, x0 - 0.145, y - STRAP / 2, x1 + reach, y + STRAP / 2)
    for net, (low, high) in spans.items():
        d.box(MET2, tracks[net] - TRACK / 2, low - 0.16, tracks[net] + TRACK / 2, high + 0.16)
    return spans


def label(d, spans, tracks, names):
    for name in names:
        d.label(name, tracks[name], spans[name][1])


def write(d, path):
    d.finish()
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    d.box(BOUNDARY, x0, y0, x1, y1)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
