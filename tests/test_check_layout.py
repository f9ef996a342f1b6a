# Layout check

import itertools
import subprocess
import sys
import time
from pathlib import Path

import pytest

from inucell import records
from inucell.checks import layout as check

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
NETLIST = ROOT / "netlist"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import check_layout_cases as cases  # noqa: E402

# rows of transistor instances in diffpair and mirror, bottom first
BOTTOM, MIDDLE, TOP = 0, 1, 2

# Counts taken from the generator's pattern: diffpair is DABBAD with a dummy row of six
# units above and one below, mirror is DBABBABD with rows of eight. Every unit has two fingers.
PATTERN_COUNTS = {
    "diffpair": {"rings": 1, "dummy_units": 14, "fingers": 2},
    "mirror": {"rings": 1, "dummy_units": 18, "fingers": 2},
}


def built(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; run make gds first"
    return path


def run(name, gds=None, netlist=None):
    report = check.check_cell(name, gds or built(name), netlist)
    for line in report.lines:
        print(line)
    return report


def assert_fails(report, *texts):
    assert not report.passed, f"{report.name} passed"
    joined = "\n".join(report.failures)
    for text in texts:
        assert text in joined, f"{text!r} not among the failures:\n{joined}"


def group_centroid(report, gate):
    (array,) = report.arrays
    (key,) = [key for key in array.centroids if key[0] == gate]
    return array.centroids[key]


# drawn cells
@pytest.mark.parametrize("name", list(records.CELLS))
def test_drawn_cell_passes(name):
    report = run(name)
    assert report.passed, report.failures
    assert report.rings


def test_drawn_arrays():
    expected = {"diffpair": (1, 1), "guardring": (1, 0), "dummyrow": (1, 0), "mirror": (1, 1), "ring": (4, 3)}
    for name, (rings, arrays) in expected.items():
        report = run(name)
        assert (len(report.rings), len(report.arrays)) == (rings, arrays), name
        for array in report.arrays:
            assert len(array.groups) == 2
            assert array.offset.worst == pytest.approx(0.0, abs=1e-6)


def test_ring_outer_ring_holds_the_groups():
    report = run("ring")
    outer = [ring for ring in report.rings if ring.inner]
    assert len(outer) == 1 and len(outer[0].inner) == 3
    assert not any(device.is_dummy for device in outer[0].devices)


@pytest.mark.parametrize("name", list(PATTERN_COUNTS))
def test_counts_against_second_route(name):
    path = built(name)
    pattern = PATTERN_COUNTS[name]
    report = run(name, path)
    rings = cases.count_closed_rings(path)
    fingers, units = cases.count_dummies(path)
    print(f"{name}: rings {len(report.rings)} checker, {rings} region, {pattern['rings']} pattern; dummy fingers "
          f"{len(report.dummies)} checker, {fingers} region, {pattern['dummy_units'] * pattern['fingers']} pattern; "
          f"dummy units {units} region, {pattern['dummy_units']} pattern")
    assert len(report.rings) == rings == pattern["rings"]
    assert units == pattern["dummy_units"]
    assert len(report.dummies) == fingers == pattern["dummy_units"] * pattern["fingers"]
    (array,) = report.arrays
    assert sum(array.sides.counts.values()) == len(report.dummies)


# centroids
def test_centroid_one_step_off_passes(tmp_path):
    # Column 1 of diffpair's middle row is a unit of group A (gate inp). Group A has two units,
    # so moving one by 10 nm moves the group's centroid by 5 nm, which is one grid step.
    moved = cases.move_unit(built("diffpair"), tmp_path / "diffpair.gds", MIDDLE, 1, 10)
    report = run("diffpair", moved)
    base = run("diffpair")
    assert report.passed, report.failures
    assert group_centroid(report, "inp")[0] - group_centroid(base, "inp")[0] == pytest.approx(5.0)
    assert group_centroid(report, "inn") == pytest.approx(group_centroid(base, "inn"))
    assert report.arrays[0].offset.worst == pytest.approx(5.0)


def test_centroid_two_steps_off_fails(tmp_path):
    # 20 nm on one of group A's two units puts its centroid 10 nm off
    moved = cases.move_unit(built("diffpair"), tmp_path / "diffpair.gds", MIDDLE, 1, 20)
    report = run("diffpair", moved)
    assert report.arrays[0].offset.worst == pytest.approx(10.0)
    assert_fails(report, "10.0 nm apart")


@pytest.mark.parametrize("first, second, worst", [((0, 0), (3, 8), 8), ((0, 0), (8, 3), 8),
                                                  ((0, 0), (-3, -8), 8), ((0, 0), (-8, 3), 8)])
def test_worst_offset_larger_axis(first, second, worst):
    for order in ((first, second), (second, first)):
        offset = check.worst_offset({"a": order[0], "b": order[1]})
        assert offset.worst == worst
        assert not offset.passes


@pytest.mark.parametrize("centroids, pair, worst", [
    ({"a": (0, 0), "b": (4, 0), "c": (9, 0)}, {"a", "c"}, 9),
    ({"a": (0, 0), "b": (0, 2), "c": (0, -7)}, {"b", "c"}, 9),
    ({"a": (6, 0), "b": (0, 0), "c": (3, 1)}, {"a", "b"}, 6),
])
def test_worst_offset_among_three_groups(centroids, pair, worst):
    for order in itertools.permutations(centroids):
        offset = check.worst_offset({key: centroids[key] for key in order})
        assert set(offset.pair) == pair, order
        assert offset.worst == worst


def test_offset_limit():
    assert check.Offset(("a", "b"), 5.0, -5.0).passes
    assert not check.Offset(("a", "b"), 5.001, 0.0).passes
    assert not check.Offset(("a", "b"), 0.0, -5.001).passes
    assert not check.Offset(("a", "b"), 0.0, 10.0).passes


def test_worst_offset_needs_two_groups():
    with pytest.raises(check.CheckError):
        check.worst_offset({"a": (0, 0)})


# rings
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_gap_fails(tmp_path, side):
    cut = cases.cut_ring(built("diffpair"), tmp_path / "diffpair.gds", side)
    assert cases.count_closed_rings(cut) == 0
    report = run("diffpair", cut)
    assert_fails(report, "no closed guard ring", "has no hole (open ring)", "lie in no closed ring")


def test_guardring_gap_fails(tmp_path):
    cut = cases.cut_ring(built("guardring"), tmp_path / "guardring.gds", "left")
    assert_fails(run("guardring", cut), "no closed guard ring")


def test_ring_outer_gap_fails(tmp_path):
    cut = cases.cut_ring(built("ring"), tmp_path / "ring.gds", "top", ring_index=0)
    assert_fails(run("ring", cut), "lie in no closed ring", "open ring")


def test_ring_inner_gap_fails(tmp_path):
    cut = cases.cut_ring(built("ring"), tmp_path / "ring.gds", "left", ring_index=1)
    assert_fails(run("ring", cut), "open ring")


def test_ring_deleted_inner_ring_fails(tmp_path):
    # the pair group's dummies then lie in the outer ring, which holds the other two rings
    deleted = cases.delete_ring(built("ring"), tmp_path / "ring.gds", ring_index=1)
    assert cases.count_closed_rings(deleted) == 3
    assert_fails(run("ring", deleted), "dummies, which belong in a matched array's own ring")


def test_innermost_ring_either_order():
    import klayout.db as db

    outer = check.Ring(1, db.Polygon(db.Box(0, 0, 1000, 1000)), db.Polygon(db.Box(100, 100, 900, 900)))
    inner = check.Ring(2, db.Polygon(db.Box(200, 200, 800, 800)), db.Polygon(db.Box(300, 300, 700, 700)))
    device = check.Device("m", "NMOS", "g", "s", "d", (400, 400, 500, 600), (450, 500), 2e4)
    for order in ([outer, inner], [inner, outer]):
        for ring in order:
            ring.devices = []
        assert check.assign_devices(order, [device]) == []
        assert inner.devices == [device] and outer.devices == []
    check.nest_rings([outer, inner])
    assert outer.inner == [inner] and inner.inner == []


# dummies
@pytest.mark.parametrize("name", ["diffpair", "mirror"])
@pytest.mark.parametrize("side, row, column", [("left", MIDDLE, 0), ("right", MIDDLE, -1),
                                               ("top", TOP, 2), ("bottom", BOTTOM, 3)])
def test_missing_dummy_fails(tmp_path, name, side, row, column):
    missing = cases.delete_unit(built(name), tmp_path / f"{name}.gds", row, column)
    report = run(name, missing)
    assert_fails(report, f"no {side} dummy")
    assert all(f"no {side} dummy" in text for text in report.failures)


# pins
def test_renamed_label_fails(tmp_path):
    renamed = cases.rename_label(built("diffpair"), tmp_path / "diffpair.gds", "inp", "inq")
    assert_fails(run("diffpair", renamed), "inp is missing from layout", "inq is missing from netlist and module")


def test_label_netlist_lacks_fails(tmp_path):
    extra = cases.add_label(built("mirror"), tmp_path / "mirror.gds", "ibias", "iin")
    report = run("mirror", extra)
    assert_fails(report, "ibias is missing from netlist and module")
    assert len(report.failures) == 1


def test_port_layout_lacks_fails(tmp_path):
    missing = cases.delete_label(built("ring"), tmp_path / "ring.gds", "vrep")
    report = run("ring", missing)
    assert_fails(report, "vrep is missing from layout")
    assert len(report.failures) == 1


def test_port_netlist_lacks_fails(tmp_path):
    netlist = cases.drop_port(NETLIST / "diffpair.spice", tmp_path / "diffpair.spice", "tail")
    assert_fails(run("diffpair", netlist=netlist), "tail is missing from netlist")


def test_compare_pins_both_directions():
    assert check.compare_pins({"layout": {"a", "b"}, "netlist": {"a", "b"}}) == []
    assert check.compare_pins({"layout": {"a", "b"}, "netlist": {"a"}}) == ["b is missing from netlist"]
    assert check.compare_pins({"layout": {"a"}, "netlist": {"a", "b"}}) == ["b is missing from layout"]


# unreadable inputs
def test_missing_gds_fails(tmp_path):
    assert_fails(run("diffpair", tmp_path / "diffpair.gds"), "is missing")


def test_empty_gds_fails(tmp_path):
    empty = tmp_path / "diffpair.gds"
    empty.write_bytes(b"")
    assert_fails(run("diffpair", empty), "is empty")


@pytest.mark.parametrize("kind", ["random", "truncated"])
def test_garbled_gds_fails(tmp_path, kind):
    garbled = tmp_path / "diffpair.gds"
    if kind == "random":
        garbled.write_bytes(bytes(range(256)) * 8)
    else:
        garbled.write_bytes(built("diffpair").read_bytes()[:20000])
    assert_fails(run("diffpair", garbled), "cannot be read")


def test_no_devices_fails(tmp_path):
    bare = cases.delete_all_units(built("diffpair"), tmp_path / "diffpair.gds")
    assert_fails(run("diffpair", bare), "no MOS devices drawn")


def test_missing_netlist_fails(tmp_path):
    assert_fails(run("diffpair", netlist=tmp_path / "diffpair.spice"), "is missing")


def test_netlist_without_subckt_fails(tmp_path):
    netlist = tmp_path / "diffpair.spice"
    netlist.write_text((NETLIST / "diffpair.spice").read_text().replace(".SUBCKT diffpair", ".SUBCKT other"))
    assert_fails(run("diffpair", netlist=netlist), "has no .SUBCKT diffpair")


def test_netlist_without_ends_fails(tmp_path):
    netlist = tmp_path / "diffpair.spice"
    netlist.write_text((NETLIST / "diffpair.spice").read_text().replace(".ENDS", ""))
    assert_fails(run("diffpair", netlist=netlist), "has no .ENDS")


def test_subckt_ports_with_continuations(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* test\n.SUBCKT cell a b\n+ c\n+ d PARAMS: w=1\nxm1 a b c d sg13_lv_nmos w=1u\n.ENDS\n")
    assert check.read_subckt(netlist, "cell") == (["a", "b", "c", "d"], 1)


def test_exception_fails(tmp_path):
    # no hdl21 generator is called nokit, so building its module raises
    netlist = tmp_path / "nokit.spice"
    netlist.write_text((NETLIST / "diffpair.spice").read_text().replace(".SUBCKT diffpair", ".SUBCKT nokit"))
    report = run("nokit", built("diffpair"), netlist)
    assert_fails(report, "has top cell diffpair, not nokit", "check stopped by KeyError")


# command line
def test_command_passes_on_all_cells():
    for name in records.CELLS:
        built(name)
    start = time.monotonic()
    result = subprocess.run([sys.executable, "-m", "inucell.checks.layout", *records.CELLS], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    seconds = time.monotonic() - start
    print(result.stdout, result.stderr, f"{seconds:.1f} s")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "check-layout PASS"
    assert seconds < 60


def test_command_fails_on_missing_layout(tmp_path):
    result = subprocess.run([sys.executable, "-m", "inucell.checks.layout", "diffpair", "--gds-dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("check-layout FAIL: diffpair:")
