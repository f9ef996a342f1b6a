# Device blocks, tracks and guard rings

import pya

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
MIM = (36, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
            TOPMETAL1: (126, 25)}
PIN_SHAPE = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2),
             TOPMETAL1: (126, 2)}

# metal stack, lowest first, with the cut above each metal
METALS = (METAL1, METAL2, METAL3, METAL4, METAL5)
CUT_ABOVE = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}

# sheet resistance in ohm/sq and least width in nm, as Magic extracts them
SHEET_OHMS = {METAL1: 0.110, METAL2: 0.088, METAL3: 0.088, METAL4: 0.088, METAL5: 0.088}
MIN_WIDTH = {METAL1: 160, METAL2: 200, METAL3: 200, METAL4: 200, METAL5: 200}
WIDE_SPACE = 600

# geometry in nm
GRID = 5
CONTACT = 160
CONTACT_PITCH = 420
VIA = 190
SPACE_CUT = 220
PAIR_OFFSET = 205
PAIR_PAD = 700
STUB = 260
PAD = 400
TRACK = 300
TRACK_PITCH = 700
BAR = 300
BLOCK_GAP = 600
STACK_OFFSET = 600


def nm(um):
    return int(round(um * 1000 / GRID)) * GRID


def snap(value):
    return int(round(value / GRID)) * GRID


