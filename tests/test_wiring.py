# Wiring reduction tests

import numpy as np
import pytest

from inucell.measure.wiring import (
    OPEN_SIEMENS, WiringError, mesh, parse_value, read_subckt, reduce, resistance, unit_subckt, unit_wiring, units)

# One device of two fingers, in the netlister's layout
SCHEMATIC = """* tiny: two fingers
.SUBCKT tiny in out VSS
* No parameters

xm
+ out in VSS VSS
+ sg13_lv_nmos
+ w='2u' l='0.13u' ng='2' m='1'

.ENDS
"""

# The fingers share the drain piece out__a; X2 is drawn with drain and source swapped.
# Source: s1 and s2 tied, so R4 || R5 = 6 || 3 = 2 ohm, after R3 = 2 ohm: 4 ohm to VSS.
# Drain: 10 ohm. Gate: 100 + 20 = 120 ohm. The bulk and the dummy X3 carry nothing.
EXTRACTED = """* tiny, extracted
.subckt tiny in out VSS
X1 out__a in__g VSS__s1 VSS__b sg13_lv_nmos ad=0.2p as=0.3p w=1u l=0.13u pre_layout=0
X2 VSS__s2 in__g out__a VSS__b sg13_lv_nmos ad=0.3p as=0.2p w=1u l=0.13u pre_layout=0
X3 VSS__d1 VSS__d2 VSS__d1 VSS__b sg13_lv_nmos w=1u l=0.13u pre_layout=0
Rw0 out out__a 10
Rw1 in in__h 100
Rw2 in__h in__g 20
Rw3 VSS VSS__j 2
Rw4 VSS__j VSS__s1 6
Rw5 VSS__j VSS__s2 3
Rw6 VSS VSS__b 50
Rw7 VSS__b VSS__d1 5
Cw0 out VSS 1.5f
.ends tiny
"""


def _write(tmp_path, text, name):
    path = tmp_path / name
    path.write_text(text)
    return path


def _tiny(tmp_path, extracted=EXTRACTED, fingers=2):
    schematic = read_subckt(_write(tmp_path, SCHEMATIC, "schematic.spice"), "tiny")
    return unit_wiring(schematic, read_subckt(_write(tmp_path, extracted, "extracted.spice"), "tiny"), fingers)


def _voltages(resistors, currents, ground):
    """Node voltages of a resistor network fed with `currents` into nodes, `ground` at 0 V."""
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} - {ground})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        for a, b in ((first, second), (second, first)):
            if a != ground:
                matrix[index[a], index[a]] += 1 / ohms
                if b != ground:
                    matrix[index[a], index[b]] -= 1 / ohms
    feed = np.zeros(len(nodes))
    for node, amps in currents.items():
        feed[index[node]] = amps
    return dict(zip(nodes, np.linalg.solve(matrix, feed)))


# values

@pytest.mark.parametrize("text, value", [
    ("25.8296", 25.8296), ("3.28428e+10", 3.28428e10), ("'8u'", 8e-6), ("0.13u", 0.13e-6),
    ("2.5k", 2.5e3), ("1MEG", 1e6), (".5", 0.5),
])
def test_values(text, value):
    print(f"{text} -> {value:g}")
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "1.5x", "ten", "1..5"])
def test_garbled_value_fails(text):
    print(f"garbled value {text!r}")
    with pytest.raises(WiringError, match="not a SPICE value"):
        parse_value(text)


# reduction on small networks with closed-form answers

def test_series():
    print("1 + 2 ohm in series")
    assert resistance([("a", "m", 1.0), ("m", "b", 2.0)], "a", "b") == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("resistors, ohms", [
    ([("a", "b", 2.0), ("a", "b", 2.0)], 1.0),
    ([("a", "b", 3.0), ("b", "a", 6.0)], 2.0),
    ([("a", "b", 6.0), ("b", "a", 3.0)], 2.0),
])
def test_parallel(resistors, ohms):
    print(f"parallel {[r[2] for r in resistors]} -> {ohms} ohm")
    assert resistance(resistors, "a", "b") == pytest.approx(ohms, rel=1e-12)


def test_series_parallel_ladder():
    # 1 + (2 + 2) || 4 + 1 = 4 ohm
    resistors = [("a", "m", 1.0), ("m", "x", 2.0), ("x", "n", 2.0), ("m", "n", 4.0), ("n", "b", 1.0)]
    print("ladder 1 + (2 + 2) || 4 + 1")
    assert resistance(resistors, "a", "b") == pytest.approx(4.0, rel=1e-12)


