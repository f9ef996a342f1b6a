# Device blocks, tracks and guard rings

import pya

from inucell import records as rec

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
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
PIN_SHAPE = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# geometry in nm
GRID = 5
CONTACT = 160
CONTACT_PITCH = 420
VIA = 190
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
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        return sorted((shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()), key=lambda b: (b.left, b.bottom))

    def via_stack(self, x, y, top=3):
        """Via1 from Metal1 up, and Via2 to Metal3 when top is 3."""
        self.centred(METAL1, x, y, 290, 290)
        self.centred(VIA1, x, y, VIA)
        self.centred(METAL2, x, y, PAD)
        if top >= 3:
            self.centred(VIA2, x, y, VIA)
            self.centred(METAL3, x, y, PAD)


def mos_device(canvas, record, nets, x=0, y=0, dummy=False):
    """One kit transistor with its gate strap, source bar and drain bar.

    nets maps d, g, s to net names. The source stub sits left of the device and the gate stub
    right of it, so that three Metal3 stubs fit even a single finger.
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
    canvas.via_stack(source_x, (bar_y0 + bar_y1) // 2)
    canvas.via_stack(gate_x, contact_y)
    canvas.centred(VIA2, drain_stub, drain_y, VIA)
    canvas.centred(METAL3, drain_stub, drain_y, PAD)
    pins = [
        (nets["s"], source_x, (bar_y0 + bar_y1) // 2),
        (nets["g"], gate_x, contact_y),
        (nets["d"], drain_stub, drain_y),
    ]
    return pins, pya.Box(source_x - PAD // 2, bar_y0, gate_x + PAD // 2, strap_y1)


def rppd_device(canvas, record, nets, x=0, y=0):
    """One straight rppd; p at the top pad, n at the bottom pad."""
    device = canvas.pcell("rppd", {"w": f"{record.w}u", "l": f"{record.l}u"}, x, y)
    pads = [b.moved(x, y) for b in canvas.boxes(device, METAL1)]
    if len(pads) != 2:
        raise RuntimeError(f"the rppd PCell drew {len(pads)} terminal pads")
    low, high = sorted(pads, key=lambda b: b.bottom)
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


def assign_rows(spans, order, partners=None, pitch=TRACK_PITCH):
    """Pack net spans into track rows, first fit in the given order.

    A net never lands in the row next to its partner where their spans overlap, because the
    coupling of a differential node's two sides counts twice.
    """
    partners = partners or {}
    rows, placed = [], {}

    def overlaps(a, b, margin):
        return a[0] < b[1] + margin and b[0] < a[1] + margin

    for net in order:
        span = spans[net]
        row = 0
        while True:
            if row == len(rows):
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


def route(canvas, pins, nets, y_base, ports=(), reach=None, partners=None, pitch=TRACK_PITCH):
    """Horizontal Metal2 tracks above y_base and Metal3 stubs from every pin to its track.

    pins holds (net, x, y) landing points on Metal3. Nets whose spans do not overlap share a row.
    A wider pitch than the default lowers the coupling between neighbouring tracks.
    Returns the track boxes by net.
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
    rows, _ = assign_rows(spans, nets, partners, pitch)

    tracks = {}
    for net in nets:
        left, right = spans[net]
        y = snap(y_base + rows[net] * pitch + pitch // 2)
        tracks[net] = canvas.box(METAL2, left, y - TRACK // 2, right, y + TRACK // 2)
        for x, y_pin in by_net[net]:
            canvas.box(METAL3, x - STUB // 2, y_pin - STUB // 2, x + STUB // 2, y + STUB // 2)
            canvas.centred(VIA2, x, y, VIA)
            canvas.centred(METAL3, x, y, PAD)
        if net in ports:
            canvas.centred(PIN_SHAPE[METAL2], left + 300, y, 200)
            canvas.label(METAL2, net, left + 300, y)
    return tracks


def tie_to_ring(canvas, track, ring_box, width):
    """Carry a Metal2 track to the ring's left side and drop onto its Metal1."""
    y = (track.bottom + track.top) // 2
    x = ring_box.left + width // 2
    if track.left > x:
        canvas.box(METAL2, x - PAD // 2, track.bottom, track.left + 10, track.top)
    canvas.centred(VIA1, x, y, VIA)
    canvas.centred(METAL2, x, y, PAD)
