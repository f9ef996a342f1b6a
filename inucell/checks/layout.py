# Layout check of matched cells

"""Geometry and label check of the primitive example cells and the ring.

The check reads the shapes and labels drawn in a cell's GDS and never the generator, so a
deleted ring, dummy or label is seen as drawn. Run it from the repository root as

    python -m inucell.checks.layout diffpair mirror ring

MOS devices are extracted with KLayout's LayoutToNetlist, one device a gate finger, with the
gate on GatPoly & Activ and the source and drain on Activ - GatPoly. NMOS lie outside NWell and
PMOS inside it. Nets are named by the texts on the pin-text layers. A device whose gate, source
and drain are on one net is a dummy, and every other device is a working device.

A p+ substrate ring is a merged polygon of (Activ & pSD) outside NWell, and it is closed when
the polygon has a hole. A cell passes when all of these hold:

* The cell contains a closed ring, and every MOS device lies in the hole of a closed ring.
* No p+ shape without a hole spans a device, because that is an open ring.
* In every innermost ring (a ring whose hole holds no other ring) whose working devices form
  two or more groups by gate net and source/drain net pair, the group centroids are within
  one 5 nm grid step of each other in x and in y. A centroid is the mean of the gate-area
  centres, weighted by gate area.
* In such a ring, every working device has a dummy in its column above the topmost working
  row and one below the bottommost, and the end devices of every working row have a dummy
  beside them in the row, outside the working span.
* The port names of the hdl21 module, of the .SUBCKT line in netlist/NAME.spice and of the pin
  texts in the GDS top cell are the same set.
* Where the netlist has MOS instances, the drawing has MOS devices.

Devices of a ring that holds other rings, such as the ring oscillator's outer ring, are checked
for lying in a closed ring, and no dummy may lie there: dummies belong to a matched array, and
every array has its own innermost ring. So a pair group whose own ring is deleted inside
``ring`` fails by its dummies, although its centroids are then not checked. A cut in such a
ring is caught as an open ring.

A missing, empty or unreadable GDS or netlist, and any error during the check, fails the cell.
"""

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from inucell import spice

ROOT = Path(__file__).resolve().parents[2]
GDS_DIR = ROOT / "build" / "gds"
NETLIST_DIR = ROOT / "netlist"

GRID_NM = 5

# Centroids are means of integer coordinates, so anything this small is rounding
ROUNDING_NM = 1e-6

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METAL_STACK = (METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1)
PIN_TEXTS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
             TOPMETAL1: (126, 25)}

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class CheckError(Exception):
    """An input that cannot be checked: a missing, empty or unreadable file, or a missing subckt."""


@dataclass
class Device:
    """One extracted MOS finger; box is the gate's bounding box and centre its centroid, in nm."""

    name: str
    kind: str
    gate: str
    source: str
    drain: str
    box: tuple
    centre: tuple
    area: float
    shape: db.Region = None

    @property
    def is_dummy(self):
        return self.gate == self.source == self.drain

    @property
    def group(self):
        return (self.gate, tuple(sorted((self.source, self.drain))))

    def region(self):
        return self.shape if self.shape is not None else db.Region(db.Box(*self.box))


@dataclass
class Ring:
    """One hole of a merged p+ polygon."""

    number: int
    outline: db.Polygon
    hole: db.Polygon
    devices: list = field(default_factory=list)
    inner: list = field(default_factory=list)

    def __post_init__(self):
        self.hole_region = db.Region(self.hole)
        self.hole_area = self.hole.area()

    def holds(self, region, box):
        if not db.Box(*box).inside(self.hole.bbox()):
            return False
        return (region - self.hole_region).is_empty()


@dataclass
class Offset:
    """The worst pair of group centroids, with its offsets in nm."""

    pair: tuple
    dx: float
    dy: float

    @property
    def worst(self):
        return max(abs(self.dx), abs(self.dy))

    @property
    def passes(self):
        return self.worst <= GRID_NM + ROUNDING_NM


@dataclass
class Sides:
    """Dummy devices on each side of a working array, and the working devices without one."""

    counts: dict
    missing: list

    @property
    def passes(self):
        return not self.missing


