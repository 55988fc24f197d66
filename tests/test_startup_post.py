"""Tests of benches/startup_post.py on made-up piecewise-linear records."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import startup_post  # noqa: E402

LIVE = 0.08
ENDS = (0.1e-6, 10e-6, 0.0)
TSTOP = 13e-6
GRID = np.linspace(0.0, TSTOP, 13001)     # 1 ns


def ramp(t_full, start=0.0, peak=None):
    """0 V until START, then linear to LIVE at T_FULL (through PEAK, if given,
    halfway), flat afterwards; breakpoints on the 1 ns grid, so linear
    interpolation is exact."""
    if peak is None:
        return np.interp(GRID, [0.0, start, t_full, TSTOP], [0.0, 0.0, LIVE, LIVE])
    mid = (start + t_full) / 2
    return np.interp(GRID, [0.0, start, mid, t_full, TSTOP], [0.0, 0.0, peak, LIVE, LIVE])


def write(path, runs, live=None, t=GRID):
    live = np.full(len(t), LIVE) if live is None else live
    cols = []
    for v in list(runs) + [live]:
        cols += [t, v]
    with open(path, "w") as f:
        for row in zip(*cols):
            f.write(" ".join("%.10e" % x for x in row) + "\n")
    return str(path)


def args(path, **kw):
    a = ["--ramp-end", "0.1e-6", "10e-6", "0", "--tstop", "13e-6", "--file", path]
    for k, v in kw.items():
        a += [k, v]
    return a


def figures(capsys):
    out = capsys.readouterr().out.strip().splitlines()
    return {k: float(v) for k, v in (line.split(" = ") for line in out)}


def test_known_answer(tmp_path, capsys):
    # each run reaches the band's lower edge at 0.98 of its linear rise
    runs = [ramp(0.3e-6), ramp(10.1e-6, start=9.9e-6), ramp(0.05e-6)]
    assert startup_post.main(args(write(tmp_path / "s.txt", runs))) == 0
    f = figures(capsys)
    assert f["t_fast_us"] == pytest.approx(0.98 * 0.3 - 0.1, abs=1e-6)
    assert f["t_slow_us"] == pytest.approx(9.9 + 0.98 * 0.2 - 10, abs=1e-6)
    assert f["t_forced_us"] == pytest.approx(0.98 * 0.05, abs=1e-6)
    assert f["t_us"] == pytest.approx(0.194, abs=1e-6)


def test_overshoot_exits_by_the_upper_edge():
    # up to 1.5 LIVE at 1 us, back to LIVE at 2 us: it enters the band at
    # 1.02 LIVE, 2 - 0.02/0.5 us
    t = GRID
    v = ramp(2e-6, peak=1.5 * LIVE)
    got = startup_post.settling(t, [v, v, v], np.full(len(t), LIVE), ENDS, TSTOP)
    assert got[2] == pytest.approx(2e-6 - 0.04e-6, abs=1e-12)
    assert got[0] == pytest.approx(2e-6 - 0.04e-6 - 0.1e-6, abs=1e-12)
    assert got[1] == 0.0


@pytest.mark.parametrize("worst", [0, 1, 2])
def test_worst_of_the_three_in_each_position(tmp_path, capsys, worst):
    late = [ramp(1.1e-6), ramp(11e-6, start=10e-6), ramp(1e-6)]
    early = [ramp(0.2e-6), ramp(10.2e-6, start=10e-6), ramp(0.1e-6)]
    runs = [late[k] if k == worst else early[k] for k in range(3)]
    assert startup_post.main(args(write(tmp_path / "s.txt", runs))) == 0
    f = figures(capsys)
    want = [0.98 * 1.1 - 0.1, 0.98 * 1.0, 0.98 * 1.0][worst]
    assert f["t_us"] == pytest.approx(want, abs=1e-6)
    assert f["t_us"] == max(f["t_fast_us"], f["t_slow_us"], f["t_forced_us"])


def test_settled_before_the_ramp_end_reads_zero():
    runs = [ramp(0.05e-6), ramp(9.5e-6, start=9e-6), ramp(0.01e-6)]
    got = startup_post.settling(GRID, runs, np.full(len(GRID), LIVE), ENDS, TSTOP)
    assert got[0] == 0.0 and got[1] == 0.0
    assert got[2] == pytest.approx(0.98 * 0.01e-6, abs=1e-12)


def test_band_is_two_percent():
    # a run that ends 1.9 % off the live value is in the band, 2.1 % is not and
    # reads as unsettled to the end of the record
    runs = [ramp(0.3e-6), ramp(10.5e-6, start=9e-6), ramp(0.05e-6) * 1.019]
    got = startup_post.settling(GRID, runs, np.full(len(GRID), LIVE), ENDS, TSTOP)
    assert got[2] < 1e-6
    runs[2] = ramp(0.05e-6) * 1.021
    got = startup_post.settling(GRID, runs, np.full(len(GRID), LIVE), ENDS, TSTOP)
    assert got[2] == pytest.approx(GRID[-1] - ENDS[2])


def test_dead_start_reads_the_record_length(tmp_path, capsys):
    # the forced run stays at zero current: it never enters the live band, so
    # its time runs to the record's end and t_us fails a 2 us limit
    runs = [ramp(0.3e-6), ramp(10.5e-6, start=9e-6), np.zeros(len(GRID))]
    assert startup_post.main(args(write(tmp_path / "s.txt", runs))) == 0
    out = capsys.readouterr().out
    want = (GRID[-1] - ENDS[2]) * 1e6
    assert "t_forced_us = %.4f" % want in out
    assert "t_us = %.4f" % want in out
    assert want > 2.0


def test_dead_live_run_fails(tmp_path, capsys):
    runs = [np.full(len(GRID), 0.005)] * 3
    path = write(tmp_path / "s.txt", runs, live=np.full(len(GRID), 0.005))
    assert startup_post.main(args(path)) == 1
    assert capsys.readouterr().out == ""


def test_short_record_fails(tmp_path, capsys):
    t = GRID[GRID <= 11e-6]
    runs = [np.full(len(t), LIVE)] * 3
    assert startup_post.main(args(write(tmp_path / "s.txt", runs, live=np.full(len(t), LIVE),
                                        t=t))) == 1
    assert capsys.readouterr().out == ""


def test_garbled_or_missing_input_fails(tmp_path, capsys):
    runs = [ramp(0.3e-6), ramp(10.5e-6, start=9e-6), ramp(0.05e-6)]
    path = write(tmp_path / "s.txt", runs)
    lines = open(path).read().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    bad = tmp_path / "garbled.txt"
    bad.write_text("\n".join(lines) + "\n")
    assert startup_post.main(args(str(bad))) == 1
    three = tmp_path / "three.txt"
    three.write_text("".join(" ".join(line.split()[:6]) + "\n" for line in open(path)))
    assert startup_post.main(args(str(three))) == 1
    assert startup_post.main(args(str(tmp_path / "none.txt"))) == 1
    assert capsys.readouterr().out == ""


def test_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    runs = [ramp(0.3e-6), ramp(10.1e-6, start=9.9e-6), ramp(0.05e-6)]
    write(tmp_path / "startup.txt", runs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main(["--ramp-end", "0.1e-6", "10e-6", "0", "--tstop", "13e-6"]) == 0
    assert figures(capsys)["t_us"] == pytest.approx(0.194, abs=1e-6)
