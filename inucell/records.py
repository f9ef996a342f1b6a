# Parameter records

import math
from dataclasses import dataclass, field
from typing import Tuple

GRID_UM = 0.005
MIN_LENGTH_UM = 0.13
MIN_FINGER_UM = 0.15
FINE_FINGER_UM = 0.3
FINE_FINGER_STEP_UM = 0.01
RPPD_MIN_UM = 0.5
GUARD_MIN_UM = 0.3
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# transistor maxima of the kit's PCells (sg13g2_tech.json: nmos_maxW applied per finger, nmos_maxL, nmos_maxNG)
MAX_FINGER_UM = 10.0
MAX_LENGTH_UM = 10.0
MAX_FINGERS = 100

# The maxima below are the library's own. The generators in inucell/layout/ and the row placer draw
# past every one of them, and the kit takes rppd bodies up to 1 mm (rppd_maxW, rppd_maxL).
MAX_WIDTH_UM = 500.0  # over the envelope path's 400 um converter source
RPPD_MAX_UM = 50.0
GUARD_MAX_UM = 5.0
MAX_UNITS = 32  # units, dummies and ratios in one row
MAX_CURRENT_UA = 5000.0  # the ring's whole supply is about 5 mA

# cap_cmim: the kit's least MIM side (Mim.a) and its PCell's largest capacitance (Cmax, 8 pF, near 73 um a side)
CMIM_MIN_UM = 1.14
CMIM_MAX_UM = 70.0
MAX_ARRAY_UNITS = 144  # units of one capacitor array or resistor string, dummies left out
GROUP_LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"  # D marks a dummy


class RecordError(ValueError):
    """A record field that breaks a rule; names the record, the field and the rule."""

    def __init__(self, record, field_name, rule):
        self.record = record
        self.field = field_name
        self.rule = rule
        super().__init__(f"{record}.{field_name}: {rule}")


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def _required(record, name, value):
    if value is None:
        raise RecordError(record, name, "is required")