# Two terminals t1 and t2 reach port p through a shared 2 ohm segment from junction j:
# t1-j 1 ohm, t2-j 3 ohm. Star to mesh with S = 1 + 1/3 + 1/2 = 11/6 S gives
# t1-p 11/3 ohm, t2-p 11 ohm and t1-t2 5.5 ohm.
SHARED = [("t1", "j", 1.0), ("t2", "j", 3.0), ("j", "p", 2.0)]


def test_shared_segment_mesh():
    reduced = {frozenset((first, second)): ohms for first, second, ohms in mesh(SHARED, ["p", "t1", "t2"])}
    print(f"shared segment mesh {reduced}")
    assert reduced[frozenset(("t1", "p"))] == pytest.approx(11 / 3, rel=1e-12)
    assert reduced[frozenset(("t2", "p"))] == pytest.approx(11.0, rel=1e-12)
    assert reduced[frozenset(("t1", "t2"))] == pytest.approx(5.5, rel=1e-12)
    assert len(reduced) == 3


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_shared_segment_carries_both_currents(first, second):
    # t1 sits at 1 * I1 + 2 * (I1 + I2), t2 at 3 * I2 + 2 * (I1 + I2)
    currents = {"t1": first, "t2": second}
    voltages = _voltages(mesh(SHARED, ["p", "t1", "t2"]), currents, "p")
    print(f"I1 {first}, I2 {second}: {voltages}")
    assert voltages["t1"] == pytest.approx(first + 2 * (first + second), rel=1e-12)
    assert voltages["t2"] == pytest.approx(3 * second + 2 * (first + second), rel=1e-12)


def test_terminal_alone_is_shared_segment_sum():
    print("t1 to p with t2 open: 1 + 2 ohm")
    assert resistance(SHARED, "t1", "p") == pytest.approx(3.0, rel=1e-12)
    assert resistance(SHARED, "t2", "p") == pytest.approx(5.0, rel=1e-12)


def test_unbalanced_bridge():
    # a at 1 V, b at 0 V: node analysis gives c = 48/61 V and d = 45/61 V, so a feeds
    # 13/61 + 8/61 = 21/61 A and R(a, b) = 61/21 ohm
    resistors = [("a", "c", 1.0), ("a", "d", 2.0), ("c", "d", 3.0), ("c", "b", 4.0), ("d", "b", 5.0)]
    print("bridge 1, 2, 3, 4, 5 ohm -> 61/21 ohm")
    assert resistance(resistors, "a", "b") == pytest.approx(61 / 21, rel=1e-12)


def test_unreached_part_is_dropped():
    resistors = [("a", "b", 2.0), ("x", "y", 5.0), ("y", "z", 7.0)]
    block = reduce(resistors, ["a", "b"])
    print(f"reduced with a separate part: {block.tolist()}")
    assert block == pytest.approx(np.array([[0.5, -0.5], [-0.5, 0.5]]), rel=1e-12)


# disconnected and open terminals

def test_disconnected_terminal_fails():
    resistors = [("p", "t1", 1.0), ("t2", "q", 4.0)]
    print("t2 on its own part of the network")
    with pytest.raises(WiringError, match="no resistor path from t2 to p"):
        resistance(resistors, "t2", "p")


def test_loose_terminal_in_mesh_fails():
    print("t3 reaches no other kept node")
    with pytest.raises(WiringError, match="no resistor path from t3"):
        mesh(SHARED + [("t3", "x", 1.0)], ["p", "t1", "t2", "t3"])


def test_terminal_missing_from_network_fails():
    print("t9 is in no resistor")
    with pytest.raises(WiringError, match="t9"):
        mesh(SHARED, ["p", "t1", "t9"])


@pytest.mark.parametrize("ohms, kept", [(0.9 / OPEN_SIEMENS, True), (1.1 / OPEN_SIEMENS, False)])
def test_open_limit(ohms, kept):
    resistors = [("a", "b", ohms)]
    print(f"{ohms:g} ohm between two kept nodes")
    if kept:
        assert mesh(resistors, ["a", "b"])[0][2] == pytest.approx(ohms, rel=1e-9)
    else:
        with pytest.raises(WiringError, match="no resistor path"):
            mesh(resistors, ["a", "b"])


