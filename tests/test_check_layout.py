# Layout check

import itertools
import subprocess
import sys
import time
import types
from pathlib import Path

import pytest

from inucell import records
from inucell.checks import layout as check

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
NETLIST = ROOT / "netlist"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import check_layout_cases as cases  # noqa: E402

# Where hdl21 is installed the pins of three views are compared; on the fallback path (no hdl21)
# the module's pins are not read, and the tests of that path below block the import themselves.
MODULE_READ = check.hdl21_missing() is None
OTHER_VIEWS = "netlist and module" if MODULE_READ else "netlist"

# rows of transistor instances in diffpair and mirror, bottom first
BOTTOM, MIDDLE, TOP = 0, 1, 2

# Counts taken from the generator's pattern: diffpair is DABBAD with a dummy row of six
# units above and one below, mirror is DBABBABD with rows of eight. Every unit has two fingers.
PATTERN_COUNTS = {
    "diffpair": {"rings": 1, "dummy_units": 14, "fingers": 2},
    "mirror": {"rings": 1, "dummy_units": 18, "fingers": 2},
}

# Counts taken from the records: caparray is a 4 x 4 pattern in one ring of dummy units, 6 x 6 in
# all; resstring is BABBAB with a dummy at each end and a dummy row of eight above and below.
UNIT_COUNTS = {
    "caparray": {"family": check.CMIM, "units": 36, "dummies": 20, "count": cases.count_capacitors},
    "resstring": {"family": check.RPPD, "units": 24, "dummies": 18, "count": cases.count_resistors},
}