def _number(record, name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise RecordError(record, name, f"must be a number, got {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise RecordError(record, name, f"must be finite, got {value}")


def _positive(record, name, value):
    _number(record, name, value)
    if value <= 0:
        raise RecordError(record, name, f"must be positive, got {value}")


def _size(record, name, value, least, most, unit="um"):
    """Range check, to be run before _grid, because a huge value overflows the grid's division."""
    _positive(record, name, value)
    if value < least - 1e-9:
        raise RecordError(record, name, f"{value} {unit} is under the {least} {unit} minimum")
    if value > most + 1e-9:
        raise RecordError(record, name, f"{value} {unit} is over the {most} {unit} maximum")


def _count(record, name, value, least=1, most=None):
    if isinstance(value, float) and not math.isfinite(value):
        raise RecordError(record, name, f"must be finite, got {value}")
    if not isinstance(value, int) or isinstance(value, bool):
        raise RecordError(record, name, f"must be a whole number, got {value!r}")
    if value < least:
        raise RecordError(record, name, f"must be at least {least}, got {value}")
    if most is not None and value > most:
        raise RecordError(record, name, f"must be at most {most}, got {value}")


def _grid(record, name, value):
    if not _on_grid(value, GRID_UM):
        raise RecordError(record, name, f"{value} um is off the {GRID_UM} um grid")


def _record(record, name, value, kind, rule):
    _required(record, name, value)
    if not isinstance(value, kind):
        raise RecordError(record, name, rule)


def _combined(record, name, part, build):
    """Build a device lumped from several units; a rule that it breaks is reported on field name."""
    try:
        return build()
    except RecordError as error:
        rule = f"{part} as one device breaks {error.record}.{error.field}: {error.rule}"
        raise RecordError(record, name, rule) from None


@dataclass(frozen=True)
class Mos:
    """One transistor: total width over all fingers, in um."""

    model: str = None
    w: float = None
    l: float = None
    fingers: int = 1

    def __post_init__(self):
        name = "Mos"
        _required(name, "model", self.model)
        if self.model not in MOS_MODELS:
            raise RecordError(name, "model", f"must be one of {', '.join(MOS_MODELS)}, got {self.model!r}")
        _required(name, "w", self.w)
        _required(name, "l", self.l)
        _size(name, "w", self.w, MIN_FINGER_UM, MAX_WIDTH_UM)
        _size(name, "l", self.l, MIN_LENGTH_UM, MAX_LENGTH_UM)
        _count(name, "fingers", self.fingers, most=MAX_FINGERS)
        _grid(name, "w", self.w)
        _grid(name, "l", self.l)
        finger = self.finger_w
        if finger < MIN_FINGER_UM - 1e-9:
            raise RecordError(name, "fingers", f"finger of {finger:.4g} um is under {MIN_FINGER_UM} um")
        if finger > MAX_FINGER_UM + 1e-9:
            raise RecordError(name, "fingers", f"finger of {finger:.4g} um is over {MAX_FINGER_UM} um")
        if finger < FINE_FINGER_UM - 1e-9 and not _on_grid(finger, FINE_FINGER_STEP_UM):
            raise RecordError(name, "fingers", f"finger of {finger:.4g} um under {FINE_FINGER_UM} um must be a multiple of 10 nm")
        if not _on_grid(finger, GRID_UM):
            raise RecordError(name, "fingers", f"finger of {finger:.4g} um is off the {GRID_UM} um grid")

    @property
    def finger_w(self):
        return self.w / self.fingers

    @property
    def is_pmos(self):
        return self.model == "sg13_lv_pmos"

    def times(self, count):
        """count of these devices in parallel, drawn as the fingers of one device."""
        return Mos(self.model, round(self.w * count, 6), self.l, self.fingers * count)


def nmos(w, l, fingers=1):
    return Mos("sg13_lv_nmos", w, l, fingers)


def pmos(w, l, fingers=1):
    return Mos("sg13_lv_pmos", w, l, fingers)


@dataclass(frozen=True)
class Rppd:
    """One straight rppd resistor body, in um."""

    w: float = None
    l: float = None

    def __post_init__(self):
        for name in ("w", "l"):
            value = getattr(self, name)
            _required("Rppd", name, value)
            _size("Rppd", name, value, RPPD_MIN_UM, RPPD_MAX_UM)
            _grid("Rppd", name, value)


@dataclass(frozen=True)
class Cmim:
    """One cap_cmim unit: the MIM's sides in um."""

    w: float = None
    l: float = None

    def __post_init__(self):
        for name in ("w", "l"):
            value = getattr(self, name)
            _required("Cmim", name, value)
            _size("Cmim", name, value, CMIM_MIN_UM, CMIM_MAX_UM)
            _grid("Cmim", name, value)


@dataclass(frozen=True)
class GuardRing:
    """A closed p+ substrate ring: diffusion width and the gap to what it encloses."""

    width: float = 0.5
    gap: float = 0.8

    def __post_init__(self):
        for name in ("width", "gap"):
            value = getattr(self, name)
            _positive("GuardRing", name, value)
            if value > GUARD_MAX_UM + 1e-9:
                raise RecordError("GuardRing", name, f"{value} um is over the {GUARD_MAX_UM} um maximum")
            _grid("GuardRing", name, value)

        # one contact row with its diffusion enclosure
        if self.width < GUARD_MIN_UM - 1e-9:
            raise RecordError("GuardRing", "width", f"{self.width} um cannot hold a contact row ({GUARD_MIN_UM} um at least)")
        if self.gap < GUARD_MIN_UM - 1e-9:
            raise RecordError("GuardRing", "gap", f"{self.gap} um is under the {GUARD_MIN_UM} um implant spacing")


@dataclass(frozen=True)
class DummyRow:
    """A row of dummy transistors with every terminal on the substrate net.

    The example cell puts one such row above and one below a working device.
    """

    device: Mos = None
    count: int = None

    def __post_init__(self):
        _record("DummyRow", "device", self.device, Mos, "must be a Mos record")
        _required("DummyRow", "count", self.count)
        _count("DummyRow", "count", self.count, most=MAX_UNITS)


def centroid_pattern(units):
    """ABBA repeated: both groups share one centroid in a single row."""
    return "ABBA" * (units // 2)


@dataclass(frozen=True)
class DifferentialPair:
    """Two matched transistors, each split into `units` unit devices in one common-centroid row.

    Dummy units close the row at both ends, and dummy rows lie above and below it.
    """

    unit: Mos = None
    units: int = 2
    ring: GuardRing = field(default_factory=GuardRing)

    def __post_init__(self):
        name = "DifferentialPair"
        _record(name, "unit", self.unit, Mos, "must be a Mos record")
        _count(name, "units", self.units, least=2, most=MAX_UNITS)
        if self.units % 2:
            raise RecordError(name, "units", f"must be even for a one-row common centroid, got {self.units}")
        _record(name, "ring", self.ring, GuardRing, "must be a GuardRing record")

        # the netlist takes each side as one device
        _combined(name, "units", "one side", lambda: self.side)

    @property
    def pattern(self):
        return centroid_pattern(self.units)

    @property
    def side(self):
        """One side of the pair as a single device."""
        return self.unit.times(self.units)


def mirror_pattern(first, second):
    """A one-row palindrome of two groups' units, so that both groups share one centroid.

    Each half takes half of each group's units, spread evenly; a group with an odd count puts
    its odd unit in the middle. At most one of the two counts may be odd.
    """
    halves = {"A": first // 2, "B": second // 2}
    length = halves["A"] + halves["B"]
    half, placed = [], {"A": 0, "B": 0}
    for index in range(length):
        # the group furthest behind its even share takes the next place
        kind = max("AB", key=lambda k: (halves[k] * (index + 1) / length - placed[k], k == "B"))
        half.append(kind)
        placed[kind] += 1
    middle = "A" * (first % 2) + "B" * (second % 2)
    return "".join(half) + middle + "".join(reversed(half))


@dataclass(frozen=True)
class CurrentMirror:
    """A 1:ratio mirror of `input_units` diode units and ratio times as many output units.

    Every unit is `unit`, with its source on VSS; the input's drain and every gate are on iin and
    the output's drains on iout. The units lie in one common-centroid row (mirror_pattern) with
    dummy ends, dummy rows above and below, and a guard ring. current_ua is the input's design
    current.
    """

    unit: Mos = None
    ratio: int = 2
    input_units: int = 2
    current_ua: float = 50.0
    ring: GuardRing = field(default_factory=GuardRing)

    def __post_init__(self):
        name = "CurrentMirror"
        _record(name, "unit", self.unit, Mos, "must be a Mos record")
        _count(name, "ratio", self.ratio, most=MAX_UNITS)
        _count(name, "input_units", self.input_units, most=MAX_UNITS)
        if self.input_units % 2 and self.output_units % 2:
            raise RecordError(name, "input_units", f"{self.input_units} input and {self.output_units} output "
                              "units are both odd, so they cannot share one centroid in a row")
        _size(name, "current_ua", self.current_ua, 0, MAX_CURRENT_UA, unit="uA")
        _record(name, "ring", self.ring, GuardRing, "must be a GuardRing record")

        # the netlist takes each side as one device
        _combined(name, "input_units", "the input", lambda: self.input)
        _combined(name, "ratio", "the output", lambda: self.output)

    @property
    def output_units(self):
        return self.input_units * self.ratio

    @property
    def pattern(self):
        return mirror_pattern(self.input_units, self.output_units)

    @property
    def input(self):
        """The diode side as a single device."""
        return self.unit.times(self.input_units)

    @property
    def output(self):
        return self.unit.times(self.output_units)

    @property
    def ports(self):
        return ("iin", "iout", "VSS")


def _net_name(record, name, value, reserved=("VSS",)):
    if not isinstance(value, str) or not value or not (value[0].isalpha() and value.replace("_", "").isalnum()):
        raise RecordError(record, name, f"net name {value!r} must start with a letter and hold only letters, digits and _")
    if value in reserved:
        raise RecordError(record, name, f"{value} is a supply of the cell and cannot name a {name.rstrip('s')} net")


def _letters(record, name, entries, least, most):
    """Group or segment entries (letter, ..., count): distinct letters from GROUP_LETTERS, whole counts."""
    if not isinstance(entries, tuple) or not all(isinstance(entry, tuple) for entry in entries):
        raise RecordError(record, name, "must be a tuple of tuples")
    if not least <= len(entries) <= most:
        count = f"exactly {least}" if least == most else f"{least} to {most}"
        raise RecordError(record, name, f"must hold {count} entries, got {len(entries)}")
    letters = []
    for entry in entries:
        if not entry:
            raise RecordError(record, name, "an entry is empty")
        letter = entry[0]
        if not isinstance(letter, str) or len(letter) != 1 or letter not in GROUP_LETTERS:
            raise RecordError(record, name, f"letter {letter!r} must be one capital letter other than D")
        if letter in letters:
            raise RecordError(record, name, f"letter {letter} is used twice")
        letters.append(letter)
        _count(record, name, entry[-1], most=MAX_ARRAY_UNITS)
    return letters


def _pattern_groups(record, rows, entries, word="group", units="units"):
    """The pattern's rows hold exactly each entry's count of its letter, every letter names an
    entry, and each entry's centroid lies on the pattern's centre (in half-pitch steps).

    entries are (letter, units) or (letter, net, units); word names them in the messages.
    """
    cells = [(row, column, kind) for row, line in enumerate(rows) for column, kind in enumerate(line)]
    height, width = len(rows), len(rows[0])
    stray = sorted({kind for _, _, kind in cells} - {entry[0] for entry in entries})
    if stray:
        raise RecordError(record, "pattern", f"letters {''.join(stray)} name no {word}")
    for entry in entries:
        letter, count = entry[0], entry[-1]
        label = f"{word} {letter}" + (f" ({entry[1]})" if len(entry) == 3 else "")
        places = [(row, column) for row, column, kind in cells if kind == letter]
        if len(places) != count:
            raise RecordError(record, "pattern", f"{label} has {count} {units} but the pattern draws {len(places)}")
        dy = sum(2 * row - (height - 1) for row, _ in places)
        dx = sum(2 * column - (width - 1) for _, column in places)
        if dx or dy:
            raise RecordError(record, "pattern", f"{word} {letter}'s centroid is {dx / (2 * count):+g} columns and "
                              f"{-dy / (2 * count):+g} rows off the centre, so it is not common-centroid")


def centre_pattern(rows, columns, inner, outer, inner_rows, inner_columns):
    """Rows (top first) of a rows x columns pattern: inner_rows x inner_columns of inner at the centre,
    outer everywhere else."""
    top, left = (rows - inner_rows) // 2, (columns - inner_columns) // 2
    pattern = []
    for row in range(rows):
        line = ""
        for column in range(columns):
            inside = top <= row < top + inner_rows and left <= column < left + inner_columns
            line += inner if inside else outer
        pattern.append(line)
    return tuple(pattern)


@dataclass(frozen=True)
class CapArray:
    """Two groups of cap_cmim units in one common-centroid array.

    groups holds (letter, net, units) for each group; pattern holds the rows of letters, top row
    first. Every bottom plate is on VSS, as one Metal5 sheet; each group's top plates are joined on
    TopMetal1 by bridges between neighbours of the group. The rows pair up about a centre line,
    along which each group leaves the array on one route: the first group's to the left, the
    second's to the right. Each route is the shortest from its edge that joins every unit of its
    group through such bridges, the second group's taken first, and it may pass the other
    group's units. `dummies` rings of dummy units, top plate and
    bottom plate on VSS, close the array on all sides, inside a guard ring.
    """

    unit: Cmim = None
    groups: tuple = None
    pattern: tuple = None
    dummies: int = 1
    ring: GuardRing = field(default_factory=GuardRing)

    def __post_init__(self):
        name = "CapArray"
        _record(name, "unit", self.unit, Cmim, "must be a Cmim record")
        _required(name, "groups", self.groups)
        _letters(name, "groups", self.groups, 2, 2)
        for entry in self.groups:
            if len(entry) != 3:
                raise RecordError(name, "groups", f"entry {entry!r} must be (letter, net, units)")
            _net_name(name, "groups", entry[1])
        if self.groups[0][1] == self.groups[1][1]:
            raise RecordError(name, "groups", f"both groups are on net {self.groups[0][1]}")
        _required(name, "pattern", self.pattern)
        if not isinstance(self.pattern, tuple) or not self.pattern or not all(isinstance(row, str) for row in self.pattern):
            raise RecordError(name, "pattern", "must be a tuple of strings, one a row")
        rows, columns = len(self.pattern), len(self.pattern[0])
        if any(len(row) != columns for row in self.pattern):
            raise RecordError(name, "pattern", "rows differ in length")
        if rows % 2:
            raise RecordError(name, "pattern", f"needs an even number of rows to pair about the centre line, got {rows}")
        if rows * columns > MAX_ARRAY_UNITS:
            raise RecordError(name, "pattern", f"{rows * columns} units are over the {MAX_ARRAY_UNITS} unit maximum")
        _pattern_groups(name, self.pattern, self.groups)
        _count(name, "dummies", self.dummies, most=3)
        _record(name, "ring", self.ring, GuardRing, "must be a GuardRing record")
        self.routes()

    @property
    def letters(self):
        return tuple(entry[0] for entry in self.groups)

    @property
    def nets(self):
        return {entry[0]: entry[1] for entry in self.groups}

    @property
    def ports(self):
        return tuple(entry[1] for entry in self.groups) + ("VSS",)

    @property
    def centre_rows(self):
        """The two pattern rows beside the centre line, upper first."""
        half = len(self.pattern) // 2
        return half - 1, half

    def routes(self):
        """Column span (first, last) of each group's route along the centre line; raises
        RecordError where a group cannot reach its route.

        Each route is the shortest from its edge of the array that joins every unit of its group,
        through neighbours of the group that never cross the centre line.
        """
        name = "CapArray"
        left, right = self.letters
        upper, lower = self.centre_rows
        columns = len(self.pattern[0])
        beside = lambda letter: [c for c in range(columns) if letter in (self.pattern[upper][c], self.pattern[lower][c])]
        if not beside(right):
            raise RecordError(name, "pattern", f"group {right} has no unit beside the centre line for its route")
        right_span = self._shortest(right, [(c, columns - 1) for c in sorted(beside(right), reverse=True)])
        reach = [c for c in beside(left) if c < right_span[0]]
        if not reach:
            raise RecordError(name, "pattern", f"group {left} has no unit beside the centre line left of group {right}'s route")
        left_span = self._shortest(left, [(0, c) for c in sorted(reach)])
        return {left: left_span, right: right_span}

    def _shortest(self, letter, spans):
        """The first of spans whose route joins all of the group's units."""
        upper, lower = self.centre_rows
        columns = len(self.pattern[0])
        units = self.unit_count(letter)
        for first, last in spans:
            seeds = {(row, c) for row in (upper, lower) for c in range(first, last + 1) if self.pattern[row][c] == letter}
            joined, queue = set(seeds), list(seeds)
            while queue:
                row, column = queue.pop()
                for dr, dc in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    r, c = row + dr, column + dc
                    if {row, r} == {upper, lower}:
                        continue
                    if 0 <= r < len(self.pattern) and 0 <= c < columns and self.pattern[r][c] == letter and (r, c) not in joined:
                        joined.add((r, c))
                        queue.append((r, c))
            if len(joined) == units:
                return first, last
        raise RecordError("CapArray", "pattern", f"some units of group {letter} are not joined to its route through "
                          "neighbours of their group")

    def unit_count(self, letter):
        return sum(line.count(letter) for line in self.pattern)


@dataclass(frozen=True)
class ResistorString:
    """Segments of rppd units in one common-centroid row, the segments in series along the string.

    segments holds (letter, units) in string order and taps the k + 1 nets at their ends, so that
    segment i runs from taps[i] to taps[i + 1]. Within a segment the units are in series (series
    true) or in parallel. pattern is the row's letters, each segment's centroid on the row's
    centre. `dummies` dummy units close each end of the row, and dummy rows lie above and below
    it, every dummy with both ends on VSS, inside a guard ring.
    """

    unit: Rppd = None
    segments: tuple = None
    taps: tuple = None
    pattern: str = None
    series: bool = True
    dummies: int = 1
    ring: GuardRing = field(default_factory=GuardRing)

    def __post_init__(self):
        name = "ResistorString"
        _record(name, "unit", self.unit, Rppd, "must be an Rppd record")
        _required(name, "segments", self.segments)
        _letters(name, "segments", self.segments, 1, 8)
        for entry in self.segments:
            if len(entry) != 2:
                raise RecordError(name, "segments", f"entry {entry!r} must be (letter, units)")
        _required(name, "taps", self.taps)
        if not isinstance(self.taps, tuple) or len(self.taps) != len(self.segments) + 1:
            raise RecordError(name, "taps", f"must be a tuple of {len(self.segments) + 1} nets, one at each end of every segment")
        for tap in self.taps:
            _net_name(name, "taps", tap)
        if len(set(self.taps)) != len(self.taps):
            raise RecordError(name, "taps", "a net names two taps")
        _required(name, "pattern", self.pattern)
        if not isinstance(self.pattern, str) or not self.pattern:
            raise RecordError(name, "pattern", "must be a string of segment letters")
        if len(self.pattern) > MAX_ARRAY_UNITS:
            raise RecordError(name, "pattern", f"{len(self.pattern)} units are over the {MAX_ARRAY_UNITS} unit maximum")
        _pattern_groups(name, (self.pattern,), self.segments, "segment")
        if not isinstance(self.series, bool):
            raise RecordError(name, "series", f"must be true or false, got {self.series!r}")
        _count(name, "dummies", self.dummies, most=4)
        _record(name, "ring", self.ring, GuardRing, "must be a GuardRing record")

    @property
    def ports(self):
        return tuple(self.taps) + ("VSS",)

    def segment_of(self, letter):
        index = [entry[0] for entry in self.segments].index(letter)
        return index, self.taps[index], self.taps[index + 1]


@dataclass(frozen=True)
class SourceArray:
    """PMOS current sources on one shared gate, in two common-centroid rows about a supply bus.

    groups holds (letter, net, sub-units) for each group; every sub-unit is `unit`, with its
    source on `supply`, its gate on `gate` and its drain on its group's net. diode names the
    group whose drain is the gate net, the diode that sets the gate inside the cell, or is None
    when the gate is set from outside; every other group is an output. pattern holds the two
    rows, top first; the lower row is drawn mirrored, so that both rows' sources drop onto the
    bus between them. Dummy sub-units, every terminal on the supply, close both ends of each
    row, and dummy rows lie above and below, in one NWell with its ties, inside a p+ guard ring
    on VSS.
    """

    unit: Mos = None
    groups: tuple = None
    pattern: tuple = None
    gate: str = "vg"
    supply: str = "VDD"
    diode: str = None
    ring: GuardRing = field(default_factory=GuardRing)

    def __post_init__(self):
        name = "SourceArray"
        _record(name, "unit", self.unit, Mos, "must be a Mos record")
        if not self.unit.is_pmos:
            raise RecordError(name, "unit", "must be a PMOS record")
        _required(name, "groups", self.groups)
        _letters(name, "groups", self.groups, 2, 6)
        for entry in self.groups:
            if len(entry) != 3:
                raise RecordError(name, "groups", f"entry {entry!r} must be (letter, net, sub-units)")
        _net_name(name, "supply", self.supply, ())
        if self.supply == "VSS":
            raise RecordError(name, "supply", "cannot be VSS, which holds the guard ring")
        for entry in self.groups:
            _net_name(name, "groups", entry[1], ("VSS", self.supply))
        _net_name(name, "gate", self.gate, ("VSS", self.supply))

        # check the diode group and keep the outputs apart
        if self.diode is not None:
            if not isinstance(self.diode, str) or len(self.diode) != 1 or not self.diode.isupper():
                raise RecordError(name, "diode", f"must be None or one group letter, got {self.diode!r}")
            if self.diode == "D":
                raise RecordError(name, "diode", "letter D marks a dummy and names no group")
            if self.diode not in self.nets:
                raise RecordError(name, "diode", f"letter {self.diode} names no group")
            if self.nets[self.diode] != self.gate:
                raise RecordError(name, "diode", f"group {self.diode}'s drain is on {self.nets[self.diode]}, "
                                  f"not on the gate {self.gate}")
        outputs = list(self.outputs.values())
        on_gate = [letter for letter, net in self.outputs.items() if net == self.gate]
        if on_gate:
            raise RecordError(name, "groups", f"group {on_gate[0]}'s drain is on the gate {self.gate}, which only "
                              "the group named in diode may be")
        if len(set(outputs + [self.gate, self.supply])) != len(outputs) + 2:
            raise RecordError(name, "groups", f"the outputs, the gate and {self.supply} must all be different nets")
        _required(name, "pattern", self.pattern)
        if not isinstance(self.pattern, tuple) or len(self.pattern) != 2 or not all(isinstance(r, str) for r in self.pattern):
            raise RecordError(name, "pattern", "must be a tuple of two strings, the upper row first")
        if len(self.pattern[0]) != len(self.pattern[1]):
            raise RecordError(name, "pattern", "the two rows differ in length")
        if len(self.pattern[0]) > MAX_UNITS:
            raise RecordError(name, "pattern", f"{len(self.pattern[0])} sub-units a row are over the {MAX_UNITS} maximum")
        _pattern_groups(name, self.pattern, self.groups, units="sub-units")
        _record(name, "ring", self.ring, GuardRing, "must be a GuardRing record")

        # the netlist takes each group as one device
        for letter, _, _ in self.groups:
            _combined(name, "groups", f"group {letter}", lambda: self.group_device(letter))

    @property
    def nets(self):
        return {entry[0]: entry[1] for entry in self.groups}

    @property
    def outputs(self):
        """The output groups' nets by letter, the diode left out."""
        return {letter: net for letter, net in self.nets.items() if letter != self.diode}

    @property
    def ports(self):
        return tuple(self.outputs.values()) + (self.gate, self.supply, "VSS")

    def group_device(self, letter):
        """A group's sub-units as one device."""
        units = [entry[2] for entry in self.groups if entry[0] == letter][0]
        return self.unit.times(units)


@dataclass(frozen=True)
class RingDriver:
    """Two CML stages from the ring's last stage to the mixer's switch gates.

    The first stage's input pair is the ring's driver copy (RingOscillator.driver_input); its tail
    and loads are given here. The second stage's loads set the switch gates' common mode, so
    they stay small enough to hold it at 0.9 V or more at 1.08 V.
    """

    first_tail: Mos = None
    first_load: Rppd = None
    second_input: Mos = None
    second_tail: Mos = None
    second_load: Rppd = None

    def __post_init__(self):
        name = "RingDriver"
        for field_name in ("first_tail", "first_load", "second_input", "second_tail", "second_load"):
            _required(name, field_name, getattr(self, field_name))
        for field_name in ("first_tail", "second_input", "second_tail"):
            value = getattr(self, field_name)
            if not isinstance(value, Mos) or value.is_pmos:
                raise RecordError(name, field_name, "must be an NMOS record")
        for field_name in ("first_load", "second_load"):
            if not isinstance(getattr(self, field_name), Rppd):
                raise RecordError(name, field_name, "must be an Rppd record")


RING_PARTS = ("pair", "load", "tail", "tune", "bank", "inverter_n", "inverter_p", "bias_switch", "bias_switch_n",
              "bias_off", "sense_n", "sense_p", "kick", "driver", "ring")


@dataclass(frozen=True)
class RingOscillator:
    """Three gated NMOS CML stages with rppd loads, MOS-capacitor tuning and a coarse band bank.

    Every output node carries `tune` (gate on the node, source and drain on vtune) and, for band
    bit k, one device of 2**k `bank` units as fingers (gate on the node, source and drain on
    band<k>): a bit at 0 V holds it inverted and adds its capacitance, a bit at VDD takes it off,
    so a higher band code gives a higher frequency.

    The tails have no series switch: their gates are switched between vb_osc and VSS. The
    replica that sets vb_osc is one finger of a pair side and of a tail under `replica_ratio`
    loads in series, so it runs at that fraction of a stage's current with the stage's drop.
    Stage 3 drives the two-stage driver (`driver`), whose input pair is a ring pair side scaled
    down by `driver_ratio`. Stages 1 and 2 carry copies of that first stage's pair and tail with
    the tail gate on VSS, so that the copies draw no current.
    """

    pair: DifferentialPair = None
    load: Rppd = None
    tail: Mos = None
    tune: Mos = None
    bank: Mos = None
    inverter_n: Mos = None
    inverter_p: Mos = None
    bias_switch: Mos = None
    bias_switch_n: Mos = None
    bias_off: Mos = None
    sense_n: Mos = None
    sense_p: Mos = None
    kick: Mos = None
    driver: RingDriver = None
    band_bits: int = 2
    replica_ratio: int = 8
    driver_ratio: int = 4
    ring: GuardRing = field(default_factory=GuardRing)
    stages: int = 3

    def __post_init__(self):
        name = "RingOscillator"
        for field_name in RING_PARTS:
            _required(name, field_name, getattr(self, field_name))
        if not isinstance(self.pair, DifferentialPair) or self.pair.unit.is_pmos:
            raise RecordError(name, "pair", "must be an NMOS DifferentialPair record")
        for field_name in ("tail", "tune", "bank", "inverter_n", "bias_switch_n", "bias_off", "sense_n", "kick"):
            value = getattr(self, field_name)
            if not isinstance(value, Mos) or value.is_pmos:
                raise RecordError(name, field_name, "must be an NMOS record")
        for field_name in ("inverter_p", "bias_switch", "sense_p"):
            value = getattr(self, field_name)
            if not isinstance(value, Mos) or not value.is_pmos:
                raise RecordError(name, field_name, "must be a PMOS record")
        if not isinstance(self.load, Rppd):
            raise RecordError(name, "load", "must be an Rppd record")
        if not isinstance(self.driver, RingDriver):
            raise RecordError(name, "driver", "must be a RingDriver record")
        _record(name, "ring", self.ring, GuardRing, "must be a GuardRing record")
        _count(name, "band_bits", self.band_bits)
        if self.band_bits > 3:
            raise RecordError(name, "band_bits", f"at most 3 bits are drawn, got {self.band_bits}")
        _count(name, "stages", self.stages)
        if self.stages != 3:
            raise RecordError(name, "stages", f"only three stages are drawn, got {self.stages}")

        # the replica and the driver copy are whole fingers of a stage's devices
        for field_name, parts in (("replica_ratio", ("pair side", "tail")), ("driver_ratio", ("pair side",))):
            ratio = getattr(self, field_name)
            _count(name, field_name, ratio, least=2, most=MAX_UNITS)
            for part, device in (("pair side", self.pair.side), ("tail", self.tail)):
                if part in parts and device.fingers % ratio:
                    raise RecordError(name, field_name,
                                      f"the {part}'s {device.fingers} fingers do not divide by {ratio}")

        # each band bit's capacitor is drawn as one device of 2**bit bank units
        for bit in range(self.band_bits):
            _combined(name, "bank", f"band bit {bit}'s capacitor", lambda: self.bank_device(bit))

    @property
    def ports(self):
        """Port names in netlist order, shared by the hdl21 module and the layout's labels."""
        bands = tuple(f"band{bit}" for bit in range(self.band_bits))
        return ("VDD", "VSS", "en", "vtune") + bands + ("vb_osc", "vrep", "outp", "outn", "lop", "lon", "VDDLO")

    def bank_device(self, bit):
        """The band bit's capacitor on one node: 2**bit bank units drawn as fingers of one device."""
        if not 0 <= bit < self.band_bits:
            raise RecordError("RingOscillator", "band_bits", f"there is no band bit {bit}")
        units = 2 ** bit
        return self.bank.times(units)

    def _fraction(self, device, ratio):
        fingers = device.fingers // ratio
        return Mos(device.model, round(device.finger_w * fingers, 6), device.l, fingers)

    @property
    def replica_input(self):
        return self._fraction(self.pair.side, self.replica_ratio)

    @property
    def replica_tail(self):
        return self._fraction(self.tail, self.replica_ratio)

    @property
    def driver_input(self):
        """One side of the driver's first-stage pair, at a ring stage's current density."""
        return self._fraction(self.pair.side, self.driver_ratio)

    @property
    def driver_tail(self):
        return self.driver.first_tail


COMPARATOR_PARTS = ("stage_n", "stage_p", "feedback_n", "feedback_p", "input_switch", "control_n", "control_p",
                    "output_n", "output_p", "first_cap")


@dataclass(frozen=True)
class Comparator:
    """The integrators' comparator: auto-zeroed inverter stages, their offset stored while rst is high.

    While rst is high each stage's inverter is shorted from output to input through a feedback
    switch (feedback_n with feedback_p), so it sits at its own threshold, and the input plate of
    `first_cap` is on inn (vref). After rst falls the feedback switches open first, then the plate
    moves from inn to inp (the integrating node), two control inverters later, so every stage's
    offset is held on its coupling capacitor and the cell trips where inp passes inn. The
    integrating node must still be held by its reset when the plate moves. `stages` inverters in
    cascade, each coupled through a capacitor (`first_cap`, then `second_cap`), and `output_n`
    with `output_p` inverters after them make out rise when inp passes inn. While rst is high
    out sits near mid-rail, so whatever it drives must be held in reset meanwhile.
    """

    stage_n: Mos = None
    stage_p: Mos = None
    feedback_n: Mos = None
    feedback_p: Mos = None
    input_switch: Mos = None
    control_n: Mos = None
    control_p: Mos = None
    output_n: Mos = None
    output_p: Mos = None
    first_cap: Cmim = None
    second_cap: Cmim = None
    stages: int = 2
    ring: GuardRing = field(default_factory=GuardRing)

    def __post_init__(self):
        name = "Comparator"
        for field_name in COMPARATOR_PARTS:
            _required(name, field_name, getattr(self, field_name))
        for field_name in ("stage_n", "feedback_n", "input_switch", "control_n", "output_n"):
            value = getattr(self, field_name)
            if not isinstance(value, Mos) or value.is_pmos:
                raise RecordError(name, field_name, "must be an NMOS record")
        for field_name in ("stage_p", "feedback_p", "control_p", "output_p"):
            value = getattr(self, field_name)
            if not isinstance(value, Mos) or not value.is_pmos:
                raise RecordError(name, field_name, "must be a PMOS record")
        _record(name, "first_cap", self.first_cap, Cmim, "must be a Cmim record")
        _record(name, "ring", self.ring, GuardRing, "must be a GuardRing record")
        _count(name, "stages", self.stages, least=1, most=3)
        if self.stages > 1:
            _record(name, "second_cap", self.second_cap, Cmim, "must be a Cmim record where stages couple")
        elif self.second_cap is not None:
            raise RecordError(name, "second_cap", "one stage has no second coupling capacitor")

    @property
    def ports(self):
        """Port names in netlist order, shared by the hdl21 module and the layout's labels."""
        return ("inp", "inn", "out", "rst", "VDD", "VSS")

    @property
    def output_inverters(self):
        """Inverters after the last stage: one when the stages are odd, two when even, so out rises as inp passes inn."""
        return 1 if self.stages % 2 else 2


# Example cells and blocks
DIFFPAIR = DifferentialPair(unit=nmos(4.0, 0.13, 2), units=2)
GUARDRING = GuardRing()
GUARDED_RESISTOR = Rppd(1.0, 2.0)
DUMMYROW = DummyRow(device=nmos(1.0, 0.13, 1), count=4)
MIRROR = CurrentMirror(unit=nmos(2.0, 0.5, 2), ratio=2, input_units=2, current_ua=50.0)

RING = RingOscillator(
    pair=DifferentialPair(unit=nmos(16.0, 0.13, 4), units=2),
    load=Rppd(1.0, 1.4),
    tail=nmos(12.0, 0.13, 8),
    tune=nmos(6.0, 0.5, 2),
    bank=nmos(2.0, 0.5, 1),
    inverter_n=nmos(4.0, 0.13, 1),
    inverter_p=pmos(8.0, 0.13, 2),
    bias_switch=pmos(40.0, 0.13, 8),
    bias_switch_n=nmos(4.0, 0.13, 1),
    bias_off=nmos(1.0, 0.13, 1),
    sense_n=nmos(1.5, 0.13, 1),
    sense_p=pmos(0.5, 0.13, 1),
    kick=nmos(5.0, 0.13, 2),
    driver=RingDriver(
        first_tail=nmos(9.0, 0.13, 6),
        first_load=Rppd(1.0, 3.0),
        second_input=nmos(24.0, 0.13, 6),
        second_tail=nmos(24.0, 0.13, 16),
        second_load=Rppd(3.5, 1.6),
    ),
)

CAPARRAY = CapArray(
    unit=Cmim(10.0, 10.0),
    groups=(("B", "cb", 12), ("A", "ca", 4)),
    pattern=centre_pattern(4, 4, "A", "B", 2, 2),
)
RESSTRING = ResistorString(
    unit=Rppd(1.0, 4.0),
    segments=(("A", 2), ("B", 4)),
    taps=("ta", "tm", "tb"),
    pattern=mirror_pattern(2, 4),
)

# the integrators' capacitors: envelope group E at the centre, reference group R (K = 8 times E) round it
INTCAP = CapArray(
    unit=Cmim(10.0, 10.0),
    groups=(("R", "cref", 32), ("E", "cenv", 4)),
    pattern=centre_pattern(6, 6, "E", "R", 2, 2),
)

# the integrators' sources at gm/I near 9 for 100 uA a unit, a unit being four sub-units of two 9.7 um / 1.3 um
# fingers: the reference unit R, the envelope's always-on unit E, its three wide-code units W and the gate's
# diode G, all on a supply bus VDDI that no other cell's current shares
INTSRC = SourceArray(
    unit=pmos(19.4, 1.3, 2),
    groups=(("R", "ir", 4), ("E", "ie", 4), ("W", "iw", 12), ("G", "vg", 4)),
    pattern=("WRWEGWWGEWRW", "WEWRGWWGRWEW"),
    supply="VDDI",
    diode="G",
)

# the integrators' comparator: one auto-zeroed inverter stage on a 7 x 7 um input capacitor (doc/comparator.rst)
COMPARATOR = Comparator(
    stage_n=nmos(1.0, 0.13), stage_p=pmos(2.0, 0.13),
    feedback_n=nmos(0.3, 0.13), feedback_p=pmos(0.3, 0.13),
    input_switch=nmos(1.0, 0.13),
    control_n=nmos(1.0, 0.13), control_p=pmos(2.0, 0.13),
    output_n=nmos(1.0, 0.13), output_p=pmos(2.0, 0.13),
    first_cap=Cmim(7.0, 7.0),
    stages=1,
)

CELLS = {
    "diffpair": DIFFPAIR,
    "guardring": GUARDRING,
    "dummyrow": DUMMYROW,
    "mirror": MIRROR,
    "caparray": CAPARRAY,
    "resstring": RESSTRING,
    "ring": RING,
    "intcap": INTCAP,
    "intsrc": INTSRC,
    "comparator": COMPARATOR,
}
