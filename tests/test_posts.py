"""Tests of benches/sine_post.py and benches/dc_post.py on synthetic wrdata files
whose bits come from the ideal loop, put out after the falling edges as the
retiming flip-flop does (the bit decided at edge k is read at edge k + 1)."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import bitwave  # noqa: E402
import dc_post  # noqa: E402
import loop  # noqa: E402
import sine_post  # noqa: E402
import sndr  # noqa: E402
import winmean  # noqa: E402
from test_bitwave import D, TR, write_wave  # noqa: E402

T = 25e-9
T0 = 10e-9
FIN = 87890.625
SKIP, NREC = 64, 4096


def circuit_bits(inp, ncycles, g=0.0):
    """Bits as read at edges 0..ncycles-1: the ideal loop's, one cycle late."""
    r = loop.simulate(inp, ncycles, g=g)
    return np.concatenate(([1.0], r.b[:-1]))


def sine_args(path, **kw):
    a = {"--t0": T0, "--T": T, "--skip": SKIP, "--n": NREC, "--fin": FIN, "--amp": 0.5,
         "--swing": 1.2, "--file": path}
    a.update(kw)
    return [str(x) for kv in a.items() for x in kv if x is not None]


def figures(capsys):
    out = capsys.readouterr().out.strip().splitlines()
    return {k: float(v) for k, v in (line.split(" = ") for line in out)}


@pytest.fixture(scope="module")
def sine_wave(tmp_path_factory):
    d = tmp_path_factory.mktemp("sine")
    # the sine bench runs in the resonator mode
    b = circuit_bits(loop.SineInput(0.5, FIN, T=T, t0=T0), SKIP + NREC + 4, g=loop.G_NOMINAL)
    return str(write_wave(d / "out.txt", b)), b


def test_sine_known_answer(sine_wave, capsys):
    path, b = sine_wave
    assert sine_post.main(sine_args(path)) == 0
    f = figures(capsys)
    assert set(f) == {"sndr_db", "h3_dbc", "h2_dbc", "ideal_db"} | set(SPREAD)
    assert f["sndr_db"] == pytest.approx(sndr.sndr_db(b[SKIP:SKIP + NREC], FIN), abs=1e-3)
    p = sndr.hann_psd(b[SKIP:SKIP + NREC])
    assert f["h3_dbc"] == pytest.approx(sndr.harmonic_dbc(p, NREC, FIN, 3), abs=0.01)
    assert f["h2_dbc"] == pytest.approx(sndr.harmonic_dbc(p, NREC, FIN, 2), abs=0.01)
    assert f["ideal_db"] == pytest.approx(
        sndr.ideal_sndr_db(0.5, FIN, SKIP, NREC, T, T0, g=loop.G_NOMINAL), abs=1e-3)
    assert f["ideal_db"] == pytest.approx(75.272, abs=0.005)
    assert 71.0 < f["sndr_db"] < 77.0


def test_sine_textbook_loop_on_request(sine_wave, capsys):
    # --g 0 gives the textbook loop's figures on the same record
    path, _ = sine_wave
    assert sine_post.main(sine_args(path, **{"--g": 0.0})) == 0
    f = figures(capsys)
    assert f["ideal_db"] == pytest.approx(71.286, abs=0.005)
    assert f["ideal_sndr_median_db"] == pytest.approx(69.336, abs=0.005)
    assert sine_post.main(sine_args(path)) == 0
    assert figures(capsys)["ideal_sndr_median_db"] == pytest.approx(74.079, abs=0.005)
    assert sine_post.main(sine_args(path, **{"--g": "nan"})) == 1
    assert capsys.readouterr().out == ""


SPREAD = ["ideal_sndr_median_db", "ideal_sndr_p05_db", "ideal_sndr_p95_db",
          "ideal_h3_median_dbc", "ideal_h3_p05_dbc", "ideal_h3_p95_dbc",
          "ideal_h2_median_dbc", "ideal_h2_p05_dbc", "ideal_h2_p95_dbc"]


