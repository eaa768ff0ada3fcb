#!/opt/eda/bin/python3
# t8_sdelay layout

import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
}

PORTS = ["IN", "CODE0", "CODE1", "CODE2", "CODE3", "SAE", "VDD", "VSS"]

# strip, in nm: 16 columns of the cell's 5.95 um pitch, with a supply spine in metal 3 at
# each end
STRIP_WIDTH = 95200
SPINE = 600
SPINE_INSET = 300
ROW_START = 1400
ROW_END = STRIP_WIDTH - ROW_START
ROW_LEFT = 700
ROW_RIGHT = STRIP_WIDTH - ROW_LEFT

# device columns, relative to the bottom contact of a column
# A two-gate stack has its contacts 1.6 um apart and its gates 0.8 um apart, as the read
# column of t8_cell has. A poly contact keeps 0.235 um from p diffusion (Magic's licon.9 with
# psdm.5a), so the gate lanes start 0.34 um out.
CUT = 170
CONTACT_TO_GATE = 325
GATE_GAP = 650
DIFF_END = 145
GATE_LANE = 340
LANE_PITCH = 460
BOTTOM_LANE = 300
ENDCAP = 130
COLUMN_SPACE = 200
CONTACT_PITCH = 340
LANE = 230
LI_HALF = 175

# rail and tap, relative to the bottom contacts of a row
RAIL_Y = -650
RAIL = 480
TAP_HALF = 205
IMPLANT_SPLIT = -295

# routing
# Via pads on metal 2 are as tall as a track, because a taller pad left a notch under 0.14 um
# beside the next via on the same track.
PASSES = 30
TRACK = 280
TRACK_PITCH = 420
TRACK_START = 450
TRACK_TO_RAIL = 540
PAD = 320
TRUNK = 340
TRUNK_PITCH = 700
INTERVAL_SPACE = 140

# MIM capacitors
# A bottom plate keeps 1.2 um from any other metal 3 (capm.2b) and a MIM 1.34 um (capm.11),
# so trunks pass at CAP_BLOCK from a plate.
CAP_BELOW = 450
PLATE_MARGIN = 200
CAP_BLOCK = 1400
CAP_SPACE = 1000
LANDING_UNDER_RAIL = 800
CAP_VIA_INSET = 300
CAP_VIA_PITCH = 400


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int
    length: int


@dataclass
class Capacitor:
    name: str
    top: str
    side: int


@dataclass
class Column:
    """A vertical diffusion with its gates from bottom to top, joined by shared diffusion."""
    kind: str
    width: int
    gates: list
    bottom: str
    top: str
    matched: bool = False
    dummy: bool = False
    x: int = 0
    members: list = field(default_factory=list)

    def edges(self):
        """Bottom edge of every gate and the height of the top contact."""
        y = CONTACT_TO_GATE
        edges = []
        for _, length in self.gates:
            edges.append(y)
            y += length + GATE_GAP
        return edges, y - GATE_GAP + CONTACT_TO_GATE

    def rail(self):
        return "VSS" if self.kind == "n" else "VDD"

    def left(self):
        return GATE_LANE + LANE_PITCH * (len(self.gates) - 1) + 185

    def right(self):
        if self.bottom != self.rail() and not self.dummy:
            return self.width + BOTTOM_LANE + LANE // 2
        return self.width + ENDCAP

    def pitch(self):
        return self.left() + self.right() + COLUMN_SPACE


@dataclass
class Row:
    kind: str
    fixed: bool = False
    columns: list = field(default_factory=list)
    rail_y: int = 0
    caps: list = field(default_factory=list)

    def height(self):
        if not self.columns:
            return 0
        return max(column.edges()[1] for column in self.columns)


# Wide devices are drawn as equal parallel fingers, so that the SAE driver's columns fit a row.
MAX_FINGER = 8000


