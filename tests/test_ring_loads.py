import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ring_loads  # noqa: E402
from joniq.measure import MeasurementError  # noqa: E402


def quadrature_pair(error_deg, frequency=800e6, stop=30e-9, step=1e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time
    return time, np.sin(phase), np.sin(phase - np.radians(90 + error_deg))


@pytest.mark.parametrize("error_deg", [-2.5, 0.0, 1.2])
def test_quadrature_known_error(error_deg):
    time, i_diff, q_diff = quadrature_pair(error_deg)
    error, frequency = ring_loads.quadrature(time, i_diff, q_diff)
    assert error == pytest.approx(error_deg, abs=1e-3)
    assert frequency == pytest.approx(800e6, rel=1e-6)


def test_quadrature_too_few_cycles():
    time, i_diff, q_diff = quadrature_pair(0.0, frequency=300e6, stop=30e-9)
    with pytest.raises(MeasurementError):
        ring_loads.quadrature(time, i_diff, q_diff)


def test_every_variant_writes_its_loads():
    for name, loads in ring_loads.VARIANTS.items():
        lines = loads("800")
        assert (lines == []) == (name == "base")
        assert all("_800" in line for line in lines)