def test_sine_ideal_spread_known_answer(sine_wave, capsys):
    path, _ = sine_wave
    assert sine_post.main(sine_args(path)) == 0
    f = figures(capsys)
    # 200 perturbed starts on the same input and record, each simulate()'s in
    # the resonator mode
    x1, x2 = loop.perturbed_starts(sine_post.STARTS)
    inp = loop.SineInput(0.5, FIN, T=T, t0=T0)
    recs = [loop.simulate(inp, SKIP + NREC, x0=(a, b), g=loop.G_NOMINAL).b[SKIP:]
            for a, b in zip(x1, x2)]
    s, h3, h2 = sndr.record_figures(recs, FIN, orders=(3, 2))
    want = list(sndr.spread(s)) + list(sndr.spread(h3)) + list(sndr.spread(h2))
    assert [f[k] for k in SPREAD] == pytest.approx(want, abs=0.01)
    # the unperturbed draw lies inside the range, and the range is a chaotic
    # loop's few decibels (71.0 to 77.0 dB over 200 starts on this record)
    assert f["ideal_sndr_p05_db"] <= f["ideal_db"] <= f["ideal_sndr_p95_db"]
    assert f["ideal_sndr_p05_db"] < f["ideal_sndr_median_db"] < f["ideal_sndr_p95_db"]
    assert f["ideal_h3_p05_dbc"] < f["ideal_h3_median_dbc"] < f["ideal_h3_p95_dbc"]
    assert 2.0 < f["ideal_sndr_p95_db"] - f["ideal_sndr_p05_db"] < 8.0
    assert 70.0 < f["ideal_sndr_p05_db"] and f["ideal_sndr_p95_db"] < 78.0
    assert -88.0 < f["ideal_h3_p05_dbc"] and f["ideal_h3_p95_dbc"] < -70.0


def test_sine_spread_follows_the_record(sine_wave, capsys):
    # half the amplitude: the spread is the half-amplitude loop's, 6 dB lower in
    # signal, not a fixed table
    path, _ = sine_wave
    assert sine_post.main(sine_args(path)) == 0
    full = figures(capsys)
    assert sine_post.main(sine_args(path, **{"--amp": 0.25})) == 0
    half = figures(capsys)
    assert half["ideal_sndr_median_db"] < full["ideal_sndr_median_db"] - 3.0
    assert half["sndr_db"] == pytest.approx(full["sndr_db"], abs=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss: one edge late moves this record's figure "
                   "by 0.0023 dB only; the 1e-3 dB known answer above and the bit-level "
                   "shifted-stream test of tests/test_bitwave.py hold the edge")
def test_sine_record_one_edge_late_reads_another_figure(sine_wave, capsys):
    # the circuit's bits lag the ideal loop's by one edge: reading one edge
    # late must not reproduce the figure of the record read
    path, b = sine_wave
    assert sine_post.main(sine_args(path, **{"--skip": SKIP + 1})) == 0
    late = figures(capsys)["sndr_db"]
    assert late == pytest.approx(sndr.sndr_db(b[SKIP + 1:SKIP + 1 + NREC], FIN), abs=1e-3)
    assert abs(late - sndr.sndr_db(b[SKIP:SKIP + NREC], FIN)) > 0.01


def test_sine_doubled_amplitude(tmp_path, capsys, sine_wave):
    b = circuit_bits(loop.SineInput(0.25, FIN, T=T, t0=T0), SKIP + NREC + 4, g=loop.G_NOMINAL)
    p = str(write_wave(tmp_path / "out.txt", b))
    assert sine_post.main(sine_args(p, **{"--amp": 0.25})) == 0
    f = figures(capsys)
    assert f["sndr_db"] == pytest.approx(sndr.sndr_db(b[SKIP:SKIP + NREC], FIN), abs=1e-3)
    assert f["ideal_db"] == pytest.approx(
        sndr.ideal_sndr_db(0.25, FIN, SKIP, NREC, T, T0, g=loop.G_NOMINAL), abs=1e-3)
    # the bits read from the two files: 6 dB of signal apart
    full = bitwave.read_bits(sine_wave[0], T0, T, SKIP, NREC, 1.2)
    half = bitwave.read_bits(p, T0, T, SKIP, NREC, 1.2)
    ratio = sndr.sndr_parts(full, FIN)["signal"] / sndr.sndr_parts(half, FIN)["signal"]
    assert 10 * np.log10(ratio) == pytest.approx(6.02, abs=0.1)