@pytest.mark.parametrize("ohms", [0.0, -5.0, float("nan"), float("inf")])
def test_bad_resistance_fails(ohms):
    print(f"resistor of {ohms} ohm")
    with pytest.raises(WiringError, match="not a positive resistance"):
        reduce([("a", "b", ohms)], ["a", "b"])


def test_repeated_kept_node_fails():
    with pytest.raises(WiringError, match="repeat"):
        reduce(SHARED, ["p", "t1", "p"])


# cells

def test_tiny_cell_units(tmp_path):
    wiring = _tiny(tmp_path)
    print(f"units {[(unit.node('d'), [f.name for f in unit.fingers]) for unit in wiring.units]}")
    print(f"terminals {wiring.terminals}")
    assert len(wiring.units) == 1
    unit = wiring.units[0]
    assert sorted(finger.name for finger in unit.fingers) == ["X1", "X2"]
    assert unit.drain == {"out__a"} and unit.source == {"VSS__s1", "VSS__s2"}
    assert wiring.terminals["xm_1_d"] == pytest.approx(10.0, rel=1e-12)
    assert wiring.terminals["xm_1_g"] == pytest.approx(120.0, rel=1e-12)
    assert wiring.terminals["xm_1_s"] == pytest.approx(4.0, rel=1e-12)


