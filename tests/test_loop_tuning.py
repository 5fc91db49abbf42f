import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loopdeck  # noqa: E402


def test_gain_is_the_slope_over_every_run():
    # The last two runs sit 0.2 mV apart and 0.15 MHz off the line, as the ring's wander can put them.
    points = [(0.80, 790.0e6), (0.85, 800.0e6), (0.8520, 800.40e6), (0.8522, 800.60e6)]
    assert loop.fitted_gain(points) == pytest.approx(200e6, rel=0.05)
    assert loop.secant(points, 800e6, 100e6)[1] > 900e6


def test_gain_over_too_narrow_a_span_fails():
    with pytest.raises(loopdeck.SimulationError, match="too little to measure the gain"):
        loop.fitted_gain([(0.8520, 800.4e6), (0.8522, 800.6e6)])
