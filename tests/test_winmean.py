"""Tests of tools/winmean.py: triangular-window mean over 256 cycles after 64."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import loop  # noqa: E402
import winmean  # noqa: E402


def test_triangle():
    w = winmean.triangle(256)
    assert w.sum() == 128 * 129 and w.max() == 128 and w[0] == 1 and w[-1] == 1
    assert np.array_equal(w, w[::-1])


def test_known_patterns():
    assert winmean.window_mean(np.ones(320)) == 1.0
    assert winmean.window_mean(-np.ones(320)) == -1.0
    half = np.concatenate((np.ones(64 + 128), -np.ones(128)))
    assert winmean.window_mean(half) == 0.0
    alt = np.tile([1.0, -1.0], 160)
    assert winmean.window_mean(alt) == 0.0
    # period 5, mean 0.6: the triangle reads it within 1e-3, a plain mean of the
    # 256 bits (not a whole number of periods) is further off
    p = np.tile([1.0, 1.0, -1.0, 1.0, 1.0], 64)
    m = winmean.window_mean(p)
    assert m == pytest.approx(0.6, abs=1e-3)
    assert abs(p[64:320].mean() - 0.6) > abs(m - 0.6)
    assert winmean.window_mean(-p) == pytest.approx(-m, abs=1e-15)


def test_window_edges_are_64_and_320():
    # settling bits -1, window bits +1, bits after the window -1: exactly 1 when
    # the window sits at 64..319, and 1 - 2 w[0] / sum(w) when it is one bit off
    b = np.concatenate((-np.ones(64), np.ones(256), -np.ones(10)))
    assert winmean.window_mean(b) == 1.0
    off = 1.0 - 2.0 / (128 * 129)
    assert winmean.window_mean(b, skip=63) == pytest.approx(off, abs=1e-15)
    assert winmean.window_mean(b, skip=65) == pytest.approx(off, abs=1e-15)


@pytest.mark.parametrize("din", [0.4, -0.4])
def test_ideal_loop_dc_input(din):
    r = loop.simulate(loop.SineInput(0.0, 1.0, dc=din), 320)
    m = winmean.window_mean(r.b)
    assert abs(m - din) < 1e-3
    # an inverted output reads -din: an error of 0.8, seen
    assert abs(winmean.window_mean(-r.b) - din) == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("bad", [0.0, 0.3, np.nan, -np.inf])
def test_garbled_bits_fail(bad):
    b = np.ones(320)
    b[200] = bad
    with pytest.raises(winmean.WinMeanError):
        winmean.window_mean(b)


def test_short_or_shapeless_fail():
    with pytest.raises(winmean.WinMeanError, match="shorter"):
        winmean.window_mean(np.ones(319))
    with pytest.raises(winmean.WinMeanError):
        winmean.window_mean(np.ones((320, 2)))
    with pytest.raises(winmean.WinMeanError):
        winmean.window_mean(np.ones(320), skip=-1)


def test_cli(tmp_path, capsys):
    p = tmp_path / "bits.txt"
    p.write_text("-1\n" * 64 + "1\n" * 256)
    assert winmean.main([str(p)]) == 0
    assert capsys.readouterr().out.strip() == "mean = 1.000000"
    g = tmp_path / "garbled.txt"
    g.write_text("-1\n" * 64 + "1\n" * 100 + "one\n" + "1\n" * 155)
    assert winmean.main([str(g)]) == 1
    assert winmean.main([str(tmp_path / "none.txt")]) == 1
