"""The -40 dBc crossing of the model records."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_records  # noqa: E402


def test_crossing_of_a_cubic_law():
    levels = [100, 200, 400, 800, 1600]
    hd3 = [-80 + 40 * math.log10(level / 100) for level in levels]
    assert model_records.crossing_mvpp(levels, hd3) == pytest.approx(1000, rel=1e-9)


def test_crossing_takes_the_first_pass_of_the_limit():
    assert model_records.crossing_mvpp([100, 200, 400, 800], [-60, -45, -35, -50]) == pytest.approx(
        200 * 2 ** 0.5, rel=1e-9)


def test_no_crossing_fails():
    with pytest.raises(model_records.BenchError):
        model_records.crossing_mvpp([100, 200, 400], [-70, -60, -50])
    with pytest.raises(model_records.BenchError):
        model_records.crossing_mvpp([100, 200, 400], [-30, -20, -10])
