"""Our cells stacked across shared rails at every site offset, packed into few rows for the kit's DRC.

Two rows that share a rail meet in one arrangement for each pair of cells, their
mirrorings and the offset of one against the other. The kit's DRC deck measures
widths, spaces, enclosures and overlaps, which a reflection in x or in the shared
rail leaves unchanged, so an arrangement and its three reflections (kit
neighbours reflected with them) pass or fail together. A meeting is therefore
kept once, in the least of its four forms, and the packer lays rows until every
needed form appears in some stack.

Offsets are counted in sites from the lower cell's left side to the upper cell's
left side. A stack's row 0 is upright; row r + 1 is flipped when r is even and
shares the VDD rail with row r, upright when r is odd and shares the VSS rail.
"""

import bisect
import itertools
from dataclasses import dataclass

RAILS = ("VDD", "VSS")

# How far past the last overlapping offset a meeting is still needed, in sites
BEYOND = 2


class StackingError(Exception):
    pass


@dataclass(frozen=True)
class Meeting:
    rail: str
    lower: str
    lower_mirror: bool
    upper: str
    upper_mirror: bool
    offset: int


@dataclass(frozen=True)
class Item:
    """One placed cell of a row, its left side at x sites from the row's start."""
    cell: str
    x: int
    mirror: bool = False


def images(meeting, sites):
    """The meeting and its reflections in x, in the shared rail, and in both."""
    lower, upper = sites[meeting.lower], sites[meeting.upper]
    m = meeting
    mirrored = Meeting(m.rail, m.lower, not m.lower_mirror, m.upper, not m.upper_mirror, lower - upper - m.offset)
    swapped = Meeting(m.rail, m.upper, m.upper_mirror, m.lower, m.lower_mirror, -m.offset)
    both = Meeting(m.rail, m.upper, not m.upper_mirror, m.lower, not m.lower_mirror, m.offset + upper - lower)
    return (m, mirrored, swapped, both)


def canonical(meeting, sites):
    return min(images(meeting, sites), key=lambda form: (form.lower, form.lower_mirror, form.upper,
                                                         form.upper_mirror, form.offset))


def reach(lower, upper, sites):
    """The offsets at which two cells overlap, and BEYOND sites past them on both sides."""
    return range(-sites[upper] - BEYOND, sites[lower] + BEYOND + 1)


def needed(cells, island_cells, sites):
    """Canonical meetings of every ordered pair with an island cell, both mirrorings each, over both rails."""
    unknown = [name for name in list(cells) + list(island_cells) if name not in sites]
    if unknown:
        raise StackingError(f"no width for {', '.join(unknown)}")
    forms = set()
    for rail, lower, upper in itertools.product(RAILS, cells, cells):
        if lower not in island_cells and upper not in island_cells:
            continue
        for lower_mirror, upper_mirror in itertools.product((False, True), repeat=2):
            for offset in reach(lower, upper, sites):
                forms.add(canonical(Meeting(rail, lower, lower_mirror, upper, upper_mirror, offset), sites))
    return forms


def rail_between(row):
    """The rail that row shares with the row above it."""
    return "VDD" if row % 2 == 0 else "VSS"


def meetings_of(item, lower_row, rail, sites, cells):
    """Canonical meetings of one upper item with the cells of the row below it, which lie in order of x."""
    if item.cell not in cells:
        return set()
    found = set()
    # only cells that start within the widest cell's reach to the left can meet the item
    widest = max(sites[name] for name in cells)
    first = bisect.bisect_left(lower_row, item.x - widest - BEYOND, key=lambda below: below.x)
    last = bisect.bisect_right(lower_row, item.x + sites[item.cell] + BEYOND, key=lambda below: below.x)
    for below in lower_row[first:last]:
        if below.cell not in cells:
            continue
        offset = item.x - below.x
        if offset in reach(below.cell, item.cell, sites):
            found.add(canonical(Meeting(rail, below.cell, below.mirror, item.cell, item.mirror, offset), sites))
    return found


def placed(stacks, sites, cells):
    """Every canonical meeting in the stacks."""
    found = set()
    for rows in stacks:
        for index in range(len(rows) - 1):
            for item in rows[index + 1]:
                found |= meetings_of(item, rows[index], rail_between(index), sites, cells)
    return found


@dataclass(frozen=True)
class Parts:
    """The cells the packer lays: ours, the kit neighbours beside every one as (name, mirror) in the
    order they are laid, and the fillers by width in sites."""
    cells: tuple
    island_cells: tuple
    neighbours: tuple
    fillers: dict


def fill(gap, fillers):
    """Filler cells, widest first, that close a gap of whole sites."""
    chosen = []
    for name, width in sorted(fillers.items(), key=lambda entry: -entry[1]):
        while gap >= width:
            chosen.append(name)
            gap -= width
    if gap:
        raise StackingError(f"the fillers can't close a gap of {gap} sites")
    return chosen