class Canvas:
    """A cell under construction with the kit layers at hand."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        box = pya.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def centred(self, spec, x, y, width, height=None):
        height = width if height is None else height
        return self.box(spec, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer(PIN_TEXT[spec])).insert(pya.Text(text, pya.Trans(snap(x), snap(y))))

    def pcell(self, name, params, x=0, y=0):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"the SG13_dev library has no PCell {name}; is KLAYOUT_PATH set to the kit?")
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(snap(x), snap(y))))
        return device

    def boxes(self, cell, spec):
        """Distinct boxes of one layer in a cell; the pmos PCell draws some shapes twice."""
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        found = {}
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                box = shape.bbox()
                found[(box.left, box.bottom, box.right, box.top)] = box
        return sorted(found.values(), key=lambda b: (b.left, b.bottom))

    def cut_pair(self, lower, x, y, across=False):
        """Two cuts one above the other from metal lower to the next, with a pad on each metal;
        side by side when across is set, for a landing on a track at a tight pitch.

        Every landing takes two cuts, because one cut is 9 ohm and a ring node's current passes it.
        """
        upper = METALS[METALS.index(lower) + 1]
        for offset in (-PAIR_OFFSET, PAIR_OFFSET):
            self.centred(CUT_ABOVE[lower], x + (offset if across else 0), y + (0 if across else offset), VIA)
        if across:
            self.centred(lower, x, y, PAIR_PAD, PAD)
            self.centred(upper, x, y, PAIR_PAD, PAD)
        else:
            self.centred(lower, x, y, 290 if lower == METAL1 else PAD, PAIR_PAD)
            self.centred(upper, x, y, PAD, PAIR_PAD)

    def via_stack(self, x, y, top=3):
        """Via1 from Metal1 up, and Via2 to Metal3 when top is 3, two cuts at each level."""
        self.cut_pair(METAL1, x, y)
        if top >= 3:
            self.cut_pair(METAL2, x, y)


CUT_ENCLOSURE = 50
CUT_SPACE_ARRAY = 290


def cut_positions(low, high, pitch_space):
    """Centres of as many cuts as fit between low and high (nm), the spare room split evenly."""
    room = high - low - 2 * CUT_ENCLOSURE
    if room < VIA:
        return []
    count = (room - VIA) // (VIA + pitch_space) + 1
    used = count * VIA + (count - 1) * pitch_space
    start = low + CUT_ENCLOSURE + (room - used) // 2 + VIA // 2
    return [snap(start + index * (VIA + pitch_space)) for index in range(count)]


def via_array(canvas, box, bottom=METAL1, top=METAL3):
    """Fill box (nm) with cut arrays from bottom metal to top metal, with every metal over box.

    Arrays of more than three cuts both ways keep the wider space in one direction (V1.b1).
    Returns the number of cuts at each level; a box too small for one cut is an error.
    """
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    if len(levels) < 2:
        raise ValueError(f"a via array needs two metals, got {bottom} to {top}")
    xs = cut_positions(box.left, box.right, SPACE_CUT)
    ys = cut_positions(box.bottom, box.top, SPACE_CUT)
    if len(xs) > 3 and len(ys) > 3:
        ys = cut_positions(box.bottom, box.top, CUT_SPACE_ARRAY)
    if not xs or not ys:
        raise ValueError(f"box {box} is too small for one cut")
    for metal in levels:
        canvas.box(metal, box.left, box.bottom, box.right, box.top)
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        for cx in xs:
            for cy in ys:
                canvas.centred(cut, cx, cy, VIA)
    return [len(xs) * len(ys)] * (len(levels) - 1)


def strap_width(current_ma, length_um, drop_mv, metal):
    """Width in nm for a strap of one metal that carries current_ma over length_um within drop_mv.

    The whole current is taken at the far end, which is the worst case for a load spread along it.
    """
    if current_ma < 0 or length_um <= 0 or drop_mv <= 0:
        raise ValueError(f"strap needs a current, a length and a drop above zero, got {current_ma} mA, {length_um} um, {drop_mv} mV")
    squares = drop_mv / (current_ma * SHEET_OHMS[metal]) if current_ma else float("inf")
    width = length_um / squares * 1000

    # round up to an even number of grid steps, so that both edges of a centred strap stay on grid
    steps = -(-max(MIN_WIDTH[metal], width) // (2 * GRID))
    return int(steps * 2 * GRID)


def strap(canvas, start, end, current_ma, drop_mv, metals=(METAL3, METAL4), max_width=6000):
    """A straight strap from start to end (nm points on one axis) on the lowest metal of metals
    whose width stays under max_width; where none does, the same width on every metal of metals.

    Returns the boxes drawn and the width.
    """
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise ValueError("a strap runs along one axis")
    length_um = max(abs(x1 - x0), abs(y1 - y0)) / 1000
    chosen = None
    for metal in metals:
        width = strap_width(current_ma, length_um, drop_mv, metal)
        if width <= max_width:
            chosen = [metal]
            break
    if chosen is None:
        # parallel metals share the current
        chosen = list(metals)
        width = strap_width(current_ma / len(metals), length_um, drop_mv, metals[0])
    half = width // 2
    boxes = []
    for metal in chosen:
        if y0 == y1:
            boxes.append(canvas.box(metal, min(x0, x1), y0 - half, max(x0, x1), y0 + half))
        else:
            boxes.append(canvas.box(metal, x0 - half, min(y0, y1), x0 + half, max(y0, y1)))
    return boxes, width


def jog(canvas, start, end, metal, width, corner="horizontal first"):
    """A short point-to-point route: one or two straight pieces on one metal from start to end."""
    (x0, y0), (x1, y1) = start, end
    half = width // 2
    if corner == "horizontal first":
        bend = (x1, y0)
    else:
        bend = (x0, y1)
    pieces = []
    for (ax, ay), (bx, by) in (((x0, y0), bend), (bend, (x1, y1))):
        if (ax, ay) == (bx, by):
            continue
        pieces.append(canvas.box(metal, min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half))
    return pieces


NWELL_MARGIN = 320


def mos_device(canvas, record, nets, x=0, y=0, dummy=False, source_bus=None, source_pin=True):
    """One kit transistor with its gate strap, source bar and drain bar.

    nets maps d, g, s to net names. The source stub sits left of the device and the gate stub
    right of it, so that three Metal3 stubs fit even a single finger. With source_bus (a y in nm
    below the device) the source bar drops on Metal1 to that bus instead of taking a stub, so
    that a supply current passes no single cut. Without source_pin the source bar takes no stub
    either, and the caller joins it. A PMOS gets an NWell over its whole block; its tie is the
    caller's.
    """
    params = {"w": f"{record.w}u", "l": f"{record.l}u", "ng": record.fingers}
    device = canvas.pcell("pmos" if record.is_pmos else "nmos", params, x, y)
    strips = [b.moved(x, y) for b in canvas.boxes(device, METAL1)]
    fingers = [b.moved(x, y) for b in canvas.boxes(device, GATPOLY)]
    active = [b.moved(x, y) for b in canvas.boxes(device, ACTIV)]
    if len(strips) != record.fingers + 1 or len(fingers) != record.fingers:
        raise RuntimeError(f"the {params} PCell drew {len(strips)} strips and {len(fingers)} gates")
    top = max(b.top for b in active)
    bottom = min(b.bottom for b in active)
    left = min(b.left for b in active)
    right = max(b.right for b in active)

    # gate strap over the fingers
    strap_y0, strap_y1 = top + 250, top + 550
    centres = [(f.left + f.right) // 2 for f in fingers]
    for f in fingers:
        canvas.box(GATPOLY, f.left, f.top - 10, f.right, strap_y0 + 10)
    canvas.box(GATPOLY, centres[0] - 150, strap_y0, centres[-1] + 150, strap_y1)
    contact_y = (strap_y0 + strap_y1) // 2
    for cx in centres:
        canvas.centred(CONT, cx, contact_y, CONTACT)
    gate_x = right + STACK_OFFSET
    canvas.box(METAL1, centres[0] - 80, contact_y - 130, gate_x + 145, contact_y + 130)

    # source bar under the even strips
    sources = strips[0::2]
    drains = strips[1::2]
    bar_y1 = bottom - 350
    bar_y0 = bar_y1 - BAR
    source_x = left - STACK_OFFSET
    for strip in sources:
        canvas.box(METAL1, strip.left, bar_y1 - 10, strip.right, strip.bottom + 10)
    canvas.box(METAL1, source_x - 145, bar_y0, sources[-1].right, bar_y1)

    if dummy:
        # every terminal on one Metal1 sheet; the caller ties it to the ring
        sheet = canvas.box(METAL1, source_x - 145, bar_y0, gate_x + 145, strap_y1)
        return [], sheet

    # drain bar on Metal2 over the odd strips
    drain_y = (top + bottom) // 2
    for strip in drains:
        cx = (strip.left + strip.right) // 2
        canvas.centred(METAL1, cx, drain_y, 290, 230)
        canvas.centred(VIA1, cx, drain_y, VIA)
    drain_x = [(s.left + s.right) // 2 for s in drains]
    bar_left = min(drain_x[0] - 145, (drain_x[0] + drain_x[-1]) // 2 - PAD // 2)
    bar_right = max(drain_x[-1] + 145, (drain_x[0] + drain_x[-1]) // 2 + PAD // 2)
    canvas.box(METAL2, bar_left, drain_y - 200, bar_right, drain_y + 200)

    # stubs
    drain_stub = drain_x[len(drain_x) // 2] if len(drain_x) > 1 else drain_x[0]
    canvas.via_stack(gate_x, contact_y)
    canvas.cut_pair(METAL2, drain_stub, drain_y)
    pins = [(nets["g"], gate_x, contact_y), (nets["d"], drain_stub, drain_y)]
    if source_bus is None and source_pin:
        canvas.via_stack(source_x, (bar_y0 + bar_y1) // 2)
        pins.insert(0, (nets["s"], source_x, (bar_y0 + bar_y1) // 2))
    elif source_bus is not None:
        canvas.box(METAL1, source_x - 145, source_bus, sources[-1].right, bar_y1)
    extent = pya.Box(source_x - PAD // 2, bar_y0, gate_x + PAD // 2, strap_y1)
    if record.is_pmos:
        canvas.box(NWELL, extent.left - NWELL_MARGIN, extent.bottom - NWELL_MARGIN,
                   extent.right + NWELL_MARGIN, extent.top + NWELL_MARGIN)
    return pins, extent


def rppd_pads(canvas, record, x=0, y=0):
    """Place one straight rppd and return its low and high Metal1 pads (nm)."""
    device = canvas.pcell("rppd", {"w": f"{record.w}u", "l": f"{record.l}u"}, x, y)
    pads = [b.moved(x, y) for b in canvas.boxes(device, METAL1)]
    if len(pads) != 2:
        raise RuntimeError(f"the rppd PCell drew {len(pads)} terminal pads")
    return sorted(pads, key=lambda b: b.bottom)


def resistor_string(canvas, record, count, x=0, y=0, pitch=2000):
    """count rppd units side by side, joined in series by Metal1 links at alternate ends.

    Returns the first unit's high pad, the last unit's free pad and the string's extent. The
    string starts and ends at the high pads when count is even.
    """
    pads = [rppd_pads(canvas, record, x + index * pitch, y) for index in range(count)]
    for index in range(count - 1):
        end = 0 if index % 2 == 0 else 1
        left, right = pads[index][end], pads[index + 1][end]
        canvas.box(METAL1, left.left, left.bottom, right.right, left.top)
    last = pads[-1][1] if count % 2 == 0 else pads[-1][0]
    extent = pya.Box(pads[0][0].left, pads[0][0].bottom, pads[-1][1].right, pads[-1][1].top)
    return pads[0][1], last, extent


def cmim_unit(canvas, record, x=0, y=0):
    """One cap_cmim with its MIM's lower left corner at (x, y); returns the MIM box (nm)."""
    device = canvas.pcell("cmim", {"w": f"{record.w}u", "l": f"{record.l}u"}, x, y)
    found = [b.moved(x, y) for b in canvas.boxes(device, MIM)]
    if len(found) != 1:
        raise RuntimeError(f"the cmim PCell drew {len(found)} MIM boxes")
    return found[0]


