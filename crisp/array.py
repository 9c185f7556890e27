"""Arrangement of the MIM units of the two gates in the capacitor core, without drawing anything.

The layout generator draws from this plan, and the tests check its centroids and neighbours
without KLayout. Keys are (column, row) of the core, counted from 1, because the dummy ring
takes column and row 0.
"""

from dataclasses import dataclass, field

GP, GN = "gp", "gn"
CHECKER_ROWS = 2
# Columns of one gate: the eight-column pattern and the twelve-column one, with the gate of the
# left-hand column on gp. Both are swapped by a left-right mirror and put each gate's centroid
# on the centre column.
BASE_COLUMNS = {8: "ABBABAAB", 12: "ABABBBAAABAB"}
SHELL = "ABBA"


class ArrayError(ValueError):
    """A unit count or plate the core cannot be drawn for; the message names the field."""


@dataclass
class Arrangement:
    plate: str
    columns: int                  # core columns, without the dummy ring
    rows: int
    core: dict                    # (column, row): gp or gn
    fb: tuple                     # the key of the feedback unit
    side_drops: list = field(default_factory=list)   # keys that leave through an outer gap (bottom plate, two units)

    def units(self, gate):
        return sorted(key for key, net in self.core.items() if net == gate)

    def centroid(self, gate):
        keys = self.units(gate)
        return (sum(c for c, _ in keys) / len(keys), sum(r for _, r in keys) / len(keys))

    @property
    def centre(self):
        return ((self.columns + 1) / 2, (self.rows + 1) / 2)

    def neighbours(self, gate):
        """How often a unit of GATE has a gp, gn or dummy unit beside it, over all four sides."""
        counts = {GP: 0, GN: 0, "dummy": 0}
        for c, r in self.units(gate):
            for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                counts[self.core.get((c + dc, r + dr), "dummy")] += 1
        return counts


def column_pattern(count):
    """A string of A (gp) and B (gn) for COUNT columns, a multiple of 4 from 8 up.

    A balanced shell ABBA on the left and its swapped mirror BAAB on the right keep both
    properties of the pattern inside, so the larger patterns are shells round a base one."""
    if count < 8 or count % 4:
        raise ArrayError(f"no column pattern of {count} columns")
    base = 8 if count % 8 == 0 else 12
    pattern = BASE_COLUMNS[base]
    for _ in range((count - base) // 8):
        pattern = SHELL + pattern + swap(SHELL)[::-1]
    return pattern


def swap(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


def arrange(units, plate, unit_w, unit_l, fenced_gap):
    """The core for UNITS on each gate, with PLATE ("top" or "bottom") of every unit on the gate."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise ArrayError(f"capacitor.units: {units!r} is not a whole number of at least 2")
    if units % 2:
        raise ArrayError(f"capacitor.units: the core draws an even number of units on each gate, not {units}, "
                         f"so that each gate's units share the core's centre")
    if plate == "top":
        core = checkerboard(units, CHECKER_ROWS)
        arrangement = Arrangement(plate, units, CHECKER_ROWS, core, None)
    elif plate == "bottom":
        arrangement = bottom_core(units, unit_w + fenced_gap, unit_l + fenced_gap)
    else:
        raise ArrayError(f"capacitor.gate_plate: the core draws the top or the bottom plate on the gate, not {plate!r}")
    arrangement.fb = feedback_unit(arrangement)
    return arrangement


def checkerboard(columns, rows):
    return {(c, r): GP if (c + r) % 2 else GN for c in range(1, columns + 1) for r in range(1, rows + 1)}


def bottom_core(units, pitch_x, pitch_y):
    """Columns of one gate each, so that a gate's units in a column join on Metal5 and leave
    downwards. Of the column counts that work, the one whose core is nearest twice as wide as
    tall is taken. Two units a gate leave no such count, and take a checkerboard whose top units
    leave through the outer gaps."""
    total = 2 * units
    counts = [count for count in range(8, total + 1, 4) if total % count == 0]
    if not counts:
        core = checkerboard(2, 2)
        return Arrangement("bottom", 2, 2, core, None, side_drops=[(1, 2), (2, 2)])

    def shape(count):
        aspect = (count * pitch_x) / (total // count * pitch_y)
        return (abs(aspect / 2 - 1) if aspect >= 2 else abs(2 / aspect - 1), -count)

    columns = min(counts, key=shape)
    rows = total // columns
    pattern = column_pattern(columns)
    core = {(c, r): GP if pattern[c - 1] == "A" else GN for c in range(1, columns + 1) for r in range(1, rows + 1)}
    return Arrangement("bottom", columns, rows, core, None)


def feedback_unit(arrangement):
    """The gn unit nearest the core's centre; ties go right, then down."""
    centre_x, centre_y = arrangement.centre
    keys = arrangement.units(GN)
    return min(keys, key=lambda key: (abs(key[0] - centre_x) + abs(key[1] - centre_y), -key[0], key[1]))
