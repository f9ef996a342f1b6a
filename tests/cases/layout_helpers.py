# Layout helper checks

import os
import sys
import traceback

import pya

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if root not in sys.path:
    sys.path.insert(0, root)

from inucell.layout import draw  # noqa: E402

# Checks that fail on a known fault in draw.py; they print MISS and do not fail the run.
KNOWN_MISSES = ()

CHECKS = []


def check(function):
    CHECKS.append(function)
    return function


def expect(condition, reason):
    if not condition:
        raise AssertionError(reason)


def expect_error(action, *names):
    try:
        action()
    except ValueError as error:
        message = str(error)
        missing = [name for name in names if name not in message]
        expect(not missing, f"error {message!r} does not name {', '.join(missing)}")
        return message
    raise AssertionError("no ValueError raised")


def new_canvas(name="check"):
    layout = pya.Layout()
    layout.dbu = 0.001
    return draw.Canvas(layout, name)


def region(canvas, spec):
    return pya.Region(canvas.cell.begin_shapes_rec(canvas.layer(spec))).merged()


def covers(canvas, spec, box):
    return (pya.Region(box) - region(canvas, spec)).is_empty()


def centres(boxes):
    return [((box.left + box.right) // 2, (box.bottom + box.top) // 2) for box in boxes]


def least_step(values):
    values = sorted(set(values))
    return min(b - a for a, b in zip(values, values[1:]))


# strap width
@check
def strap_width_hand_calculation():
    width = draw.strap_width(3.5, 100, 10, draw.METAL3)
    expect(3080 <= width <= 3080 + draw.GRID, f"3.5 mA over 100 um within 10 mV gave {width} nm, not 3080 to 3085")
    expect(width % draw.GRID == 0, f"{width} nm is off the {draw.GRID} nm grid")


@check
def strap_width_doubled_current():
    single = draw.strap_width(3.5, 100, 10, draw.METAL3)
    double = draw.strap_width(7.0, 100, 10, draw.METAL3)
    expect(abs(double - 2 * single) <= draw.GRID, f"7 mA gave {double} nm against {single} nm for 3.5 mA")


@check
def strap_width_minimum():
    # 0.01 mA over 1 um within 100 mV needs under a nanometre
    for metal in (draw.METAL1, draw.METAL3):
        width = draw.strap_width(0.01, 1, 100, metal)
        expect(width == draw.MIN_WIDTH[metal], f"{metal} gave {width} nm, not its minimum {draw.MIN_WIDTH[metal]} nm")


@check
def strap_width_bad_input():
    for length, drop in ((0, 10), (-100, 10), (100, 0), (100, -10)):
        expect_error(lambda: draw.strap_width(3.5, length, drop, draw.METAL3))


# strap drawing
@check
def strap_lowest_metal():
    # Metal1 needs 0.110 * 100 * 3.5 / 10 = 3.85 um, over the 3.5 um limit; Metal2 needs 3.08 um
    canvas = new_canvas()
    boxes, width = draw.strap(canvas, (0, 0), (100000, 0), 3.5, 10, metals=(draw.METAL1, draw.METAL2),
                              max_width=3500)
    expect(len(boxes) == 1, f"drew {len(boxes)} boxes, not one")
    expect(3080 <= width <= 3085, f"width {width} nm, not 3080 to 3085")
    expect(region(canvas, draw.METAL1).is_empty(), "drew on Metal1, whose strap is too wide")
    expect(covers(canvas, draw.METAL2, pya.Box(0, -1540, 100000, 1540)), "Metal2 does not cover a 3.08 um strap")

    # take the first metal when it fits
    canvas = new_canvas()
    boxes, _ = draw.strap(canvas, (0, 0), (0, 100000), 3.5, 10)
    expect(len(boxes) == 1 and not region(canvas, draw.METAL3).is_empty() and region(canvas, draw.METAL4).is_empty(),
           "a 3.08 um strap did not land on Metal3 alone")


@check
def strap_split_current():
    # 10 mA needs 8.8 um, over 6 um; split over two metals, 5 mA each needs 0.088 * 100 * 5 / 10 = 4.4 um
    canvas = new_canvas()
    boxes, width = draw.strap(canvas, (0, 0), (100000, 0), 10, 10)
    expect(len(boxes) == 2, f"drew {len(boxes)} boxes, not two")
    expect(4400 <= width <= 4405, f"width {width} nm, not 4400 to 4405")
    for metal in (draw.METAL3, draw.METAL4):
        expect(covers(canvas, metal, pya.Box(0, -2200, 100000, 2200)), f"{metal} does not cover a 4.4 um strap")
    for metal in (draw.METAL1, draw.METAL2, draw.METAL5):
        expect(region(canvas, metal).is_empty(), f"drew on {metal}")


@check
def strap_drawn_width():
    # 0.088 * 100.05 * 3.5 / 10 = 3.0815 um needed, which strap_width rounds up to 3085 nm
    for end in ((100050, 0), (0, 100050)):
        canvas = new_canvas()
        (box,), width = draw.strap(canvas, (0, 0), end, 3.5, 10)
        drawn = box.height() if end[1] == 0 else box.width()
        expect(drawn == width, f"strap to {end} drawn {drawn} nm wide, returned width {width} nm, needed 3081.5 nm")


@check
def strap_off_axis():
    expect_error(lambda: draw.strap(new_canvas(), (0, 0), (5000, 3000), 1, 10), "axis")


# cuts
@check
def via_array_small_box():
    # 900 nm of room across takes two 190 nm cuts at 220 nm; 200 nm up takes one
    canvas = new_canvas()
    box = pya.Box(0, 0, 1000, 300)
    counts = draw.via_array(canvas, box, draw.METAL1, draw.METAL2)
    expect(counts == [2], f"returned {counts}, not [2]")
    expect(draw.cut_positions(0, 1000, draw.SPACE_CUT) == [295, 705],
           f"cut centres {draw.cut_positions(0, 1000, draw.SPACE_CUT)}, not [295, 705]")
    cuts = canvas.boxes(canvas.cell, draw.VIA1)
    expect(len(cuts) == 2, f"{len(cuts)} Via1 cuts on the layout, not 2")
    expect(not canvas.boxes(canvas.cell, draw.VIA2), "drew Via2 above the top metal")
    for cut in cuts:
        expect(cut.width() == draw.VIA and cut.height() == draw.VIA, f"cut {cut} is not {draw.VIA} nm square")
        expect(box.enlarged(-draw.CUT_ENCLOSURE, -draw.CUT_ENCLOSURE).contains(cut.p1)
               and box.enlarged(-draw.CUT_ENCLOSURE, -draw.CUT_ENCLOSURE).contains(cut.p2),
               f"cut {cut} has under 50 nm enclosure in {box}")
    for metal in (draw.METAL1, draw.METAL2):
        expect(covers(canvas, metal, box), f"{metal} does not cover the box")


@check
def via_array_wide_space():
    # 2900 nm of room: 7 cuts at 0.22 um across, then 6 at 0.29 um up since both ways exceed three
    canvas = new_canvas()
    box = pya.Box(0, 0, 3000, 3000)
    counts = draw.via_array(canvas, box, draw.METAL1, draw.METAL3)
    expect(counts == [42, 42], f"returned {counts}, not [42, 42]")
    for cut_layer in (draw.VIA1, draw.VIA2):
        cuts = canvas.boxes(canvas.cell, cut_layer)
        expect(len(cuts) == 42, f"{len(cuts)} cuts on {cut_layer}, not 42")
        points = centres(cuts)
        xs = [x for x, _ in points]
        ys = [y for _, y in points]
        expect(len(set(xs)) == 7 and len(set(ys)) == 6, f"{len(set(xs))} columns by {len(set(ys))} rows, not 7 by 6")
        expect(least_step(xs) >= 410, f"cut centres {least_step(xs)} nm apart in x, under 410 nm")
        expect(least_step(ys) >= 480, f"cut centres {least_step(ys)} nm apart in y, under 480 nm")
        inner = box.enlarged(-draw.CUT_ENCLOSURE, -draw.CUT_ENCLOSURE)
        expect(all(inner.contains(cut.p1) and inner.contains(cut.p2) for cut in cuts),
               f"a cut on {cut_layer} has under 50 nm enclosure")
    for metal in (draw.METAL1, draw.METAL2, draw.METAL3):
        expect(covers(canvas, metal, box), f"{metal} does not cover the box")


@check
def via_array_too_small():
    # 280 nm less two 50 nm enclosures leaves 180 nm, under one 190 nm cut
    canvas = new_canvas()
    expect_error(lambda: draw.via_array(canvas, pya.Box(0, 0, 280, 1000)), "too small")
    expect(draw.cut_positions(0, 280, draw.SPACE_CUT) == [], "cut_positions found room for a cut in 280 nm")
    expect(region(canvas, draw.METAL1).is_empty(), "drew metal for a box that takes no cut")


@check
def via_array_single_metal():
    expect_error(lambda: draw.via_array(new_canvas(), pya.Box(0, 0, 1000, 1000), draw.METAL2, draw.METAL2))


# row assignment
@check
def assign_rows_overlap():
    rows, count = draw.assign_rows({"a": (0, 2000), "b": (1000, 3000)}, ["a", "b"])
    expect(rows["a"] != rows["b"], f"overlapping spans share row {rows['a']}")
    expect(count == 2, f"{count} rows, not 2")


@check
def assign_rows_shared_row():
    rows, count = draw.assign_rows({"a": (0, 1000), "b": (3000, 4000)}, ["a", "b"])
    expect(rows == {"a": 0, "b": 0} and count == 1, f"rows {rows}, count {count}")


def partners_apart(rows, left, right):
    expect(abs(rows[left] - rows[right]) > 1, f"partners {left} and {right} in rows {rows[left]} and {rows[right]}")


@check
def assign_rows_partners_apart():
    spans = {"outp": (0, 4000), "outn": (500, 4500), "tail": (1000, 3000)}
    rows, _ = draw.assign_rows(spans, ["outp", "outn", "tail"], partners={"outn": "outp"})
    partners_apart(rows, "outp", "outn")
    both_ways = {"outn": "outp", "outp": "outn"}
    for order in (["outp", "outn", "tail"], ["outn", "outp", "tail"]):
        rows, _ = draw.assign_rows(spans, order, partners=both_ways)
        partners_apart(rows, "outp", "outn")

    # let partners whose spans do not overlap sit side by side
    rows, _ = draw.assign_rows({"outp": (0, 1000), "outn": (1200, 2000)}, ["outp", "outn"], partners={"outn": "outp"})
    expect(rows == {"outp": 0, "outn": 1}, f"rows {rows}, not outp 0 and outn 1")


@check
def assign_rows_partners_either_order():
    spans = {"outp": (0, 4000), "outn": (500, 4500), "tail": (1000, 3000)}
    rows, _ = draw.assign_rows(spans, ["outn", "outp", "tail"], partners={"outn": "outp"})
    partners_apart(rows, "outp", "outn")


@check
def assign_rows_below_either_order():
    spans = {"upper": (0, 2000), "lower": (1000, 3000)}
    for order in (["upper", "lower"], ["lower", "upper"]):
        rows, _ = draw.assign_rows(spans, order, below={"upper": {"lower"}})
        expect(rows["upper"] > rows["lower"], f"order {order} put upper in row {rows['upper']}, lower in {rows['lower']}")


@check
def assign_rows_cycle():
    spans = {"outp": (0, 2000), "outn": (1000, 3000), "tail": (5000, 6000)}
    below = {"outp": {"outn"}, "outn": {"outp"}}
    message = expect_error(lambda: draw.assign_rows(spans, ["tail", "outp", "outn"], below=below), "outp", "outn")
    expect("tail" not in message, f"error {message!r} names tail, which is outside the cycle")


# channel plan
@check
def plan_channel_shared_metal():
    pins = [("upper", 1000, 3000), ("lower", 1100, -2000)]
    _, _, rows, count = draw.plan_channel(pins, ["upper", "lower"], 0)
    expect(rows["upper"] > rows["lower"], f"upper in row {rows['upper']}, lower in {rows['lower']}")
    expect(count == 2, f"{count} rows, not 2")


@check
def plan_channel_two_layers():
    # stubs from just above run on Metal2 and from below on Metal4, so the given order holds
    pins = [("upper", 1000, 500), ("lower", 1100, -500)]
    _, _, rows, _ = draw.plan_channel(pins, ["upper", "lower"], 0, two_layers=True)
    expect(rows == {"upper": 0, "lower": 1}, f"rows {rows}, not upper 0 and lower 1")


@check
def plan_channel_unknown_net():
    pins = [("a", 0, 2000), ("stray", 3000, 2000)]
    expect_error(lambda: draw.plan_channel(pins, ["a"], 0), "stray")


@check
def plan_channel_net_without_pin():
    expect_error(lambda: draw.plan_channel([("a", 0, 2000)], ["a", "idle"], 0), "idle")


# routing
def routed_channel():
    # pins of a 0.3 um apart from below and of b 0.3 um apart from above
    pins = [
        ("a", 0, -2000), ("a", 300, -2000), ("a", 4000, 3000),
        ("b", 2000, 3000), ("b", 2300, 3000), ("b", 6000, -2000),
    ]
    canvas = new_canvas()

    # Draw each pin's via stack as a device does, since route takes pins for via stacks up to Metal3
    # and its stubs from above stop half a stub short of the pin, on the pin's pad.
    for _, x, y in pins:
        canvas.via_stack(x, y)

    tracks = draw.route(canvas, pins, ["a", "b"], 0, two_layers=True)
    return canvas, pins, tracks


def track_y(track):
    return (track.bottom + track.top) // 2


@check
def route_track_metal():
    canvas, _, tracks = routed_channel()
    expect(set(tracks) == {"a", "b"}, f"tracks for {sorted(tracks)}")
    for net, track in tracks.items():
        expect(track in canvas.boxes(canvas.cell, draw.METAL3), f"track {net} {track} is not a Metal3 box")
        for metal in (draw.METAL2, draw.METAL4):
            expect(track not in canvas.boxes(canvas.cell, metal), f"track {net} {track} is drawn on {metal}")


@check
def route_stub_metals():
    canvas, pins, tracks = routed_channel()
    half = draw.STUB // 2
    for net, x, y_pin in pins:
        y = track_y(tracks[net])
        column = pya.Box(x - half, min(y, y_pin), x + half, max(y, y_pin))
        wanted = draw.METAL4 if y_pin < 0 else draw.METAL2
        expect(covers(canvas, wanted, column), f"stub of {net} at x {x} is not on {wanted}")
        for metal in (draw.METAL2, draw.METAL3, draw.METAL4):
            if metal != wanted:
                expect(not covers(canvas, metal, column), f"stub of {net} at x {x} also runs on {metal}")


@check
def route_one_landing():
    canvas, _, tracks = routed_channel()

    # count cuts on each track near the close pins
    for net, cut_layer, low, high in (("a", draw.VIA3, -700, 1000), ("b", draw.VIA2, 1300, 3000)):
        y = track_y(tracks[net])
        near = [(cx, cy) for cx, cy in centres(canvas.boxes(canvas.cell, cut_layer))
                if low <= cx <= high and abs(cy - y) <= draw.PAD // 2]
        expect(len(near) == 2, f"{len(near)} {cut_layer} cuts on track {net} at {sorted(near)}, not one pair")


# jogs
@check
def jog_corner():
    for corner in ("horizontal first", "vertical first"):
        canvas = new_canvas()
        pieces = draw.jog(canvas, (0, 0), (5000, 3000), draw.METAL2, 300, corner)
        expect(len(pieces) == 2, f"{corner} drew {len(pieces)} boxes, not two")
        for x, y in ((0, 0), (5000, 3000)):
            expect(covers(canvas, draw.METAL2, pya.Box(x - 150, y - 150, x + 150, y + 150)),
                   f"{corner} leaves the end at ({x}, {y}) uncovered")


@check
def jog_straight():
    for end in ((5000, 0), (0, 3000)):
        canvas = new_canvas()
        pieces = draw.jog(canvas, (0, 0), end, draw.METAL2, 300)
        expect(len(pieces) == 1, f"jog to {end} drew {len(pieces)} boxes, not one")
        expected = pya.Box(-150, -150, end[0] + 150, end[1] + 150)
        expect(pieces[0] == expected, f"jog to {end} drew {pieces[0]}, not {expected}")


# run every check
failures = []
for function in CHECKS:
    name = function.__name__
    try:
        function()
    except Exception as error:
        reason = str(error) if isinstance(error, AssertionError) else f"{type(error).__name__}: {error}"
        if name in KNOWN_MISSES:
            print(f"MISS {name}: {reason}", flush=True)
            continue
        print(f"FAIL {name}: {reason}", flush=True)
        if not isinstance(error, AssertionError):
            traceback.print_exc()
        failures.append(name)
        continue
    note = " (listed in KNOWN_MISSES; take it off the list)" if name in KNOWN_MISSES else ""
    print(f"PASS {name}{note}", flush=True)

print(f"{len(CHECKS) - len(failures)} of {len(CHECKS)} checks passed or missed as listed, {len(failures)} failed", flush=True)
sys.exit(1 if failures else 0)
