from rows import (
    CHANNEL_GAP, ISLAND_GAP, NWELL, REGION, ROOT, TRACK_PITCH, WELL, WELL_GAP,
    Drawing, Row, channel, label, stack, write,
)

LVTN = (125, 44)
LVTN_MARGIN = 0.25          # beyond the diffusions, over the 0.18 gate enclosure

# BIAS BRANCH
BIAS_UNITS = 36
SECTIONS = 4                # series sections of a unit
UNIT_W, UNIT_L = 0.8, 20
ARRAY_COLUMNS = 12          # active fingers of an array row, even so that both end dummies are shorted
CASCODE_W, CASCODE_L = 4.5, 1
DIODE_W, DIODE_L, DIODE_FINGERS = 0.8, 20, 2

# MIRROR
FINGERS = 4                 # of the input diode and of each output
LOWER_W, LOWER_L = 5, 20
UPPER_W, UPPER_L = 7.5, 10
PATTERN = "ABCCBAABCCBA"    # input diode A, outputs B and C
LOWER_NETS = {"A": ["nin", "VSS"], "B": ["n1", "VSS"], "C": ["n2", "VSS"]}
UPPER_NETS = {"A": ["IDAC", "nin"], "B": ["IOUT1", "n1"], "C": ["IOUT2", "n2"]}
PORTS = ["VDD", "VSS", "PG", "PC", "IDAC", "IOUT1", "IOUT2", "EN", "ENB"]

# POWER-DOWN SWITCHES
SWITCH_W, SWITCH_L = 0.42, 1


