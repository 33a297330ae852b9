"""Block spreads and replay of the model's draws"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "mc_residual.py"
spec = importlib.util.spec_from_file_location("mc_residual", SCRIPT)
mc_residual = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc_residual)

LOG = """running ngspice on model_tone.sp
raw_khz = 200.000
master_tracking_pct = 1.0000
comparison_pct = 0.5000
tone_pct = -0.2500
code = 14
f3db_khz = 199.000
"""


def draw(raw, tracking):
    return {"raw_khz": raw, "master_tracking_pct": tracking, "comparison_pct": 0.5, "tone_pct": -0.25,
            "f3db_khz": 0.0}


def test_reads_every_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    figures = mc_residual.read_draw(path)
    assert figures["raw_khz"] == 200.0
    assert figures["master_tracking_pct"] == 1.0
    assert figures["tone_pct"] == -0.25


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
    corner = mc_residual.calibrated_khz(200e3, 0.0, 0.0, 0.0, 0.0)
    assert 199.0 < corner <= 200.0
    # a comparison that reads 2 % high stops about 2 % low
    assert mc_residual.calibrated_khz(200e3, 0.0, 0.0, 0.02, 0.0) < corner - 3.0