@dataclass
class Array:
    ring: int
    groups: dict
    centroids: dict
    offset: Offset
    sides: Sides


@dataclass
class CellReport:
    name: str
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    open_shapes: int = 0
    arrays: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.failures

    @property
    def dummies(self):
        return [device for device in self.devices if device.is_dummy]

    def say(self, text):
        self.lines.append(f"{self.name}: {text}")

    def fail(self, text):
        self.failures.append(text)
        self.lines.append(f"{self.name}: FAIL {text}")


def _um(value_nm):
    return f"{value_nm / 1000:.3f}"


def _box_um(box):
    left, bottom, right, top = box
    return f"({_um(left)}, {_um(bottom)}; {_um(right)}, {_um(top)}) um"


# Inputs

def read_layout(path):
    """The layout and its single top cell; raises CheckError for a missing, empty or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    if path.stat().st_size == 0:
        raise CheckError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, one is expected")
    top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path} has no shapes in top cell {top.name}")
    return layout, top


def layout_pins(layout, top):
    """Texts on the pin-text layers of the top cell itself."""
    names = set()
    for spec in PIN_TEXTS.values():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return names


def read_subckt(path, name):
    """Port names and MOS instance count of subckt name in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")

    # join continuation lines into statements
    try:
        statements = spice.cards(path)
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None

    found = [index for index, (_, tokens) in enumerate(statements)
             if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == name]
    if not found:
        raise CheckError(f"{path} has no .SUBCKT {name}")
    if len(found) > 1:
        raise CheckError(f"{path} defines .SUBCKT {name} {len(found)} times")
    start = found[0]
    ports = []
    for token in statements[start][1][2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)

    mos_count = 0
    for number, tokens in statements[start + 1:]:
        if tokens[0].lower() == ".ends":
            return ports, mos_count
        if tokens[0].lower() == ".subckt":
            break
        if any(token.lower() in MOS_MODELS for token in tokens):
            mos_count += 1
    raise CheckError(f"{path}: .SUBCKT {name} has no .ENDS")


def module_pins(name):
    from inucell import circuits

    return set(circuits.build(name).ports)


# Devices

def _moments(points):
    """Area and first moments of one closed contour, of either orientation."""
    points = list(points)
    area = sx = sy = 0.0
    for index, start in enumerate(points):
        end = points[(index + 1) % len(points)]
        cross = start.x * end.y - end.x * start.y
        area += cross
        sx += (start.x + end.x) * cross
        sy += (start.y + end.y) * cross
    sign = 1.0 if area >= 0 else -1.0
    return sign * area / 2, sign * sx / 6, sign * sy / 6


def region_centroid(region):
    """Area and centroid (nm) of a region."""
    area = sx = sy = 0.0
    for polygon in region.each_merged():
        hull = _moments(polygon.each_point_hull())
        area, sx, sy = area + hull[0], sx + hull[1], sy + hull[2]
        for hole in range(polygon.holes()):
            cut = _moments(polygon.each_point_hole(hole))
            area, sx, sy = area - cut[0], sx - cut[1], sy - cut[2]
    if area <= 0:
        raise CheckError("a gate with no area")
    return area, (sx / area, sy / area)


