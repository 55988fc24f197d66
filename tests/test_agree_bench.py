"""Tests of tools/agree_bench.py's comparisons without ngspice or Icarus."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import agree_bench as ab  # noqa: E402


def test_worst_in_both_orders():
    assert ab.worst({"din -0.4": 0.003, "din +0.4": 0.001}) == ("din -0.4", 0.003)
    assert ab.worst({"din +0.4": 0.001, "din -0.4": 0.003}) == ("din -0.4", 0.003)
    assert ab.worst({"x1": 0.5, "x2": 1.5}) == ("x2", 1.5)


def test_worst_rejects_missing_or_garbled():
    with pytest.raises(ValueError):
        ab.worst({})
    with pytest.raises(ValueError):
        ab.worst({"x1": float("nan"), "x2": 1.0})


def test_rms_pct_known_answer():
    ref = np.array([2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    model = ref + np.array([0.1, -0.1, 0.1, -0.1, 0.1, -0.1])
    scale = math.sqrt(np.mean(ref ** 2))
    assert ab.rms_pct(model, ref, scale) == pytest.approx(100 * 0.1 / scale)
    assert ab.rms_pct(2 * ref, ref, scale) == pytest.approx(100.0)


def test_rms_pct_rejects_bad_input():
    with pytest.raises(ValueError):
        ab.rms_pct([1.0, 2.0], [1.0, 2.0, 3.0], 1.0)
    with pytest.raises(ValueError):
        ab.rms_pct([], [], 1.0)
    with pytest.raises(ValueError):
        ab.rms_pct([1.0], [1.0], 0.0)