def test_sine_reads_signoff_dir(sine_wave, capsys, monkeypatch):
    path, _ = sine_wave
    monkeypatch.setenv("SIGNOFF_DIR", os.path.dirname(path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    args = [x for x in sine_args(path) if x not in ("--file", path, "--swing", "1.2")]
    assert sine_post.main(args) == 0
    assert "sndr_db" in figures(capsys)


def test_sine_fails_without_swing(sine_wave, monkeypatch, capsys):
    path, _ = sine_wave
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    args = [x for x in sine_args(path) if x not in ("--swing", "1.2")]
    assert sine_post.main(args) == 1
    assert capsys.readouterr().out == ""


def test_sine_wrong_edge_fails(sine_wave, capsys):
    path, _ = sine_wave
    # reading inside the output's transitions after the falling edges
    assert sine_post.main(sine_args(path, **{"--t0": T0 + T / 2 + D + TR / 2})) == 1
    assert capsys.readouterr().out == ""


def test_sine_garbled_missing_short(tmp_path, sine_wave, capsys):
    path, _ = sine_wave
    lines = open(path).read().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    g = tmp_path / "garbled.txt"
    g.write_text("\n".join(lines) + "\n")
    assert sine_post.main(sine_args(str(g))) == 1
    assert sine_post.main(sine_args(str(tmp_path / "none.txt"))) == 1
    s = tmp_path / "short.txt"
    s.write_text("\n".join(open(path).read().splitlines()[:6000]) + "\n")
    assert sine_post.main(sine_args(str(s))) == 1
    assert sine_post.main(sine_args(path, **{"--fin": FIN * 1.01})) == 1
    assert capsys.readouterr().out == ""


def dc_wave(tmp_path, din, name="out.txt", ref=None, invert=False):
    b = circuit_bits(loop.SineInput(0.0, 1.0, T=T, t0=T0, dc=din), 64 + 256 + 4)
    if invert:
        b = -b
    f = ref or (lambda t: din + 0 * t)
    return str(write_wave(tmp_path / name, b, extra=[f])), b


def dc_args(path, **kw):
    a = {"--t0": T0, "--T": T, "--skip": 64, "--n": 256, "--swing": 1.2, "--file": path}
    a.update(kw)
    return [str(x) for kv in a.items() for x in kv]


@pytest.mark.parametrize("din", [0.4, -0.4])
def test_dc_known_answer(tmp_path, capsys, din):
    p, b = dc_wave(tmp_path, din)
    assert dc_post.main(dc_args(p)) == 0
    f = figures(capsys)
    assert set(f) == {"err"}
    assert f["err"] == pytest.approx(abs(winmean.window_mean(b) - din), abs=2e-6)
    assert f["err"] < 1e-3


def test_dc_inverted_output_reads_08(tmp_path, capsys):
    p, _ = dc_wave(tmp_path, 0.4, invert=True)
    assert dc_post.main(dc_args(p)) == 0
    assert figures(capsys)["err"] == pytest.approx(0.8, abs=1e-3)


def test_dc_reference_must_hold(tmp_path, capsys):
    p, _ = dc_wave(tmp_path, 0.4, ref=lambda t: 0.4 + 1e3 * t)
    assert dc_post.main(dc_args(p)) == 1
    assert capsys.readouterr().out == ""


def test_dc_wrong_edge_garbled_missing(tmp_path, capsys):
    p, _ = dc_wave(tmp_path, 0.4)
    assert dc_post.main(dc_args(p, **{"--t0": T0 + T / 2 + D + TR / 2})) == 1
    one = tmp_path / "onevec.txt"
    one.write_text("".join(" ".join(line.split()[:2]) + "\n" for line in open(p)))
    assert dc_post.main(dc_args(str(one))) == 1
    assert dc_post.main(dc_args(str(tmp_path / "none.txt"))) == 1
    assert dc_post.main(dc_args(p, **{"--n": 300})) == 1
    assert capsys.readouterr().out == ""


def test_dc_settling_bits_are_not_read(tmp_path, capsys):
    # undecided output during the first 64 cycles (start-up) does not matter;
    # one undecided bit inside the window fails the run
    b = circuit_bits(loop.SineInput(0.0, 1.0, T=T, t0=T0, dc=0.4), 64 + 256 + 4)
    from test_bitwave import wave_points
    t, y = wave_points(b)
    y0 = y.copy()
    y0[t < T0 + 40 * T] *= 0.05
    p = tmp_path / "early.txt"
    p.write_text("".join("%.8e %.8e %.8e %.8e\n" % (a, c, a, 0.4) for a, c in zip(t, y0)))
    assert dc_post.main(dc_args(str(p))) == 0
    assert figures(capsys)["err"] == pytest.approx(abs(winmean.window_mean(b) - 0.4), abs=2e-6)
    y1 = y.copy()
    y1[(t > T0 + 99.6 * T) & (t < T0 + 100.4 * T)] *= 0.05
    q = tmp_path / "late.txt"
    q.write_text("".join("%.8e %.8e %.8e %.8e\n" % (a, c, a, 0.4) for a, c in zip(t, y1)))
    assert dc_post.main(dc_args(str(q))) == 1
    assert capsys.readouterr().out == ""
