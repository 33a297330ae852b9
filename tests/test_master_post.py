"""Master bench post-processing against known answers"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tuned_lowpass.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "master_post.py"
spec = importlib.util.spec_from_file_location("master_post", SCRIPT)
master_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(master_post)

CX0 = 4.332e-12
UNIT = 23.6e-15
ACROSS = 0.3
CINT = 10e-12
CSUM = 100e-12


def synthetic(errors=(0.0, 0.0, 0.0), ripple=0.0, step=1e-9, tau=1e-6, rail_gain=0.001):
    """A record whose replica sits ERRORS (fractions) off 1/(f C_X) at codes 0, 31 and 16."""
    time = np.arange(0.0, master_post.END_S + step / 2, step)
    record = {name: np.zeros_like(time) for name in master_post.COLUMNS}
    record["time"] = time
    # rail tone from the step to code 16, as in the bench
    late = time - master_post.STEP_16_S
    tone = np.where(late >= 0, 0.05 * np.sin(2 * np.pi * master_post.TONE_HZ * late), 0.0)
    record["vddh"][:] = 3.3 + tone
    record["va"][:] = 0.45 + ACROSS
    record["sum"][:] = 0.45
    record["source_sat"][:] = 0.2
    record["driver_sat"][:] = 0.1
    record["base_current"][:] = -CX0 * master_post.RAMP_SLOPE
    record["unit_current"][:] = -UNIT * master_post.RAMP_SLOPE
    record["int_current"][:] = -CINT * master_post.RAMP_SLOPE
    record["sum_current"][:] = -CSUM * master_post.RAMP_SLOPE

    # replica current and vc at each code
    level = np.full_like(time, 1.8)
    for code, start, error, target in ((0, 0.0, errors[0], 1.8), (31, master_post.STEP_31_S, errors[1], 2.0),
                                       (16, master_post.STEP_16_S, errors[2], 1.9)):
        after = time >= start
        resistance = (1.0 + error) / (master_post.CLOCK_HZ * (CX0 + code * UNIT))
        record["chain1"][after] = -ACROSS / resistance / 2
        record["chain2"][after] = -ACROSS / resistance / 2
        previous = level[after][0] if start > 0 else target
        level[after] = target + (previous - target) * np.exp(-(time[after] - start) / tau)
    # the replica gives up what still charges C_int, as in the loop
    charging = CINT * np.gradient(level, time)
    record["chain1"] += charging / 2
    record["chain2"] += charging / 2
    saw = ripple * ((time * master_post.CLOCK_HZ) % 1.0 - 0.5)
    record["vcraw"] = level + saw
    record["vc"] = level + 0.05 * rail_gain * np.sin(2 * np.pi * master_post.TONE_HZ * time + 0.7)
    return record


def test_known_record_gives_its_figures():
    figures = master_post.figures(synthetic(errors=(0.004, -0.008, 0.002), ripple=0.05, rail_gain=0.01))
    assert figures["tracking_pct"] == pytest.approx(0.8, abs=0.01)
    assert figures["sawtooth_mv"] == pytest.approx(50.0, rel=0.1)
    assert figures["tau_code31_us"] == pytest.approx(1.0, rel=0.05)
    assert figures["overshoot_pct"] < 0.5
    assert figures["rail_clocked_db"] == pytest.approx(40.0, abs=2.0)
    # 3.3 V less 2.0 V at code 31, half the sawtooth and 0.2 V of saturation
    assert figures["vc_margin_v"] == pytest.approx(3.3 - 2.0 - 0.025 - 0.2, abs=0.01)


def test_worst_tracking_is_found_in_either_order():
    first = master_post.figures(synthetic(errors=(0.02, 0.001, 0.0)))
    second = master_post.figures(synthetic(errors=(0.001, 0.0, -0.02)))
    assert first["tracking_pct"] == pytest.approx(2.0, abs=0.02)
    assert second["tracking_pct"] == pytest.approx(2.0, abs=0.02)


def test_sign_of_the_replica_current_does_not_matter():
    record = synthetic(errors=(0.01, 0.01, 0.01))
    record["chain1"] = -record["chain1"]
    record["chain2"] = -record["chain2"]
    assert master_post.figures(record)["tracking_pct"] == pytest.approx(1.0, abs=0.01)


def test_nan_in_the_table_fails(tmp_path):
    record = synthetic()
    table = np.column_stack([record[name] for name in master_post.COLUMNS])[::10]
    table[500, 3] = np.nan
    path = tmp_path / "master_vc.txt"
    np.savetxt(path, table)
    with pytest.raises(MeasureError):
        master_post.load(path)


def test_missing_or_short_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        master_post.load(tmp_path / "absent.txt")
    path = tmp_path / "master_vc.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        master_post.load(path)


def test_truncated_record_fails():
    record = synthetic()
    short = {name: values[record["time"] < 70e-6] for name, values in record.items()}
    with pytest.raises(MeasureError):
        master_post.figures(short)


def test_missing_replica_current_fails():
    record = synthetic()
    record["chain1"][:] = 0.0
    record["chain2"][:] = 0.0
    with pytest.raises(MeasureError):
        master_post.figures(record)


def test_current_still_charging_the_integrator_is_counted():
    record = synthetic()
    time = record["time"]
    during = (time >= master_post.STEP_31_S) & (time < master_post.STEP_16_S)
    cx = CX0 + 31 * UNIT

    # vcraw still rising at 9 mV/us takes 2 % of the bank's current through C_int
    bank = -2 * record["chain1"][during]
    slope = 0.02 * bank[-1] / CINT
    record["vcraw"][during] += slope * (time[during] - master_post.STEP_31_S)
    record["chain1"][during] *= 0.98
    record["chain2"][during] *= 0.98
    end = master_post.STEP_16_S - 1e-9
    assert master_post.tracking_pct(record, end, cx, CINT, CSUM) == pytest.approx(0.0, abs=0.05)

    # the same record without the integrator's share reads 2 % high
    record["vcraw"][during] -= slope * (time[during] - master_post.STEP_31_S)
    assert master_post.tracking_pct(record, end, cx, CINT, CSUM) == pytest.approx(2.04, abs=0.05)


def test_vcraw_that_does_not_settle_fails():
    record = synthetic()
    time = record["time"]
    during = time >= master_post.STEP_31_S
    record["vcraw"][during] += 9e3 * (time[during] - master_post.STEP_31_S)
    with pytest.raises(MeasureError):
        master_post.figures(record)


def test_slow_tail_is_extrapolated():
    figures = master_post.figures(synthetic(tau=6e-6))
    assert figures["tau_code31_us"] == pytest.approx(6.0, rel=0.05)
    # code 31 ends at 2.0 V once settled, so the margin is not taken from the unsettled level
    assert figures["vc_margin_v"] == pytest.approx(3.3 - 2.0 - 0.2, abs=0.01)


def test_rail_tone_follows_the_gain():
    quiet = master_post.figures(synthetic(rail_gain=0.001, tau=0.3e-6))
    loud = master_post.figures(synthetic(rail_gain=0.1))
    assert quiet["rail_clocked_db"] == pytest.approx(60.0, abs=0.5)
    assert loud["rail_clocked_db"] == pytest.approx(20.0, abs=0.2)


def test_tracking_still_moving_at_the_end_of_a_segment_fails():
    record = synthetic()
    time = record["time"]
    during = (time >= master_post.STEP_31_S - 10e-6) & (time < master_post.STEP_31_S)

    # replica current that creeps 1 % over the last 10 us of code 0
    creep = 1.0 + 0.01 * (time[during] - time[during][0]) / 10e-6
    record["chain1"][during] *= creep
    record["chain2"][during] *= creep
    with pytest.raises(MeasureError, match="code 0 has not settled"):
        master_post.figures(record)


def test_slight_movement_within_the_settling_band_passes():
    record = synthetic()
    time = record["time"]
    during = (time >= master_post.STEP_31_S - 5e-6) & (time < master_post.STEP_31_S)
    creep = 1.0 + 0.0005 * (time[during] - time[during][0]) / 5e-6
    record["chain1"][during] *= creep
    record["chain2"][during] *= creep
    assert master_post.figures(record)["tracking_pct"] < 0.1


def test_current_still_charging_the_summing_node_is_counted():
    record = synthetic()
    time = record["time"]
    during = (time >= master_post.STEP_31_S) & (time < master_post.STEP_16_S)
    cx = CX0 + 31 * UNIT

    # summing node still rising at 0.5 mV/us keeps 50 nA of the replica's current off the bank
    bank = -2 * record["chain1"][during]
    rise = 0.5e3 * (time[during] - master_post.STEP_31_S)
    record["sum"][during] += rise
    record["va"][during] += rise
    record["vcraw"][during] += rise
    record["chain1"][during] = -(bank[-1] + CSUM * 0.5e3) / 2
    record["chain2"][during] = -(bank[-1] + CSUM * 0.5e3) / 2
    end = master_post.STEP_16_S - 1e-9
    assert master_post.tracking_pct(record, end, cx, CINT, CSUM) == pytest.approx(0.0, abs=0.02)

    # without the summing node's share the replica reads low
    share = 100 * CSUM * 0.5e3 / (bank[-1] + CSUM * 0.5e3)
    assert master_post.tracking_pct(record, end, cx, CINT, 0.0) == pytest.approx(-share, rel=0.05)
