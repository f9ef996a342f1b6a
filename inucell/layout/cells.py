# Cell layouts

import pya

from inucell import records as rec
from inucell.layout import draw
from inucell.layout.draw import Canvas, nm, snap


def _unit_box(layout, unit, **options):
    """The extent of one unit as mos_device draws it, from a probe cell that is deleted again."""
    probe = Canvas(layout, "probe_unit")
    _, box = draw.mos_device(probe, unit, {"d": "d", "g": "g", "s": "s"}, **options)
    layout.delete_cell(probe.cell.cell_index())
    return box


def _tie_up(canvas, sheet, ring_box, width):
    canvas.box(draw.METAL1, sheet.left, sheet.top - 10, sheet.left + 300, ring_box.top - width // 2)


def _tie_down(canvas, sheet, ring_box, width):
    canvas.box(draw.METAL1, sheet.left, ring_box.bottom + width // 2, sheet.left + 300, sheet.bottom + 10)


def matched_row(canvas, unit, pattern, sides, ring_record, x0=0, y0=0):
    """One row of unit devices in the given pattern, with dummy ends, dummy rows and a ring.

    sides maps each letter of pattern to the unit's d, g and s nets; every dummy has all its
    terminals on one Metal1 sheet tied to the ring. Returns the pins and the ring's box.
    """
    pattern = "D" + pattern + "D"

    row_pitch = snap(_unit_box(canvas.layout, unit).height() + 800)

    pins, sheets_low, sheets_high, sheets_end = [], [], [], []
    x = x0
    for column, kind in enumerate(pattern):
        xs = x + draw.STACK_OFFSET + draw.PAD // 2
        _, low = draw.mos_device(canvas, unit, {}, xs, y0 - row_pitch, dummy=True)
        _, high = draw.mos_device(canvas, unit, {}, xs, y0 + row_pitch, dummy=True)
        sheets_low.append(low)
        sheets_high.append(high)
        if kind == "D":
            _, sheet = draw.mos_device(canvas, unit, {}, xs, y0, dummy=True)
            sheets_end.append(sheet)
            extent = sheet
        else:
            unit_pins, extent = draw.mos_device(canvas, unit, sides[kind], xs, y0)
            pins += unit_pins
        x = extent.right + draw.BLOCK_GAP

    inner = pya.Box()
    for box in sheets_low + sheets_high:
        inner += box
    ring = draw.guard_ring(canvas, ring_record, inner)
    width = nm(ring_record.width)
    for sheet in sheets_high:
        _tie_up(canvas, sheet, ring, width)
    for sheet in sheets_low:
        _tie_down(canvas, sheet, ring, width)
    left, right = sheets_end
    canvas.box(draw.METAL1, ring.left + width // 2, left.bottom, left.right, left.bottom + 300)
    canvas.box(draw.METAL1, right.left, right.bottom, ring.right - width // 2, right.bottom + 300)
    return pins, ring


def pair_group(canvas, record, nets, x0=0, y0=0):
    """Common-centroid row of a differential pair with dummy ends, dummy rows and its own ring.

    nets maps inp, inn, outp, outn, tail to net names. Side A is the device with its gate on inp.
    """
    sides = {
        "A": {"g": nets["inp"], "d": nets["outn"], "s": nets["tail"]},
        "B": {"g": nets["inn"], "d": nets["outp"], "s": nets["tail"]},
    }
    return matched_row(canvas, record.unit, record.pattern, sides, record.ring, x0, y0)


EXAMPLE_SUPPLY_MA = 1.0
SUPPLY_DROP_MV = 10.0


def _ring_strap(canvas, ring, width, current_ma=EXAMPLE_SUPPLY_MA):
    """A Metal2 strap over a ring's bottom side, joined by cut arrays, for a cell's ground return."""
    side = pya.Box(ring.left + width, ring.bottom, ring.right - width, ring.bottom + width)
    draw.via_array(canvas, side, draw.METAL1, draw.METAL2)
    middle = (side.bottom + side.top) // 2
    boxes, _ = draw.strap(canvas, (side.left, middle), (side.right, middle), current_ma, SUPPLY_DROP_MV,
                          metals=(draw.METAL2,), max_width=width)
    return boxes


def diffpair(layout, record, name="diffpair"):
    canvas = Canvas(layout, name)
    nets = {port: port for port in ("inp", "inn", "outp", "outn", "tail")}
    pins, ring = pair_group(canvas, record, nets)
    label_x = ring.left + nm(record.ring.width) // 2
    canvas.label(draw.METAL1, "VSS", label_x, (ring.bottom + ring.top) // 2)
    draw.route(canvas, pins, ["outp", "outn", "inp", "inn", "tail"], ring.top + 800, ports=nets)
    _ring_strap(canvas, ring, nm(record.ring.width))
    return canvas.cell


def mirror(layout, record, name="mirror"):
    """The mirror's row inside its ring, with the sources' track tied to the ring's top corners."""
    canvas = Canvas(layout, name)
    sides = {
        "A": {"g": "iin", "d": "iin", "s": "VSS"},
        "B": {"g": "iin", "d": "iout", "s": "VSS"},
    }
    pins, ring = matched_row(canvas, record.unit, record.pattern, sides, record.ring)
    width = nm(record.ring.width)

    # tie the source track to both top corners of the ring, so the row's drop is symmetric
    tie_y = ring.top - width // 2
    for tie_x in (ring.left + width // 2, ring.right - width // 2):
        canvas.via_stack(tie_x, tie_y)
        pins.append(("VSS", tie_x, tie_y))
    canvas.label(draw.METAL1, "VSS", ring.left + width // 2, tie_y)
    draw.route(canvas, pins, ["iout", "iin", "VSS"], ring.top + 800, ports=("iin", "iout"))
    _ring_strap(canvas, ring, width)
    return canvas.cell


def guardring(layout, record, name="guardring"):
    canvas = Canvas(layout, name)
    pins, extent = draw.rppd_device(canvas, rec.GUARDED_RESISTOR, {"p": "a", "n": "b"}, 1000, 0)
    draw.route(canvas, pins, ["a", "b"], extent.top + 800, ports=("a", "b"))
    ring = draw.guard_ring(canvas, record, canvas.cell.bbox(), "VSS")
    _ring_strap(canvas, ring, nm(record.width))
    return canvas.cell


def dummyrow(layout, record, name="dummyrow"):
    """Dummy rows above and below one working transistor, inside a ring."""
    canvas = Canvas(layout, name)
    device = record.device
    pitch = snap(_unit_box(layout, device).height() + 800)

    sheets_low, sheets_high = [], []
    x = 0
    middle = record.count // 2
    for column in range(record.count):
        xs = x + draw.STACK_OFFSET + draw.PAD // 2
        _, low = draw.mos_device(canvas, device, {}, xs, -pitch, dummy=True)
        _, high = draw.mos_device(canvas, device, {}, xs, pitch, dummy=True)
        sheets_low.append(low)
        sheets_high.append(high)
        if column == middle:
            pins, _ = draw.mos_device(canvas, device, {"d": "d", "g": "g", "s": "s"}, xs, 0)
        x = low.right + draw.BLOCK_GAP
    inner = pya.Box()
    for sheet in sheets_low + sheets_high:
        inner += sheet
    ring_record = rec.GuardRing()
    width = nm(ring_record.width)
    ring = draw.guard_ring(canvas, ring_record, inner, "VSS")
    for sheet in sheets_high:
        _tie_up(canvas, sheet, ring, width)
    for sheet in sheets_low:
        _tie_down(canvas, sheet, ring, width)
    draw.route(canvas, pins, ["d", "g", "s"], ring.top + 800, ports=("d", "g", "s"))
    _ring_strap(canvas, ring, width)
    return canvas.cell


# capacitor arrays: TopMetal1's least width and space (TM1.a, TM1.b), TopVia1's size (TV1.a) and
# TopMetal1's enclosure of it (TV1.d), and the PCell's TopMetal1 and Metal5 margins round the MIM
TM1_MIN = 1640
TV1 = 420
TV1_ENCLOSURE = 420
CMIM_TM1_MARGIN = 40
CMIM_M5_MARGIN = 600
CAP_GAP = 3000  # between MIM edges, so the plates' TopMetal1 clears TM1.b
CAP_LINE_GAP = 8000  # between MIM edges at the centre line: a route with room on both sides
CAP_BRIDGE = 4000
CAP_TAB = 2000  # a dummy's TopMetal1 tab beyond its plate, over a TopVia1 to the Metal5 sheet
CAP_SHEET_MARGIN = 2400  # Metal5 sheet past the outer MIM edges, under the dummies' tabs


def cap_array(canvas, record, x0=0, y0=0):
    """The array of record (a CapArray) with its dummy rings, Metal5 sheet, bridges, routes and guard ring.

    Returns the ring's box and, for each group letter, the route's outer end (x, y) on TopMetal1.
    """
    unit, extra = record.unit, record.dummies
    pattern = ["D" * (len(record.pattern[0]) + 2 * extra)] * extra
    pattern += ["D" * extra + line + "D" * extra for line in record.pattern]
    pattern += ["D" * (len(record.pattern[0]) + 2 * extra)] * extra
    rows, columns = len(pattern), len(pattern[0])
    w, l = nm(unit.w), nm(unit.l)
    pitch_x, pitch_y = w + CAP_GAP, l + CAP_GAP
    half = rows // 2

    def mim_box(row, column):
        """MIM box of a unit; row counts from the top."""
        level = rows - 1 - row
        y = y0 + level * pitch_y + (CAP_LINE_GAP - CAP_GAP if level >= half else 0)
        x = x0 + column * pitch_x
        return pya.Box(x, y, x + w, y + l)

    boxes = {}
    for row in range(rows):
        for column in range(columns):
            box = mim_box(row, column)
            found = draw.cmim_unit(canvas, unit, box.left, box.bottom)
            if found != box:
                raise RuntimeError(f"the cmim PCell drew its MIM at {found}, not {box}")
            boxes[row, column] = box

    def plate(row, column):
        return boxes[row, column].enlarged(CMIM_TM1_MARGIN, CMIM_TM1_MARGIN)

    # bridges between neighbours of one group, never across the centre line
    for (row, column), box in boxes.items():
        kind = pattern[row][column]
        if kind == "D":
            continue
        if column + 1 < columns and pattern[row][column + 1] == kind:
            left, right = plate(row, column), plate(row, column + 1)
            middle = box.center().y
            canvas.box(draw.TOPMETAL1, left.right - 10, middle - CAP_BRIDGE // 2, right.left + 10, middle + CAP_BRIDGE // 2)
        if row + 1 < rows and row + 1 != half and pattern[row + 1][column] == kind:
            upper, lower = plate(row, column), plate(row + 1, column)
            middle = box.center().x
            canvas.box(draw.TOPMETAL1, middle - CAP_BRIDGE // 2, lower.top - 10, middle + CAP_BRIDGE // 2, upper.bottom + 10)

    # Metal5 sheet for the bottom plates, in two halves apart under the centre line
    outer = pya.Box()
    for box in boxes.values():
        outer += box
    line_y = (boxes[half - 1, 0].bottom + boxes[half, 0].top) // 2
    sheet = outer.enlarged(CAP_SHEET_MARGIN, CAP_SHEET_MARGIN)
    upper_sheet = pya.Box(sheet.left, boxes[half - 1, 0].bottom - CMIM_M5_MARGIN, sheet.right, sheet.top)
    lower_sheet = pya.Box(sheet.left, sheet.bottom, sheet.right, boxes[half, 0].top + CMIM_M5_MARGIN)
    for part in (upper_sheet, lower_sheet):
        canvas.box(draw.METAL5, part.left, part.bottom, part.right, part.top)

    # dummies: a tab outwards from each outer plate, with a TopVia1 onto the sheet
    for (row, column), box in boxes.items():
        if pattern[row][column] != "D":
            continue
        top_plate = plate(row, column)
        centre = box.center()
        reach = CAP_TAB - TV1_ENCLOSURE - TV1 // 2
        if column in (0, columns - 1):
            sign = -1 if column == 0 else 1
            edge = top_plate.left if sign < 0 else top_plate.right
            tab = pya.Box(edge, centre.y - TM1_MIN // 2, edge + sign * CAP_TAB, centre.y + TM1_MIN // 2)
            cut = (edge + sign * reach, centre.y)
        else:
            sign = 1 if row == 0 else -1
            edge = top_plate.top if sign > 0 else top_plate.bottom
            tab = pya.Box(centre.x - TM1_MIN // 2, edge, centre.x + TM1_MIN // 2, edge + sign * CAP_TAB)
            cut = (centre.x, edge + sign * reach)
        canvas.box(draw.TOPMETAL1, tab.left, tab.bottom, tab.right, tab.top)
        canvas.centred(draw.TOPVIA1, *cut, TV1)

    # guard ring, joined to both halves of the sheet by cut stacks on its left and right sides
    ring = draw.guard_ring(canvas, record.ring, sheet)
    width = nm(record.ring.width)
    for part in (upper_sheet, lower_sheet):
        low, high = part.bottom + 1000, part.top - 1000
        for side, reach in ((ring.left, part.left), (ring.right - width, part.right)):
            draw.via_array(canvas, pya.Box(side, low, side + width, high), draw.METAL1, draw.METAL5)
            canvas.box(draw.METAL5, min(side, reach), low, max(side + width, reach), high)

    # routes along the centre line: the first group's to the left, the second's to the right
    spans = record.routes()
    upper_row, lower_row = half - 1, half
    ends = {}
    for index, letter in enumerate(record.letters):
        first, last = (column + extra for column in spans[letter])
        touching = [column for column in range(first, last + 1)
                    if letter in (pattern[upper_row][column], pattern[lower_row][column])]
        if index == 0:
            x_start, x_end = ring.left, boxes[0, max(touching)].center().x + CAP_BRIDGE // 2
        else:
            x_start, x_end = boxes[0, min(touching)].center().x - CAP_BRIDGE // 2, ring.right
        canvas.box(draw.TOPMETAL1, x_start, line_y - TM1_MIN // 2, x_end, line_y + TM1_MIN // 2)
        for column in touching:
            middle = boxes[0, column].center().x
            for row in (upper_row, lower_row):
                if pattern[row][column] == letter:
                    edge = plate(row, column)
                    y_from = edge.bottom + 10 if row == upper_row else edge.top - 10
                    canvas.box(draw.TOPMETAL1, middle - CAP_BRIDGE // 2, y_from, middle + CAP_BRIDGE // 2, line_y)
        ends[letter] = (x_start if index == 0 else x_end, line_y)
    return ring, ends


def caparray(layout, record, name="caparray"):
    canvas = Canvas(layout, name)
    ring, ends = cap_array(canvas, record)
    for letter, (x, y) in ends.items():
        canvas.label(draw.TOPMETAL1, record.nets[letter], x + (1000 if x < ring.center().x else -1000), y)
    width = nm(record.ring.width)
    canvas.label(draw.METAL1, "VSS", ring.left + width // 2, ring.bottom + 2000)
    return canvas.cell


RES_SPACE = 1000  # between rppd bodies in a row, over the SalBlock space (Sal.b)
RES_ROW_GAP = 1000  # between the implant edges of neighbouring rows
RES_PAD_REACH = 610  # the rppd PCell's implant past its body at each end


def _string_ends(record):
    """(net at the top pad, net at the bottom pad) of each working unit, left to right."""
    ends = {}
    side = "top"
    for letter, units in record.segments:
        _, start, end = record.segment_of(letter)
        places = [column for column, kind in enumerate(record.pattern) if kind == letter]
        for index, column in enumerate(places):
            if record.series:
                low = start if index == 0 else f"{letter.lower()}{index}"
                high = end if index == units - 1 else f"{letter.lower()}{index + 1}"
                low_side = side if index % 2 == 0 else ("bottom" if side == "top" else "top")
            else:
                low, high, low_side = start, end, side
            ends[column] = (low, high) if low_side == "top" else (high, low)
        if not record.series or units % 2:
            side = "bottom" if side == "top" else "top"
    return [ends[column] for column in range(len(record.pattern))]


def resstring(layout, record, name="resstring"):
    """The string's row with dummy ends, dummy rows above and below and a guard ring; the top pads'
    nets run in a channel over the ring and the bottom pads' in one under it."""
    canvas = Canvas(layout, name)
    unit = record.unit
    pitch_x = nm(unit.w) + RES_SPACE
    pitch_y = nm(unit.l) + 2 * RES_PAD_REACH + RES_ROW_GAP
    row = "D" * record.dummies + record.pattern + "D" * record.dummies
    ends = _string_ends(record)
    pins_top, pins_bottom = [], []
    dummy_pads = {"top": [], "bottom": []}
    for level, y in (("low", -pitch_y), ("work", 0), ("high", pitch_y)):
        for column, kind in enumerate(row):
            low, high = draw.rppd_pads(canvas, unit, column * pitch_x, y)
            if level == "work" and kind != "D":
                top_net, bottom_net = ends[column - record.dummies]
                for pad, net, pins in ((high, top_net, pins_top), (low, bottom_net, pins_bottom)):
                    centre = pad.center()
                    canvas.via_stack(centre.x, centre.y)
                    pins.append((net, centre.x, centre.y))
            else:
                dummy_pads["bottom"].append((level, low))
                dummy_pads["top"].append((level, high))

    # every dummy pad on a Metal1 bar to the ring: a dummy row's bar spans the ring, and an end
    # dummy's bar reaches the nearer side
    inner = pya.Box()
    for pads in dummy_pads.values():
        for _, pad in pads:
            inner += pad
    ring = draw.guard_ring(canvas, record.ring, inner.enlarged(1000, 0))
    width = nm(record.ring.width)
    left_x, right_x = ring.left + width // 2, ring.right - width // 2
    middle = ring.center().x
    for pads in dummy_pads.values():
        for level, pad in pads:
            if level != "work":
                canvas.box(draw.METAL1, left_x, pad.bottom, right_x, pad.top)
            elif pad.center().x < middle:
                canvas.box(draw.METAL1, left_x, pad.bottom, pad.right, pad.top)
            else:
                canvas.box(draw.METAL1, pad.left, pad.bottom, right_x, pad.top)
    canvas.label(draw.METAL1, "VSS", left_x, ring.center().y)

    # channels for the working pads, over and under the ring
    top_nets = sorted({net for net, _, _ in pins_top}, key=lambda net: min(x for n, x, _ in pins_top if n == net))
    bottom_nets = sorted({net for net, _, _ in pins_bottom}, key=lambda net: min(x for n, x, _ in pins_bottom if n == net))
    draw.route(canvas, pins_top, top_nets, ring.top + 800, ports=record.taps)
    rows = draw.plan_channel(pins_bottom, bottom_nets, 0)[3]
    draw.route(canvas, pins_bottom, bottom_nets, ring.bottom - 800 - rows * draw.TRACK_PITCH, ports=record.taps)
    _ring_strap(canvas, ring, width)
    return canvas.cell


SOURCE_BUS = 2600  # the supply bus between the two rows, Metal1 to Metal2, over an NWell tie strip
SOURCE_BUS_GAP = 400  # from a row's source bar to the bus
SOURCE_JOIN_PITCH = 1000


def _source_row(canvas, unit, row, nets, gate, supply, columns, y, bus_top):
    """One row of sub-units at the given column x positions; returns the pins, the dummy sheets and
    the extents. Dummies keep their Metal1 sheet for the caller to tie to the supply."""
    pins, sheets, extents = [], [], []
    for kind, xs in zip(row, columns):
        if kind == "D":
            _, sheet = draw.mos_device(canvas, unit, {}, xs, y, dummy=True)
            sheets.append(sheet)
            extents.append(sheet)
        else:
            unit_pins, extent = draw.mos_device(canvas, unit, {"d": nets[kind], "g": gate, "s": supply}, xs, y,
                                                source_bus=bus_top)
            pins += unit_pins
            extents.append(extent)
    return pins, sheets, extents


def intsrc(layout, record, name="intsrc"):
    """Two rows of PMOS sub-units about a shared supply bus, the lower row mirrored, with dummy ends,
    dummy rows, NWell tie strips under the bus and beyond the dummy rows, and a p+ guard ring. The upper row's gates and drains run
    in a channel over the ring and the lower row's in one under it; both channels' tracks are
    joined at the left."""
    canvas = Canvas(layout, name)
    unit = record.unit
    nets = record.nets

    # probe a sub-unit for its extent and pitch
    box = _unit_box(layout, unit, source_bus=-1000)
    pitch_x = box.width() + draw.BLOCK_GAP
    row_pitch = snap(box.height() + 800)
    row = "D" + record.pattern[0] + "D"
    columns = [draw.STACK_OFFSET + draw.PAD // 2 + index * pitch_x for index in range(len(row))]

    # upper row over the bus, lower row drawn alike in a sub-cell and mirrored under it
    y_upper = SOURCE_BUS // 2 + SOURCE_BUS_GAP - box.bottom
    upper_pins, upper_sheets, upper_extents = _source_row(canvas, unit, row, nets, record.gate, record.supply,
                                                          columns, y_upper, SOURCE_BUS // 2)
    lower = Canvas(layout, name + "_lower")
    lower_row = "D" + record.pattern[1] + "D"
    lower_pins, lower_sheets, lower_extents = _source_row(lower, unit, lower_row, nets, record.gate, record.supply,
                                                          columns, y_upper, SOURCE_BUS // 2)
    canvas.cell.insert(pya.CellInstArray(lower.cell.cell_index(), pya.Trans(pya.Trans.M0, 0, 0)))
    flip = lambda b: pya.Box(b.left, -b.top, b.right, -b.bottom)
    lower_pins = [(net, x, -y) for net, x, y in lower_pins]
    lower_sheets = [flip(b) for b in lower_sheets]
    lower_extents = [flip(b) for b in lower_extents]

    # dummy rows above and below
    top_sheets, bottom_sheets = [], []
    for xs in columns:
        _, sheet = draw.mos_device(canvas, unit, {}, xs, y_upper + row_pitch, dummy=True)
        top_sheets.append(sheet)
        _, sheet = draw.mos_device(lower, unit, {}, xs, y_upper + row_pitch, dummy=True)
        bottom_sheets.append(flip(sheet))

    # Metal1 bars at both ends for the end dummies, and the bus over an NWell tie strip
    inner = pya.Box()
    for extent in upper_extents + lower_extents + top_sheets + bottom_sheets:
        inner += extent
    tie_size = 1000
    bars = [pya.Box(x, inner.bottom, x + tie_size, inner.top) for x in (inner.left - 600 - tie_size, inner.right + 600)]
    bus = pya.Box(bars[0].left, -SOURCE_BUS // 2, bars[1].right, SOURCE_BUS // 2)
    draw.via_array(canvas, bus, draw.METAL1, draw.METAL2)
    canvas.pcell("ntap1", {"w": f"{bus.width() / 1000}u", "l": f"{tie_size / 1000}u"}, bus.left, -tie_size // 2)

    # end dummies to the nearer end bar
    for sheet in upper_sheets + lower_sheets:
        bar = bars[0] if sheet.center().x < bus.center().x else bars[1]
        canvas.box(draw.METAL1, min(sheet.left, bar.right - 10), sheet.bottom, max(sheet.right, bar.left + 10),
                   sheet.bottom + 300)

    # NWell tie strips beyond the dummy rows, so no sub-unit is far from a tie (LU.a); the dummy
    # rows drop onto them
    for sheets, sign in ((top_sheets, 1), (bottom_sheets, -1)):
        edge = max(s.top for s in sheets) if sign > 0 else min(s.bottom for s in sheets)
        y = edge + 600 if sign > 0 else edge - 600 - tie_size
        length = snap(bars[1].right - bars[0].left + 160)
        device = canvas.pcell("ntap1", {"w": f"{length / 1000}u", "l": f"{tie_size / 1000}u"}, bars[0].left - 80, y)
        strip = [b.moved(bars[0].left - 80, y) for b in canvas.boxes(device, draw.METAL1)][0]
        for sheet in sheets:
            y0, y1 = (sheet.top - 10, strip.bottom + 10) if sign > 0 else (strip.top - 10, sheet.bottom + 10)
            canvas.box(draw.METAL1, sheet.left, min(y0, y1), sheet.left + 300, max(y0, y1))
        for bar in bars:
            canvas.box(draw.METAL1, bar.left, min(bar.bottom, strip.bottom), bar.right, max(bar.top, strip.top))
        inner += pya.Box(strip.left, y - 240, strip.right, y + tie_size + 240)

    # one NWell over everything, then the p+ ring outside it
    well = pya.Box(bars[0].left - 240, inner.bottom - draw.NWELL_MARGIN, bars[1].right + 240, inner.top + draw.NWELL_MARGIN)
    canvas.box(draw.NWELL, well.left, well.bottom, well.right, well.top)
    ring = draw.guard_ring(canvas, record.ring, well)
    width = nm(record.ring.width)
    canvas.label(draw.METAL1, "VSS", ring.left + width // 2, ring.center().y)
    canvas.label(draw.METAL2, record.supply, bus.left + 600, 0)

    # route both channels, joined at the left, with the diode's drains on the gate's track
    outputs = list(record.outputs.values()) + [record.gate]
    join_x = {net: ring.left - 1000 - index * SOURCE_JOIN_PITCH for index, net in enumerate(outputs)}
    reach = {net: (x - 300, x + 300) for net, x in join_x.items()}
    top_tracks = draw.route(canvas, upper_pins, outputs, ring.top + 800, ports=outputs, reach=reach)
    rows = draw.plan_channel(lower_pins, outputs, 0, reach=reach)[3]
    bottom_tracks = draw.route(canvas, lower_pins, outputs, ring.bottom - 800 - rows * draw.TRACK_PITCH, reach=reach)
    for net, x in join_x.items():
        y_top, y_bottom = top_tracks[net].center().y, bottom_tracks[net].center().y
        canvas.box(draw.METAL3, x - draw.STUB // 2, y_bottom, x + draw.STUB // 2, y_top)
        canvas.cut_pair(draw.METAL2, x, y_top, across=True)
        canvas.cut_pair(draw.METAL2, x, y_bottom, across=True)
    _ring_strap(canvas, ring, width)
    return canvas.cell


RING_TRACK_PITCH = 1400
CML_BAR_EXTRA = 200
RING_BLOCK_GAP = 300
RING_STAGE_ORDER = (1, 3, 2)
RING_MARGIN = 3000
RING_ROW_GAP = 800
RING_GROUP_GAP = 1000
VSS_BUS = 2000
BUS_CLEARANCE = 1250
STRAP_CLEARANCE = 600


def _probe_group(layout, record):
    """Where a pair group's ring lies against the y0 it is drawn at."""
    probe = Canvas(layout, "probe_pair_group")
    _, ring = pair_group(probe, record, {"inp": "a", "inn": "b", "outp": "c", "outn": "d", "tail": "e"})
    layout.delete_cell(probe.cell.cell_index())
    return ring


def _probe_load(layout, record):
    probe = Canvas(layout, "probe_load")
    low, high = draw.rppd_pads(probe, record)
    layout.delete_cell(probe.cell.cell_index())
    return low, high


def _ring_stage_current_ma(record):
    """Design current of one stage in mA, from the 0.7 V swing across one load at 27 C."""
    load_ohms = 260.0 * record.load.l / (record.load.w + 0.006) + 2 * 35.0 / record.load.w
    return 700.0 / load_ohms


def _driver_current_ma(record):
    """The driver's current in mA, its tails taken at a ring tail's current for their width."""
    driver = record.driver
    return _ring_stage_current_ma(record) * (driver.first_tail.w + driver.second_tail.w) / record.tail.w


class _Row:
    """Devices placed left to right at one y; pins collect for the channel."""

    def __init__(self, canvas, y, x, source_bus=None):
        self.canvas, self.y, self.x, self.source_bus = canvas, y, x, source_bus
        self.pins, self.extents = [], []

    def mos(self, device, nets, tied=False):
        xs = self.x + draw.STACK_OFFSET + draw.PAD // 2
        pins, extent = draw.mos_device(self.canvas, device, nets, xs, self.y,
                                       source_bus=self.source_bus if tied else None)
        self.pins.extend(pins)
        self.extents.append(extent)
        self.x = extent.right + RING_BLOCK_GAP
        return extent

    def skip_to(self, x):
        self.x = max(self.x, x)

    def cml(self, pair, tail, sides, source, gate="vbg"):
        """A CML stage's pair sides and tail side by side. The stage's current would lose the
        tail's few tenths of a volt of Vds in a channel track and its stacks of cuts, so the
        pair's source bars are joined to the tail's drain on a Metal2 bar under the row instead.

        sides holds the (drain, gate) nets of each pair side.
        """
        bars = []
        for drain, input_net in sides:
            xs = self.x + draw.STACK_OFFSET + draw.PAD // 2
            pins, extent = draw.mos_device(self.canvas, pair, {"d": drain, "g": input_net, "s": source}, xs, self.y,
                                           source_pin=False)
            self.pins.extend(pins)
            self.extents.append(extent)
            self.x = extent.right + RING_BLOCK_GAP
            bars.append(extent)
        self.mos(tail, {"d": source, "g": gate, "s": "VSS"}, tied=True)
        drain = next(pin for pin in reversed(self.pins) if pin[0] == source)
        self.pins.remove(drain)
        _, drain_x, drain_y = drain

        # via arrays down to each source bar, one Metal2 bar along them, and a riser to the drain
        bottom = bars[0].bottom
        for extent in bars:
            bar = pya.Box(extent.left + 55, bottom, extent.right - draw.PAD // 2 - draw.STACK_OFFSET, bottom + draw.BAR)
            draw.via_array(self.canvas, bar, draw.METAL1, draw.METAL2)
        self.canvas.box(draw.METAL2, bars[0].left + 55, bottom - CML_BAR_EXTRA, drain_x + 145, bottom + draw.BAR)
        self.canvas.box(draw.METAL2, drain_x - 145, bottom - CML_BAR_EXTRA, drain_x + 145, drain_y)


def _draw_ring(layout, record, name, channel_rows):
    canvas = Canvas(layout, name)
    node_p = {1: "s1p", 2: "s2p", 3: "outp"}
    node_n = {1: "s1n", 2: "s2n", 3: "outn"}
    stage_ma = _ring_stage_current_ma(record)
    group_ring = _probe_group(layout, record.pair)
    _, load_high = _probe_load(layout, record.load)
    load_pitch = load_high.width() + draw.STACK_OFFSET + draw.PAD // 2 + 145 + RING_BLOCK_GAP
    slice_width = 2 * load_pitch + RING_GROUP_GAP + group_ring.width() + RING_GROUP_GAP

    # vertical plan, bottom up: bus, tails and capacitors, channel, pair groups, top band, strap
    y_bottom = VSS_BUS + BUS_CLEARANCE
    low_devices = (record.tune, record.tail, record.driver_input, record.driver.second_input, record.driver.second_tail)
    bottom_top = y_bottom + max(nm(d.finger_w) for d in low_devices) + 600
    y_channel = bottom_top + RING_ROW_GAP
    y_groups = y_channel + channel_rows * RING_TRACK_PITCH + RING_ROW_GAP
    group_y0 = y_groups - group_ring.bottom
    y_band = y_groups + group_ring.height() + RING_ROW_GAP + 650
    band_top = y_band + max(nm(d.finger_w) for d in (record.driver_input, record.bias_switch, record.inverter_p)) + 550
    load_y = y_groups + group_ring.height() - load_high.top
    load_y_band = band_top - load_high.top
    total_ma = 3 * stage_ma + stage_ma / record.replica_ratio
    driver_ma = _driver_current_ma(record)
    slices = {stage: RING_MARGIN + index * slice_width for index, stage in enumerate(RING_STAGE_ORDER)}
    right_edge = RING_MARGIN + 3 * slice_width
    driver_x = right_edge

    pins, risers, vdd_pins = [], [], []

    # loads and pair groups in the loop order 1, 3, 2; each load has its node at the low pad
    def load(node, x, body=record.load):
        y = load_y
        if body != record.load:
            y = y_groups + group_ring.height() - _probe_load(layout, body)[1].top
        low, high = draw.rppd_pads(canvas, body, x + draw.STACK_OFFSET + draw.PAD // 2, y)
        node_x = low.left - draw.STACK_OFFSET
        draw.jog(canvas, (node_x, (low.bottom + low.top) // 2), ((low.left + low.right) // 2, (low.bottom + low.top) // 2),
                 draw.METAL1, low.height())
        canvas.via_stack(node_x, (low.bottom + low.top) // 2)
        pins.append((node, node_x, (low.bottom + low.top) // 2))
        risers.append(high)
        return high.right + RING_BLOCK_GAP

    for stage in RING_STAGE_ORDER:
        x = load(node_n[stage], load(node_p[stage], slices[stage])) + RING_GROUP_GAP
        previous = 3 if stage == 1 else stage - 1
        in_p, in_n = (node_n[3], node_p[3]) if stage == 1 else (node_p[previous], node_n[previous])
        group_nets = {"inp": in_p, "inn": in_n, "outp": node_p[stage], "outn": node_n[stage], "tail": f"t{stage}s"}
        group_pins, ring = pair_group(canvas, record.pair, group_nets, x0=x - group_ring.left, y0=group_y0)
        pins.extend(group_pins)
        width = nm(record.pair.ring.width)
        canvas.via_stack(ring.left + width // 2, ring.bottom + width // 2)
        pins.append(("VSS", ring.left + width // 2, ring.bottom + width // 2))

    # driver loads right of the last group, first stage then second, on their own supply
    ring_risers = len(risers)
    x = driver_x
    for node, body in (("dp", record.driver.first_load), ("dn", record.driver.first_load),
                       ("lop", record.driver.second_load), ("lon", record.driver.second_load)):
        x = load(node, x, body)
    right_edge = max(right_edge, x)

    # bottom row: each stage's tail, its output nodes' capacitors and the driver copy
    bottom = _Row(canvas, y_bottom, RING_MARGIN, source_bus=VSS_BUS)
    for stage in RING_STAGE_ORDER:
        bottom.skip_to(slices[stage])
        if stage == 1:
            bottom.mos(record.kick, {"d": "kickm", "g": "kickg", "s": "VSS"}, tied=True)
            bottom.mos(record.kick, {"d": "s1p", "g": "en", "s": "kickm"})
        bottom.mos(record.tail, {"d": f"t{stage}s", "g": "vbg", "s": "VSS"}, tied=True)
        for node in (node_p[stage], node_n[stage]):
            bottom.mos(record.tune, {"d": "vtune", "g": node, "s": "vtune"})
        for bit in range(record.band_bits):
            for node in (node_p[stage], node_n[stage]):
                bottom.mos(record.bank_device(bit), {"d": f"band{bit}", "g": node, "s": f"band{bit}"})
        if stage < 3:
            for node in (node_p[stage], node_n[stage]):
                bottom.mos(record.driver_input, {"d": "VDD", "g": node, "s": f"d{stage}s"})
            bottom.mos(record.driver_tail, {"d": f"d{stage}s", "g": "VSS", "s": "VSS"}, tied=True)
        else:
            bottom.cml(record.driver_input, record.driver_tail, (("dn", "outp"), ("dp", "outn")), "d3s")

    # the replica's tail sits on the bus beside the ring's tails, so it sees their ground
    bottom.skip_to(driver_x)
    bottom.mos(record.replica_input, {"d": "vrep", "g": "VDD", "s": "repm"})
    bottom.mos(record.replica_tail, {"d": "repm", "g": "vb_osc", "s": "VSS"}, tied=True)
    bottom.cml(record.driver.second_input, record.driver.second_tail, (("lon", "dp"), ("lop", "dn")), "d4s")
    pins.extend(bottom.pins)

    # top band over the pair groups, clear of the loads' risers: enable logic over stage 1's
    # group, the replica's loads over stage 3's
    band = _Row(canvas, y_band, slices[1] + 2 * load_pitch + RING_GROUP_GAP)
    well_left = band.x
    band.mos(record.inverter_p, {"d": "enb", "g": "en", "s": "VDD"})
    band.mos(record.bias_switch, {"d": "vbg", "g": "enb", "s": "vb_osc"})
    last = band.mos(record.sense_p, {"d": "kickg", "g": "vbg", "s": "VDD"})
    tie = draw.ntap(canvas, band.x + 400, y_band)
    canvas.via_stack((tie.left + tie.right) // 2, (tie.bottom + tie.top) // 2)
    band.pins.append(("VDD", (tie.left + tie.right) // 2, (tie.bottom + tie.top) // 2))
    well_right = tie.right + 640
    canvas.box(draw.NWELL, well_left - draw.NWELL_MARGIN, min(last.bottom, tie.bottom) - draw.NWELL_MARGIN,
               well_right, max(e.top for e in band.extents) + draw.NWELL_MARGIN)
    band.x = well_right + 700
    band.mos(record.inverter_n, {"d": "enb", "g": "en", "s": "VSS"})
    band.mos(record.bias_switch_n, {"d": "vbg", "g": "en", "s": "vb_osc"})
    band.mos(record.bias_off, {"d": "vbg", "g": "enb", "s": "VSS"})
    band.mos(record.sense_n, {"d": "kickg", "g": "vbg", "s": "VSS"})
    band.skip_to(slices[3] + 2 * load_pitch + RING_GROUP_GAP)
    first, last_pad, string = draw.resistor_string(canvas, record.load, record.replica_ratio,
                                                   band.x + 600, load_y_band, nm(record.load.w) + 1000)
    risers.append(first)
    rep_x = last_pad.left - draw.STACK_OFFSET
    draw.jog(canvas, (rep_x, (last_pad.bottom + last_pad.top) // 2),
             ((last_pad.left + last_pad.right) // 2, (last_pad.bottom + last_pad.top) // 2), draw.METAL1, last_pad.height())
    canvas.via_stack(rep_x, (last_pad.bottom + last_pad.top) // 2)
    pins.append(("vrep", rep_x, (last_pad.bottom + last_pad.top) // 2))
    right_edge = max(right_edge, bottom.x, string.right + RING_BLOCK_GAP)
    if string.right > slices[2]:
        raise RuntimeError("the top band runs into stage 2's loads")

    # band pins on VDD rise to the strap; the rest go down to the channel
    for net, x, y in band.pins:
        (vdd_pins if net == "VDD" else pins).append((net, x, y))

    # channel between the bottom row and the pair groups
    ports = [port for port in record.ports if port not in ("VDD", "VSS", "VDDLO")]
    nets = ["VSS", "VDD", "vtune"] + [f"band{bit}" for bit in range(record.band_bits)]
    nets += ["en", "enb", "vb_osc", "vbg", "kickg", "kickm", "vrep", "repm"]
    nets += ["outp", "outn", "s1p", "s1n", "s2p", "s2n", "t1s", "t2s", "t3s", "d1s", "d2s"]
    nets += ["dp", "dn", "d3s", "lop", "lon", "d4s"]
    nets = [net for net in nets if any(pin[0] == net for pin in pins)]
    partners = {"outn": "outp", "s1n": "s1p", "s2n": "s2p", "dn": "dp", "lon": "lop"}
    vss_x, vdd_x = RING_MARGIN // 3, 2 * RING_MARGIN // 3
    reach = {"VSS": (vss_x - 300, vss_x + 300), "VDD": (vdd_x - 300, vdd_x + 300)}
    options = dict(reach=reach, partners=partners, pitch=RING_TRACK_PITCH, two_layers=True, y_high=y_band - 650)
    rows = draw.plan_channel(pins, nets, y_channel, **options)[3]
    if rows != channel_rows:
        return canvas, rows
    tracks = draw.route(canvas, pins, nets, y_channel, ports=ports, **options)

    # VDD strap over the top band, and the driver's VDDLO strap beside it
    ring_end = driver_x - RING_GROUP_GAP
    widths = [draw.strap_width(total_ma, (ring_end - vdd_x + 300) / 1000, SUPPLY_DROP_MV, draw.METAL3),
              draw.strap_width(driver_ma, (right_edge - driver_x) / 1000, SUPPLY_DROP_MV, draw.METAL3)]
    strap_y = band_top + STRAP_CLEARANCE + max(widths) // 2
    (vdd_strap, *_), width = draw.strap(canvas, (vdd_x - 300, strap_y), (ring_end, strap_y), total_ma,
                                        SUPPLY_DROP_MV, metals=(draw.METAL3, draw.METAL4))
    (driver_strap, *_), _ = draw.strap(canvas, (driver_x, strap_y), (right_edge, strap_y), driver_ma,
                                       SUPPLY_DROP_MV, metals=(draw.METAL3, draw.METAL4))
    for index, pad in enumerate(risers):
        strap = vdd_strap if index < ring_risers else driver_strap
        riser = pya.Box(pad.left, pad.bottom, pad.right, strap.top)
        canvas.box(draw.METAL1, riser.left, riser.bottom, riser.right, riser.top)
        draw.via_array(canvas, pya.Box(riser.left, strap.bottom, riser.right, strap.top), draw.METAL1, draw.METAL3)
    for _, x, y in vdd_pins:
        canvas.box(draw.METAL3, x - draw.STUB // 2, y, x + draw.STUB // 2, vdd_strap.bottom + 10)
    canvas.label(draw.METAL3, "VDD", (vdd_strap.left + vdd_strap.right) // 2, strap_y)
    canvas.label(draw.METAL3, "VDDLO", (driver_strap.left + driver_strap.right) // 2, strap_y)

    # VDD track up to the strap on Metal4, over the tracks above it
    vdd_y = (tracks["VDD"].bottom + tracks["VDD"].top) // 2
    canvas.box(draw.METAL4, vdd_x - draw.STUB // 2, vdd_y, vdd_x + draw.STUB // 2, vdd_strap.top)
    draw.via_array(canvas, pya.Box(vdd_x - 300, vdd_strap.bottom, vdd_x + 300, vdd_strap.top), draw.METAL3, draw.METAL4)
    canvas.cut_pair(draw.METAL3, vdd_x, vdd_y)

    # VSS bus under the bottom row, Metal1 to Metal3, and the VSS track down to it on Metal2
    bus = pya.Box(vss_x - 300, 0, right_edge, VSS_BUS)
    draw.via_array(canvas, bus, draw.METAL1, draw.METAL3)
    vss_y = (tracks["VSS"].bottom + tracks["VSS"].top) // 2
    canvas.box(draw.METAL2, vss_x - draw.STUB // 2, bus.top - 10, vss_x + draw.STUB // 2, vss_y)
    canvas.cut_pair(draw.METAL2, vss_x, vss_y)

    # outer ring, joined to the bus along its bottom side
    outer = draw.guard_ring(canvas, record.ring, canvas.cell.bbox())
    width = nm(record.ring.width)
    canvas.box(draw.METAL1, bus.left, outer.bottom + width // 2, bus.right, bus.bottom + 10)
    canvas.label(draw.METAL1, "VSS", (bus.left + bus.right) // 2, VSS_BUS // 2)
    return canvas, rows


def ring(layout, record, name="ring"):
    """The ring as a compact block: the three pair groups side by side over a channel, the tails
    and node capacitors under it, and the loads, driver copies, enable logic and replica in a band
    over the pair groups, under the VDD strap. The VSS bus runs along the bottom.

    The channel's height is found by a first drawing, then the cell is drawn again to fit it.
    """
    return _fit_channel(_draw_ring, layout, record, name, "ring")


def _fit_channel(draw_cell, layout, record, name, what):
    """Draw a cell once to count its channel's rows, then again with that many."""
    canvas, rows = draw_cell(layout, record, name, 0)
    layout.delete_cell(canvas.cell.cell_index())
    canvas, drawn = draw_cell(layout, record, name, rows)
    if drawn != rows:
        raise RuntimeError(f"the {what}'s channel needs {drawn} rows after {rows} were planned")
    return canvas.cell


COMPARATOR_BAR_GAP = 400  # from a row's source bars to its supply bus
COMPARATOR_BUS = 300  # the NMOS row's VSS bus on Metal1, joined to the outer ring
COMPARATOR_CHANNEL_GAP = 300
COMPARATOR_TIE_GAP = 400  # from the channel to the NWell ties, so the plates' landings clear its top row
COMPARATOR_WELL_GAP = 400  # from an NWell to a p+ ring, over NW.f
NWELL_TIE = 1000  # ntap1 height (NBL.a)
PLATE_DROP = 1200  # from a MIM's bottom edge down to its plates' landings
PLATE_ISLAND = 620  # TopVia1 with its Metal5 enclosure (TV1.c)
PLATE_SPREAD = 1150  # between the two landings of a coupling capacitor
MIM_SPACE = 600  # MIM.b
NARROW_FINGER = 400
DRAIN_PAD = 330  # tall enough with a narrow finger's strip for M1.d
GATE_STUB_SHIFT = 700  # clears the drain column's landing pads by a track's width
OUTPUT_STRAP = 260  # narrower than a bar, so it clears the switch's gate stack by M2.b


def _island(canvas, x, y):
    """A Metal5 island with a TopVia1 over it and a Metal3 landing under it."""
    half = PLATE_ISLAND // 2
    canvas.centred(draw.TOPVIA1, x, y, TV1)
    draw.via_array(canvas, pya.Box(x - half, y - half, x + half, y + half), draw.METAL3, draw.METAL5)


def _top_tab(canvas, mim, x):
    """A TopMetal1 tab from a top plate down to an island under the MIM; returns the island's centre."""
    y = mim.bottom - PLATE_DROP
    canvas.box(draw.TOPMETAL1, x - TM1_MIN // 2, y - TV1 // 2 - TV1_ENCLOSURE, x + TM1_MIN // 2, mim.bottom + 10)
    _island(canvas, x, y)
    return x, y


def _bottom_tab(canvas, mim, x):
    """A Metal5 tab from a bottom plate down to a Metal3 landing under the MIM, which may lie up to
    half an island past the plate's side; returns the landing."""
    y = mim.bottom - PLATE_DROP
    half = PLATE_ISLAND // 2
    canvas.box(draw.METAL5, x - half, y - half, x + half, mim.bottom - CMIM_M5_MARGIN + 10)
    draw.via_array(canvas, pya.Box(x - half, y - half, x + half, y + half), draw.METAL3, draw.METAL5)
    return x, y


def _coupling_cap(canvas, record, x, y):
    """A small cap_cmim with its lower left MIM corner at (x, y), its TopMetal1 widened to TM1.a;
    returns the MIM box."""
    mim = draw.cmim_unit(canvas, record, x, y)
    grow = max(0, (TM1_MIN - mim.width()) // 2)
    if grow:
        plate = mim.enlarged(grow, grow)
        canvas.box(draw.TOPMETAL1, plate.left, plate.bottom, plate.right, plate.top)
    return mim


def _input_halves(record, height):
    """The Cmim of each of two equal pieces, height (nm) tall, that make up the input capacitor."""
    return rec.Cmim(snap(nm(record.w) * nm(record.l) / 2 / height) / 1000, height / 1000)


def _input_width(record, height):
    """The input capacitor's pieces side by side, in nm."""
    return 2 * nm(_input_halves(record, height).w) + MIM_SPACE


def _piece_height(record, level, width_rest, height_rest):
    """The pieces' height (nm) that gives the smallest cell. Up to level the input capacitor only
    widens the cell; above it the whole cell grows taller. width_rest and height_rest are the cell's
    size less the pieces."""
    low = nm(rec.CMIM_MIN_UM)
    high = max(low, nm(max(record.w, record.l)))

    def cell(height):
        return (width_rest + _input_width(record, height)) * (height_rest + max(0, height - level))

    return min(range(low, high + 1, 10 * draw.GRID), key=cell)


def _input_cap(canvas, record, x, y, height):
    """The input capacitor in two equal pieces side by side under one TopMetal1 plate, height (nm)
    tall. Returns the box over the pieces, the top plate's landing at the left and the bottom plate's
    landing at the right. LVS merges the pieces, whose area is the record's within 0.1%.
    """
    half = _input_halves(record, height)
    pieces = []
    for _ in range(2):
        pieces.append(draw.cmim_unit(canvas, half, pieces[-1].right + MIM_SPACE if pieces else x, y))
    every = pya.Box()
    for piece in pieces:
        every += piece

    # cover the pieces with one top plate, flush with the tab under the first
    first = pieces[0]
    grow = max(0, (TM1_MIN - first.width()) // 2)
    plate = every.enlarged(CMIM_TM1_MARGIN, CMIM_TM1_MARGIN)
    plate.left = min(plate.left, first.left - grow)
    plate.bottom = min(plate.bottom, first.bottom - grow)
    canvas.box(draw.TOPMETAL1, plate.left, plate.bottom, plate.right, plate.top)
    top = _top_tab(canvas, first, plate.left + TM1_MIN // 2)
    bottom = _bottom_tab(canvas, pieces[-1], pieces[-1].right)
    return every, top, bottom


def _take_pins(row, start, *nets):
    """Remove the pins of nets that row gained from index start; returns them as (x, y) in order."""
    taken = [pin for pin in row.pins[start:] if pin[0] in nets]
    for pin in taken:
        row.pins.remove(pin)
    return [(x, y) for _, x, y in taken]


def _trim_stack(canvas, x, y):
    """Erase the Via2 cuts and Metal3 pad of a drain's stack at (x, y)."""
    footprint = pya.Box(x - draw.PAD // 2, y - draw.PAIR_PAD // 2, x + draw.PAD // 2, y + draw.PAIR_PAD // 2)
    for spec in (draw.VIA2, draw.METAL3):
        shapes = canvas.cell.shapes(canvas.layer(spec))
        for shape in [s for s in shapes.each() if s.bbox().inside(footprint)]:
            shapes.erase(shape)


def _wire_stage(canvas, nrow, prow, starts, gate, drain, landing):
    """Join a stage's inverter and feedback switch off the channel, the gate net on a Metal3 column at
    the inverter's gates and the drain net on one at the switch's drains, so the two never run side by
    side. Returns the foot of the drain column.
    """
    n_gate, n_drain, n_source, n_switch = _take_pins(nrow, starts[0], gate, drain)
    p_gate, p_drain, p_source, p_switch = _take_pins(prow, starts[1], gate, drain)

    # run the gate column from the switch sources up to the PMOS gate
    x_gate = n_gate[0]
    draw.jog(canvas, (x_gate, n_source[1]), p_gate, draw.METAL3, draw.STUB, "vertical first")
    draw.jog(canvas, (x_gate, n_source[1]), n_source, draw.METAL3, draw.STUB)
    draw.jog(canvas, (x_gate, p_source[1]), p_source, draw.METAL3, draw.STUB)

    # reach the capacitor's landing on Metal4, a layer further from the NWell tie's VDD
    canvas.cut_pair(draw.METAL3, x_gate, landing[1])
    draw.jog(canvas, landing, (x_gate, landing[1]), draw.METAL4, draw.STUB)

    # Join each inverter drain to its switch drain on Metal2. The drains' Metal3 pads would only
    # face the gate column, so they go.
    for point in (n_drain, p_drain):
        _trim_stack(canvas, *point)
    draw.jog(canvas, n_drain, n_switch, draw.METAL2, draw.BAR)
    draw.jog(canvas, p_drain, p_switch, draw.METAL2, draw.BAR)

    # run the drain column between the switch drains
    draw.jog(canvas, n_switch, p_switch, draw.METAL3, draw.STUB)

    # move the switch gates' channel stubs away from the drain column
    for row in (nrow, prow):
        net, x, y = row.pins[-1]
        draw.jog(canvas, (x, y), (x + GATE_STUB_SHIFT, y), draw.METAL3, draw.STUB)
        row.pins[-1] = (net, x + GATE_STUB_SHIFT, y)
    return n_switch


def _wire_output(canvas, nrow, prow, starts, net, column):
    """Feed an output inverter's gates from a stage's drain column on Metal2, one strap at each
    gate's height, so no column of its own runs beside its drain's."""
    n_gate, = _take_pins(nrow, starts[0], net)
    p_gate, = _take_pins(prow, starts[1], net)
    x = column[0]
    draw.jog(canvas, column, (x, p_gate[1]), draw.METAL3, draw.STUB)
    for gate in (n_gate, p_gate):
        canvas.cut_pair(draw.METAL2, x, gate[1])
        draw.jog(canvas, (x, gate[1]), gate, draw.METAL2, OUTPUT_STRAP)


def _draw_comparator(layout, record, name, channel_rows):
    canvas = Canvas(layout, name)
    unit = _unit_box(layout, record.control_n, source_bus=-1000)
    pitch = unit.width() + RING_BLOCK_GAP
    drop = -unit.bottom
    strap = unit.top - nm(record.control_n.finger_w)
    n_devices = (record.control_n, record.input_switch, record.stage_n, record.feedback_n, record.output_n)
    p_devices = (record.control_p, record.stage_p, record.feedback_p, record.output_p)

    # plan the rows bottom up: VSS bus, NMOS row, channel, NWell ties, PMOS row and capacitors
    y_n = COMPARATOR_BAR_GAP + drop
    y_channel = y_n + max(nm(d.finger_w) for d in n_devices) + strap + COMPARATOR_CHANNEL_GAP
    y_tie = y_channel + channel_rows * draw.TRACK_PITCH + COMPARATOR_TIE_GAP
    y_p = y_tie + NWELL_TIE + COMPARATOR_BAR_GAP + drop
    mim_bottom = y_tie + PLATE_DROP
    join_low, join_high = y_tie + 130, y_tie + NWELL_TIE - 130
    nrow = _Row(canvas, y_n, 0, source_bus=0)
    prow = _Row(canvas, y_p, 0, source_bus=y_tie + NWELL_TIE - 100)

    def place(row, device, nets, tied=False):
        row.mos(device, nets, tied)

        # pad the drain; a narrow finger's strip alone is under M1.d
        if nm(device.finger_w) < NARROW_FINGER:
            _, x, y = next(pin for pin in reversed(row.pins) if pin[0] == nets["d"])
            canvas.centred(draw.METAL1, x, y, 290, DRAIN_PAD)

    def inverter(device_n, device_p, gate, drain):
        place(nrow, device_n, {"d": drain, "g": gate, "s": "VSS"}, tied=True)
        place(prow, device_p, {"d": drain, "g": gate, "s": "VDD"}, tied=True)

    # place the control chain, rst first, so azd and azdb end beside the input switches
    chain = ("rst", "rstb", "azf", "azfb", "azd", "azdb")
    for index in range(len(chain) - 1):
        inverter(record.control_n, record.control_p, chain[index], chain[index + 1])
    left_end = prow.extents[-1].right

    # place the input switches under the input capacitor
    place(nrow, record.input_switch, {"d": "pl", "g": "azd", "s": "inn"})
    place(nrow, record.input_switch, {"d": "pl", "g": "azdb", "s": "inp"})

    # size the input capacitor's pieces
    width, gap = nm(record.ring.width), nm(record.ring.gap)
    cap_slot = max(pitch, nm(record.second_cap.w) + 2 * CMIM_M5_MARGIN + RING_BLOCK_GAP) if record.stages > 1 else 0
    devices = 2 * record.stages + record.output_inverters
    margin = draw.NWELL_MARGIN + COMPARATOR_WELL_GAP
    width_rest = left_end + devices * pitch + (record.stages - 1) * cap_slot + 2 * (gap + width + margin)
    width_rest += 2 * (margin + width)
    p_top = y_p + max(nm(d.finger_w) for d in p_devices) + strap + draw.NWELL_MARGIN
    level = p_top - mim_bottom - gap - width
    height_rest = p_top + COMPARATOR_BUS + COMPARATOR_WELL_GAP + 2 * width
    height = _piece_height(record.first_cap, level, width_rest, height_rest)

    # draw it in a ring of its own, clear of both NWells
    ring_left = left_end + margin
    first, pl_tap, g1_tap = _input_cap(canvas, record.first_cap, ring_left + width + gap, mim_bottom, height)
    inner = draw.guard_ring(canvas, record.ring, first)
    cap_pins = [("pl", *pl_tap)]

    # Stack the ring's left side up to Metal4 as a shield. azd and azdb pass 2 um from the bottom
    # plate and move after it floats; the wall halves their coupling and evens it out.
    wall = pya.Box(inner.left, join_high + COMPARATOR_WELL_GAP, inner.left + width, inner.top - width)
    draw.via_array(canvas, wall, draw.METAL1, draw.METAL4)

    right_start = inner.right + margin
    if nrow.x > right_start:
        raise RuntimeError("the input switches run past the input capacitor's ring")

    # place the stages, each later one after its coupling capacitor's slot
    x = right_start
    previous = "pl"
    landing = g1_tap
    for stage in range(1, record.stages + 1):
        gate, drain = f"g{stage}", f"o{stage}"
        if stage > 1:
            cap = record.second_cap
            mim = _coupling_cap(canvas, cap, x + (cap_slot - RING_BLOCK_GAP - nm(cap.w)) // 2, mim_bottom)
            top = _top_tab(canvas, mim, mim.center().x)
            landing = _bottom_tab(canvas, mim, mim.center().x + PLATE_SPREAD)
            cap_pins.append((previous, *top))
            x += cap_slot
        nrow.skip_to(x)
        prow.skip_to(x)
        starts = len(nrow.pins), len(prow.pins)
        inverter(record.stage_n, record.stage_p, gate, drain)

        # The switch's source takes the gate's net, so the stage's two nets keep to either side of it.
        place(nrow, record.feedback_n, {"d": drain, "g": "azf", "s": gate})
        place(prow, record.feedback_p, {"d": drain, "g": "rstb", "s": gate})
        column = _wire_stage(canvas, nrow, prow, starts, gate, drain, landing)
        if stage < record.stages:
            nrow.pins.append((drain, *column))
        x = max(nrow.x, prow.x)
        previous = drain

    # place the output inverters, the first fed from the last stage's column
    for drain in ["ob"] * (record.output_inverters - 1) + ["out"]:
        starts = len(nrow.pins), len(prow.pins)
        inverter(record.output_n, record.output_p, previous, drain)
        if previous == f"o{record.stages}":
            _wire_output(canvas, nrow, prow, starts, previous, column)
        previous = drain
    right_end = prow.extents[-1].right

    # route the rest in the channel, the control lines last
    pins = nrow.pins + prow.pins + cap_pins
    outputs = [f"o{stage}" for stage in range(1, record.stages)] + ["ob", "out"]
    nets = ["pl"] + outputs + ["inp", "inn", "rst", "azfb", "azd", "azdb", "azf", "rstb"]
    nets = [net for net in nets if any(pin[0] == net for pin in pins)]
    rows = draw.plan_channel(pins, nets, y_channel)[3]
    if rows != channel_rows:
        return canvas, rows
    draw.route(canvas, pins, nets, y_channel, ports=("inp", "inn", "out", "rst"))

    # draw the VSS bus
    bus = canvas.box(draw.METAL1, 0, -COMPARATOR_BUS, nrow.extents[-1].right, 0)

    # tie both PMOS groups' NWells, joined on Metal2 under the input capacitor's ring
    ties = []
    for start, end in ((0, left_end), (right_start, right_end)):
        length = snap(end - start)
        device = canvas.pcell("ntap1", {"w": f"{length / 1000}u", "l": f"{NWELL_TIE / 1000}u"}, start, y_tie)
        ties.append([b.moved(start, y_tie) for b in canvas.boxes(device, draw.METAL1)][0])
        top = max(e.top for e in prow.extents if start <= e.left < end)
        canvas.box(draw.NWELL, start - draw.NWELL_MARGIN, y_tie - 240, end + draw.NWELL_MARGIN, top + draw.NWELL_MARGIN)
    left_tie, right_tie = ties
    draw.via_array(canvas, pya.Box(left_tie.right - 1000, join_low, left_tie.right, join_high), draw.METAL1, draw.METAL2)
    draw.via_array(canvas, pya.Box(right_tie.left, join_low, right_tie.left + 1000, join_high), draw.METAL1, draw.METAL2)
    canvas.box(draw.METAL2, left_tie.right - 1000, join_low, right_tie.left + 1000, join_high)
    canvas.label(draw.METAL1, "VDD", left_tie.left + 400, (left_tie.bottom + left_tie.top) // 2)

    # Ring everything, the bottom side under the VSS bus. Elsewhere the ring faces only NWell and the
    # inner ring, so it comes closer than the record's gap.
    extent = canvas.cell.bbox()
    reach = gap - COMPARATOR_WELL_GAP
    outer = draw.guard_ring(canvas, record.ring, pya.Box(extent.left + reach, bus.bottom + gap,
                                                         extent.right - reach, extent.top - reach))
    middle = inner.center().x
    canvas.box(draw.METAL1, middle - 300, inner.top - width // 2, middle + 300, outer.top - width // 2)
    canvas.label(draw.METAL1, "VSS", outer.left + width // 2, outer.center().y)
    return canvas, rows


def comparator(layout, record, name="comparator"):
    """The auto-zeroed comparator in one band: the control chain at the left, the input switches under
    the input capacitor, then the stages with their coupling capacitors and the output inverters.
    NMOS below the channel, PMOS and the capacitors above it; the input capacitor has a ring of its own.

    The channel's height is found by a first drawing, then the cell is drawn again to fit it.
    """
    return _fit_channel(_draw_comparator, layout, record, name, "comparator")


BUILDERS = {"diffpair": diffpair, "guardring": guardring, "dummyrow": dummyrow, "mirror": mirror,
            "caparray": caparray, "resstring": resstring, "ring": ring, "intcap": caparray,
            "intsrc": intsrc, "comparator": comparator}