def test_tiny_cell_deck(tmp_path):
    text = unit_subckt(_tiny(tmp_path))
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".subckt tiny in out VSS" and lines[-1] == ".ends tiny"
    assert "xm_1 xm_1_d xm_1_g xm_1_s VSS sg13_lv_nmos w=2u l='0.13u' ng=2 m='1'" in lines
    resistors = {frozenset(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Rm")}
    assert resistors == {frozenset(("out", "xm_1_d")): pytest.approx(10.0),
                         frozenset(("in", "xm_1_g")): pytest.approx(120.0),
                         frozenset(("VSS", "xm_1_s")): pytest.approx(4.0)}


def test_terminal_on_the_port(tmp_path):
    # the drain lies on the port itself, with no wiring piece
    text = EXTRACTED.replace("out__a", "out").replace("Rw0 out out 10\n", "")
    wiring = _tiny(tmp_path, text)
    print(f"terminals {wiring.terminals}")
    assert wiring.terminals["xm_1_d"] == 0.0
    assert "xm_1 out xm_1_g xm_1_s VSS" in unit_subckt(wiring)


def test_units_of_one_finger_fail(tmp_path):
    print("two fingers sharing a drain cannot be two units of one finger")
    with pytest.raises(WiringError, match="units of"):
        _tiny(tmp_path, fingers=1)


def test_unit_source_cut_off_fails(tmp_path):
    text = EXTRACTED.replace("Rw3 VSS VSS__j 2\n", "")
    print("the unit's sources reach nothing")
    with pytest.raises(WiringError, match="no resistor path from xm_1_s to any other terminal or port"):
        _tiny(tmp_path, text)


# X2 with a drain piece of its own, so the fingers make two units of one finger that share the
# gate piece. Sources with the other open: s1 6 + 2 = 8 ohm, s2 3 + 2 = 5 ohm. Star to mesh at j
# (S = 1/6 + 1/3 + 1/2 = 1 S): s1-VSS 12 ohm, s2-VSS 6 ohm, s1-s2 18 ohm.
SPLIT = (EXTRACTED.replace("X2 VSS__s2 in__g out__a", "X2 VSS__s2 in__g out__c")
         .replace("Rw0 out out__a 10\n", "Rw0 out out__a 10\nRw8 out out__c 10\n"))


def test_units_sharing_a_gate_piece(tmp_path):
    wiring = _tiny(tmp_path, SPLIT, fingers=1)
    print(f"nodes {wiring.nodes}")
    print(f"terminals {wiring.terminals}")
    assert [unit.node("d") for unit in wiring.units] == ["xm_1_d", "xm_2_d"]
    assert wiring.nodes["xm_1_g"] == wiring.nodes["xm_2_g"]
    assert wiring.terminals["xm_1_g"] == pytest.approx(120.0, rel=1e-12)
    assert wiring.terminals["xm_1_s"] == pytest.approx(8.0, rel=1e-12)
    assert wiring.terminals["xm_2_s"] == pytest.approx(5.0, rel=1e-12)
    reduced = {frozenset((first, second)): ohms for first, second, ohms in wiring.mesh}
    assert reduced[frozenset(("VSS", "xm_1_s"))] == pytest.approx(12.0, rel=1e-12)
    assert reduced[frozenset(("VSS", "xm_2_s"))] == pytest.approx(6.0, rel=1e-12)
    assert reduced[frozenset(("xm_1_s", "xm_2_s"))] == pytest.approx(18.0, rel=1e-12)


def test_units_joined_but_cut_off_fail(tmp_path):
    text = SPLIT.replace("Rw3 VSS VSS__j 2\n", "")
    print("two units' sources joined to each other, cut off from VSS")
    with pytest.raises(WiringError, match="no resistor path from xm_1_s to VSS"):
        _tiny(tmp_path, text, fingers=1)


def test_unit_gate_loose_fails(tmp_path):
    text = EXTRACTED.replace("Rw2 in__h in__g 20\n", "")
    print("gate piece in no resistor")
    with pytest.raises(WiringError, match="xm_1_g"):
        _tiny(tmp_path, text)


def test_finger_fitting_no_device_fails(tmp_path):
    text = EXTRACTED.replace("X3 VSS__d1 VSS__d2", "X3 out__b VSS__d2")
    with pytest.raises(WiringError, match="X3 .* fits no schematic device"):
        _tiny(tmp_path, text)


def test_width_mismatch_fails(tmp_path):
    text = EXTRACTED.replace("as=0.3p w=1u", "as=0.3p w=1.5u")
    with pytest.raises(WiringError, match="add up to 2.5 um"):
        _tiny(tmp_path, text)


# missing and garbled netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="no netlist"):
        read_subckt(tmp_path / "absent.spice", "tiny")


def test_missing_subckt_fails(tmp_path):
    with pytest.raises(WiringError, match="no .subckt nokit"):
        read_subckt(_write(tmp_path, EXTRACTED, "extracted.spice"), "nokit")


@pytest.mark.parametrize("old, new, message", [
    ("Rw0 out out__a 10", "Rw0 out out__a", "not NAME A B VALUE"),
    ("Rw0 out out__a 10", "Rw0 out out__a 10 m=2", "not NAME A B VALUE"),
    ("Rw0 out out__a 10", "Rw0 out out__a 1.5x", "not a SPICE value"),
    ("Rw0 out out__a 10", "Rw0 out out__a -10", "no positive resistance"),
    ("X3 VSS__d1 VSS__d2 VSS__d1 VSS__b sg13_lv_nmos w=1u", "X3 VSS__d1 VSS__d2 VSS__d1 w=1u", "not NAME D G S B"),
    ("X3 VSS__d1 VSS__d2 VSS__d1 VSS__b sg13_lv_nmos w=1u", "X3 VSS__d1 VSS__d2 VSS__d1 VSS__b sg13_lv_nmos w 1u",
     "not NAME D G S B"),
    ("Cw0 out VSS 1.5f", "D1 out VSS dantenna", "not a transistor, resistor or capacitor"),
    (".ends tiny", "", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    assert old in EXTRACTED
    path = _write(tmp_path, EXTRACTED.replace(old, new), "extracted.spice")
    print(f"{old!r} -> {new!r}")
    with pytest.raises(WiringError, match=message):
        read_subckt(path, "tiny")


def test_empty_subckt_fails(tmp_path):
    path = _write(tmp_path, ".subckt tiny in out VSS\nRw0 in out 1\n.ends\n", "extracted.spice")
    with pytest.raises(WiringError, match="no transistors"):
        read_subckt(path, "tiny")


def test_port_mismatch_fails(tmp_path):
    text = EXTRACTED.replace(".subckt tiny in out VSS", ".subckt tiny out in VSS")
    with pytest.raises(WiringError, match="ports"):
        _tiny(tmp_path, text)


def test_units_need_a_finger(tmp_path):
    schematic = read_subckt(_write(tmp_path, SCHEMATIC, "schematic.spice"), "tiny")
    extracted = read_subckt(_write(tmp_path, EXTRACTED, "extracted.spice"), "tiny")
    with pytest.raises(WiringError, match="one finger or more"):
        units(schematic, extracted, 0)
