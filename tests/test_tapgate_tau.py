import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import tapgate_tau as tt  # noqa: E402

BALANCE = -95.4
TAU = 27.0
INTERCEPT = 304.0


def resolution(lead):
    """A flop that resolves in INTERCEPT - TAU ln(distance) and misses after the balance point."""
    if lead >= BALANCE:
        return 1207.0
    return INTERCEPT - TAU * math.log(BALANCE - lead)


def test_fit_recovers_the_time_constant_and_the_balance_point():
    leads = [BALANCE - 5 + 0.1 * index for index in range(60)] + [BALANCE - 40 + 10 * index for index in range(8)]
    points = [(lead, resolution(lead)) for lead in leads if resolution(lead) < tt.CAPTURED]
    low = max(lead for lead, _ in points)
    high = min(lead for lead in leads if lead > low)
    intercept, tau, residual, balance = tt.fit(points, low, high)
    assert tau == pytest.approx(TAU, rel=0.02)
    assert intercept == pytest.approx(INTERCEPT, abs=1.0)
    assert balance == pytest.approx(BALANCE, abs=0.05)
    assert residual < 0.5


def test_bracket_finds_the_last_capture_and_the_first_miss():
    points = [(offset, offset - 5, resolution(offset - 5)) for offset in (-120.0, -110.0, -100.0, -90.0, -80.0)]
    assert tt.bracket(points) == (-100.0, -90.0)


def test_a_sweep_that_never_crosses_has_no_bracket():
    assert tt.bracket([(offset, offset, 250.0) for offset in (-20.0, -10.0, 0.0)]) is None
    assert tt.bracket([(offset, offset, 1207.0) for offset in (-20.0, -10.0, 0.0)]) is None
