# Cell layouts

import pya

from inucell import records as rec
from inucell.layout import draw
from inucell.layout.draw import Canvas, nm, snap


def _extent_after(canvas, place, x):
    """Place one device at x and return its pins and the x where the next may start."""
    pins, extent = place(x)
    return pins, extent.right + draw.BLOCK_GAP


def _mos_at(canvas, record, nets, y=0):
    def place(x):
        # the source stack sits left of the Activ, so shift the device right by it
        return draw.mos_device(canvas, record, nets, x + draw.STACK_OFFSET + draw.PAD // 2, y)
    return place


def _rppd_at(canvas, record, nets, y=0):
    def place(x):
        return draw.rppd_device(canvas, record, nets, x + draw.STACK_OFFSET + draw.PAD // 2, y)
    return place


def _tie_up(canvas, sheet, ring_box, width):
    canvas.box(draw.METAL1, sheet.left, sheet.top - 10, sheet.left + 300, ring_box.top - width // 2)


def _tie_down(canvas, sheet, ring_box, width):
    canvas.box(draw.METAL1, sheet.left, ring_box.bottom + width // 2, sheet.left + 300, sheet.bottom + 10)


def pair_group(canvas, record, nets, x0=0, y0=0):
    """Common-centroid row of a differential pair with dummy ends, dummy rows and its own ring.

    nets maps inp, inn, outp, outn, tail to net names. Side A is the device with its gate on inp.
    """
    unit = record.unit
    pattern = "D" + record.pattern + "D"
    sides = {
        "A": {"g": nets["inp"], "d": nets["outn"], "s": nets["tail"]},
        "B": {"g": nets["inn"], "d": nets["outp"], "s": nets["tail"]},
    }

    # probe one unit's height for the row pitch
    probe = Canvas(canvas.layout, canvas.cell.name + "_probe")
    _, probe_box = draw.mos_device(probe, unit, sides["A"])
    probe.layout.delete_cell(probe.cell.cell_index())
    row_pitch = snap(probe_box.height() + 800)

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
    ring = canvas_ring(canvas, record.ring, inner)
    width = nm(record.ring.width)
    for sheet in sheets_high:
        _tie_up(canvas, sheet, ring, width)
    for sheet in sheets_low:
        _tie_down(canvas, sheet, ring, width)
    left, right = sheets_end
    canvas.box(draw.METAL1, ring.left + width // 2, left.bottom, left.right, left.bottom + 300)
    canvas.box(draw.METAL1, right.left, right.bottom, ring.right - width // 2, right.bottom + 300)
    return pins, ring


def canvas_ring(canvas, record, inner, net=None):
    return draw.guard_ring(canvas, record, inner, net)


def ring_tap(canvas, ring, width, net="VSS"):
    """A pin on a ring's top left corner, so the ring joins a track."""
    x = ring.left + width // 2
    y = ring.top - width // 2
    canvas.via_stack(x, y)
    return (net, x, y)


def _finish(canvas, pins, nets, ports, bottom_top, ring_record, vss_track=True):
    tracks = draw.route(canvas, pins, nets, bottom_top + 800, ports=ports)
    inner = canvas.cell.bbox()
    ring = draw.guard_ring(canvas, ring_record, inner, "VSS")
    if vss_track and "VSS" in tracks:
        draw.tie_to_ring(canvas, tracks["VSS"], ring, nm(ring_record.width))
    return ring


def diffpair(layout, record, name="diffpair"):
    canvas = Canvas(layout, name)
    nets = {port: port for port in ("inp", "inn", "outp", "outn", "tail")}
    pins, ring = pair_group(canvas, record, nets)
    label_x = ring.left + nm(record.ring.width) // 2
    canvas.label(draw.METAL1, "VSS", label_x, (ring.bottom + ring.top) // 2)
    draw.route(canvas, pins, ["outp", "outn", "inp", "inn", "tail"], ring.top + 800, ports=nets)
    return canvas.cell


def guardring(layout, record, name="guardring"):
    canvas = Canvas(layout, name)
    pins, extent = draw.rppd_device(canvas, rec.GUARDED_RESISTOR, {"p": "a", "n": "b"}, 1000, 0)
    draw.route(canvas, pins, ["a", "b"], extent.top + 800, ports=("a", "b"))
    draw.guard_ring(canvas, record, canvas.cell.bbox(), "VSS")
    return canvas.cell


def dummyrow(layout, record, name="dummyrow"):
    """Dummy rows above and below one working transistor, inside a ring."""
    canvas = Canvas(layout, name)
    device = record.device
    probe = Canvas(layout, name + "_probe")
    _, probe_box = draw.mos_device(probe, device, {"d": "d", "g": "g", "s": "s"})
    layout.delete_cell(probe.cell.cell_index())
    pitch = snap(probe_box.height() + 800)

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
    return canvas.cell


RING_TRACK_PITCH = 1400


def ring(layout, record, name="ring"):
    """The ring in one row, its node devices kept together so that the node tracks stay short.

    Left end: the enable inverter, stage 1's switch and tail and its driver-input dummy's switch
    and tail. Then each stage's loads, pair group, tuning and bank capacitors and (stages 1 and 2)
    driver-input dummy pair. Right end: the other stages' switches and tails, which lie outside
    every node track's span.
    """
    canvas = Canvas(layout, name)
    pins = []
    x = 0
    width = nm(record.ring.width)
    node_p = ["s1p", "s2p", "outp"]
    node_n = ["s1n", "s2n", "outn"]
    rings = []

    def add(place):
        nonlocal x, pins
        new_pins, x = _extent_after(canvas, place, x)
        pins += new_pins

    def tail_pair(stage):
        add(_mos_at(canvas, record.switch, {"d": f"t{stage}s", "g": "en", "s": f"t{stage}d"}))
        add(_mos_at(canvas, record.tail, {"d": f"t{stage}d", "g": "vb_osc", "s": "VSS"}))

    def dummy_tail(stage):
        add(_mos_at(canvas, record.dummy_switch, {"d": f"d{stage}s", "g": "en", "s": f"d{stage}d"}))
        add(_mos_at(canvas, record.dummy_tail, {"d": f"d{stage}d", "g": "vb_osc", "s": "VSS"}))

    add(_rppd_at(canvas, record.inverter_load, {"p": "VDD", "n": "enb"}))
    add(_mos_at(canvas, record.inverter_n, {"d": "enb", "g": "en", "s": "VSS"}))
    dummy_tail(1)
    tail_pair(1)
    add(_mos_at(canvas, record.preset, {"d": "s1p", "g": "enb", "s": "VSS"}))

    for k in range(3):
        stage = k + 1
        in_p, in_n = (node_n[2], node_p[2]) if k == 0 else (node_p[k - 1], node_n[k - 1])
        add(_rppd_at(canvas, record.load, {"p": "VDD", "n": node_p[k]}))
        add(_rppd_at(canvas, record.load, {"p": "VDD", "n": node_n[k]}))

        group_nets = {"inp": in_p, "inn": in_n, "outp": node_p[k], "outn": node_n[k], "tail": f"t{stage}s"}
        group_pins, group_ring = pair_group(canvas, record.pair, group_nets, x0=x + 1500, y0=0)
        pins += group_pins
        pins.append(ring_tap(canvas, group_ring, nm(record.pair.ring.width)))
        rings.append(group_ring)
        x = group_ring.right + draw.BLOCK_GAP

        add(_mos_at(canvas, record.tune, {"d": "vtune", "g": node_p[k], "s": "vtune"}))
        add(_mos_at(canvas, record.tune, {"d": "vtune", "g": node_n[k], "s": "vtune"}))
        for bit in range(record.band_bits):
            bank = record.bank_device(bit)
            add(_mos_at(canvas, bank, {"d": f"band{bit}", "g": node_p[k], "s": f"band{bit}"}))
            add(_mos_at(canvas, bank, {"d": f"band{bit}", "g": node_n[k], "s": f"band{bit}"}))
        if k < 2:
            add(_mos_at(canvas, record.dummy_input, {"d": "VDD", "g": node_p[k], "s": f"d{stage}s"}))
            add(_mos_at(canvas, record.dummy_input, {"d": "VDD", "g": node_n[k], "s": f"d{stage}s"}))

    tail_pair(3)
    tail_pair(2)
    dummy_tail(2)

    # track order, lowest row first; the ports themselves come from the record
    ports = record.ports
    bands = [f"band{bit}" for bit in range(record.band_bits)]
    nets = ["VSS", "VDD", "vtune", *bands, "en", "vb_osc", "outp", "outn", "s1p", "s1n", "s2p", "s2n", "enb"]
    for stage in (1, 2, 3):
        nets += [f"t{stage}s", f"t{stage}d"]
    nets += ["d1s", "d1d", "d2s", "d2d"]
    partners = {"outn": "outp", "s1n": "s1p", "s2n": "s2p"}
    top = max(r.top for r in rings)
    left_edge = min(x for _, x, _ in pins) - 5000
    tracks = draw.route(canvas, pins, nets, top + 800, ports=ports, reach={"VSS": (left_edge, left_edge)},
                        partners=partners, pitch=RING_TRACK_PITCH)
    outer = draw.guard_ring(canvas, record.ring, canvas.cell.bbox(), "VSS")
    draw.tie_to_ring(canvas, tracks["VSS"], outer, width)
    return canvas.cell


BUILDERS = {"diffpair": diffpair, "guardring": guardring, "dummyrow": dummyrow, "ring": ring}
