from rows import (
    CHANNEL_GAP, ISLAND_GAP, NWELL, REGION, ROOT, TRACK_PITCH, WELL, WELL_GAP,
    Drawing, Row, channel, label, stack, write,
)

# CORE PMOS ARRAY
DRAINS = ["DA", "PG", "SU", "G2", "G4", "G5"]  # cascode drains of the core branches
BIAS_DRAIN = "NG"
BRANCH_UNITS = 40
BIAS_UNITS = 10             # cascode bias branch
SECTIONS = 4                # series sections of a unit
UNIT_W, UNIT_L = 0.8, 20
ARRAY_COLUMNS = 10          # active fingers of an array row
CASCODE_W, CASCODE_L = 5, 1
BIAS_CASCODE_W = 1.25
DIODE_SECTIONS = 2          # MPDa and MPDb

# CORE NMOS
PAIR_A, PAIR_B = 2, 8       # Mna and Mnb units
PAIR_W, PAIR_L = 4, 4
STACK_A, STACK_B = 1, 4     # MCa and MCb units
STACK_W, STACK_L = 4, 1
TRIODE_W, TRIODE_L = 1, 20  # unit of Mny, Mnx, Mn3 and Mn6
MNY_SERIES = 8
MNX_SERIES, MNX_PARALLEL = 4, 2
LIFT_W, LIFT_L = 0.5, 20    # unit of Mn1 and Mn4
MN1_SERIES = 2
MN4_COPIES, MN4_ROWS = 16, 2
WIDE_W, WIDE_L = 128, 4     # Mn2 and Mn5
WIDE_FINGERS = 16
BIAS_W, BIAS_L = 1, 8       # MnD and MnE
SWITCH_W, SWITCH_L = 0.42, 1  # power-down switches
PULL_W, PULL_L, PULL_FINGERS = 5, 0.5, 4  # PG's pull-up

# START-UP
STACK_SERIES = 3            # diodes under N1, each a Mn1 unit
LEAKER_W, LEAKER_L = 1, 1
TEST_W, TEST_L = 2, 8       # replica diode and test devices
TEST_SERIES = 3
REPLICA_SERIES = 10         # Mnx units under the replica
INJECT_SERIES = 8
INVERTER_W, INVERTER_L = 0.42, 1
RELEASE_SERIES = 2          # XMHa and XMHb
PD_P_W, PD_P_L = 0.8, 20    # PD's inverter, as the trim inputs'
PD_N_W, PD_N_L = 0.42, 4
KICK_DA_W, KICK_G4_W, KICK_L = 4, 6, 8  # MOS capacitors on EN


# START-UP