def extract_devices(layout, top):
    """MOS devices of the top cell, one a finger; flattens the top cell first."""
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(spec):
        return l2n.make_polygon_layer(layout.layer(*spec), f"{spec[0]}/{spec[1]}")

    activ, poly, cont, nwell = polygons(ACTIV), polygons(GATPOLY), polygons(CONT), polygons(NWELL)
    stack = [polygons(spec) for spec in METAL_STACK]
    texts = {spec: l2n.make_text_layer(layout.layer(*PIN_TEXTS[spec]), f"{spec[0]}/25") for spec in PIN_TEXTS}

    # derive gates and diffusions by well
    gate = poly & activ
    diffusion = activ - poly
    derived = {"ngate": gate - nwell, "pgate": gate & nwell, "nsd": diffusion - nwell, "psd": diffusion & nwell}
    for name, region in derived.items():
        l2n.register(region, name)

    # Keep every finger a device of its own: combine_devices is never called, because the
    # fingers' positions are what the array checks judge.
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": derived["nsd"], "G": derived["ngate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": derived["psd"], "G": derived["pgate"], "P": poly})

    # connect diffusion and poly through the metal stack
    conductors = [poly, derived["nsd"], derived["psd"], cont] + stack
    for layer in conductors:
        l2n.connect(layer)
    for layer in (poly, derived["nsd"], derived["psd"]):
        l2n.connect(layer, cont)
    l2n.connect(cont, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for spec, text in texts.items():
        l2n.connect(stack[METAL_STACK.index(spec)], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return []

    # give nets that share a label name distinct keys
    names, seen = {}, set()
    for net in circuit.each_net():
        name = net.expanded_name()
        if name in seen:
            name = f"{name}#{net.cluster_id}"
        seen.add(name)
        names[net.cluster_id] = name

    devices = []
    for device in circuit.each_device():
        device_class = device.device_class()
        nets = {}
        for terminal in device_class.terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            if net is None:
                raise CheckError(f"device {device.expanded_name()} has no net on {terminal.name}")
            nets[terminal.name] = net
        gate_id = device_class.terminal_id("G")
        refs = [ref for ref in nets["G"].each_terminal()
                if ref.device().id() == device.id() and ref.terminal_id() == gate_id]
        if len(refs) != 1:
            raise CheckError(f"device {device.expanded_name()} has {len(refs)} gate terminals")
        shape = db.Region()
        for region in l2n.shapes_of_terminal(refs[0]).values():
            shape += region
        area, centre = region_centroid(shape)
        box = shape.bbox()
        devices.append(Device(
            name=f"{device_class.name} {device.expanded_name()}",
            kind=device_class.name,
            gate=names[nets["G"].cluster_id],
            source=names[nets["S"].cluster_id],
            drain=names[nets["D"].cluster_id],
            box=(box.left, box.bottom, box.right, box.top),
            centre=centre,
            area=area,
            shape=shape,
        ))
    return devices


# Rings

def find_rings(layout, top):
    """Closed rings, one a hole, and the p+ polygons that have no hole."""
    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    pplus = ((region(ACTIV) & region(PSD)) - region(NWELL)).merged()
    rings, open_shapes = [], []
    for polygon in pplus.each():
        if polygon.holes() == 0:
            open_shapes.append(polygon)
        for hole in range(polygon.holes()):
            outline = db.Polygon(list(polygon.each_point_hull()))
            rings.append(Ring(0, outline, db.Polygon(list(polygon.each_point_hole(hole)))))
    rings.sort(key=lambda ring: (ring.hole.bbox().bottom, ring.hole.bbox().left))
    for number, ring in enumerate(rings, 1):
        ring.number = number
    return rings, open_shapes


def nest_rings(rings):
    """Fill each ring's inner list with the rings whose outline lies in its hole."""
    for ring in rings:
        ring.inner = [other for other in rings
                      if other is not ring and ring.holds(db.Region(other.outline), _box(other.outline.bbox()))]


def _box(box):
    return (box.left, box.bottom, box.right, box.top)


def assign_devices(rings, devices):
    """Put every device in the smallest hole that holds it; returns the devices in no ring."""
    outside = []
    for device in devices:
        region = device.region()
        holding = [ring for ring in rings if ring.holds(region, device.box)]
        if not holding:
            outside.append(device)
            continue
        min(holding, key=lambda ring: ring.hole_area).devices.append(device)
    return outside


# Arrays

def centroid(devices):
    """Gate-area weighted mean of the gate centres (nm)."""
    total = sum(device.area for device in devices)
    if total <= 0:
        raise CheckError("a group with no gate area")
    x = sum(device.area * device.centre[0] for device in devices) / total
    y = sum(device.area * device.centre[1] for device in devices) / total
    return x, y


def worst_offset(centroids):
    """The pair of centroids furthest apart in x or in y; the first such pair wins a tie."""
    keys = list(centroids)
    if len(keys) < 2:
        raise CheckError("an offset needs two groups")
    worst = None
    for index, first in enumerate(keys):
        for second in keys[index + 1:]:
            (x0, y0), (x1, y1) = centroids[first], centroids[second]
            offset = Offset((first, second), x1 - x0, y1 - y0)
            if worst is None or offset.worst > worst.worst:
                worst = offset
    return worst


def _overlap(low0, high0, low1, high1):
    return low0 < high1 and low1 < high0


def _rows(devices):
    """Devices gathered into rows of overlapping gate heights, bottom row first."""
    rows = []
    for device in sorted(devices, key=lambda d: d.box[1]):
        if rows and device.box[1] < max(d.box[3] for d in rows[-1]):
            rows[-1].append(device)
        else:
            rows.append([device])
    return rows


def dummy_sides(working, dummies):
    """Dummies above, below, left and right of the working devices, and what is missing."""
    top = max(device.box[3] for device in working)
    bottom = min(device.box[1] for device in working)
    above = [dummy for dummy in dummies if dummy.box[1] >= top]
    below = [dummy for dummy in dummies if dummy.box[3] <= bottom]
    missing = []

    # a dummy over and under every working column
    for device in working:
        for side, candidates in (("top", above), ("bottom", below)):
            if not any(_overlap(device.box[0], device.box[2], dummy.box[0], dummy.box[2]) for dummy in candidates):
                missing.append((side, device))

    # a dummy beyond both ends of every working row
    left, right = set(), set()
    for row in _rows(working):
        row_left = min(device.box[0] for device in row)
        row_right = max(device.box[2] for device in row)
        ends = (("left", min(row, key=lambda d: d.box[0]), left), ("right", max(row, key=lambda d: d.box[2]), right))
        for side, end, found in ends:
            beside = [dummy for dummy in dummies if _overlap(end.box[1], end.box[3], dummy.box[1], dummy.box[3])
                      and (dummy.box[2] <= row_left if side == "left" else dummy.box[0] >= row_right)]
            if not beside:
                missing.append((side, end))
            found.update(id(dummy) for dummy in beside)
    counts = {"top": len(above), "bottom": len(below), "left": len(left), "right": len(right)}
    return Sides(counts, missing)


def _group_name(key):
    gate, pair = key
    return f"g {gate} sd {'/'.join(pair)}"


def check_array(ring):
    """The matched array of an innermost ring, or None when its working devices form one group."""
    working = [device for device in ring.devices if not device.is_dummy]
    dummies = [device for device in ring.devices if device.is_dummy]
    groups = {}
    for device in working:
        groups.setdefault(device.group, []).append(device)
    if len(groups) < 2:
        return None
    centroids = {key: centroid(members) for key, members in groups.items()}
    return Array(ring.number, groups, centroids, worst_offset(centroids), dummy_sides(working, dummies))


# Pins

def compare_pins(sources):
    """Messages for every name that some of the named sets lack; none when they are equal."""
    union = set().union(*sources.values())
    messages = []
    for pin in sorted(union, key=str.lower):
        lacking = [source for source, names in sources.items() if pin not in names]
        if lacking:
            messages.append(f"{pin} is missing from {' and '.join(lacking)}")
    return messages


# Cell check

def _check_rings(report, layout, top):
    rings, open_shapes = find_rings(layout, top)
    nest_rings(rings)
    report.rings, report.open_shapes = rings, len(open_shapes)
    devices = report.devices
    outside = assign_devices(rings, devices)
    dummies = sum(device.is_dummy for device in devices)
    report.say(f"{len(rings)} closed ring(s), {len(open_shapes)} p+ shape(s) without a hole; "
               f"{len(devices)} MOS devices ({dummies} dummies), {len(devices) - len(outside)} in a closed ring")
    if not rings:
        report.fail("no closed guard ring")
    for polygon in open_shapes:
        box = polygon.bbox()
        spanned = [device for device in devices if db.Box(*device.box).inside(box)]
        if spanned:
            report.fail(f"p+ shape {_box_um(_box(box))} spans {len(spanned)} devices but has no hole (open ring)")
    if outside:
        shown = ", ".join(f"{device.name} at {_box_um(device.box)}" for device in outside[:3])
        more = f" and {len(outside) - 3} more" if len(outside) > 3 else ""
        report.fail(f"{len(outside)} devices lie in no closed ring: {shown}{more}")

    for ring in rings:
        hole = _box_um(_box(ring.hole.bbox()))
        if ring.inner:
            numbers = ", ".join(str(other.number) for other in ring.inner)
            report.say(f"ring {ring.number} hole {hole} holds ring(s) {numbers} and {len(ring.devices)} "
                       "devices, checked for enclosure only")
            stray = [device for device in ring.devices if device.is_dummy]
            if stray:
                report.fail(f"ring {ring.number} holds other rings and {len(stray)} dummies, which belong in "
                            f"a matched array's own ring: first at {_box_um(stray[0].box)}")
            continue
        array = check_array(ring)
        if array is None:
            groups = len({device.group for device in ring.devices if not device.is_dummy})
            report.say(f"ring {ring.number} hole {hole}: {len(ring.devices)} devices, {groups} working group(s), "
                       "no matched array")
            continue
        report.arrays.append(array)
        offset, sides = array.offset, array.sides
        groups = ", ".join(f"{_group_name(key)} x{len(members)}" for key, members in array.groups.items())
        report.say(f"ring {ring.number} hole {hole}: array of {len(array.groups)} groups ({groups})")
        first, second = (_group_name(key) for key in offset.pair)
        report.say(f"ring {ring.number}: worst centroid offset {offset.worst:.1f} nm (dx {offset.dx:.1f}, "
                   f"dy {offset.dy:.1f}) between {first} and {second}")
        counts = ", ".join(f"{side} {count}" for side, count in sides.counts.items())
        report.say(f"ring {ring.number}: dummies {counts}")
        if not offset.passes:
            report.fail(f"ring {ring.number}: centroids of {first} and {second} are {offset.worst:.1f} nm apart "
                        f"(dx {offset.dx:.1f}, dy {offset.dy:.1f}), more than {GRID_NM} nm")
        for side, device in sides.missing:
            report.fail(f"ring {ring.number}: no {side} dummy for {device.name} at {_box_um(device.box)}")


def _check_pins(report, name, layout_names, netlist_names):
    sources = {"layout": layout_names, "netlist": netlist_names, "module": module_pins(name)}
    report.pins = sources
    differences = compare_pins(sources)
    if differences:
        for text in differences:
            report.fail(f"pin {text}")
    else:
        report.say(f"pins {' '.join(sorted(layout_names, key=str.lower))} agree in layout, netlist and module")


def check_cell(name, gds=None, netlist=None):
    """Check one cell; every problem, including an exception, becomes a failure of the report."""
    report = CellReport(name)
    gds = Path(gds) if gds else GDS_DIR / f"{name}.gds"
    netlist = Path(netlist) if netlist else NETLIST_DIR / f"{name}.spice"
    try:
        netlist_names, mos_expected = read_subckt(netlist, name)
        layout, top = read_layout(gds)
        if top.name != name:
            report.fail(f"{gds} has top cell {top.name}, not {name}")
        pins = layout_pins(layout, top)
        report.devices = extract_devices(layout, top)
        if mos_expected and not report.devices:
            report.fail(f"no MOS devices drawn, but the netlist has {mos_expected} MOS instances")
        _check_rings(report, layout, top)
        _check_pins(report, name, pins, set(netlist_names))
    except CheckError as error:
        report.fail(str(error))
    except Exception as error:
        report.fail(f"check stopped by {type(error).__name__}: {error}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m inucell.checks.layout", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="cell names, each read from GDS_DIR/CELL.gds")
    parser.add_argument("--gds-dir", type=Path, default=GDS_DIR)
    parser.add_argument("--netlist-dir", type=Path, default=NETLIST_DIR)
    options = parser.parse_args(argv)

    start = time.monotonic()
    failed = []
    for name in options.cells:
        report = check_cell(name, options.gds_dir / f"{name}.gds", options.netlist_dir / f"{name}.spice")
        for line in report.lines:
            print(line, flush=True)
        failed += [f"{name}: {text}" for text in report.failures]
    print(f"checked {len(options.cells)} cell(s) in {time.monotonic() - start:.1f} s")
    if failed:
        print(f"check-layout FAIL: {'; '.join(failed)}")
        return 1
    print("check-layout PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