def array_rows():
    """One row a section, in halves that go VDD, pb1, pb2, pb3, pb4 and back, so that the units of a section share its node."""
    assert BIAS_UNITS % ARRAY_COLUMNS == 0 and ARRAY_COLUMNS % 2 == 0
    nets = [f"pb{section}" for section in range(1, SECTIONS + 1)]
    straps = ["VDD"]
    for half in range(BIAS_UNITS // ARRAY_COLUMNS):
        straps += nets if half % 2 == 0 else nets[-2::-1] + ["VDD"]
    rows = []
    for top, bottom in zip(straps, straps[1:]):
        inner = [top if index % 2 == 0 else bottom for index in range(ARRAY_COLUMNS + 1)]
        below = [bottom] if bottom == "VDD" else ["VDD", bottom]
        row = Row("p", UNIT_W, UNIT_L, "PG", [top], below, taps=["VDD"], spaced=True)
        right = row.add(0, [top] + inner + [top], dummies={0, ARRAY_COLUMNS + 1})
        rows.append(row)
    return rows, straps[-1], right


def length(regions, l):
    return regions * REGION + (regions - 1) * l


def span(count, l):
    return count * length(2, l) + (count - 1) * ISLAND_GAP


def interleaved(row, x, nets):
    """One single-finger diffusion a finger, all in one orientation, with a dummy shorted to VSS at each end."""
    for unit in "D" + PATTERN + "D":
        x = row.add(x, nets.get(unit, ["VSS", "VSS"]), dummies={0} if unit == "D" else ()) + ISLAND_GAP


def sink():
    d, straps = Drawing("smidge_sink"), []

    # BIAS BRANCH, PMOS
    # The cascode and the nMOS diode sit at the channel end, so that the NC and PC straps stay
    # short. Side by side across the cell, their coupling doubled the iterations of a start-up.
    rows, last, right = array_rows()
    cascode = Row("p", CASCODE_W, CASCODE_L, "PC", [last], ["NC", "VDD"], taps=["VDD"])
    cascode.add(right - length(2, CASCODE_L), [last, "NC"])
    placed, edge = stack(rows + [cascode], 0)
    extents = [row.draw(d, bottom, straps) for row, bottom in placed]
    d.box(NWELL, min(x0 for x0, _ in extents) - WELL, edge - WELL, max(x1 for _, x1 in extents) + WELL, WELL)

    # A VDD strap lies between each gate bar and the section strap under it. Side by side, they
    # coupled PG to every section node by about 115 fF, which delayed NC at start-up, and the
    # outputs then overshot by 24% at slow_cold.
    for (row, bottom), (x0, x1) in zip(placed, extents):
        if row in rows and len(row.below) == 2:
            straps.append(("VDD", bottom - row.levels(-1)[0], x0 + 0.2, x1 - 0.2))

    # BIAS DIODE AND MIRROR
    for device in "ABC":
        places = [index for index, unit in enumerate(PATTERN) if unit == device]
        assert len(places) == FINGERS and sum(places) * 2 == FINGERS * (len(PATTERN) - 1)
    count = len(PATTERN) + 2
    diode = Row("n", DIODE_W, DIODE_L, "NC", ["NC"], ["VSS"], taps=["VSS"])
    nets = ["VSS" if index % 2 == 0 else "NC" for index in range(DIODE_FINGERS + 1)]
    diode.add(span(count, LOWER_L) - length(len(nets), DIODE_L), nets)
    upper = Row("n", UPPER_W, UPPER_L, "NC", ["IDAC", "IOUT1", "IOUT2", "VSS"], ["nin", "n1", "n2"], taps=["VSS"])
    lower = Row("n", LOWER_W, LOWER_L, "IDAC", ["nin", "n1", "n2"], ["VSS"], taps=["VSS"])
    interleaved(upper, (span(count, LOWER_L) - span(count, UPPER_L)) / 2, UPPER_NETS)
    interleaved(lower, 0, LOWER_NETS)

    # POWER-DOWN PULL-DOWNS
    # They share the lower row's VSS tap strap and end where the mirror ends.
    switches = Row("n", SWITCH_W, SWITCH_L, "ENB", ["VSS"], ["IDAC", "NC"], taps=["VSS"])
    switches.add(span(count, LOWER_L) - length(3, SWITCH_L), ["IDAC", "VSS", "NC"])
    placed, edge = stack([diode, upper, lower, switches], edge - WELL - WELL_GAP)
    for row, bottom in placed:
        row.draw(d, bottom, straps)
        if row is upper:
            start = min(x for x, *_ in row.segments)
            end = max(x for x, *_ in row.segments) + length(2, UPPER_L)
            d.box(LVTN, start - LVTN_MARGIN, bottom - LVTN_MARGIN, end + LVTN_MARGIN, bottom + UPPER_W + LVTN_MARGIN)

    # POWER-DOWN PULL-UPS
    # Two equal rows in a well of their own. The n1 row sits one track pitch left of the n2 row,
    # so that both straps have the same length to their adjacent tracks.
    pull_ups = []
    for shift, net in ((TRACK_PITCH, "n1"), (0, "n2")):
        row = Row("p", SWITCH_W, SWITCH_L, "EN", [net], ["VDD"], taps=["VDD"])
        row.add(span(count, LOWER_L) - length(2, SWITCH_L) - shift, ["VDD", net])
        pull_ups.append(row)
    placed, bottom_edge = stack(pull_ups, edge - WELL_GAP - WELL)
    extents = [row.draw(d, bottom, straps) for row, bottom in placed]
    d.box(NWELL, min(x0 for x0, _ in extents) - WELL, bottom_edge - WELL, max(x1 for _, x1 in extents) + WELL, edge - WELL_GAP)

    # CHANNEL
    inner = ["NC", "nin", "n1", "n2"] + [f"pb{section}" for section in range(1, SECTIONS + 1)]
    right = max(x for *_, x in straps) + CHANNEL_GAP
    tracks = {net: right + index * TRACK_PITCH for index, net in enumerate(PORTS + inner)}
    label(d, channel(d, straps, tracks), tracks, PORTS)
    return d


def main():
    write(sink(), ROOT / "build/gds/smidge_sink.gds")


if __name__ == "__main__":
    main()
