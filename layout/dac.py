from rows import (
    CHANNEL_GAP, ISLAND_GAP, LEVEL, NWELL, REGION, ROOT, TRACK_PITCH, WELL, WELL_GAP,
    Drawing, Row, channel, label, stack, write,
)

BITS = 6
FIXED_UNITS = 48
SECTIONS = 4                # series sections of a unit
UNIT_W, UNIT_L = 0.8, 20
SWITCH_FINGERS = (1, 1, 1, 1, 2, 4)     # W=1 fingers, so that every slice has the same row heights
SWITCH_L = 1
INVERTER_P_W, INVERTER_P_L = 0.8, 20
INVERTER_N_W, INVERTER_N_L = 0.42, 4
CASCODE_W, CASCODE_L = 5, 1

# UNIT ARRAY
# One character a unit, drawn as a column of four fingers, one series section a row: 0 to 5
# name the bits, f the fixed units and d a spare place filled with dummies. Every bit sits
# symmetrically about the centre in both directions, and a ring of dummy fingers closes the array.
MAP = """
d f f f f f f f d
5 5 4 5 f 5 4 5 5
f 3 f f f f f 3 f
5 4 5 4 f 4 5 4 5
f f 3 f f f 3 f f
5 5 4 5 f 5 4 5 5
d 2 2 1 0 1 2 2 d
5 5 4 5 f 5 4 5 5
f f 3 f f f 3 f f
5 4 5 4 f 4 5 4 5
f 3 f f f f f 3 f
5 5 4 5 f 5 4 5 5
d f f f f f f f d
"""
COUNTS = {"f": FIXED_UNITS} | {str(bit): 2 ** bit for bit in range(BITS)}
PITCH = 2 * REGION + UNIT_L + ISLAND_GAP


def node(group, section):
    """The net below series section `section` of a unit of `group`, counted from VDD."""
    if section == 0:
        return "VDD"
    if section == SECTIONS:
        return "sum" if group == "f" else f"bit{group}"
    return f"{'f' if group == 'f' else 'b' + group}_{section}"


def finger_rows(bands):
    """Finger rows from the top, each (groups, upper nets, lower nets), with a dummy row at either end.

    A dummy in a band takes the nets of a fixed unit, so that its junction leakage does not depend
    on the code.
    """
    ring = ["d"] * (len(bands[0]) + 2)
    rows = [(ring, None, None)]
    for band in bands:
        band = ["d"] + band + ["d"]
        nets = ["f" if group == "d" else group for group in band]
        for section in range(1, SECTIONS + 1):
            rows.append((band, [node(group, section - 1) for group in nets], [node(group, section) for group in nets]))
    return rows + [(ring, None, None)]


def gaps(rows):
    """The nets strapped between each pair of finger rows, top first.

    Bands meet on their drains and a VDD strap over a tap. Gaps are padded, ahead of that strap, to be
    symmetric about the middle, so that every group's centroid is the array's.
    """
    found = [list(dict.fromkeys((above or []) + (below or []))) for (_, _, above), (_, below, _) in zip(rows, rows[1:])]
    padded = []
    for nets, mirror in zip(found, found[::-1]):
        end = len(nets) - (nets[-1] == "VDD")
        padded.append(nets[:end] + [f"unused{index}" for index in range(len(mirror) - len(nets))] + nets[end:])
    return padded


def array(d, straps):
    bands = [line.split() for line in MAP.strip().splitlines()]
    assert all(len(band) == len(bands[0]) for band in bands)
    for group, count in COUNTS.items():
        assert sum(band.count(group) for band in bands) == count, group

    rows = finger_rows(bands)
    between = gaps(rows)
    placed, top, fingers = [], 0, []
    for index, (band, upper, lower) in enumerate(rows):
        above = between[index - 1][::-1] if index else ["VDD"]
        below = between[index] if index < len(between) else ["VDD"]
        row = Row("p", UNIT_W, UNIT_L, "PG", above, below, taps=["VDD"], spaced=True)
        if index:
            top = placed[-1][1] - placed[-1][0].levels(-1)[0] - row.levels(+1)[-1]
        for column, group in enumerate(band):
            x = column * PITCH
            if group == "d":
                tie = lower[column] if lower else "VDD"
                row.add(x, [tie, tie], dummies={0})
            else:
                row.add(x, [upper[column], lower[column]])
                fingers.append((group, x + REGION + UNIT_L / 2, top - UNIT_W / 2))
        placed.append((row, top - UNIT_W))

    # every group centred on the array
    middle = [(min(axis) + max(axis)) / 2 for axis in list(zip(*fingers))[1:]]
    for group in COUNTS:
        own = [finger[1:] for finger in fingers if finger[0] == group]
        for axis, centre in zip(zip(*own), middle):
            assert abs(sum(axis) / len(axis) - centre) < 1e-6, f"group {group} is off centre"

    extents = [row.draw(d, bottom, straps) for row, bottom in placed]
    return extents, placed[0][0].extent()[0], placed[-1][1] - placed[-1][0].levels(-1)[-1]


