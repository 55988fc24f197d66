"""Tests of benches/overload_post.py."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import loop  # noqa: E402
import overload_post  # noqa: E402
from test_bitwave import D, TR, T, T0, write_wave  # noqa: E402

# loop.py's normalised states for x1 = x2 = 0.9 V: x1 = -0.5 a1 x1n, x2 = 0.5 a1 c1 x2n
A1, C1 = 0.28, 0.571


def burst(k_bad, n=300, level=1.0):
    """k_bad bits of the wrong sign, then level to the end."""
    return np.concatenate((-level * np.ones(k_bad), level * np.ones(n - k_bad)))


def brute_recovery(bits, din, run, tol):
    # triangle written out again here, so that the known answer does not lean
    # on tools/winmean.py
    w = np.array([min(k + 1, run - k) for k in range(run)], dtype=float)
    errs = [abs(np.dot(w, bits[k:k + run]) / w.sum() - din) for k in range(len(bits) - run + 1)]
    bad = [k for k, e in enumerate(errs) if e > tol]
    return bad[-1] + 1 if bad else 0


def test_step_known_answer():
    # a window that starts j bits before the step holds j wrong bits at
    # weights 1..j: error j(j+1)/1056 for 64 cycles, within 0.02 up to j = 4
    assert overload_post.recovery(burst(100), 1.0, 64, 0.02) == 96
    assert overload_post.recovery(-burst(100), -1.0, 64, 0.02) == 96
    # twice the tolerance (j = 6) and twice the window (4160: j = 8) read otherwise
    assert overload_post.recovery(burst(100), 1.0, 64, 0.04) == 94
    assert overload_post.recovery(burst(100), 1.0, 128, 0.02) == 92


def test_settled_from_the_start():
    assert overload_post.recovery(np.ones(200), 1.0) == 0


def test_last_excursion_counts_in_both_orders():
    base = np.tile([1.0, -1.0], 200)
    early, late = base.copy(), base.copy()
    early[20:40] = 1.0
    early[200:206] = 1.0
    late[20:26] = 1.0
    late[200:220] = 1.0
    ke = overload_post.recovery(early, 0.0)
    kl = overload_post.recovery(late, 0.0)
    assert ke == brute_recovery(early, 0.0, 64, 0.02)
    assert kl == brute_recovery(late, 0.0, 64, 0.02)
    assert 150 < ke < 206 and 150 < kl < 220 and kl > ke


def test_wrong_sign_of_din_never_recovers():
    with pytest.raises(overload_post.RecoveryError):
        overload_post.recovery(burst(100), -1.0)


@pytest.mark.parametrize("din", [0.4, -0.4])
@pytest.mark.parametrize("sign", [1, -1])
def test_ideal_loop_from_the_rails(din, sign):
    x0 = (-2 * sign * 0.9 / A1, 2 * sign * 0.9 / (A1 * C1))
    b = np.asarray(loop.simulate(loop.SineInput(0.0, 1.0, dc=din), 320, x0=x0).b)
    k = overload_post.recovery(b, din)
    assert k == brute_recovery(b, din, 64, 0.02)
    assert k < 64


def test_short_and_bad_requests_fail():
    with pytest.raises(overload_post.RecoveryError):
        overload_post.recovery(np.ones(40), 1.0, 64)
    with pytest.raises(overload_post.RecoveryError):
        overload_post.recovery(np.ones(200), float("nan"))
    with pytest.raises(ValueError):
        overload_post.recovery(np.full(200, 0.5), 1.0)


def wave(tmp_path, bits, din, name="out.txt"):
    return str(write_wave(tmp_path / name, bits, extra=[lambda t: din + 0 * t]))


def args(path, **kw):
    a = {"--t0": T0, "--T": T, "--n": 320, "--skip": 64, "--window": 256, "--swing": 1.2,
         "--file": path}
    a.update(kw)
    return [str(x) for kv in a.items() for x in kv]


def figures(capsys):
    out = capsys.readouterr().out.strip().splitlines()
    return {k: float(v) for k, v in (line.split(" = ") for line in out)}


def test_main_known_answer(tmp_path, capsys):
    b = np.concatenate((-np.ones(50), np.tile([1.0, 1.0, -1.0, 1.0, 1.0], 60)))
    p = wave(tmp_path, b[:328], 0.6)
    assert overload_post.main(args(p)) == 0
    f = figures(capsys)
    assert set(f) == {"err", "recovery_cycles"}
    w = np.array([min(k + 1, 256 - k) for k in range(256)], dtype=float)
    assert f["err"] == pytest.approx(abs(np.dot(w, b[64:320]) / w.sum() - 0.6), abs=2e-6)
    assert f["err"] < 0.02
    assert f["recovery_cycles"] == brute_recovery(b[:320], 0.6, 64, 0.02)
    assert 40 <= f["recovery_cycles"] <= 50


def test_main_not_recovered_prints_err_and_fails(tmp_path, capsys):
    b = np.concatenate((np.tile([1.0, 1.0, -1.0, 1.0, 1.0], 50), -np.ones(78)))
    p = wave(tmp_path, b, 0.6)
    assert overload_post.main(args(p)) == 1
    assert set(figures(capsys)) == {"err"}


def test_main_garbled_missing_short(tmp_path, capsys):
    b = np.tile([1.0, 1.0, -1.0, 1.0, 1.0], 66)[:328]
    p = wave(tmp_path, b, 0.6)
    lines = open(p).read().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    g = tmp_path / "garbled.txt"
    g.write_text("\n".join(lines) + "\n")
    assert overload_post.main(args(str(g))) == 1
    assert overload_post.main(args(str(tmp_path / "none.txt"))) == 1
    s = tmp_path / "short.txt"
    s.write_text("\n".join(lines[:600]) + "\n")
    assert overload_post.main(args(str(s))) == 1
    assert overload_post.main(args(p, **{"--skip": 100})) == 1
    assert overload_post.main(args(p, **{"--t0": T0 + T / 2 + D + TR / 2})) == 1
    assert capsys.readouterr().out == ""
