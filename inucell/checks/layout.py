# Layout check of matched cells

"""Geometry and label check of the primitive example cells and the ring.

The check reads the shapes and labels drawn in a cell's GDS and never the generator, so a
deleted ring, dummy or label is seen as drawn. Run it from the repository root as

    python -m inucell.checks.layout diffpair mirror caparray resstring ring

Devices are extracted from the flattened top cell with KLayout's LayoutToNetlist, one device a
unit, in three kinds:

* MOS: one device a gate finger, with the gate on GatPoly & Activ and the source and drain on
  Activ - GatPoly. NMOS lie outside NWell and PMOS inside it. A device's group is its gate net
  with its source/drain net pair, and it is a dummy when gate, source and drain share one net.
* cap_cmim: one device a MIM polygon (36/0). The MIM is a dielectric, so its top plate reaches
  TopMetal1 only through the cuts over it (Vmim, and TopVia1 where it lies over the MIM, as in the
  kit's LVS) and its bottom plate is the Metal5 under it; TopVia1 joins Metal5 to TopMetal1 only
  outside the MIM. A unit's group is the net of its top plate, and it is a dummy when both plates
  share one net.
* rppd: one device a resistor body, poly (GatPoly or PolyRes) under SalBlock and pSD. The kit's
  PCell draws the body on PolyRes and its two heads on GatPoly. Bodies are cut out of the poly, so
  the heads are joined only through the device, each to its Metal1 pad through Cont. A unit is a
  dummy when both terminals share one net.

Nets run through Cont, Metal1 to TopMetal1 and their vias, and are named by the texts on the
pin-text layers.

In a series string every rppd unit has an internal node of its own, so the terminal nets do not
tell the segments apart. The units are grouped from the drawn nets instead: a net with no pin
text that joins exactly two working rppd terminals and no other device terminal is internal to a
segment. Units joined through internal nets form a chain, and the chains that end on the same pair
of nets form one group, so parallel units between two taps are one group as well.

A p+ substrate ring is a merged polygon of (Activ & pSD) outside NWell, and it is closed when
the polygon has a hole. A cell passes when all of these hold:

* The cell contains a closed ring, and every device lies in the hole of a closed ring.
* No p+ shape without a hole spans a device, because that is an open ring.
* In every innermost ring (a ring whose hole holds no other ring), the working devices of one
  kind that form two or more groups are a matched array. Its group centroids are within one
  5 nm grid step of each other in x and in y. A centroid is the area-weighted mean of the device
  centres: of the gate areas, the MIM polygons or the resistor bodies.
* In such an array every working device has a dummy of its kind in its column above the topmost
  working row and one below the bottommost, and the end devices of every working row have a
  dummy beside them in the row, outside the working span. The outer ring of dummy units round a
  capacitor array meets this.
* Every MIM polygon forms one capacitor, and every resistor body one resistor with two terminals.
* The port names of the hdl21 module, of the .SUBCKT line in netlist/NAME.spice and of the pin
  texts in the GDS top cell are the same set. Where hdl21 or ihp-hdl21 is not installed (the
  fallback path of inucell architecture, section Flow, on a Python that hdl21 7.0.0 does not
  support), the module's pins are not read: the netlist's and the drawing's pins are compared, and
  the report and the command say plainly that the module was not read.
* Where the netlist has MOS, cap_cmim or rppd instances, the drawing has devices of that kind.

Devices of a ring that holds other rings, such as the ring oscillator's outer ring, are checked
for lying in a closed ring, and no dummy may lie there: dummies belong to a matched array, and
every array has its own innermost ring. So a pair group whose own ring is deleted inside
``ring`` fails by its dummies, although its centroids are then not checked. A cut in such a
ring is caught as an open ring.

A missing, empty or unreadable GDS or netlist, and any error during the check, fails the cell.
"""

