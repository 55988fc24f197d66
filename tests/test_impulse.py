"""Tests of tools/impulse.py without ngspice: the bit pattern, its PWL source,
the sample times and the comparison of the trim search with the table."""
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import impulse  # noqa: E402
import loop  # noqa: E402
import loopresp  # noqa: E402
import trim  # noqa: E402

T, TCK0, M = impulse.T, impulse.TCK0, impulse.M_FLIP


def pwl_points(text):
    m = re.fullmatch(r"PWL\((.*)\)", text)
    assert m, text
    v = [float(x) for x in m.group(1).split()]
    return np.array(v[0::2]), np.array(v[1::2])


def test_pattern_base_and_flip():
    base = impulse.pattern()
    assert len(base) == M + impulse.N_AFTER + 2
    assert base[:8] == [1, 0, 0, 1, 1, 0, 0, 1]
    flipped = impulse.pattern(M)
    assert [k for k in range(len(base)) if base[k] != flipped[k]] == [M]
    # y1 is the run with the bit high
    assert base[M] == 0 and flipped[M] == 1
    # the running sum of the base pattern swings 1, 0, -1, 0: no ramp
    assert list(np.cumsum([2 * b - 1 for b in base])[:8]) == [1, 0, -1, 0, 1, 0, -1, 0]


def test_pwl_known_answer():
    text = impulse.pwl([1, 0, 0, 1], vdd_expr="1.2")
    assert text == ("PWL(0 0 1.0300e-08 0 1.0400e-08 1.2 3.5300e-08 1.2 3.5400e-08 0 "
                    "8.5300e-08 0 8.5400e-08 1.2)")
    assert "{vdd}" in impulse.pwl([1, 0])


@pytest.mark.parametrize("flip", [None, M])
def test_pwl_holds_each_bit_over_its_falling_edge(flip):
    bits = impulse.pattern(flip)
    t, v = pwl_points(impulse.pwl(bits, vdd_expr="1.2"))
    for k, bit in enumerate(bits):
        rising = TCK0 + k * T
        # the flip-flop takes bit k at the falling edge after rising edge k
        assert np.interp(rising + T / 2, t, v) == pytest.approx(1.2 * bit)
        # and the bit before is still there at the rising edge itself
        if k:
            assert np.interp(rising, t, v) == pytest.approx(1.2 * bits[k - 1])
    moves = t[1::2]
    assert np.all(((moves - TCK0) % T) == pytest.approx(impulse.T_CMP, abs=1e-15))


def test_sample_times_known_answer():
    s = impulse.sample_times()
    assert len(s) == 6
    assert s[0] == pytest.approx(10e-9 + 26 * 25e-9 - 50e-12, abs=1e-18)
    assert np.diff(s) == pytest.approx(np.full(5, T), abs=1e-18)
    # 50 ps before a rising edge, never after it
    assert np.all(((np.array(s) - TCK0) % T) == pytest.approx(T - 50e-12, abs=1e-15))
    # l[1] comes one period after the flipped decision's edge
    assert s[0] - (TCK0 + M * T) == pytest.approx(T - 50e-12, abs=1e-18)


def test_deck_samples_at_those_times_inside_the_run():
    text = impulse.deck("* header\n", 3, 3, impulse.pattern(M))
    at = [float(x) for x in re.findall(r"^meas tran y\d find ydiff at=(\S+)$", text, re.M)]
    assert at == pytest.approx(impulse.sample_times(), abs=1e-15)
    names = re.findall(r"^meas tran (y\d) ", text, re.M)
    assert names == ["y1", "y2", "y3", "y4", "y5", "y6"]
    stop = float(re.search(r"^tran 20p (\S+)", text, re.M).group(1))
    assert stop > max(at) + T / 2


TABLE = {0: (3, 3), 1: (1, 0), 2: (6, 7)}


def test_search_agrees_with_table():
    assert impulse.check_codes((3, 3), TABLE, 0) == (3, 3)
    assert impulse.check_codes((1, 0), TABLE, 1) == (1, 0)
    assert impulse.check_codes([6, 7], TABLE, 2) == (6, 7)


@pytest.mark.parametrize("found, trimset", [
    ((3, 2), 0),      # code2 one off
    ((2, 3), 0),      # code1 one off
    ((0, 1), 1),      # the two codes swapped
    ((7, 6), 2),      # swapped at the other trimset
    ((1, 0), 0),      # another trimset's codes
])
def test_search_that_differs_fails(found, trimset):
    with pytest.raises(ValueError, match="trim search gives"):
        impulse.check_codes(found, TABLE, trimset)


def test_trimset_missing_from_table_fails():
    with pytest.raises(ValueError, match="not in"):
        impulse.check_codes((3, 3), TABLE, 4)


def test_comparison_through_a_written_table(tmp_path):
    e = {c: (c - 3) * 0.067 for c in range(8)}
    results = {0: ("tt", "typ", "typ", 3, 2, e, e), 1: ("ss", "wcs", "wcs", 1, 0, e, e)}
    path = tmp_path / "trim.inc"
    trim.write_table(results, path)
    table = trim.read_table(path)
    assert impulse.check_codes((3, 2), table, 0) == (3, 2)
    with pytest.raises(ValueError):
        impulse.check_codes((3, 3), table, 0)
    with pytest.raises(ValueError):
        impulse.check_codes((0, 1), table, 1)


# the loop-shape row

