"""Block spreads and replay of the model's draws"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "mc_residual.py"
spec = importlib.util.spec_from_file_location("mc_residual", SCRIPT)
mc_residual = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc_residual)

LOG = """running ngspice on model_tone.sp
master_tracking_pct = 1.0000
master_tracking0_pct = 1.2000
master_tracking31_pct = 0.8000
base_units = 184.00000
raw_khz = 200.000
comparison_pct = 0.5000
tone_pct = -0.2500
hand_over_pct = 0.00010
code = 14
f3db_khz = 199.000
"""

NOMINAL = (0.0, 0.0, 0.0, 0.0, 184.0, 0.0, 0.0, 0.0)


def draw(raw, tracking):
    return {"raw_khz": raw, "master_tracking_pct": tracking, "master_tracking0_pct": tracking + 0.1,
            "master_tracking31_pct": tracking - 0.1, "base_units": 184.0, "comparison_pct": 0.5,
            "tone_pct": -0.25, "hand_over_pct": 0.0, "f3db_khz": 0.0}


def test_reads_every_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    figures = mc_residual.read_draw(path)
    assert figures["raw_khz"] == 200.0
    assert figures["master_tracking_pct"] == 1.0
    assert figures["tone_pct"] == -0.25
    assert figures["base_units"] == 184.0


def test_missing_or_garbled_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG.replace("tone_pct = -0.2500\n", ""))
    with pytest.raises(mc_residual.ResidualError):
        mc_residual.read_draw(path)
    path.write_text(LOG.replace("-0.2500", "nan"))
    with pytest.raises(mc_residual.ResidualError):
        mc_residual.read_draw(path)
    path.write_text(LOG.replace("-0.2500", "low"))
    with pytest.raises(mc_residual.ResidualError):
        mc_residual.read_draw(path)


def test_high_replica_lowers_the_corner():
    # a replica 1 % high leaves the slave 1 % low, so the slave's own share is flat here
    terms = mc_residual.block_terms([draw(200.0 / 1.01, 1.0), draw(200.0 / 0.99, -1.0), draw(200.0, 0.0)])
    assert terms["nominal_hz"] == pytest.approx(200e3)
    assert max(abs(value) for value in terms["slave"]) < 1e-12
    assert list(terms["tracking"]) == pytest.approx([0.01, -0.01, 0.0])
    # codes 0 and 31 are kept as their difference from code 16
    assert list(terms["tracking0"]) == pytest.approx([0.001] * 3)
    assert list(terms["tracking31"]) == pytest.approx([-0.001] * 3)


def test_spread_is_the_sample_sigma():
    terms = mc_residual.block_terms([draw(198.0, 0.0), draw(202.0, 0.0), draw(200.0, 0.0)])
    mean, sigma = mc_residual.spreads(terms)["slave"]
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(0.01)


def test_too_few_draws_fail():
    with pytest.raises(mc_residual.ResidualError):
        mc_residual.spreads(mc_residual.block_terms([draw(200.0, 0.0), draw(201.0, 0.0)]))


def test_calibrated_corner_follows_the_search():
    # with no error the search ends on the code whose corner is just below 200 kHz
    corner = mc_residual.calibrated_khz(200e3, *NOMINAL)
    assert 199.0 < corner <= 200.0
    # a comparison that reads 2 % high stops about 2 % low
    high = list(NOMINAL)
    high[5] = 0.02
    assert mc_residual.calibrated_khz(200e3, *high) < corner - 3.0


def test_hand_over_moves_the_corner_in_use():
    # a signal path 1 % faster than the DAC path: the search lands the DAC path's corner just
    # below 200 kHz as before, and the corner in use is 1 % higher, a slower one 1 % lower
    corner = mc_residual.calibrated_khz(200e3, *NOMINAL)
    faster, slower = list(NOMINAL), list(NOMINAL)
    faster[7], slower[7] = 0.01, -0.01
    assert mc_residual.calibrated_khz(200e3, *faster) == pytest.approx(corner * 1.01, rel=0.006)
    assert mc_residual.calibrated_khz(200e3, *slower) == pytest.approx(corner * 0.99, rel=0.006)


def test_tracking_at_the_ends_moves_the_bank():
    # a replica 1 % high at code 0 only raises no corner at code 16, but lowers code 0's
    low_end = list(NOMINAL)
    low_end[2] = 0.01
    assert mc_residual.calibrated_khz(200e3 / 0.8, *low_end) < mc_residual.calibrated_khz(200e3 / 0.8, *NOMINAL)