def cascodes(top):
    """The two output cascodes on one diffusion, the two dump cascodes on another, all on PC."""
    row = Row("p", CASCODE_W, CASCODE_L, "PC", ["IDAC", "sum", "VDD"], ["dump", "VSS"], taps=["VDD"])
    right = row.add(0, ["sum", "IDAC", "sum"])
    row.add(right + ISLAND_GAP, ["dump", "VSS", "dump"])
    return row, top - row.levels(+1)[-1] - row.height()


# INPUT INVERTERS AND SWITCHES

def slice_rows(bit, x):
    """A bit's switches and its two inverters' pMOS, then their nMOS, from x."""
    fingers = SWITCH_FINGERS[bit]
    trim, first, second, drain = f"TRIM{bit}", f"trimb{bit}", f"trimt{bit}", f"bit{bit}"
    switch = Row("p", 1, SWITCH_L, first, ["sum"], [drain])
    switch.add(x, [drain if index % 2 else "sum" for index in range(fingers + 1)])
    dump = Row("p", 1, SWITCH_L, second, [drain], ["dump"])
    dump.add(x, ["dump" if index % 2 else drain for index in range(fingers + 1)])
    input_p = Row("p", INVERTER_P_W, INVERTER_P_L, trim, [first], ["VDD"], taps=["VDD"])
    input_p.add(x, [first, "VDD"])
    buffer_p = Row("p", INVERTER_P_W, INVERTER_P_L, first, ["VDD"], [second], taps=["VDD"])
    buffer_p.add(x, ["VDD", second])
    input_n = Row("n", INVERTER_N_W, INVERTER_N_L, trim, [first], ["VSS"], taps=["VSS"])
    input_n.add(x, [first, "VSS"])
    buffer_n = Row("n", INVERTER_N_W, INVERTER_N_L, first, ["VSS"], [second], taps=["VSS"])
    buffer_n.add(x, ["VSS", second])
    return [switch, dump, input_p, buffer_p], [input_n, buffer_n], [trim, first, second, drain]


def dac():
    d, straps, local, local_tracks = Drawing("smidge_dac"), [], [], {}

    # ARRAY AND CASCODES
    extents, ceiling, edge = array(d, straps)
    cascode, bottom = cascodes(edge)
    extents.append(cascode.draw(d, bottom, straps))
    routes = [bottom - cascode.levels(-1)[-1] - (bit + 1.5) * LEVEL for bit in range(BITS)]

    # SLICES
    # The inverters and switches of a bit form a slice with its own tracks for its inner nets.
    # Every slice has its switch straps at the same height, so each drain bitk leaves its slice
    # up its own track to a strap of its own above the slices, which reaches the channel.
    width = INVERTER_P_L + 2 * REGION
    pitch = width + 2 * CHANNEL_GAP + 3 * TRACK_PITCH
    for bit in range(BITS):
        x = bit * pitch
        pmos, nmos, nets = slice_rows(bit, x)
        placed, p_edge = stack(pmos, routes[-1] - LEVEL)
        placed += stack(nmos, p_edge - WELL - WELL_GAP)[0]
        own = []
        for row, row_bottom in placed:
            extent = row.draw(d, row_bottom, own)
            if row.kind == "p":
                extents.append(extent)
        for strap in own:
            (local if strap[0] in nets else straps).append(strap)
        local_tracks |= {net: x + width + CHANNEL_GAP + index * TRACK_PITCH for index, net in enumerate(nets)}
        route = (nets[-1], routes[bit], local_tracks[nets[-1]], local_tracks[nets[-1]])
        local.append(route)
        straps.append(route)
    d.box(NWELL, min(x0 for x0, _ in extents) - WELL, p_edge - WELL, max(x1 for _, x1 in extents) + WELL, ceiling + WELL)

    # CHANNEL
    slots = ["VDD", "VSS", "PG", "PC", "IDAC", "sum", "dump"]
    slots += [f"bit{bit}" for bit in range(BITS)]
    slots += [node(group, section) for group in COUNTS for section in range(1, SECTIONS)]
    right = max(x for *_, x in straps) + CHANNEL_GAP
    tracks = {net: right + index * TRACK_PITCH for index, net in enumerate(slots)}
    label(d, channel(d, straps, tracks), tracks, slots[:5])
    label(d, channel(d, local, local_tracks), local_tracks, [f"TRIM{bit}" for bit in range(BITS)])
    return d


def main():
    write(dac(), ROOT / "build/gds/smidge_dac.gds")


if __name__ == "__main__":
    main()