def read_netlist(path):
    text = open(path).read().replace("\n+", " ")
    devices, capacitors = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if "fet_01v8" in line:
            kind = "n" if "nfet" in line else "p"
            width = round(float(values["W"]) * 1000)
            length = round(float(values["L"]) * 1000)
            fingers = -(-width // MAX_FINGER)
            for finger in range(fingers):
                name = words[0][1:] if fingers == 1 else f"{words[0][1:]}_{finger}"
                devices.append(Device(name, kind, words[1], words[2], words[3],
                                      width // fingers, length))
        elif "cap_mim_m3_1" in line:
            if words[2] != "VSS" or values["W"] != values["L"]:
                sys.exit(f"{words[0]}: only square MIMs on VSS are drawn")
            capacitors.append(Capacitor(words[0][1:], words[1], round(float(values["W"]) * 1000)))
    return devices, capacitors


def build_columns(devices):
    """Join series devices into one diffusion where their middle node goes nowhere else."""
    diffusion, gates = {}, set()
    for device in devices:
        gates.add(device.gate)
        for net in (device.drain, device.source):
            diffusion.setdefault(net, []).append(device)

    def internal(net):
        users = diffusion[net]
        return (net not in PORTS and net not in gates and len(users) == 2
                and users[0].kind == users[1].kind and users[0].width == users[1].width
                and users[0] is not users[1])

    def links(device):
        return [net for net in (device.drain, device.source) if internal(net)]

    used = set()
    columns = []
    for device in devices:
        if device.name in used:
            continue

        # walk to one end of the chain
        end, came = device, None
        seen = {device.name}
        while True:
            onward = [net for net in links(end) if net != came]
            if not onward:
                break
            other = next(user for user in diffusion[onward[0]] if user is not end)
            if other.name in seen:
                sys.exit(f"{device.name}: a ring of series devices")
            seen.add(other.name)
            came, end = onward[0], other

        # collect it from that end
        chain = [end]
        outer = next((net for net in (end.drain, end.source) if not internal(net)), None)
        if outer is None:
            sys.exit(f"{device.name}: a chain with no end")
        net = end.source if outer == end.drain else end.drain
        here = end
        while internal(net):
            here = next(user for user in diffusion[net] if user is not here)
            chain.append(here)
            net = here.source if here.drain == net else here.drain
        for member in chain:
            used.add(member.name)

        column = Column(device.kind, device.width, [(member.gate, member.length) for member in chain],
                        outer, net)
        column.members = [member.name for member in chain]
        if column.top == column.rail() and column.bottom != column.rail():
            column.gates.reverse()
            column.members.reverse()
            column.bottom, column.top = column.top, column.bottom
        if column.top == column.rail():
            sys.exit(f"{device.name}: a column with a rail at both ends")
        columns.append(column)
    return columns


def chain_order(columns):
    """Split the columns into the chain's units, in the order the edge runs, and the rest.

    A unit is one stage or one segment's start: its pMOS, its read-port stack and the other
    nMOS. The tap device of the select stack joins the stage that ends its segment, so that
    the tap node, which every stage before it waits on, stays short, and only the stack node
    under the pick device runs up to the select logic."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
    import gen_sdelay

    owner = {}
    for column in columns:
        for member in column.members:
            owner[member] = column

    def unit(names):
        found = []
        for name in names:
            if owner[name] not in found:
                found.append(owner[name])
        p_columns = [column for column in found if column.kind == "p"]
        stacks = [column for column in found if column.kind == "n" and len(column.gates) == 2]
        others = [column for column in found if column.kind == "n" and len(column.gates) == 1]
        if len(stacks) != 1 or not others:
            sys.exit(f"{names[0]}: not a unit of pMOS, one stack and other nMOS")
        stacks[0].matched = True
        return p_columns, stacks[0], others

    units, ends = [], set()
    stage = 0
    for segment, (pairs, _) in enumerate(gen_sdelay.SEGMENTS, start=1):
        if segment >= gen_sdelay.FIRST_GO:
            names = ("MPST", "MQST", "MPGO", "MNST", "MMST", "MNGO")
            units.append(unit([f"{name}{segment}" for name in names]))
        for pair in range(pairs):
            stage += 1
            names = [f"{name}{stage}" for name in ("MPF", "MQF", "MPR", "MNF", "MMF", "MNR")]
            if pair == pairs - 1:
                names.append(f"MT{segment}")
                ends.add(len(units) + 1)
            units.append(unit(names))
    chained = {id(column) for p_columns, stack, others in units
               for column in p_columns + [stack] + others}
    rest = [column for column in columns if id(column) not in chained]
    return (units, ends), rest


# Dummies are shorted on every terminal, so that LVS drops them.
def dummy_stack():
    return Column("n", 840, [("VSS", 150), ("VSS", 150)], "VSS", "VSS", dummy=True)


def arrange(columns, rows):
    """Deal one kind's columns over the rows, about evenly, in order."""
    total = sum(column.pitch() for column in columns)
    target = total / len(rows)
    index, filled = 0, 0
    for column in columns:
        if filled > 0 and filled + column.pitch() / 2 > target * (index + 1) and index + 1 < len(rows):
            index += 1
        rows[index].columns.append(column)
        filled += column.pitch()


def row_width(row):
    return sum(column.pitch() for column in row.columns) - COLUMN_SPACE


def section(columns):
    """Rows of the logic, p above n in each pair, each row filled to about the same length."""
    capacity = ROW_END - ROW_START
    p_columns = [column for column in columns if column.kind == "p"]
    n_columns = [column for column in columns if column.kind == "n"]
    pairs = 1
    while True:
        rows = []
        for _ in range(pairs):
            rows += [Row("p"), Row("n")]
        arrange(p_columns, rows[0::2])
        arrange(n_columns, rows[1::2])
        if all(row_width(row) <= capacity for row in rows if row.columns):
            return rows
        pairs += 1


def chain_section(chain):
    """Rows of the chain, in groups of a p row, a row of read-port stacks alone and a row of the
    other nMOS.

    The units of a group sit at one pitch, so every stage lines up down the three rows and its
    nodes stay short, and the stacks stand at that pitch between dummies at the run's ends.
    A group ends with a segment when that costs no extra group, so that the segment's GO stays
    in one group, and every other group runs right to left, so that the chain turns at one end
    of the strip."""
    units, ends = chain
    dummy = dummy_stack()
    run_ends = dummy.left() + dummy.width + dummy.right()

    def pitch_of(group):
        pitch = max(sum(column.pitch() for column in p_columns) for p_columns, _, _ in group)
        return pitch + pitch % 10

    def split(whole):
        """Sizes of the groups, each as many units as fit with a dummy one pitch beyond each
        end, cut at a segment's end if whole is set."""
        sizes, index = [], 0
        while index < len(units):
            fits = [count for count in range(1, len(units) - index + 1)
                    if (count + 1) * pitch_of(units[index:index + count]) + run_ends
                    <= ROW_RIGHT - ROW_LEFT - 400]
            cut = [count for count in fits if index + count in ends or index + count == len(units)]
            sizes.append(max(cut) if whole and cut else max(fits))
            index += sizes[-1]
        return sizes

    whole, tight = split(True), split(False)
    sets, index = [], 0
    for count in whole if len(whole) <= len(tight) else tight:
        group = units[index:index + count]
        index += count
        pitch = pitch_of(group)
        if len(sets) % 2:
            group = group[::-1]

        rows = [Row("p", fixed=True), Row("n", fixed=True), Row("n", fixed=True)]
        first = (ROW_LEFT + ROW_RIGHT) // 2 - (count - 1) * pitch // 2
        first -= first % 5
        run = [dummy_stack()] + [stack for _, stack, _ in group] + [dummy_stack()]
        for position, column in enumerate(run):
            column.x = first + (position - 1) * pitch - column.width // 2
        rows[1].columns = run
        for position, (p_columns, _, others) in enumerate(group):
            centre = first + position * pitch
            for row, members in ((rows[0], p_columns), (rows[2], others)):
                x = centre - sum(column.pitch() for column in members) // 2
                x -= x % 5
                for column in members:
                    column.x = x + column.left()
                    x += column.pitch()
                    row.columns.append(column)
        sets.append(rows)
    return sets


def place(rows):
    for row in rows:
        if row.fixed:
            continue
        x = ROW_START
        for column in row.columns:
            column.x = x + column.left()
            x += column.pitch()


def legalise(row, wanted):
    """Put each column as near its wanted x as the row allows, keeping their order."""
    starts, edge = [], ROW_START
    for column, x in zip(row.columns, wanted):
        start = max(x - column.left() - column.width // 2, edge)
        starts.append(start)
        edge = start + column.pitch()
    limit = ROW_END + COLUMN_SPACE
    for index in range(len(starts) - 1, -1, -1):
        column = row.columns[index]
        starts[index] = min(starts[index], limit - column.pitch())
        limit = starts[index]
    for column, start in zip(row.columns, starts):
        start -= start % 5
        column.x = start + column.left()


def improve(rows):
    """Order and spread each row's columns towards the pins they connect to.

    A read-port run moves as one piece and keeps its chain order."""
    pins = {}
    for row in rows:
        for column in row.columns:
            for net, x in column_pins(column):
                pins.setdefault(net, []).append((id(column), x))

    def centre(column):
        own = column_pins(column)
        xs = [x for net, _ in own if net not in ("VDD", "VSS")
              for owner, x in pins[net] if owner != id(column)]
        if not xs:
            return column.x + column.width // 2
        return sum(xs) // len(xs)

    for row in rows:
        if not row.columns or row.fixed:
            continue
        run = [column for column in row.columns if column.matched or column.dummy]
        items = [([column], centre(column)) for column in row.columns if column not in run]
        if run:
            inner = [centre(column) for column in run if column.matched]
            items.append((run, sum(inner) // len(inner)))
        items.sort(key=lambda item: item[1])
        row.columns, targets = [], []
        for members, wanted in items:
            x = wanted - sum(column.pitch() for column in members) // 2
            for column in members:
                row.columns.append(column)
                targets.append(x + column.left() + column.width // 2)
                x += column.pitch()
        legalise(row, targets)


def column_pins(column):
    """Lanes of a column, as (net, x)."""
    if column.dummy:
        return []
    pins = []
    count = len(column.gates)
    for index, (net, _) in enumerate(column.gates):
        x = column.x - GATE_LANE - LANE_PITCH * (count - 1 - index)
        pins.append((net, x))
    pins.append((column.top, column.x + column.width // 2))
    if column.bottom != column.rail():
        pins.append((column.bottom, column.x + column.width + BOTTOM_LANE))
    return pins


@dataclass
class Trunk:
    net: str
    x: int
    low: int
    high: int


def overlaps(a_low, a_high, b_low, b_high):
    return a_low <= b_high and b_low <= a_high


class Plan:
    """Rows, their channels and the trunks between them, before any y is fixed.

    Channel k runs over row k, from just above its bottom contacts up to the rail of the row
    above. Levels count down the strip: channel k is level 2k and row k is level 2k + 1, and
    the SAE line on top is level -1."""

    def __init__(self, rows, capacitors):
        self.rows = rows
        self.pins = {}
        for index, row in enumerate(rows):
            for column in row.columns:
                for net, x in column_pins(column):
                    self.pins.setdefault(net, []).append((index, x))
        self.capacitors = capacitors
        self.trunks = {}
        self.blocks = []

    def place_capacitors(self):
        """Line up the MIMs in the band below the n row of their node's stack.

        A bottom plate must stay 1.2 um from any other metal 3, so neighbouring MIMs share one
        and trunks cross a band only between plates."""
        bands = [index for index, row in enumerate(self.rows) if row.kind == "cap"]
        for band in bands:
            self.rows[band].caps = []
        for capacitor in self.capacitors:
            pins = self.pins[capacitor.top]
            rows = [index for index, _ in pins]
            above = [index for index in rows if index + 1 in bands]
            if above:
                near = max(set(above), key=above.count)
                band = near + 1
            else:
                band = min(bands, key=lambda band: min(abs(band - index) for index in rows))
                near = min(rows, key=lambda index: abs(band - index))
            xs = [x for index, x in pins if index == near]
            self.rows[band].caps.append((sum(xs) // len(xs), capacitor))
        for band, row in enumerate(self.rows):
            if row.kind != "cap" or not row.caps:
                continue
            row.caps.sort(key=lambda entry: entry[0])
            sides = [capacitor.side for _, capacitor in row.caps]

            # left to right near the preferred places, then pushed back from the row's end
            starts, edge = [], ROW_START + CAP_BLOCK
            for (preferred, _), side in zip(row.caps, sides):
                start = max(preferred - side // 2, edge)
                starts.append(start - start % 5)
                edge = starts[-1] + side + CAP_SPACE
            limit = ROW_END - CAP_BLOCK - sides[-1]
            for index in range(len(starts) - 1, -1, -1):
                starts[index] = min(starts[index], limit)
                starts[index] -= starts[index] % 5
                limit = starts[index] - CAP_SPACE - (sides[index - 1] if index else 0)
            if starts[0] < ROW_START + CAP_BLOCK:
                sys.exit(f"band {band}: its MIMs do not fit")
            row.sites = list(zip(starts, [capacitor for _, capacitor in row.caps]))

            # one plate for each run of MIMs that leaves no room for a trunk between them
            row.plates = []
            for start, side in zip(starts, sides):
                left, right = start - PLATE_MARGIN, start + side + PLATE_MARGIN
                if row.plates and left - row.plates[-1][1] < 2 * CAP_BLOCK + TRUNK_PITCH:
                    row.plates[-1] = (row.plates[-1][0], right)
                else:
                    row.plates.append((left, right))
            for left, right in row.plates:
                self.blocks.append((left - CAP_BLOCK, right + CAP_BLOCK, 2 * band + 1, 2 * band + 1))
            for start, capacitor in row.sites:
                levels = [2 * index for index, _ in self.pins[capacitor.top]] + [2 * band]
                if max(levels) > 2 * band:
                    sys.exit(f"{capacitor.name}: its node reaches below its band")
                x = start + capacitor.side // 2
                self.trunks[capacitor.top] = Trunk(capacitor.top, x - x % 5, min(levels), max(levels))

    def free(self, x, low, high, net):
        for trunk in self.trunks.values():
            if trunk.net != net and abs(trunk.x - x) < TRUNK_PITCH and \
                    overlaps(low, high, trunk.low, trunk.high):
                return False
        for left, right, block_low, block_high in self.blocks:
            if left < x < right and overlaps(low, high, block_low, block_high):
                return False
        return True

    def route_trunks(self):
        """Give every net that leaves its channel a vertical metal-3 trunk, longest first."""
        wanted = []
        for net, pins in self.pins.items():
            if net in ("VDD", "VSS") or net in self.trunks:
                continue
            levels = sorted({2 * index for index, _ in pins})
            if net == "SAE":
                levels.insert(0, -1)
            if len(levels) > 1:
                xs = sorted(x for _, x in pins)
                wanted.append((levels[-1] - levels[0], net, levels[0], levels[-1], xs[len(xs) // 2]))
        wanted.sort(key=lambda entry: (-entry[0], entry[1]))
        grid = range(ROW_START, ROW_END, TRUNK_PITCH // 2)
        for _, net, low, high, preferred in wanted:
            for x in sorted(grid, key=lambda x: abs(x - preferred)):
                if self.free(x, low, high, net):
                    self.trunks[net] = Trunk(net, x, low, high)
                    break
            else:
                sys.exit(f"{net}: no room for a trunk")

    def pack_channels(self):
        """Pack each channel's nets on metal-2 tracks by the left-edge algorithm."""
        self.tracks = []
        for index in range(len(self.rows)):
            spans = []
            for net, pins in self.pins.items():
                if net in ("VDD", "VSS"):
                    continue
                xs = [x for row, x in pins if row == index]
                if not xs:
                    continue
                trunk = self.trunks.get(net)
                if trunk is not None:
                    xs.append(trunk.x)
                elif len(xs) < 2:
                    sys.exit(f"{net}: one pin and nowhere to go")
                spans.append((min(xs) - PAD // 2 - 30, max(xs) + PAD // 2 + 30, net))
            spans.sort()
            ends, assigned = [], {}
            for left, right, net in spans:
                for track, end in enumerate(ends):
                    if end + INTERVAL_SPACE <= left:
                        ends[track] = right
                        break
                else:
                    track = len(ends)
                    ends.append(right)
                assigned[net] = (track, left, right)
            self.tracks.append(assigned)

    def fix_heights(self):
        """Fix every row's rail and every track's y, from the bottom of the strip up."""
        count = len(self.rows)
        self.track_y = [None] * count
        rail = 980
        for index in range(count - 1, -1, -1):
            row = self.rows[index]
            if row.kind == "cap" and index + 1 < count:
                # the plate keeps 1.2 um from the trunks that end on the channel below
                rail = max(rail, self.track_y[index + 1][-1] + 200 + CAP_BLOCK + 250)
            row.rail_y = rail
            if row.kind == "cap":
                # plate, then the trunks' landing 1.4 um above it
                side = max((capacitor.side for _, capacitor in row.caps), default=0)
                row.landing = rail + CAP_BELOW + side + PLATE_MARGIN + CAP_BLOCK
                self.track_y[index] = []
                # The landing reaches under the next row's tap, which has no metal 3 or 4, and
                # that row's own trunks end 0.9 um above its rail, well clear of the plate.
                rail = row.landing - LANDING_UNDER_RAIL
                continue
            base = rail - RAIL_Y
            first = base + TRACK_START
            used = [track for track, _, _ in self.tracks[index].values()]
            tracks = max(used, default=0) + 1
            self.track_y[index] = [first + TRACK_PITCH * track for track in range(tracks)]
            rail = self.track_y[index][-1] + TRACK_TO_RAIL
            # keep the wells of the two rows apart
            well_top = base + row.height() + DIFF_END + 180
            rail = max(rail, well_top + TAP_HALF + 400)
        self.sae_y = rail
        self.top = rail + RAIL // 2

    def trunk_span(self, trunk):
        ys = []
        for index, _ in self.pins[trunk.net]:
            track = self.tracks[index][trunk.net][0]
            ys.append(self.track_y[index][track])
        if trunk.net == "SAE":
            ys.append(self.sae_y)
        return min(ys), max(ys)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size_x, size_y=None):
        size_y = size_x if size_y is None else size_y
        self.box(layer, x - size_x // 2, y - size_y // 2, x + size_x // 2, y + size_y // 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def via1(self, x, y):
        self.square("via", x, y, 150)
        self.square("met1", x, y, PAD)
        self.square("met2", x, y, PAD, TRACK)

    def via2(self, x, y):
        self.square("via2", x, y, 200)
        self.square("met2", x, y, 370, TRACK)
        self.square("met3", x, y, TRUNK, 400)


def contact_row(column):
    """x of the diffusion contacts across a column."""
    count = max(1, (column.width - 120 + CUT) // CONTACT_PITCH)
    middle = column.x + column.width // 2
    return [middle + (2 * index - count + 1) * CONTACT_PITCH // 2 for index in range(count)]


def draw_column(d, column, base, lane_tops):
    """One diffusion column with its contacts, gates and lanes; base is its bottom contact's y."""
    x0 = column.x
    edges, top = column.edges()
    d.box("diff", x0, base - DIFF_END, x0 + column.width, base + top + DIFF_END)

    # source and drain contacts
    contacts = contact_row(column)
    rows = [0, top] + ([(edges[0] + column.gates[0][1] + edges[1]) // 2] if column.dummy else [])
    for y in rows:
        for x in contacts:
            d.square("licon", x, base + y, CUT)
        d.box("li", contacts[0] - CUT // 2, base + y - LI_HALF, contacts[-1] + CUT // 2, base + y + LI_HALF)

    # gates, each with its contact on the left, the lowest farthest out
    count = len(column.gates)
    lanes = []
    for index, ((net, length), edge) in enumerate(zip(column.gates, edges)):
        x = x0 - GATE_LANE - LANE_PITCH * (count - 1 - index)
        y = base + edge + length // 2
        d.box("poly", x - 165, base + edge, x0 + column.width + ENDCAP, base + edge + length)
        d.box("poly", x - 165, y - 135, x + 165, y + 135)
        d.square("licon", x, y, CUT)
        d.box("li", x - CUT // 2, y - LI_HALF, x + CUT // 2, y + LI_HALF)
        lanes.append((net, x, y))
    first = base + edges[0] + column.gates[0][1] // 2
    last = base + edges[-1] + column.gates[-1][1] // 2
    d.box("npc", x0 - GATE_LANE - LANE_PITCH * (count - 1) - 185, first - 185,
          x0 - GATE_LANE + 185, last + 185)

    middle = x0 + column.width // 2
    rail_y = base + RAIL_Y
    if column.dummy:
        # every terminal of a dummy to VSS in local interconnect, down to the tap
        d.box("li", middle - CUT // 2, rail_y, middle + CUT // 2, base + top + LI_HALF)
        for _, x, y in lanes:
            d.box("li", x - CUT // 2, rail_y, x + CUT // 2, y + LI_HALF)
        return

    # drain or source at the top, up its own lane
    lanes.append((column.top, middle, base + top))

    # the other end down to the rail, or round the right of the diffusion to a lane
    if column.bottom == column.rail():
        d.square("mcon", middle, base, CUT)
        d.box("met1", middle - LANE // 2, rail_y, middle + LANE // 2, base + 145)
    else:
        x = x0 + column.width + BOTTOM_LANE
        d.box("li", contacts[0] - CUT // 2, base - CUT // 2, x + CUT // 2, base + CUT // 2)
        d.box("li", x - CUT // 2, base - LI_HALF, x + CUT // 2, base + LI_HALF)
        lanes.append((column.bottom, x, base))

    for net, x, y in lanes:
        d.square("mcon", x, y, CUT)
        track = lane_tops[net]
        d.box("met1", x - LANE // 2, min(y - 145, track - PAD // 2), x + LANE // 2,
              max(y + 145, track + PAD // 2))
        d.via1(x, lane_tops[net])


SPINES = {"VSS": SPINE_INSET + SPINE // 2, "VDD": STRIP_WIDTH - SPINE_INSET - SPINE // 2}


def draw_row(d, row):
    """Tap, rail, implants and well of one row."""
    rail = row.rail_y
    base = rail - RAIL_Y
    top = base + row.height() + DIFF_END
    device_implant, tap_implant = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    d.box(device_implant, ROW_LEFT - 125, base + IMPLANT_SPLIT, ROW_RIGHT + 125, top + 125)
    d.box(tap_implant, ROW_LEFT - 125, rail - TAP_HALF - 125, ROW_RIGHT + 125, base + IMPLANT_SPLIT)
    if row.kind == "p":
        d.box("nwell", ROW_LEFT - 180, rail - TAP_HALF - 180, ROW_RIGHT + 180, top + 180)

    # tap under the rail, contacted every 0.51 um
    d.box("tap", ROW_LEFT, rail - TAP_HALF, ROW_RIGHT, rail + TAP_HALF)
    d.box("li", ROW_LEFT + 40, rail - 165, ROW_RIGHT - 40, rail + 165)
    for x in range(ROW_LEFT + 165, ROW_RIGHT - 165, 510):
        d.square("licon", x, rail, CUT)
        d.square("mcon", x, rail, CUT)
    d.box("met1", 0, rail - RAIL // 2, STRIP_WIDTH, rail + RAIL // 2)

    # down to the spine of the row's own supply
    x = SPINES[row.columns[0].rail()]
    d.via1(x, rail)
    d.via2(x, rail)
    d.square("met2", x, rail, 370, PAD)


def draw_band(d, row):
    """One band of MIMs on shared bottom plates, each top plate up to its trunk in metal 4."""
    rail = row.rail_y
    d.box("met1", 0, rail - RAIL // 2, STRIP_WIDTH, rail + RAIL // 2)
    x = SPINES["VSS"]
    d.via1(x, rail)
    d.via2(x, rail)
    d.square("met2", x, rail, 370, PAD)
    if not row.caps:
        return
    bottom = rail + CAP_BELOW
    side = max(capacitor.side for _, capacitor in row.caps)
    for left, right in row.plates:
        d.box("met3", left, rail - 250, right, bottom + side + PLATE_MARGIN)

        # bottom plate down to the rail along its whole length
        for x in range(left + 300, right - 200, 2000):
            d.via1(x, rail)
            d.via2(x, rail)
            d.square("met2", x, rail, 370, PAD)

    for start, capacitor in row.sites:
        side = capacitor.side
        d.box("capm", start, bottom, start + side, bottom + side)
        count = (side - 2 * CAP_VIA_INSET - 200) // CAP_VIA_PITCH + 1
        span = (count - 1) * CAP_VIA_PITCH + 200
        offset = (side - span) // 2
        offset -= offset % 5
        for column in range(count):
            for line in range(count):
                x = start + offset + column * CAP_VIA_PITCH
                y = bottom + offset + line * CAP_VIA_PITCH
                d.box("via3", x, y, x + 200, y + 200)
        d.box("met4", start + offset - 105, bottom + offset - 105,
              start + offset + span + 105, bottom + offset + span + 105)

        # strap up to the trunk's landing, clear of the plate
        x = start + side // 2
        x -= x % 5
        d.box("met4", x - 200, bottom + offset + span // 2, x + 200, row.landing + 200)
        d.square("via3", x, row.landing, 200)


def build(devices, capacitors):
    columns = build_columns(devices)
    chain, rest = chain_order(columns)

    # The decoders, tap select, SAE driver and pulse logic go on top, under the SAE line, so
    # that the chain's taps and enables are their only nets that reach down into the chain.
    # Each chain group has its MIM band right below it, so that a falling node's trunk runs
    # only through its own group.
    rows = section(rest)
    for group in chain_section(chain):
        rows += group + [Row("cap")]

    # pull the columns towards their nets a few times, and keep the lowest strip
    place(rows)
    best = None
    for _ in range(PASSES):
        improve(rows)
        plan = route(rows, capacitors)
        if best is None or plan.top < best[0]:
            best = (plan.top, [(list(row.columns), [column.x for column in row.columns]) for row in rows])
    for row, (columns, xs) in zip(rows, best[1]):
        row.columns = columns
        for column, x in zip(columns, xs):
            column.x = x
    return route(rows, capacitors)


def route(rows, capacitors):
    plan = Plan(rows, capacitors)
    plan.place_capacitors()
    plan.route_trunks()
    plan.pack_channels()
    plan.fix_heights()
    return plan


def draw(plan, layout):
    top = layout.create_cell("t8_sdelay")
    d = Drawing(layout, top)
    rows = plan.rows

    # rows and their devices
    for index, row in enumerate(rows):
        if row.kind == "cap":
            draw_band(d, row)
            continue
        draw_row(d, row)
        lane_tops = {net: plan.track_y[index][track]
                     for net, (track, _, _) in plan.tracks[index].items()}
        for column in row.columns:
            draw_column(d, column, row.rail_y - RAIL_Y, lane_tops)

    # tracks in metal 2
    for index, assigned in enumerate(plan.tracks):
        for net, (track, left, right) in assigned.items():
            y = plan.track_y[index][track]
            d.box("met2", left + 30, y - TRACK // 2, right - 30, y + TRACK // 2)

    # trunks in metal 3, with a via wherever a track meets them
    ends = {}
    for trunk in plan.trunks.values():
        ends[trunk.net] = list(plan.trunk_span(trunk))
    for row in rows:
        if row.kind == "cap":
            for _, capacitor in row.caps:
                ends[capacitor.top][0] = min(ends[capacitor.top][0], row.landing)
    for trunk in plan.trunks.values():
        low, high = ends[trunk.net]
        d.box("met3", trunk.x - TRUNK // 2, low - 200, trunk.x + TRUNK // 2, high + 200)
        for index, assigned in enumerate(plan.tracks):
            if trunk.net in assigned:
                d.via2(trunk.x, plan.track_y[index][assigned[trunk.net][0]])

    # SAE along the top edge, joined by its trunk
    d.box("met1", 0, plan.sae_y - RAIL // 2, STRIP_WIDTH, plan.sae_y + RAIL // 2)
    sae = plan.trunks["SAE"]
    d.via2(sae.x, plan.sae_y)
    d.via1(sae.x, plan.sae_y)
    d.square("met2", sae.x, plan.sae_y, 370, PAD)
    d.label("met1_label", "SAE", STRIP_WIDTH // 2, plan.sae_y)

    # supply spines in metal 3
    bottom = min(row.rail_y for row in rows) - RAIL // 2
    for net, x in SPINES.items():
        d.box("met3", x - SPINE // 2, bottom, x + SPINE // 2, plan.top)
        d.label("met3_label", net, x, bottom + RAIL)

    # input ports on their tracks
    for net in ("IN", "CODE0", "CODE1", "CODE2", "CODE3"):
        index = next(index for index, assigned in enumerate(plan.tracks) if net in assigned)
        track, left, right = plan.tracks[index][net]
        d.label("met2_label", net, left + PAD, plan.track_y[index][track])
    return top


def main(netlist, path):
    devices, capacitors = read_netlist(netlist)
    print(f"read {len(devices)} MOSFETs and {len(capacitors)} MIMs from {netlist}")
    plan = build(devices, capacitors)
    tracks = sum(len(ys) for ys in plan.track_y)
    print(f"placed {len(plan.rows)} rows, routed {len(plan.trunks)} trunks and {tracks} tracks")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(plan, layout)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = cell.bbox()
    print(f"wrote {path}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/netlist/t8_sdelay.spice",
         sys.argv[2] if len(sys.argv) > 2 else "build/layout/t8_sdelay.gds")