import argparse
import importlib
import sys
import time
from collections import Counter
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
SALBLOCK = (28, 0)
NWELL = (31, 0)
MIM = (36, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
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

MOS = "MOS"
CMIM = "cap_cmim"
RPPD = "rppd"
FAMILIES = (MOS, CMIM, RPPD)
NOUNS = {MOS: "MOS devices", CMIM: "cap_cmim units", RPPD: "rppd units"}
MODELS = {MOS: ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"), CMIM: ("cap_cmim",), RPPD: ("rppd",)}

# The extracted values are never judged; these only keep the extractors' parameters sensible
CMIM_F_PER_UM2 = 1.5e-15
RPPD_OHM_PER_SQUARE = 260.0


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

    family = MOS

    @property
    def is_dummy(self):
        return self.gate == self.source == self.drain

    @property
    def group(self):
        return (self.gate, tuple(sorted((self.source, self.drain))))

    def region(self):
        return self.shape if self.shape is not None else db.Region(db.Box(*self.box))


@dataclass
class Unit:
    """One extracted cap_cmim or rppd unit, kind being the model name.

    ends holds the top and bottom plate nets of a capacitor or the two terminal nets of a
    resistor; box, centre and area are those of the MIM polygon or the resistor body, in nm.
    segment is the pair of nets a resistor's chain ends on, set by group_segments.
    """

    name: str
    kind: str
    ends: tuple
    box: tuple
    centre: tuple
    area: float
    shape: db.Region = None
    segment: tuple = None

    @property
    def family(self):
        return self.kind

    @property
    def is_dummy(self):
        return self.ends[0] == self.ends[1]

    @property
    def group(self):
        return self.ends[0] if self.kind == CMIM else self.segment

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
    family: str
    groups: dict
    centroids: dict
    offset: Offset
    sides: Sides


@dataclass
class Extraction:
    """Devices of a cell, the nets inside resistor segments, and messages for MIM polygons and
    resistor bodies that form no device."""

    devices: list
    internal: set
    unformed: list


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


def _box(box):
    return (box.left, box.bottom, box.right, box.top)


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
    """Port names of subckt name in a SPICE netlist, and its instance counts by family (MOS, cap_cmim, rppd)."""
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

    counts = dict.fromkeys(FAMILIES, 0)
    for number, tokens in statements[start + 1:]:
        if tokens[0].lower() == ".ends":
            return ports, counts
        if tokens[0].lower() == ".subckt":
            break
        models = {token.lower() for token in tokens}
        for family in FAMILIES:
            if models.intersection(MODELS[family]):
                counts[family] += 1
    raise CheckError(f"{path}: .SUBCKT {name} has no .ENDS")


HDL21_PACKAGES = ("hdl21", "ihp_hdl21")


def hdl21_missing():
    """The first of hdl21 and ihp_hdl21 that is not installed, or None where both import.

    Only the absence of the package itself counts; any other error while importing it is raised,
    so a broken install fails the check rather than taking the fallback path."""
    for package in HDL21_PACKAGES:
        try:
            importlib.import_module(package)
        except ModuleNotFoundError as error:
            if error.name == package:
                return package
            raise
    return None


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
        raise CheckError("a device shape with no area")
    return area, (sx / area, sy / area)


def _terminal_shapes(l2n, device, net, terminal_id):
    """The merged shapes of one device terminal."""
    refs = [ref for ref in net.each_terminal() if ref.device().id() == device.id() and ref.terminal_id() == terminal_id]
    if len(refs) != 1:
        name = device.device_class().terminal_definitions()[terminal_id].name
        raise CheckError(f"device {device.expanded_name()} has {len(refs)} {name} terminals")
    shape = db.Region()
    for region in l2n.shapes_of_terminal(refs[0]).values():
        shape += region
    return shape.merged()


def _placed(shape):
    """Geometry fields of a device from its shape, copied out of the extractor's store, which
    is freed with it."""
    shape = db.Region(list(shape.each()))
    area, centre = region_centroid(shape)
    box = shape.bbox()
    return {"box": (box.left, box.bottom, box.right, box.top), "centre": centre, "area": area, "shape": shape}


def _internal(net):
    """Whether net is a node inside a resistor segment: no pin text, and two rppd terminals only."""
    if net.name or net.terminal_count() != 2:
        return False
    return all(ref.device().device_class().name == RPPD for ref in net.each_terminal())


def extract_devices(layout, top):
    """MOS fingers, cap_cmim and rppd units of the top cell; flattens the top cell first."""
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(spec):
        return l2n.make_polygon_layer(layout.layer(*spec), f"{spec[0]}/{spec[1]}")

    activ, gatpoly, cont, nwell = polygons(ACTIV), polygons(GATPOLY), polygons(CONT), polygons(NWELL)
    polyres, salblock, psd = polygons(POLYRES), polygons(SALBLOCK), polygons(PSD)
    mim, vmim = polygons(MIM), polygons(VMIM)
    stack = [polygons(spec) for spec in METAL_STACK]
    texts = {spec: l2n.make_text_layer(layout.layer(*PIN_TEXTS[spec]), f"{spec[0]}/25") for spec in PIN_TEXTS}

    # derive gates and diffusions by well
    gate = gatpoly & activ
    diffusion = activ - gatpoly
    derived = {"ngate": gate - nwell, "pgate": gate & nwell, "nsd": diffusion - nwell, "psd": diffusion & nwell}

    # Cut the resistor bodies out of the poly: a body left in the poly would join its own two
    # heads into one net, and the resistor would vanish as a short.
    derived["body"] = ((gatpoly | polyres) & salblock & psd) - activ
    derived["poly"] = (gatpoly | polyres) - derived["body"]

    # Keep the MIM dielectric between the plates: the top plate reaches TopMetal1 only through the
    # cuts over the MIM, and TopVia1 joins Metal5 to TopMetal1 only away from it.
    topvia = METAL_STACK.index(TOPVIA1)
    derived["plate_cuts"] = (vmim | stack[topvia]) & mim
    derived["bottom"] = stack[METAL_STACK.index(METAL5)] & mim
    stack[topvia] = stack[topvia] - mim
    derived["topvia"] = stack[topvia]
    for name, region in derived.items():
        l2n.register(region, name)
    poly = derived["poly"]

    # Keep every finger and unit a device of its own: combine_devices is never called, because
    # their positions are what the array checks judge.
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": derived["nsd"], "G": derived["ngate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": derived["psd"], "G": derived["pgate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorCapacitor(CMIM, CMIM_F_PER_UM2), {"P1": mim, "P2": derived["bottom"]})
    l2n.extract_devices(db.DeviceExtractorResistor(RPPD, RPPD_OHM_PER_SQUARE), {"R": derived["body"], "C": poly})

    # connect diffusion and poly through the metal stack, and the plates
    conductors = [poly, derived["nsd"], derived["psd"], cont, mim, derived["plate_cuts"], derived["bottom"]] + stack
    for layer in conductors:
        l2n.connect(layer)
    for layer in (poly, derived["nsd"], derived["psd"]):
        l2n.connect(layer, cont)
    l2n.connect(cont, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(mim, derived["plate_cuts"])
    l2n.connect(derived["plate_cuts"], stack[METAL_STACK.index(TOPMETAL1)])
    l2n.connect(derived["bottom"], stack[METAL_STACK.index(METAL5)])
    for spec, text in texts.items():
        l2n.connect(stack[METAL_STACK.index(spec)], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return Extraction([], set(), [])

    # give nets that share a label name distinct keys
    names, seen = {}, set()
    for net in circuit.each_net():
        name = net.expanded_name()
        if name in seen:
            name = f"{name}#{net.cluster_id}"
        seen.add(name)
        names[net.cluster_id] = name
    internal = {names[net.cluster_id] for net in circuit.each_net() if _internal(net)}

    devices = []
    for device in circuit.each_device():
        device_class = device.device_class()
        nets = {}
        for terminal in device_class.terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            if net is None:
                raise CheckError(f"device {device.expanded_name()} has no net on {terminal.name}")
            nets[terminal.name] = net
        kind = device_class.name
        label = f"{kind} {device.expanded_name()}"

        def shape_of(terminal):
            return _terminal_shapes(l2n, device, nets[terminal], device_class.terminal_id(terminal))

        if kind in (CMIM, RPPD):
            # Merge a flat copy: for a PCell variant placed only once the extractor's deep region
            # holds the body twice, and a deep merge keeps both copies.
            if kind == CMIM:
                found = mim.interacting(shape_of("A"))
            else:
                found = derived["body"].interacting(shape_of("A")).interacting(shape_of("B"))
            shape = db.Region()
            for polygon in found.each():
                shape.insert(polygon)
            shape = shape.merged()
            if shape.count() != 1:
                raise CheckError(f"{label} at {_box_um(_box(shape.bbox()))} covers {shape.count()} bodies, "
                                 "one is expected")
            ends = (names[nets["A"].cluster_id], names[nets["B"].cluster_id])
            devices.append(Unit(name=label, kind=kind, ends=ends, **_placed(shape)))
            continue
        devices.append(Device(name=label, kind=kind, gate=names[nets["G"].cluster_id],
                              source=names[nets["S"].cluster_id], drain=names[nets["D"].cluster_id],
                              **_placed(shape_of("G"))))

    # find MIM polygons and bodies that no device took
    unformed = []
    for kind, region in ((CMIM, mim), (RPPD, derived["body"])):
        taken = db.Region()
        for unit in devices:
            if unit.family == kind:
                taken += unit.shape
        for polygon in region.merged().not_interacting(taken).each():
            what = "MIM polygon" if kind == CMIM else "resistor body"
            unformed.append(f"{what} at {_box_um(_box(polygon.bbox()))} forms no {kind} device")
    return Extraction(devices, internal, unformed)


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

def group_segments(units, internal):
    """Set each working rppd unit's segment: the sorted pair of nets its chain ends on.

    A chain is a set of units joined through the internal nets, the nodes inside a segment.
    """
    resistors = [unit for unit in units if unit.kind == RPPD and not unit.is_dummy]
    parent = list(range(len(resistors)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    # join the units that meet on an internal net
    first_on = {}
    for index, unit in enumerate(resistors):
        for net in unit.ends:
            if net not in internal:
                continue
            if net in first_on:
                parent[root(index)] = root(first_on[net])
            else:
                first_on[net] = index

    # name each chain by its ends, the nets that lead out of it
    ends = {}
    for index, unit in enumerate(resistors):
        ends.setdefault(root(index), []).extend(net for net in unit.ends if net not in internal)
    for index, unit in enumerate(resistors):
        unit.segment = tuple(sorted(ends[root(index)]))


def centroid(devices):
    """Area-weighted mean of the device centres (nm): gate areas, MIM polygons or resistor bodies."""
    total = sum(device.area for device in devices)
    if total <= 0:
        raise CheckError("a group with no area")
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


def _group_name(family, key):
    if family == CMIM:
        return f"top {key}"
    if family == RPPD:
        return f"ends {'/'.join(key) or 'none'}"
    gate, pair = key
    return f"g {gate} sd {'/'.join(pair)}"


def working_groups(devices, family):
    """Working devices of one family by group key."""
    groups = {}
    for device in devices:
        if device.family == family and not device.is_dummy:
            groups.setdefault(device.group, []).append(device)
    return groups


def check_arrays(ring):
    """The matched arrays of an innermost ring, one a family whose working devices form two or more groups."""
    arrays = []
    for family in FAMILIES:
        groups = working_groups(ring.devices, family)
        if len(groups) < 2:
            continue
        working = [device for members in groups.values() for device in members]
        dummies = [device for device in ring.devices if device.family == family and device.is_dummy]
        centroids = {key: centroid(members) for key, members in groups.items()}
        arrays.append(Array(ring.number, family, groups, centroids, worst_offset(centroids),
                            dummy_sides(working, dummies)))
    return arrays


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

def _census(devices):
    """Devices and dummies of each family drawn, MOS always."""
    parts = []
    for family in FAMILIES:
        members = [device for device in devices if device.family == family]
        if members or family == MOS:
            dummies = sum(device.is_dummy for device in members)
            parts.append(f"{len(members)} {NOUNS[family]} ({dummies} dummies)")
    return ", ".join(parts)


def _check_rings(report, layout, top):
    rings, open_shapes = find_rings(layout, top)
    nest_rings(rings)
    report.rings, report.open_shapes = rings, len(open_shapes)
    devices = report.devices
    outside = assign_devices(rings, devices)
    report.say(f"{len(rings)} closed ring(s), {len(open_shapes)} p+ shape(s) without a hole; "
               f"{_census(devices)}; {len(devices) - len(outside)} in a closed ring")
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
        arrays = check_arrays(ring)
        if not arrays:
            groups = sum(len(working_groups(ring.devices, family)) for family in FAMILIES)
            report.say(f"ring {ring.number} hole {hole}: {len(ring.devices)} devices, {groups} working group(s), "
                       "no matched array")
        for array in arrays:
            _report_array(report, array, hole)


def _report_array(report, array, hole):
    report.arrays.append(array)
    number, family, offset, sides = array.ring, array.family, array.offset, array.sides
    groups = ", ".join(f"{_group_name(family, key)} x{len(members)}" for key, members in array.groups.items())
    report.say(f"ring {number} hole {hole}: array of {len(array.groups)} {family} groups ({groups})")
    first, second = (_group_name(family, key) for key in offset.pair)
    report.say(f"ring {number}: worst {family} centroid offset {offset.worst:.1f} nm (dx {offset.dx:.1f}, "
               f"dy {offset.dy:.1f}) between {first} and {second}")
    counts = ", ".join(f"{side} {count}" for side, count in sides.counts.items())
    report.say(f"ring {number}: {family} dummies {counts}")
    if not offset.passes:
        report.fail(f"ring {number}: centroids of {first} and {second} are {offset.worst:.1f} nm apart "
                    f"(dx {offset.dx:.1f}, dy {offset.dy:.1f}), more than {GRID_NM} nm")
    for side, device in sides.missing:
        report.fail(f"ring {number}: no {side} dummy for {device.name} at {_box_um(device.box)}")


def _check_pins(report, name, layout_names, netlist_names):
    sources = {"layout": layout_names, "netlist": netlist_names}
    missing = hdl21_missing()
    if missing:
        report.say(f"pins: the hdl21 module's pins were not read ({missing} is not installed); layout and netlist compared")
    else:
        sources["module"] = module_pins(name)
    report.pins = sources
    differences = compare_pins(sources)
    if differences:
        for text in differences:
            report.fail(f"pin {text}")
    else:
        report.say(f"pins {' '.join(sorted(layout_names, key=str.lower))} agree in {', '.join(list(sources)[:-1])} and {list(sources)[-1]}")


def check_cell(name, gds=None, netlist=None):
    """Check one cell; every problem, including an exception, becomes a failure of the report."""
    report = CellReport(name)
    gds = Path(gds) if gds else GDS_DIR / f"{name}.gds"
    netlist = Path(netlist) if netlist else NETLIST_DIR / f"{name}.spice"
    try:
        netlist_names, expected = read_subckt(netlist, name)
        layout, top = read_layout(gds)
        if top.name != name:
            report.fail(f"{gds} has top cell {top.name}, not {name}")
        pins = layout_pins(layout, top)
        extraction = extract_devices(layout, top)
        report.devices = extraction.devices
        group_segments(report.devices, extraction.internal)

        # fail families the netlist has but the drawing lacks
        drawn = Counter(device.family for device in report.devices)
        for family, count in expected.items():
            if count and not drawn[family]:
                report.fail(f"no {NOUNS[family]} drawn, but the netlist has {count} {family} instances")
        for text in extraction.unformed:
            report.fail(text)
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
    missing = hdl21_missing()
    if missing:
        print(f"module pins not read: {missing} is not installed, so each cell's layout and netlist pins "
              "are compared without the hdl21 module's (fallback path)", flush=True)
    failed = []
    for name in options.cells:
        report = check_cell(name, options.gds_dir / f"{name}.gds", options.netlist_dir / f"{name}.spice")
        for line in report.lines:
            print(line, flush=True)
        failed += [f"{name}: {text}" for text in report.failures]
    print(f"checked {len(options.cells)} cell(s) in {time.monotonic() - start:.1f} s")
    if missing:
        print(f"module pins not read in any cell ({missing} is not installed)")
    if failed:
        print(f"check-layout FAIL: {'; '.join(failed)}")
        return 1
    print("check-layout PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