def ntap(canvas, x, y, size=1000):
    """A 1 um n+ well tie; returns its Metal1 box."""
    device = canvas.pcell("ntap1", {"w": f"{size / 1000}u", "l": f"{size / 1000}u"}, x, y)
    return [b.moved(x, y) for b in canvas.boxes(device, METAL1)][0]


def rppd_device(canvas, record, nets, x=0, y=0):
    """One straight rppd; p at the top pad, n at the bottom pad."""
    low, high = rppd_pads(canvas, record, x, y)
    low_y = (low.bottom + low.top) // 2
    high_y = (high.bottom + high.top) // 2
    low_x = low.left - STACK_OFFSET
    high_x = (high.left + high.right) // 2
    canvas.box(METAL1, low_x - 145, low.bottom, low.right, low.top)
    canvas.via_stack(low_x, low_y)
    canvas.via_stack(high_x, high_y)
    pins = [(nets["n"], low_x, low_y), (nets["p"], high_x, high_y)]
    return pins, pya.Box(low_x - PAD // 2, low.bottom, high.right, high.top)


def guard_ring(canvas, record, inner, net=None):
    """A closed p+ ring around the box inner (nm), with a contact row and Metal1 over it."""
    gap, width = nm(record.gap), nm(record.width)
    x0, y0 = snap(inner.left - gap - width), snap(inner.bottom - gap - width)
    x1, y1 = snap(inner.right + gap + width), snap(inner.top + gap + width)
    sides = [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]
    for side in sides:
        canvas.box(ACTIV, *side)
        canvas.box(PSD, side[0] - 30, side[1] - 30, side[2] + 30, side[3] + 30)
        canvas.box(METAL1, *side)

    # contacts along each side, clear of the corners
    half = width // 2
    for horizontal, fixed in ((True, y0 + half), (True, y1 - half), (False, x0 + half), (False, x1 - half)):
        start = (x0 if horizontal else y0) + width + 200
        stop = (x1 if horizontal else y1) - width - 200
        count = max(1, (stop - start) // CONTACT_PITCH + 1)
        for index in range(count):
            pos = start + index * CONTACT_PITCH
            if horizontal:
                canvas.centred(CONT, pos, fixed, CONTACT)
            else:
                canvas.centred(CONT, fixed, pos, CONTACT)
    ring = pya.Box(x0, y0, x1, y1)
    if net:
        canvas.label(METAL1, net, x0 + half, (y0 + y1) // 2)
    return ring


STUB_CLEARANCE = 650


def assign_rows(spans, order, partners=None, pitch=TRACK_PITCH, below=None):
    """Pack net spans into track rows, first fit in the given order.

    A net never lands in the row next to its partner where their spans overlap, because the
    coupling of a differential node's two sides counts twice. below maps a net to the nets whose
    rows must lie under its own; such nets are placed first, and a cycle is an error.
    """
    # partners work both ways, whichever of the two the map names first
    pairs = {}
    for net, partner in (partners or {}).items():
        pairs[net], pairs[partner] = partner, net
    partners = pairs
    below = below or {}
    rows, placed = [], {}

    def overlaps(a, b, margin):
        return a[0] < b[1] + margin and b[0] < a[1] + margin

    # nets that must lie lower go first, otherwise the given order holds
    pending = list(order)
    sequence = []
    while pending:
        ready = [net for net in pending if not (set(below.get(net, ())) & set(pending) - {net})]
        if not ready:
            raise ValueError(f"stubs from above and below cross in a cycle among: {', '.join(pending)}")
        sequence.append(ready[0])
        pending.remove(ready[0])

    for net in sequence:
        span = spans[net]
        row = max((placed[other][0] + 1 for other in below.get(net, ()) if other in placed), default=0)
        while True:
            while row >= len(rows):
                rows.append([])
            free = all(not overlaps(span, other, pitch) for other, _ in rows[row])
            partner = partners.get(net)
            if free and partner in placed:
                prow, pspan = placed[partner]
                free = abs(prow - row) > 1 or not overlaps(span, pspan, 0)
            if free:
                rows[row].append((span, net))
                placed[net] = (row, span)
                break
            row += 1
    return {net: row for net, (row, _) in placed.items()}, len(rows)


def _stub_metal(y_pin, y_base, two_layers, y_high):
    """The metal a pin's stub runs on: see route."""
    if not two_layers:
        return METAL3
    if y_pin > y_base and (y_high is None or y_pin <= y_high):
        return METAL2
    return METAL4


def plan_channel(pins, nets, y_base, reach=None, partners=None, pitch=TRACK_PITCH, two_layers=False, y_high=None):
    """Spans, rows and row count of a channel whose pins lie below y_base or above it.

    Where stubs from above and from below share a metal, two at nearly the same x may not
    overlap, so the net reached from above takes the higher row.
    """
    by_net = {}
    for net, x, y in pins:
        by_net.setdefault(net, []).append((x, y))
    unrouted = set(by_net) - set(nets)
    if unrouted:
        raise ValueError(f"pins on nets with no track: {', '.join(sorted(unrouted))}")
    spans = {}
    for net in nets:
        if net not in by_net:
            raise ValueError(f"net {net} has no pin to route")
        xs = [x for x, _ in by_net[net]]
        left, right = min(xs) - 300, max(xs) + 300
        if reach and net in reach:
            left, right = min(left, reach[net][0]), max(right, reach[net][1])
        spans[net] = (left, right)

    # vertical constraints between stubs from both sides on one metal
    below = {}
    upper = [(net, x, _stub_metal(y, y_base, two_layers, y_high)) for net, x, y in pins if y > y_base]
    lower = [(net, x, _stub_metal(y, y_base, two_layers, y_high)) for net, x, y in pins if y <= y_base]
    for net_up, x_up, metal_up in upper:
        for net_low, x_low, metal_low in lower:
            if net_up != net_low and metal_up == metal_low and abs(x_up - x_low) < STUB_CLEARANCE:
                below.setdefault(net_up, set()).add(net_low)
    rows, count = assign_rows(spans, nets, partners, pitch, below)
    return by_net, spans, rows, count


def _landing(canvas, x, y, stub, track, across):
    """The cuts between a stub's metal and the track's, with a pad on each."""
    canvas.cut_pair(min(stub, track, key=METALS.index), x, y, across)


def route(canvas, pins, nets, y_base, ports=(), reach=None, partners=None, pitch=TRACK_PITCH, two_layers=False,
          y_high=None):
    """Horizontal tracks above y_base and a vertical stub from every pin to its track.

    pins holds (net, x, y) landing points, each a via stack up to Metal3, below the channel or
    above it. By default tracks are Metal2 and stubs Metal3. With two_layers, tracks are Metal3,
    stubs from above Metal2 and stubs from below Metal4, so that stubs from both sides pass each
    other and the pins just above, which carry a ring's drains and gates, pass the fewest cuts.
    Pins above y_high, which reach down over the row just above, take Metal4 stubs too. Nets
    whose spans do not overlap share a row. A wider pitch than the default lowers the coupling
    between neighbouring tracks. Stubs of one net closer than a via pitch share one landing and
    are joined by a patch, which fills the notch between them.
    Returns the track boxes by net.
    """
    by_net, spans, rows, _ = plan_channel(pins, nets, y_base, reach, partners, pitch, two_layers, y_high)
    track_metal = METAL3 if two_layers else METAL2
    across = pitch < 2 * PAIR_PAD
    merge = PAIR_PAD + SPACE_CUT if across else PAD + SPACE_CUT
    half_w, half_h = (PAIR_PAD // 2, PAD // 2) if across else (PAD // 2, PAIR_PAD // 2)
    tracks = {}
    for net in nets:
        left, right = spans[net]
        y = snap(y_base + rows[net] * pitch + pitch // 2)
        tracks[net] = canvas.box(track_metal, left, y - TRACK // 2, right, y + TRACK // 2)
        placed, landings = {}, []
        for x, y_pin in sorted(by_net[net]):
            from_above = y_pin > y
            stub = _stub_metal(y_pin, y_base, two_layers, y_high)
            if stub == METAL4:
                canvas.cut_pair(METAL3, x, y_pin)
            canvas.box(stub, x - STUB // 2, y_pin - STUB // 2, x + STUB // 2, y + STUB // 2)
            side = placed.setdefault(stub, [])
            if side and x - side[-1][0] < merge:
                # share the neighbour's landing; on one side, cover both stubs up to the nearer pin
                x_via, y_other = side[-1]
                low, high = y - half_h, y + half_h
                if (y_other > y) == from_above:
                    nearer = min(y_pin, y_other) if from_above else max(y_pin, y_other)
                    low, high = min(y, nearer) - half_h, max(y, nearer) + half_h
                canvas.box(stub, x_via - half_w, low, x + half_w, high)
                canvas.box(track_metal, x_via - half_w, y - half_h, x + half_w, y + half_h)
                continue
            _landing(canvas, x, y, stub, track_metal, across)
            if landings and x - landings[-1] < merge + SPACE_CUT:
                # landings of one net from different metals: join their pads on the track
                canvas.box(track_metal, landings[-1] - half_w, y - half_h, x + half_w, y + half_h)
            side.append((x, y_pin))
            landings.append(x)
        if net in ports:
            canvas.centred(PIN_SHAPE[track_metal], left + 300, y, 200)
            canvas.label(track_metal, net, left + 300, y)
    return tracks