def folded(w, l, gate, first, last, series, middle):
    """A series chain in two rows, joined at their right ends by a shared strap on the node middle."""
    upper = Row("n", w, l, gate, [first], [middle], taps=["VSS"])
    upper.add(0, [first] + [None] * (series // 2 - 1) + [middle])
    lower = Row("n", w, l, gate, [middle], [last], taps=["VSS"])
    lower.add(0, [last] + [None] * (series - series // 2 - 1) + [middle])
    return [upper, lower]


def stages(kind, supply, first, second):
    """Two inverter halves on a shared supply tap, each given as (gate, output, w, l)."""
    gate, output, w, l = first
    upper = Row(kind, w, l, gate, [output], [supply], taps=[supply])
    upper.add(0, [output, supply])
    gate, output, w, l = second
    lower = Row(kind, w, l, gate, [supply], [output], taps=[supply])
    lower.add(0, [supply, output])
    return [upper, lower]


def startup():
    d, straps = Drawing("smidge_startup"), []

    # COPIES AND RELEASE PULL-UP
    # XMHb and XMHa sit beside XMCB with their drains on the same side, because the test
    # devices compare their current with XMCB's.
    copies = Row("p", UNIT_W, UNIT_L, "PG", ["N1", "R", "D", "dh"], ["VDD"], taps=["VDD"])
    right = copies.add(0, ["D"] + [None] * (RELEASE_SERIES - 1) + ["dh"])
    copies.add(right + ISLAND_GAP, ["D", "VDD", "N1", "VDD", "R", "VDD"])

    # LEAKER, INVERTER AND GATE
    leaker = Row("p", LEAKER_W, LEAKER_L, "N1", ["VDD"], ["D"], taps=["VDD"])
    leaker.add(0, ["VDD", "D"])
    sense = Row("p", INVERTER_W, INVERTER_L, "D", ["E"], ["VDD"], taps=["VDD"])
    sense.add(0, ["E", "VDD"])
    release = Row("p", INVERTER_W, INVERTER_L, "E", ["VDD"], ["dh", "SN", "sg"], taps=["VDD"])
    right = release.add(0, ["dh", "VDD"])
    release.add(right + ISLAND_GAP, ["SN", "sg"])
    gate = Row("p", INVERTER_W, INVERTER_L, "ENB", ["sg"], ["VDD"], taps=["VDD"])
    gate.add(0, ["sg", "VDD"])
    buffers = stages("p", "VDD", ("PD", "EN", PD_P_W, PD_P_L), ("EN", "ENB", INVERTER_W, INVERTER_L))
    placed, edge = stack([copies, leaker, sense, release, gate, *buffers], 0)
    extents = [row.draw(d, bottom, straps) for row, bottom in placed]
    d.box(NWELL, min(x for x, _ in extents) - WELL, edge - WELL, max(x for _, x in extents) + WELL, WELL)

    # COMPARATOR
    enable = Row("n", PAIR_W, PAIR_L, "DA", ["VSS"], ["t3"], taps=["VSS"])
    enable.add(0, ["t3", "VSS"])
    test = Row("n", TEST_W, TEST_L, "R", ["D", "t3"], ["R", "X"])
    right = test.add(0, ["R", "X"])
    test.add(right + ISLAND_GAP, ["D"] + [None] * (TEST_SERIES - 1) + ["t3"])

    # REPLICA, INJECTION AND DIODE STACK
    # Each diode is a single finger drawn as a dummy, whose tie to its left region is the
    # gate-drain connection.
    replica = folded(TRIODE_W, TRIODE_L, "G4", "X", "VSS", REPLICA_SERIES, "x5")
    inject = folded(LIFT_W, LIFT_L, "SN", "VSS", "PG", INJECT_SERIES, "ig4")
    inject += folded(LIFT_W, LIFT_L, "SN", "PC", "VSS", INJECT_SERIES, "ic4")
    nodes = ["N%d" % (index + 1) for index in range(STACK_SERIES)]
    diodes = Row("n", LIFT_W, LIFT_L, None, ["N3", "VSS"], ["N1", "N2"], taps=["VSS"])
    x = 0
    for top, bottom in zip(nodes, nodes[1:] + ["VSS"]):
        x = diodes.add(x, [top, bottom], dummies={0}) + ISLAND_GAP

    # RESETS
    # under the diodes, sharing their N2 strap, with SN's second pull-down beside N3's reset and the
    # replica's R and X last
    resets = Row("n", INVERTER_W, INVERTER_L, "ENB", ["N3", "N1", "N2"], ["SN", "R", "X", "VSS"], taps=["VSS"])
    right = resets.add(0, ["N1", "VSS", "N2"])
    right = resets.add(right + ISLAND_GAP, ["N3", "VSS", "SN"])
    resets.add(right + ISLAND_GAP, ["R", "VSS", "X"])

    # WAKE-UP KICK
    kick = Row("n", KICK_G4_W, KICK_L, "EN", ["DA", "G4"], [])
    right = kick.add(0, ["DA", "DA"], w=KICK_DA_W)
    kick.add(right + ISLAND_GAP, ["G4", "G4"])
    rows = [*stages("n", "VSS", ("PD", "EN", PD_N_W, PD_N_L), ("EN", "ENB", INVERTER_W, INVERTER_L)),
            *stages("n", "VSS", ("D", "E", INVERTER_W, INVERTER_L), ("E", "SN", INVERTER_W, INVERTER_L)),
            enable, test, *replica, *inject, diodes, resets, kick]
    for row, bottom in stack(rows, edge - WELL - WELL_GAP)[0]:
        row.draw(d, bottom, straps)

    # CHANNEL
    labelled = ["VDD", "VSS", "PG", "PC", "G4", "DA", "SN", "PD", "EN", "ENB"]  # SN for the benches' probes
    right = max(x for *_, x in straps) + CHANNEL_GAP
    inner = ["N1", "D", "E", "R", "N3", "dh", "X"]
    tracks = {net: right + index * TRACK_PITCH for index, net in enumerate(labelled + inner)}
    label(d, channel(d, straps, tracks), tracks, labelled)
    return d


# CORE

def centroid(a, b):
    """A mirror-symmetric row of a units A among b units B, with a dummy D at each end."""
    count, wanted = a + b, a // 2
    assert count % 2 or a % 2 == 0, "an odd count of A needs an odd row"
    half = ["B"] * (count // 2)
    for index in range(wanted):
        half[int((index + 0.5) * len(half) / wanted)] = "A"
    middle = ["A" if a % 2 else "B"] * (count % 2)
    return ["D"] + half + middle + half[::-1] + ["D"]


def islands(row, x, pattern, nets):
    """One single-finger diffusion a unit; the dummies are shorted to VSS."""
    for unit in pattern:
        x = row.add(x, nets.get(unit, ["VSS", "VSS"]), dummies={0} if unit == "D" else ()) + ISLAND_GAP


def span(pattern, l):
    return len(pattern) * (2 * REGION + l) + (len(pattern) - 1) * ISLAND_GAP


def array_rows():
    """One row a strap pair, in halves that go VDD, s1, s2, s3, p and back, so that every branch starts and ends on VDD."""
    assert BRANCH_UNITS % (2 * ARRAY_COLUMNS) == 0 and BIAS_UNITS % ARRAY_COLUMNS == 0
    bias = f"p{len(DRAINS) + 1}"
    straps = ["VDD", "VDD"]
    for branch in range(1, len(DRAINS) + 2):
        nets = [f"P{branch}s{section}" for section in range(1, SECTIONS)] + [f"p{branch}"]
        units = BRANCH_UNITS if branch <= len(DRAINS) else BIAS_UNITS
        for half in range(units // ARRAY_COLUMNS):
            straps += nets if half % 2 == 0 else nets[-2::-1] + ["VDD"]
    straps.append("VDD")
    rows = []
    for top, bottom in zip(straps, straps[1:]):
        dummy = bottom == "VDD" and top in ("VDD", bias)
        inner = [top if index % 2 == 0 else bottom for index in range(ARRAY_COLUMNS + 1)]
        row = Row("p", UNIT_W, UNIT_L, "VDD" if dummy else "PG", [top], [bottom], taps=["VDD"], spaced=True)
        row.add(0, ["VDD"] * (ARRAY_COLUMNS + 3) if dummy else [top] + inner + [top], dummies={0, ARRAY_COLUMNS + 1})
        rows.append(row)
    return rows


def core():
    d, straps = Drawing("smidge_core"), []

    # PMOS ARRAY, DIODE AND CASCODES
    diode = Row("p", UNIT_W, UNIT_L, "PC", ["VDD"], ["PC"], taps=["VDD"], spaced=True)
    diode.add(0, ["VDD", "VDD"] + [None] * (DIODE_SECTIONS - 1) + ["PC", "PC"], dummies={0, DIODE_SECTIONS + 1})
    outputs = [f"p{branch}" for branch in range(1, len(DRAINS) + 2)]
    drains = DRAINS + [BIAS_DRAIN]
    cascodes = Row("p", CASCODE_W, CASCODE_L, "PC", outputs, drains + ["VDD"], taps=["VDD"])
    x = 0
    for source, drain in zip(outputs, drains):
        x = cascodes.add(x, [source, drain], w=BIAS_CASCODE_W if drain == BIAS_DRAIN else CASCODE_W) + ISLAND_GAP
    # PG pulled up by EN under the cascodes, on their VDD tap
    pull_up = Row("p", PULL_W, PULL_L, "EN", ["VDD"], ["PG"], taps=["VDD"])
    pull_up.add(0, [("PG", "VDD")[index % 2] for index in range(PULL_FINGERS + 1)])
    placed, edge = stack(array_rows() + [diode, cascodes, pull_up], 0)
    extents = [row.draw(d, bottom, straps) for row, bottom in placed]
    d.box(NWELL, min(x0 for x0, _ in extents) - WELL, edge - WELL, max(x1 for _, x1 in extents) + WELL, WELL)

    # PAIR AND CASCODES
    stacked = Row("n", STACK_W, STACK_L, "G4", ["DA", "PG", "VSS"], ["SA", "SB"], taps=["VSS"])
    pair = Row("n", PAIR_W, PAIR_L, "DA", ["SA", "SB"], ["X", "Y", "VSS"], taps=["VSS"])
    outer, inner = centroid(PAIR_A, PAIR_B), centroid(STACK_A, STACK_B)
    islands(stacked, (span(outer, PAIR_L) - span(inner, STACK_L)) / 2, inner, {"A": ["DA", "SA"], "B": ["PG", "SB"]})
    islands(pair, 0, outer, {"A": ["SA", "X"], "B": ["SB", "Y"]})

    # TRIODE DEVICES
    triode_y = Row("n", TRIODE_W, TRIODE_L, "SU", ["Y"], ["VSS"], taps=["VSS"])
    triode_y.add(0, ["Y"] + [None] * (MNY_SERIES - 1) + ["VSS"])
    # Mnx runs from X to VSS and back in one diffusion, so that each inner node's two regions
    # are joined by a short strap over the row.
    assert MNX_PARALLEL == 2
    inside = [f"x{index}" for index in range(1, MNX_SERIES)]
    triode_x = Row("n", TRIODE_W, TRIODE_L, "G4", inside[::-1] + ["X"], ["VSS"], taps=["VSS"])
    triode_x.add(0, ["X"] + inside + ["VSS"] + inside[::-1] + ["X"])

    def single(gate, drain):
        row = Row("n", TRIODE_W, TRIODE_L, gate, [drain], ["VSS"], taps=["VSS"])
        row.add(0, [drain, "VSS"])
        return row

    def fingers(gate, source, w, l, count):
        row = Row("n", w, l, gate, [gate], [source, "VSS"], taps=["VSS"])
        row.add(0, [gate if index % 2 == 0 else source for index in range(count + 1)])
        return row

    # SUB-CIRCUITS A AND B, CASCODE BIAS
    lift = Row("n", LIFT_W, LIFT_L, "SU", ["SU"], ["M3", "VSS"], taps=["VSS"])
    lift.add(0, ["SU"] + [None] * (MN1_SERIES - 1) + ["M3"])
    assert MN4_COPIES % MN4_ROWS == 0 and WIDE_W % WIDE_FINGERS == 0
    copies = [fingers("G4", "M6", LIFT_W, LIFT_L, MN4_COPIES // MN4_ROWS) for _ in range(MN4_ROWS)]
    mirror = Row("n", BIAS_W, BIAS_L, "NG", ["NG", "PC"], ["VSS"], taps=["VSS"])
    mirror.add(0, ["NG", "VSS", "PC"])

    # POWER-DOWN PULL-DOWNS
    # ENB's six switches in pairs on a shared VSS source, on a VSS tap of their own at the bottom
    pulled = ["DA", "SU", "G4", "G2", "G5", "NG"]
    pull_down = Row("n", SWITCH_W, SWITCH_L, "ENB", pulled, ["VSS"], taps=["VSS"])
    x = 0
    for first, second in zip(pulled[::2], pulled[1::2]):
        x = pull_down.add(x, [first, "VSS", second]) + ISLAND_GAP
    rows = [stacked, pair, triode_y, triode_x, single("G2", "M3"), lift,
            fingers("G2", "M3", WIDE_W / WIDE_FINGERS, WIDE_L, WIDE_FINGERS),
            single("G5", "M6"), *copies, fingers("G5", "M6", WIDE_W / WIDE_FINGERS, WIDE_L, WIDE_FINGERS), mirror,
            pull_down]
    for row, bottom in stack(rows, edge - WELL - WELL_GAP)[0]:
        row.draw(d, bottom, straps)

    # CHANNEL
    # The inner nodes of every branch share three tracks, each cut where the branch ends.
    inner_slots = [f"s{section}" for section in range(1, SECTIONS)]
    slots = ["VDD", "PG", "PC", *inner_slots, *outputs, *DRAINS[:1], *DRAINS[2:], BIAS_DRAIN,
             "VSS", "EN", "ENB", "SA", "SB", "X", "Y", "M3", "M6"]
    right = max(x for *_, x in straps) + CHANNEL_GAP
    place = {slot: right + index * TRACK_PITCH for index, slot in enumerate(slots)}
    tracks = {net: x for net, x in place.items() if net not in inner_slots}
    for branch in range(1, len(DRAINS) + 2):
        tracks |= {f"P{branch}s{section}": place[f"s{section}"] for section in range(1, SECTIONS)}
    label(d, channel(d, straps, tracks), tracks, ["VDD", "VSS", "PG", "PC", "SU", "G4", "DA", "EN", "ENB"])
    return d


def main():
    write(startup(), ROOT / "build/gds/smidge_startup.gds")
    write(core(), ROOT / "build/gds/smidge_core.gds")


if __name__ == "__main__":
    main()