# Rows of unit instances, bottom first: caparray's row 2 is DBAABD, resstring's row 1 is DBABBABD
UNIT_ARRAYS = {
    "caparray": {"cells": cases.CAPACITORS, "middle": 2},
    "resstring": {"cells": cases.RESISTORS, "middle": 1},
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


def unit_centroid(report, key):
    (array,) = report.arrays
    return array.centroids[key]


# drawn cells
@pytest.mark.parametrize("name", list(records.CELLS))
def test_drawn_cell_passes(name):
    report = run(name)
    assert report.passed, report.failures
    assert report.rings


def test_drawn_arrays():
    expected = {"diffpair": (1, 1), "guardring": (1, 0), "dummyrow": (1, 0), "mirror": (1, 1), "caparray": (1, 1),
                "resstring": (1, 1), "ring": (4, 3)}
    for name, (rings, arrays) in expected.items():
        report = run(name)
        assert (len(report.rings), len(report.arrays)) == (rings, arrays), name
        for array in report.arrays:
            assert len(array.groups) == 2
            assert array.offset.worst == pytest.approx(0.0, abs=1e-6)


def test_drawn_unit_groups():
    # caparray's groups are its top plate nets; resstring's are its segments, keyed by their taps
    expected = {"caparray": {"cb": 12, "ca": 4}, "resstring": {("ta", "tm"): 2, ("tb", "tm"): 4}}
    for name, groups in expected.items():
        (array,) = run(name).arrays
        print(f"{name}: {array.family} groups {({key: len(members) for key, members in array.groups.items()})}")
        assert array.family == UNIT_COUNTS[name]["family"]
        assert {key: len(members) for key, members in array.groups.items()} == groups
        assert all(side > 0 for side in array.sides.counts.values())


def test_ring_resistors_in_outer_ring():
    # the ring's loads and replica string lie beside the arrays, checked for enclosure only
    report = run("ring")
    resistors = [device for device in report.devices if device.family == check.RPPD]
    outer = [ring for ring in report.rings if ring.inner]
    print(f"ring: {len(resistors)} rppd units")
    assert len(resistors) == 18 and not any(unit.is_dummy for unit in resistors)
    assert all(unit in outer[0].devices for unit in resistors)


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


@pytest.mark.parametrize("name", list(UNIT_COUNTS))
def test_unit_counts_against_second_route(name):
    path = built(name)
    expected = UNIT_COUNTS[name]
    report = run(name, path)
    units = [device for device in report.devices if device.family == expected["family"]]
    dummies = [unit for unit in units if unit.is_dummy]
    region_units, region_dummies = expected["count"](path)
    print(f"{name}: units {len(units)} checker, {region_units} region, {expected['units']} pattern; dummies "
          f"{len(dummies)} checker, {region_dummies} region, {expected['dummies']} pattern")
    assert len(units) == region_units == expected["units"]
    assert len(dummies) == region_dummies == expected["dummies"]
    (array,) = report.arrays
    assert sum(array.sides.counts.values()) == len(dummies)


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


# Moves for one unit of the smaller group: caparray's group ca has four units, so 20 nm on one
# moves its centroid by 5 nm; resstring's segment ta/tm has two, so 10 nm does. Each unit moves
# towards the array's middle, where its bridge or via stack still overlaps it.
UNIT_MOVES = {
    "caparray": {"row": 2, "column": 2, "step": 20, "key": "ca", "other": "cb"},
    "resstring": {"row": 1, "column": 2, "step": 10, "key": ("ta", "tm"), "other": ("tb", "tm")},
}


@pytest.mark.parametrize("name", list(UNIT_MOVES))
def test_unit_centroid_one_step_off_passes(tmp_path, name):
    move = UNIT_MOVES[name]
    moved = cases.move_unit(built(name), tmp_path / f"{name}.gds", move["row"], move["column"], move["step"],
                            UNIT_ARRAYS[name]["cells"])
    report = run(name, moved)
    base = run(name)
    assert report.passed, report.failures
    assert unit_centroid(report, move["key"])[0] - unit_centroid(base, move["key"])[0] == pytest.approx(5.0)
    assert unit_centroid(report, move["other"]) == pytest.approx(unit_centroid(base, move["other"]))
    assert report.arrays[0].offset.worst == pytest.approx(5.0)


@pytest.mark.parametrize("name", list(UNIT_MOVES))
def test_unit_centroid_two_steps_off_fails(tmp_path, name):
    move = UNIT_MOVES[name]
    moved = cases.move_unit(built(name), tmp_path / f"{name}.gds", move["row"], move["column"], 2 * move["step"],
                            UNIT_ARRAYS[name]["cells"])
    report = run(name, moved)
    assert report.arrays[0].offset.worst == pytest.approx(10.0)
    assert_fails(report, "10.0 nm apart")
    assert len(report.failures) == 1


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


@pytest.mark.parametrize("name", ["caparray", "intcap", "resstring"])
def test_unit_guard_ring_deleted_fails(tmp_path, name):
    cleared = cases.clear_guard_ring(built(name), tmp_path / f"{name}.gds")
    assert cases.count_closed_rings(cleared) == 0
    assert_fails(run(name, cleared), "no closed guard ring", "lie in no closed ring")

    # the planted fault's sign-off reads this from the command's last line
    result = subprocess.run([sys.executable, "-m", "inucell.checks.layout", name, "--gds-dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 1
    assert f"{name}: no closed guard ring" in result.stdout.splitlines()[-1]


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


@pytest.mark.parametrize("name", list(UNIT_ARRAYS))
@pytest.mark.parametrize("side, row, column", [("left", "middle", 0), ("right", "middle", -1),
                                               ("top", -1, 2), ("bottom", 0, 3)])
def test_missing_unit_dummy_fails(tmp_path, name, side, row, column):
    layout = UNIT_ARRAYS[name]
    row = layout["middle"] if row == "middle" else row
    missing = cases.delete_unit(built(name), tmp_path / f"{name}.gds", row, column, layout["cells"])
    report = run(name, missing)
    assert_fails(report, f"no {side} dummy")
    assert all(f"no {side} dummy" in text for text in report.failures)


# pins
def test_renamed_label_fails(tmp_path):
    renamed = cases.rename_label(built("diffpair"), tmp_path / "diffpair.gds", "inp", "inq")
    assert_fails(run("diffpair", renamed), "inp is missing from layout", f"inq is missing from {OTHER_VIEWS}")


def test_renamed_topmetal1_label_fails(tmp_path):
    renamed = cases.rename_label(built("caparray"), tmp_path / "caparray.gds", "ca", "cx", specs=((126, 25),))
    report = run("caparray", renamed)
    assert_fails(report, "ca is missing from layout", f"cx is missing from {OTHER_VIEWS}")
    assert len(report.failures) == 2


def test_label_netlist_lacks_fails(tmp_path):
    extra = cases.add_label(built("mirror"), tmp_path / "mirror.gds", "ibias", "iin")
    report = run("mirror", extra)
    assert_fails(report, f"ibias is missing from {OTHER_VIEWS}")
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


@pytest.mark.parametrize("name, cells, text", [
    ("caparray", cases.CAPACITORS, "no cap_cmim units drawn, but the netlist has 16 cap_cmim instances"),
    ("resstring", cases.RESISTORS, "no rppd units drawn, but the netlist has 6 rppd instances"),
])
def test_no_units_fails(tmp_path, name, cells, text):
    bare = cases.delete_all_units(built(name), tmp_path / f"{name}.gds", cells)
    assert_fails(run(name, bare), text)


def test_stray_mim_fails(tmp_path):
    # a MIM with no Metal5 under it is no capacitor, so its place would go unchecked
    import klayout.db as db

    stray = cases.add_box(built("caparray"), tmp_path / "caparray.gds", cases.MIM, db.Box(-60000, 0, -50000, 10000))
    assert_fails(run("caparray", stray), "MIM polygon at (-60.000, 0.000; -50.000, 10.000) um forms no cap_cmim device")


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
    assert check.read_subckt(netlist, "cell") == (["a", "b", "c", "d"], {"MOS": 1, "cap_cmim": 0, "rppd": 0})


def test_subckt_counts_by_kind(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* test\n.SUBCKT cell a b VSS\nxc1 a VSS\n+ cap_cmim w='10u' l='10u'\n"
                       "xr1 a b VSS rppd w='1u' l='4u'\nxr2 b VSS VSS\n+ rppd\n+ w='1u' l='4u'\n"
                       "xm1 a b VSS VSS sg13_lv_pmos w=1u\n.ENDS\n.SUBCKT other a\nxc2 a a cap_cmim\n.ENDS\n")
    assert check.read_subckt(netlist, "cell") == (["a", "b", "VSS"], {"MOS": 1, "cap_cmim": 1, "rppd": 2})
    for name, counts in (("caparray", {"MOS": 0, "cap_cmim": 16, "rppd": 0}),
                         ("resstring", {"MOS": 0, "cap_cmim": 0, "rppd": 6})):
        assert check.read_subckt(NETLIST / f"{name}.spice", name)[1] == counts


# resistor segments
def resistor(name, first, second):
    return check.Unit(name, check.RPPD, (first, second), (0, 0, 1, 1), (0.5, 0.5), 1.0)


def test_segments_of_a_series_string():
    # ta -r1- n1 -r2- tm -r3- n2 -r4- n3 -r5- tb, a parallel pair between tb and tc, and a dummy
    units = [resistor("r1", "n1", "ta"), resistor("r2", "n1", "tm"), resistor("r3", "tm", "n2"),
             resistor("r4", "n3", "n2"), resistor("r5", "tb", "n3"), resistor("p1", "tb", "tc"),
             resistor("p2", "tc", "tb"), resistor("d1", "VSS", "VSS")]
    expected = {"r1": ("ta", "tm"), "r2": ("ta", "tm"), "r3": ("tb", "tm"), "r4": ("tb", "tm"), "r5": ("tb", "tm"),
                "p1": ("tb", "tc"), "p2": ("tb", "tc"), "d1": None}
    for order in (units, units[::-1], units[2:] + units[:2]):
        for unit in order:
            unit.segment = None
        check.group_segments(order, {"n1", "n2", "n3"})
        assert {unit.name: unit.segment for unit in order} == expected


def test_exception_fails(tmp_path):
    # no hdl21 generator is called nokit, so building its module raises
    netlist = tmp_path / "nokit.spice"
    netlist.write_text((NETLIST / "diffpair.spice").read_text().replace(".SUBCKT diffpair", ".SUBCKT nokit"))
    report = run("nokit", built("diffpair"), netlist)
    assert_fails(report, "has top cell diffpair, not nokit", *(["check stopped by KeyError"] if MODULE_READ else []))


# the fallback path: hdl21 not installed
@pytest.fixture
def no_hdl21(monkeypatch):
    """Block the import of hdl21 and ihp_hdl21 as on a Python that hdl21 7.0.0 does not support."""
    for package in check.HDL21_PACKAGES:
        monkeypatch.setitem(sys.modules, package, None)


BLOCKED = "import sys; " + "".join(f"sys.modules[{package!r}] = None; " for package in check.HDL21_PACKAGES)


def run_blocked(*args):
    code = BLOCKED + f"from inucell.checks import layout; sys.exit(layout.main({list(args)!r}))"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def test_fallback_passes_without_the_module(no_hdl21):
    assert check.hdl21_missing() == "hdl21"
    report = run("diffpair")
    assert report.passed, report.failures
    assert set(report.pins) == {"layout", "netlist"}
    assert "diffpair: pins: the hdl21 module's pins were not read (hdl21 is not installed); layout and netlist compared" in report.lines
    assert "diffpair: pins inn inp outn outp tail VSS agree in layout and netlist" in report.lines


def test_fallback_names_ihp_hdl21(monkeypatch):
    # hdl21 there (a stand-in module, so the test runs on either path) and ihp_hdl21 missing
    monkeypatch.setitem(sys.modules, "hdl21", types.ModuleType("hdl21"))
    monkeypatch.setitem(sys.modules, "ihp_hdl21", None)
    assert check.hdl21_missing() == "ihp_hdl21"
    report = run("diffpair")
    assert report.passed, report.failures
    assert set(report.pins) == {"layout", "netlist"}
    assert "diffpair: pins: the hdl21 module's pins were not read (ihp_hdl21 is not installed); layout and netlist compared" in report.lines


def test_fallback_broken_install_raises(monkeypatch, tmp_path):
    # an hdl21 that is there but fails on a missing dependency is not the fallback path
    (tmp_path / "hdl21.py").write_text("import nokit_dependency\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.delitem(sys.modules, "hdl21", raising=False)
    with pytest.raises(ModuleNotFoundError, match="nokit_dependency"):
        check.hdl21_missing()


def test_fallback_deleted_ring_fails(tmp_path, no_hdl21):
    cleared = cases.clear_guard_ring(built("intcap"), tmp_path / "intcap.gds")
    assert_fails(run("intcap", cleared), "no closed guard ring", "lie in no closed ring")


def test_fallback_renamed_label_fails(tmp_path, no_hdl21):
    renamed = cases.rename_label(built("diffpair"), tmp_path / "diffpair.gds", "inp", "inq")
    report = run("diffpair", renamed)
    assert_fails(report, "inp is missing from layout", "inq is missing from netlist")
    assert not any("module" in text for text in report.failures)


def test_fallback_command(tmp_path):
    result = run_blocked("intcap")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("module pins not read: hdl21 is not installed")
    assert lines[-2] == "module pins not read in any cell (hdl21 is not installed)"
    assert lines[-1] == "check-layout PASS"

    cases.clear_guard_ring(built("intcap"), tmp_path / "intcap.gds")
    result = run_blocked("intcap", "--gds-dir", str(tmp_path))
    assert result.returncode == 1
    assert "intcap: no closed guard ring" in result.stdout.splitlines()[-1]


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


def test_lone_capacitor_is_one_unit(tmp_path):
    # a cap_cmim variant placed once used to come out of the extractor as two bodies
    layout, top = cases.load(cases.keep_one_unit(built("caparray"), tmp_path / "lone.gds"))
    extraction = check.extract_devices(layout, top)
    units = [device for device in extraction.devices if device.kind == check.CMIM]
    assert len(units) == 1
    assert units[0].area == pytest.approx(100e6)