def shape_figures(lines):
    out = {}
    for line in lines[1:]:
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_shape_of_the_ideal_loop_loses_nothing():
    # the bench's l carries the comparator's scale: 0.37 of 2, 3, ... 7
    lines = impulse.shape_lines(0.37 * np.arange(2.0, 8.0))
    f = shape_figures(lines)
    assert list(f) == ["shape_sndr_db", "ideal_sndr_db", "shape_loss_db", "k0", "k1", "k2"]
    assert (f["k0"], f["k1"], f["k2"]) == pytest.approx((0.875, 2.0, 1.0), abs=1e-5)
    assert f["shape_loss_db"] == pytest.approx(0.0, abs=1e-3)
    assert f["shape_sndr_db"] == pytest.approx(f["ideal_sndr_db"], abs=1e-3)
    # the human line is not the loop-response line that tools/plots.py reads
    assert lines[0].startswith("loop shape fitted to l[1..6]: k0 0.8750, k1 2.0000, k2 1.0000;")
    assert not lines[0].startswith("loop response")


def test_shape_of_a_corner_with_l1_low():
    # l[1] 5 % low after the gain: the ideal loop fitted to it loses over a decibel
    l = 0.3 * loop.pulse_response(6, 0.75, 2.07, 1.0)[1:]
    f = shape_figures(impulse.shape_lines(l))
    g, _ = loopresp.fit(l)
    assert (f["k0"], f["k1"], f["k2"]) == pytest.approx(
        [g * 0.3 * v for v in (0.75, 2.07, 1.0)], abs=1e-5)
    assert f["shape_loss_db"] > 1.0
    assert f["shape_loss_db"] == pytest.approx(f["ideal_sndr_db"] - f["shape_sndr_db"], abs=2e-3)


@pytest.mark.parametrize("bad", [
    -0.37 * np.arange(2.0, 8.0),                  # wrong polarity: no positive gain
    np.array([0.74, 1.11, np.nan, 1.85, 2.22, 2.59]),
    0.37 * np.arange(2.0, 7.0),                   # l[1..5] only
])
def test_shape_of_a_garbled_response_fails(bad):
    with pytest.raises(ValueError):
        impulse.shape_lines(bad)


def test_shape_report_of_a_flipped_loop_prints_no_figure():
    # a flipped flip-flop edge gives a response that fits no positive shape; the
    # bench still prints its loop-response error, and the shape row has no figure
    lines = impulse.shape_report(-0.37 * np.arange(2.0, 8.0))
    assert len(lines) == 1 and lines[0].startswith("loop shape: not fitted (")
    assert "=" not in lines[0]
    assert shape_figures(impulse.shape_report(0.37 * np.arange(2.0, 8.0)))["shape_loss_db"] == \
        pytest.approx(0.0, abs=1e-3)


# the loop shape in the resonator mode

F0 = loop.F0_NOMINAL


def test_resonator_shape_of_the_ideal_loop_loses_nothing():
    l = 0.37 * loop.pulse_response(6, g=loop.G_NOMINAL)[1:]
    lines = impulse.shape_lines(l, F0)
    f = shape_figures(lines)
    assert list(f) == ["shape_sndr_db", "ideal_sndr_db", "shape_loss_db", "k0", "k1", "k2", "g",
                       "resonance_khz"]
    # l's fitted gain to 2 .. 7 reads the resonator's 0.2 % as a gain, and g
    # follows k2 so that g k2 stays at (2 pi f0 T)^2
    assert (f["k0"], f["k1"], f["k2"]) == pytest.approx((0.875, 2.0, 1.0), rel=3e-3)
    assert f["g"] * f["k2"] == pytest.approx(loop.G_NOMINAL, rel=1e-4)
    assert f["resonance_khz"] == pytest.approx(180.422, abs=1e-3)
    assert f["ideal_sndr_db"] == pytest.approx(73.356, abs=0.005)
    assert abs(f["shape_loss_db"]) < 0.05
    assert lines[0].startswith("loop shape fitted to l[1..6] with the resonance at 180.42 kHz: ")


def test_resonator_shape_reads_a_resonance_off_its_place():
    # the same loop judged with f0 1.5 times too high loses 4 dB; the fit with
    # the right f0 does not
    l = 0.37 * loop.pulse_response(6, g=loop.G_NOMINAL)[1:]
    off = shape_figures(impulse.shape_lines(l, 1.5 * F0))
    assert off["shape_loss_db"] == pytest.approx(4.123, abs=0.01)
    assert off["g"] == pytest.approx(2.25 * loop.G_NOMINAL / off["k2"], rel=1e-4)


def test_resonator_shape_with_l1_low():
    # the landed ss_cold shape with the resonator: about 2 dB lost
    l = 0.3 * loop.pulse_response(6, 0.75, 2.07, 1.0, g=loop.G_NOMINAL)[1:]
    f = shape_figures(impulse.shape_lines(l, F0))
    assert f["k0"] == pytest.approx(0.747, abs=2e-3)
    assert f["shape_loss_db"] == pytest.approx(1.981, abs=0.01)


@pytest.mark.parametrize("f0", [float("nan"), -F0, 0.0, float("inf")])
def test_resonator_shape_with_a_garbled_resonance_fails(f0):
    l = 0.37 * loop.pulse_response(6, g=loop.G_NOMINAL)[1:]
    with pytest.raises(ValueError):
        impulse.shape_lines(l, f0)
    lines = impulse.shape_report(l, f0)
    assert len(lines) == 1 and lines[0].startswith("loop shape: not fitted (")


def test_resonator_shape_of_a_flipped_loop_prints_no_figure():
    lines = impulse.shape_report(-0.37 * loop.pulse_response(6, g=loop.G_NOMINAL)[1:], F0)
    assert len(lines) == 1 and "=" not in lines[0]