class Row:
    """A row under construction: every one of our cells has a kit neighbour on each side."""

    def __init__(self, parts, sites, turn):
        self.parts, self.sites = parts, sites
        self.items, self.x, self.turn = [], 0, turn
        self.neighbour()

    def place(self, name, mirror=False):
        self.items.append(Item(name, self.x, mirror))
        self.x += self.sites[name]

    def neighbour(self):
        name, mirror = self.parts.neighbours[self.turn % len(self.parts.neighbours)]
        self.turn += 1
        self.place(name, mirror)

    def next_neighbour_width(self):
        return self.sites[self.parts.neighbours[self.turn % len(self.parts.neighbours)][0]]

    def lay(self, variant, gap):
        """A gap of fillers closed by a further neighbour, then the cell and its right neighbour."""
        if gap:
            for name in fill(gap, self.parts.fillers):
                self.place(name)
            self.neighbour()
        self.place(*variant)
        self.neighbour()


def shares(need, cells):
    """{cell: the share of the missing meetings' two cells that it is}."""
    counts = {name: 0 for name in cells}
    for meeting in need:
        counts[meeting.lower] += 1
        counts[meeting.upper] += 1
    total = sum(counts.values())
    return {name: count / total if total else 0.0 for name, count in counts.items()}


def wanted(need, cells):
    """The cell that most of the missing meetings name, the first in cells on a tie."""
    share = shares(need, cells)
    return max(cells, key=lambda name: share[name])


def missing(need, shown=4):
    """The first few missing meetings as text."""
    first = sorted(need, key=lambda m: (m.rail, m.lower, m.lower_mirror, m.upper, m.upper_mirror, m.offset))[:shown]
    listed = "; ".join(f"{m.upper}{' mirrored' if m.upper_mirror else ''} over {m.lower}"
                       f"{' mirrored' if m.lower_mirror else ''} at {m.offset} sites across {m.rail}" for m in first)
    return listed + ("; ..." if len(need) > shown else "")


def pack(parts, sites, row_sites=600, stacks=2, max_rows=200, max_gap=24, keep=0.15):
    """Rows in stacks, laid until every needed meeting appears.

    Each new row goes to the next stack in turn. Along it, every step picks the cell,
    mirroring and filler gap with the best score per site laid: the needed meetings
    it adds with the row below, plus keep times the cell's width weighted by the
    share of the missing meetings that name it, so that a row goes on laying the
    cells that the row above will need. A step that adds no meeting lays the cell
    that the missing meetings name most, or in the first row of a stack the next
    cell in turn. More than max_rows rows raises.
    """
    if not parts.neighbours or not parts.fillers:
        raise StackingError("the packer needs kit neighbours and fillers")
    unknown = [name for name, _ in parts.neighbours if name not in sites]
    unknown += [name for name, width in parts.fillers.items() if sites.get(name) != width]
    if unknown:
        raise StackingError(f"no width, or another width, for {', '.join(unknown)}")
    need = needed(parts.cells, parts.island_cells, sites)
    variants = [(name, mirror) for name in parts.cells for mirror in (False, True)]
    laid = [[] for _ in range(stacks)]
    turn = 0
    for count in itertools.count():
        if not need:
            break
        if count >= max_rows:
            raise StackingError(f"{len(need)} meetings are still missing after {max_rows} rows: {missing(need)}")
        rows = laid[count % stacks]
        row = Row(parts, sites, turn)
        below = rows[-1] if rows else None
        rail = rail_between(len(rows) - 1) if rows else None
        share = shares(need, parts.cells)
        step = 0
        while row.x < row_sites:
            best = None
            if below is not None:
                for gap, variant in itertools.product(range(max_gap + 1), variants):
                    shift = gap + row.next_neighbour_width() if gap else 0
                    item = Item(variant[0], row.x + shift, variant[1])
                    new = len(meetings_of(item, below, rail, sites, parts.cells) & need)
                    value = new + keep * share[variant[0]] * sites[variant[0]]
                    score = value / (shift + sites[variant[0]] + row.next_neighbour_width())
                    if new and (best is None or score > best[0]):
                        best = (score, gap, variant)
            if best is None:
                # lay the cell that the missing meetings name most, for the row above to meet
                gap, variant = 0, (wanted(need, parts.cells) if need and below is not None else
                                   variants[step % len(variants)][0], step % 2 == 1)
            else:
                _, gap, variant = best
            row.lay(variant, gap)
            if below is not None:
                need -= meetings_of(row.items[-2], below, rail, sites, parts.cells)
            step += 1
        rows.append(row.items)
        turn = row.turn
    return laid
