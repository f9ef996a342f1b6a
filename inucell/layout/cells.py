# Cell layouts

import pya

from inucell import records as rec
from inucell.layout import draw
from inucell.layout.draw import Canvas, nm, snap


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

    # probe one unit's height for the row pitch
    probe = Canvas(canvas.layout, canvas.cell.name + "_probe")
    _, probe_box = draw.mos_device(probe, unit, next(iter(sides.values())))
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
    canvas, rows = _draw_ring(layout, record, name, 0)
    layout.delete_cell(canvas.cell.cell_index())
    canvas, drawn = _draw_ring(layout, record, name, rows)
    if drawn != rows:
        raise RuntimeError(f"the ring's channel needs {drawn} rows after {rows} were planned")
    return canvas.cell


BUILDERS = {"diffpair": diffpair, "guardring": guardring, "dummyrow": dummyrow, "mirror": mirror, "ring": ring}
