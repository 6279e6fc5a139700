"""Neighbour bench: excursions of the lines"""

import numpy as np
import pytest

from pixelbench.neighbours import excursion
from pixelbench.spice import BenchError


# the largest distance either way from the level before the hit
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_excursion_both_signs(sign):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = 0.4 + sign * np.array([0.0, 0.0, 2e-3, -5e-4, 0.0])
    assert excursion(time, value, 1.5) == pytest.approx(2e-3)


def test_excursion_ignores_the_time_before_the_hit():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.4, 0.401, 0.4])
    assert excursion(time, value, 1.5) == pytest.approx(1e-3)


def test_excursion_needs_the_hit_inside():
    with pytest.raises(BenchError):
        excursion(np.array([1.0, 2.0]), np.array([0.0, 0.0]), 3.0)
