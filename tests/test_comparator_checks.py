# Comparator record, mismatch check and hand estimate

import dataclasses
import importlib.util
import math
from pathlib import Path

import pytest

from inucell import records as rec
from inucell.checks import mismatch

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("comparator_autozero", ROOT / "studies" / "comparator_autozero.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

ROW = "target:envelope:comparator_offset"
OPEN_ROW = f"{ROW}    the comparator reads 1.3 mV against 1.1 mV\n"
OTHER_ROW = "target:ring:area                     10731 um2 against 4000 um2\n"


def spread(sigma, count=mismatch.SAMPLES, mean=10.0):
    step = sigma * math.sqrt((count - 1) / count)
    return [mean + (step if index % 2 else -step) for index in range(count)]


def write_samples(folder, trips, texts=None, pending=OPEN_ROW):
    texts = texts or {}
    for number, trip in enumerate(trips, start=1):
        sample = Path(folder) / "spec" / "comparator" / f"tt_sample_{number}"
        sample.mkdir(parents=True, exist_ok=True)
        (sample / "run.log").write_text(texts.get(number, f"fixed_ps = 5.29e+02\ntrip_s8_mv = {trip:.10e}\n"))
    (Path(folder) / "pending").write_text(OTHER_ROW + pending)
    return Path(folder), Path(folder) / "pending"


def check(folder, pending):
    lines, failures = mismatch.check(folder, pending, bench="comparator")
    print("\n".join(lines + failures))
    return lines, failures


# record
def test_comparator_record_ports():
    assert rec.COMPARATOR.ports == ("inp", "inn", "out", "rst", "VDD", "VSS")
    assert rec.CELLS["comparator"] is rec.COMPARATOR


@pytest.mark.parametrize("stages, inverters", [(1, 1), (2, 2), (3, 1)])
def test_output_inverters_make_out_rise(stages, inverters):
    second = rec.Cmim(1.2, 1.2) if stages > 1 else None
    record = dataclasses.replace(rec.COMPARATOR, stages=stages, second_cap=second)
    assert record.output_inverters == inverters


def test_coupled_stages_need_a_second_capacitor():
    with pytest.raises(rec.RecordError, match="second_cap"):
        dataclasses.replace(rec.COMPARATOR, stages=2, second_cap=None)


def test_one_stage_takes_no_second_capacitor():
    with pytest.raises(rec.RecordError, match="second_cap"):
        dataclasses.replace(rec.COMPARATOR, stages=1, second_cap=rec.Cmim(1.2, 1.2))


@pytest.mark.parametrize("stages", [0, 4])
def test_stage_count_out_of_range(stages):
    with pytest.raises(rec.RecordError, match="stages"):
        dataclasses.replace(rec.COMPARATOR, stages=stages, second_cap=rec.Cmim(1.2, 1.2))


@pytest.mark.parametrize("name, device", [("stage_n", rec.pmos(1.0, 0.13)), ("stage_p", rec.nmos(2.0, 0.13)),
                                          ("input_switch", rec.pmos(1.0, 0.13)), ("first_cap", rec.nmos(1.0, 0.13))])
def test_wrong_device_kind(name, device):
    with pytest.raises(rec.RecordError, match=name):
        dataclasses.replace(rec.COMPARATOR, **{name: device})


def test_missing_part():
    with pytest.raises(rec.RecordError, match="feedback_n.*required"):
        dataclasses.replace(rec.COMPARATOR, feedback_n=None)


# mismatch check of the comparator bench
def test_offset_just_over_target_needs_the_row(tmp_path):
    folder, pending = write_samples(tmp_path, spread(1.1001), pending="")
    _, failures = check(folder, pending)
    assert failures and ROW in failures[0]


def test_offset_just_over_target_with_the_row_passes(tmp_path):
    folder, pending = write_samples(tmp_path, spread(1.1001))
    lines, failures = check(folder, pending)
    assert not failures
    assert "over the target" in lines[-1]


def test_offset_just_under_target_must_leave_the_list(tmp_path):
    folder, pending = write_samples(tmp_path, spread(1.0999))
    _, failures = check(folder, pending)
    assert failures and "must leave" in failures[0]


def test_offset_under_target_without_the_row_passes(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.97), pending="")
    lines, failures = check(folder, pending)
    assert not failures
    assert "0.9700 mV sigma" in lines[0]


def test_missing_sample_fails(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.97)[:29])
    _, failures = check(folder, pending)
    assert failures and "29 of 30" in failures[0]


def test_garbled_sample_fails(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.97), texts={7: "trip_s8_mv = nan?\n"})
    _, failures = check(folder, pending)
    assert failures


def test_sample_without_the_figure_fails(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.97), texts={3: "fixed_ps = 5.0e+02\n"})
    _, failures = check(folder, pending)
    assert failures and "trip_s8_mv" in failures[0]


def test_unknown_bench_fails(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.97))
    lines, failures = mismatch.check(folder, pending, bench="nokit")
    assert failures and "no mismatch check" in failures[0]


# hand estimate of the fixed delay
def op_values(gds_n=12e-6, gds_p=13e-6, near=1e-15, beyond=2e-15):
    """Operating-point values with every drain and source cap near, every cap past c2 beyond."""
    values = {"ma1n_gds": gds_n, "ma1p_gds": gds_p}
    for group, devices in study.O1_LOAD.items():
        for tag, _ in devices:
            for cap in study.CAPS[group]:
                values[f"{tag}_{cap}"] = near if group in ("drains", "sources") else beyond
    for tag, _ in study.O1_LOAD_ONE_STAGE["gates"]:
        for cap in study.GATE_CAPS:
            values[f"{tag}_{cap}"] = beyond
    return values


def test_first_stage_tau_one_stage_worked():
    # o1 carries 2 x 2 drain caps and 2 x 2 source caps of 1 fF and 2 x 3 gate caps of 2 fF: 20 fF
    # on 25 uS is 800 ps
    assert study.first_stage_tau_ps(op_values()) == pytest.approx(800.0)


def test_first_stage_tau_two_stages_worked():
    # 8 fF near, and 2.35 fF in series with 2 x 3 x 2 + 2 x 2 x 2 = 20 fF beyond: 10.1027 fF on 25 uS
    coupling = 2.35
    series = coupling * 20.0 / (coupling + 20.0)
    assert study.first_stage_tau_ps(op_values(), coupling) == pytest.approx((8.0 + series) / 25e-6 * 1e-3)


@pytest.mark.parametrize("gds_n, gds_p", [(5e-6, 20e-6), (20e-6, 5e-6)])
def test_first_stage_tau_sums_both_conductances(gds_n, gds_p):
    assert study.first_stage_tau_ps(op_values(gds_n, gds_p)) == pytest.approx(800.0)


def test_first_stage_tau_missing_value_fails():
    values = op_values()
    del values["mf1p_cjs"]
    with pytest.raises(study.StudyError, match="mf1p_cjs"):
        study.first_stage_tau_ps(values)


def test_first_stage_tau_without_conductance_fails():
    with pytest.raises(study.StudyError):
        study.first_stage_tau_ps(op_values(0.0, 0.0))


def test_hand_fixed_worked():
    assert study.hand_fixed_ps(297.9, 26.6, 1) == pytest.approx(324.5)


@pytest.mark.parametrize("tau, gate", [(None, 26.6), (297.9, 0.0), (-1.0, 26.6), (297.9, "26.6")])
def test_hand_fixed_rejects_a_bad_delay(tau, gate):
    with pytest.raises(study.StudyError):
        study.hand_fixed_ps(tau, gate, 1)

