# Capacitor-weight model

import re
from pathlib import Path

import pytest

from inucell import sizing

CASE = Path(__file__).resolve().parent / "cases" / "intcap_array.spice"

# hand calculation of the stand-in: 10 x 10 um units at cap_typ, 27 C
UNIT_FF = 1.5 * 100 + 2 * 0.040 * (10 + 10)
E_FF = 4 * UNIT_FF + (10 + 6) + (1.5 + 0.5)
R_FF = 32 * UNIT_FF + (60 + 40) + (1.5 + 0.5)


def variant(tmp_path, text, name="intcap.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def without(tmp_path, *names):
    """The stand-in with the named cards left out."""
    lines = [line for line in CASE.read_text().splitlines() if line.split()[:1] not in [[name] for name in names]]
    return variant(tmp_path, "\n".join(lines) + "\n")


def test_unit_is_the_kits_151_6_ff():
    assert sizing.cmim_cap(10, 10) == pytest.approx(151.6e-15, rel=1e-12)
    assert sizing.cmim_cap(10, 10) == pytest.approx(sizing.UNIT_CAP_F, rel=1e-12)


def test_unit_at_a_cap_corner_and_temperature():
    # area term scales with cap_carea, side term does not; cmim_core drifts 3.6e-6/K + 2e-9/K2
    drift = 1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2
    assert sizing.cmim_cap(10, 10, 1.1 * 1.5e-15, 125) == pytest.approx((165 + 1.6) * 1e-15 * drift, rel=1e-12)


def test_stand_in_counts():
    caps = sizing.read_array(CASE)
    assert (caps.envelope.units, caps.reference.units, caps.dummies) == (4, 32, 4)
    assert caps.envelope.wire_f == pytest.approx(16e-15, rel=1e-12)
    assert caps.reference.wire_f == pytest.approx(100e-15, rel=1e-12)
    assert caps.coupling_f == pytest.approx(2e-15, rel=1e-12)
    assert caps.envelope_wire_f() == pytest.approx(18e-15, rel=1e-12)
    assert caps.ports == ("cref", "cenv", "VSS")


def test_stand_in_against_hand_calculation():
    # E = 4 x 151.6 + 16 + 2 = 624.4 fF, R = 32 x 151.6 + 100 + 2 = 4953.2 fF
    figures = sizing.array_figures(sizing.read_array(CASE))
    assert figures["e_f"] == pytest.approx(624.4e-15, rel=1e-9)
    assert figures["r_f"] == pytest.approx(4953.2e-15, rel=1e-9)
    assert figures["ratio"] == pytest.approx(E_FF / R_FF, rel=1e-9)
    assert figures["ratio_err_pct"] == pytest.approx(100 * (8 * 624.4 / 4953.2 - 1), abs=1e-9)
    assert figures["ratio_err_pct"] == pytest.approx(0.84794, abs=1e-5)


def test_stand_in_with_parasitic():
    # 200 fF on the envelope node and 8 x 200 fF on the reference node
    figures = sizing.array_figures(sizing.read_array(CASE), parasitic_f=200e-15)
    assert figures["ratio_err_pct"] == pytest.approx(100 * (8 * (E_FF + 200) / (R_FF + 1600) - 1), abs=1e-9)
    assert figures["unit_removed_step"] == pytest.approx((R_FF + 1600) / (R_FF + 1600 - UNIT_FF) - 1, rel=1e-9)


def test_unit_removed_step_with_wires():
    figures = sizing.array_figures(sizing.read_array(CASE))
    assert figures["unit_removed_step"] == pytest.approx(4953.2 / (4953.2 - 151.6) - 1, rel=1e-9)


def test_bare_array_meets_the_paper_step(tmp_path):
    # with no wire left, the step is the one sizing.unit_removed_step gives on paper
    bare = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("Cw", "Rw")))
    caps = sizing.read_array(variant(tmp_path, bare + "\n"))
    for parasitic in (0.0, 150e-15):
        figures = sizing.array_figures(caps, parasitic_f=parasitic)
        assert figures["unit_removed_step"] == pytest.approx(sizing.unit_removed_step(parasitic), rel=1e-9)
    assert sizing.array_figures(caps)["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_schematic_netlist_reads_with_multipliers(tmp_path):
    text = ("* stand-in schematic\n.SUBCKT intcap\n+ cref cenv VSS\n"
            "xe\n+ cenv VSS\n+ cap_cmim\n+ w='10u' l='10u' m='4'\n"
            "xr\n+ cref VSS\n+ cap_cmim\n+ w='10u' l='10u' m='32'\n.ENDS\n")
    caps = sizing.read_array(variant(tmp_path, text))
    assert (caps.envelope.units, caps.reference.units) == (4, 32)
    assert sizing.array_figures(caps)["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", ["ports", "cards"])
def test_group_order_does_not_matter(tmp_path, order):
    text = CASE.read_text()
    if order == "ports":
        text = text.replace(".subckt intcap cref cenv VSS", ".subckt intcap cenv VSS cref")
    else:
        head, body = text.split(".subckt intcap cref cenv VSS\n")
        cards, ends = body.rsplit(".ends", 1)
        text = head + ".subckt intcap cref cenv VSS\n" + "\n".join(reversed(cards.splitlines())) + "\n.ends" + ends
    figures = sizing.array_figures(sizing.read_array(variant(tmp_path, text)))
    assert figures["e_f"] == pytest.approx(E_FF * 1e-15, rel=1e-9)
    assert figures["r_f"] == pytest.approx(R_FF * 1e-15, rel=1e-9)


@pytest.mark.parametrize("heavier, sign", [("cenv", 1), ("cref", -1)])
def test_unequal_groups_both_ways(tmp_path, heavier, sign):
    # 40 fF more wire on one group moves the error its way by 100*K*40/R or 100*K*E*40/R^2
    text = CASE.read_text().replace(".ends", f"Cw9 {heavier}__a VSS 40f\n.ends")
    figures = sizing.array_figures(sizing.read_array(variant(tmp_path, text)))
    base = 8 * E_FF / R_FF
    moved = 8 * (E_FF + 40) / R_FF if heavier == "cenv" else 8 * E_FF / (R_FF + 40)
    assert figures["ratio_err_pct"] == pytest.approx(100 * (moved - 1), abs=1e-9)
    assert sign * (figures["ratio_err_pct"] - 100 * (base - 1)) > 0.6


def test_envelope_unit_missing(tmp_path):
    # E loses a quarter of its units: the error falls by 100*K*151.6/R, about 24.5 points
    base = sizing.array_figures(sizing.read_array(CASE))
    figures = sizing.array_figures(sizing.read_array(without(tmp_path, "X2")))
    assert figures["e_f"] == pytest.approx((E_FF - UNIT_FF) * 1e-15, rel=1e-9)
    assert figures["ratio_err_pct"] - base["ratio_err_pct"] == pytest.approx(-100 * 8 * UNIT_FF / R_FF, abs=1e-9)


def test_reference_unit_missing(tmp_path):
    # R loses one unit: the ratio steps up by exactly the model's unit_removed_step
    base = sizing.array_figures(sizing.read_array(CASE))
    figures = sizing.array_figures(sizing.read_array(without(tmp_path, "X9")))
    assert figures["r_f"] == pytest.approx((R_FF - UNIT_FF) * 1e-15, rel=1e-9)
    assert figures["ratio"] / base["ratio"] - 1 == pytest.approx(base["unit_removed_step"], rel=1e-9)
    assert figures["ratio_err_pct"] - base["ratio_err_pct"] == pytest.approx(3.184, abs=1e-3)


def failure(tmp_path, text):
    with pytest.raises(sizing.ArrayError) as caught:
        sizing.read_array(variant(tmp_path, text))
    assert str(tmp_path / "intcap.spice") in str(caught.value)
    return str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(sizing.ArrayError, match="intcap.spice: no such netlist"):
        sizing.read_array(tmp_path / "intcap.spice")


def test_empty_file(tmp_path):
    assert "empty" in failure(tmp_path, "* only a title\n")


def test_no_subckt(tmp_path):
    assert "no .subckt" in failure(tmp_path, "* title\nX0 cenv VSS cap_cmim l=10u w=10u\n")


def test_other_cell_only(tmp_path):
    assert "no .subckt intcap" in failure(tmp_path, CASE.read_text().replace("intcap", "caparray"))


def test_no_ends(tmp_path):
    assert "no .ends" in failure(tmp_path, CASE.read_text().replace(".ends intcap", ""))


@pytest.mark.parametrize("old, new, says", [
    ("Cw1 cenv__b VSS__p1 6f", "Cw1 cenv__b VSS__p1 6q", "not a SPICE value"),
    ("Cw1 cenv__b VSS__p1 6f", "Cw1 cenv__b VSS__p1", "not NAME A B VALUE"),
    ("X5 cref__d VSS__p1 cap_cmim l=10u w=10u", "X5 cref__d VSS__p1 cap_cmim l=10u w=ten", "not a SPICE value"),
    ("X5 cref__d VSS__p1 cap_cmim l=10u w=10u", "X5 cref__d VSS__p1 cap_cmim l=10u", "needs w and l"),
    ("X5 cref__d VSS__p1 cap_cmim l=10u w=10u", "X5 cref__d VSS__p1 rppd l=10u w=10u", "not a cap_cmim"),
    ("X5 cref__d VSS__p1 cap_cmim l=10u w=10u", "X5 VSS__p1 cref__d cap_cmim l=10u w=10u", "from VSS to cref"),
    ("Rw3 cref__c cref__d 0.03", "Rw3 cref__c cenv__a 0.03", "from net cref to net cenv"),
    ("Rw3 cref__c cref__d 0.03", "M3 cref__c cref__d VSS VSS sg13_lv_nmos", "not a cap_cmim, wire"),
    ("Cw6 VSS__p0 VSS__p1 3f", "Cw6 VSS__p0 vb__x 3f", "from VSS to vb"),
])
def test_unreadable_line(tmp_path, old, new, says):
    text = CASE.read_text()
    assert old in text
    message = failure(tmp_path, text.replace(old, new))
    assert says in message
    assert re.search(r"line \d+", message) or "SPICE value" in message


@pytest.mark.parametrize("net", ["cenv", "cref"])
def test_group_net_missing(tmp_path, net):
    ports = ".subckt intcap cref cenv VSS"
    text = CASE.read_text().replace(ports, ports.replace(f" {net}", ""))
    assert f"no port {net}" in failure(tmp_path, text)


@pytest.mark.parametrize("net", ["cenv", "cref"])
def test_group_without_units(tmp_path, net):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X") or
                     not line.split()[1].startswith(net + "__")) + "\n"
    assert f"no cap_cmim unit on {net}" in failure(tmp_path, text)


@pytest.mark.parametrize("card", ["X1", "X20"])
def test_unequal_unit_sizes(tmp_path, card):
    text = re.sub(rf"^({card} \S+ \S+ cap_cmim) l=10u w=10u$", r"\1 l=10u w=12u", CASE.read_text(), flags=re.M)
    message = failure(tmp_path, text)
    assert "unequal size" in message and "1 of 12 x 10 um" in message
