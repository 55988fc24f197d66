"""Tests of tools/loopresp.py: the loop-response figure err_pct."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import loopresp  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
T = np.arange(2.0, 8.0)


def brute_err(l):
    """Independent: the constrained fit by a fine search over g >= 0."""
    g = np.linspace(0.0, 3.0 / max(np.max(np.abs(l / T)), 1e-9), 300001)
    e = np.sqrt(np.mean(((g[:, None] * l[None, :] - T) / T) ** 2, axis=1))
    return 100.0 * e.min()


def run(name, step="0.25"):
    return loopresp.main([os.path.join(CASES, name), "--step", step])


def figure(capsys):
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("err_pct = ")
    return float(out[0].split(" = ")[1])


def test_ideal_response_reads_zero_and_exact_l(capsys):
    y0, y1 = loopresp.read_file(os.path.join(CASES, "loopresp_ideal.txt"))
    l = loopresp.response(y0, y1, 0.25)
    assert np.allclose(l, 0.37 * T, atol=1e-9)
    # the DAC moves by 2 steps: a step twice as large halves l (a factor of 2 is seen)
    assert np.allclose(loopresp.response(y0, y1, 0.5), 0.185 * T, atol=1e-9)
    assert run("loopresp_ideal.txt") == 0
    assert figure(capsys) == pytest.approx(0.0, abs=1e-4)


def test_lagged_response_known_answer(capsys):
    l = np.array([1.73, 2.8, 3.8, 4.8, 5.8, 6.8])
    g, e = loopresp.fit(l)
    assert e == pytest.approx(brute_err(l), abs=1e-4)
    r = l / T
    assert g == pytest.approx(r.sum() / (r * r).sum())
    assert 2.0 < e < 6.0
    assert run("loopresp_lag.txt") == 0
    assert figure(capsys) == pytest.approx(e, abs=1e-3)


def test_doubled_response_reads_the_same_error():
    l = np.array([1.73, 2.8, 3.8, 4.8, 5.8, 6.8])
    g1, e1 = loopresp.fit(l)
    g2, e2 = loopresp.fit(2 * l)
    assert e2 == pytest.approx(e1, abs=1e-12) and g2 == pytest.approx(g1 / 2)


def test_flipped_loop_fails(capsys):
    assert loopresp.fit(-0.37 * T) == (0.0, 100.0)
    assert run("loopresp_flipped.txt") == 0
    assert figure(capsys) == 100.0
    # swapping the two runs flips the sign too
    y0, y1 = loopresp.read_file(os.path.join(CASES, "loopresp_ideal.txt"))
    assert loopresp.err_pct(y1, y0, 0.25) == 100.0


def test_gain_constraint_in_both_orders():
    # mixed signs whose best unconstrained gain is just above and just below 0
    a = T * np.array([1, -1, 1, -1, 1, -0.9])
    b = T * np.array([-1, 1, -1, 1, -1, 0.9])
    ga, ea = loopresp.fit(a)
    gb, eb = loopresp.fit(b)
    assert ga > 0 and ea < 100.0 and ea == pytest.approx(brute_err(a), abs=1e-4)
    assert gb == 0.0 and eb == 100.0
    assert loopresp.fit(np.zeros(6)) == (0.0, 100.0)


@pytest.mark.parametrize("name", ["loopresp_garbled.txt", "loopresp_short.txt",
                                  "loopresp_columns.txt", "loopresp_gap.txt",
                                  "no_such_file.txt"])
def test_garbled_or_missing_input_fails(name, capsys):
    assert run(name) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("step", ["0", "-0.25", "nan"])
def test_bad_step_fails(step):
    assert run("loopresp_ideal.txt", step) == 1


def test_bad_arrays_fail():
    with pytest.raises(loopresp.LoopRespError):
        loopresp.response(np.zeros(5), np.zeros(5), 0.25)
    with pytest.raises(loopresp.LoopRespError):
        loopresp.response(np.zeros(6), np.array([0, 0, np.inf, 0, 0, 0]), 0.25)


def test_gap_in_n_fails_though_its_values_are_ideal():
    # loopresp_gap.txt holds loopresp_ideal.txt's six rows numbered 1, 2, 3, 5, 6, 7
    gap = [line.split()[1:] for line in open(os.path.join(CASES, "loopresp_gap.txt"))
           if line.strip() and not line.startswith("#")]
    ideal = [line.split()[1:] for line in open(os.path.join(CASES, "loopresp_ideal.txt"))
             if line.strip() and not line.startswith("#")]
    assert gap == ideal
    with pytest.raises(loopresp.LoopRespError, match="n = 1..6"):
        loopresp.read_file(os.path.join(CASES, "loopresp_gap.txt"))
