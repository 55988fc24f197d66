"""Tests of tools/bitwave.py: reading ngspice wrdata files and sampling bits."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bitwave  # noqa: E402

T = 25e-9
T0 = 10e-9
D = 0.3e-9      # output delay after the falling edge
TR = 0.1e-9     # output transition time
V = 1.2         # differential swing of a settled bit


def wave_points(bits, t0=T0, per=T, d=D, tr=TR, v=V):
    """Time and value of a synthetic out - outb: the bit read at rising edge k
    (t0 + k per) is bits[k]; it was put there after the falling edge before it
    (t0 + (k - 1/2) per + d), with a linear transition of length tr."""
    t = [0.0, t0]
    y = [bits[0] * v, bits[0] * v]
    for k in range(1, len(bits)):
        ts = t0 + (k - 0.5) * per + d
        t += [ts, ts + tr, t0 + k * per]
        y += [bits[k - 1] * v, bits[k] * v, bits[k] * v]
    t.append(t0 + (len(bits) - 1) * per + 0.45 * per)
    y.append(bits[-1] * v)
    return np.array(t), np.array(y)


def write_wave(path, bits, extra=(), **kw):
    """wrdata-style file: t vo [t extra]... ; extra are callables of t."""
    t, y = wave_points(bits, **kw)
    cols = [t, y]
    for f in extra:
        cols += [t, f(t)]
    with open(path, "w") as fh:
        for row in zip(*cols):
            fh.write(" " + "  ".join("%.8e" % x for x in row) + " \n")
    return path


def known_bits(n=200, seed=1):
    rng = np.random.default_rng(seed)
    return np.where(rng.random(n) < 0.5, -1.0, 1.0)


def test_reads_known_bits_at_rising_edges(tmp_path):
    b = known_bits()
    p = write_wave(tmp_path / "out.txt", b)
    got = bitwave.read_bits(str(p), T0, T, 0, len(b), V)
    assert np.array_equal(got, b)
    got = bitwave.read_bits(str(p), T0, T, 17, 50, V)
    assert np.array_equal(got, b[17:67])


def test_wrong_edge_reads_a_shifted_stream(tmp_path):
    b = known_bits()
    p = write_wave(tmp_path / "out.txt", b)
    # the falling edge before each rising edge: the previous bit is still there
    got = bitwave.read_bits(str(p), T0 - T / 2, T, 1, 150, V)
    assert not np.array_equal(got, b[1:151])
    assert np.array_equal(got, b[0:150])


def test_sample_inside_the_transition_is_undecided(tmp_path):
    b = np.array([1.0, -1.0] * 40)
    p = write_wave(tmp_path / "out.txt", b)
    with pytest.raises(bitwave.WaveError, match="undecided"):
        bitwave.read_bits(str(p), T0 + T / 2 + D + TR / 2, T, 0, 60, V)


def test_polarity(tmp_path):
    b = known_bits()
    p = write_wave(tmp_path / "out.txt", -b)
    assert np.array_equal(bitwave.read_bits(str(p), T0, T, 0, 100, V), -b[:100])


def test_threshold_both_sides(tmp_path):
    # a 0.25 V bit passes a 0.24 V threshold (20 % of 1.2 V); 0.23 V does not
    b = np.ones(20)
    write_wave(tmp_path / "a.txt", b, v=0.25)
    assert np.array_equal(bitwave.read_bits(str(tmp_path / "a.txt"), T0, T, 0, 20, V), b)
    write_wave(tmp_path / "b.txt", b, v=0.23)
    with pytest.raises(bitwave.WaveError, match="undecided"):
        bitwave.read_bits(str(tmp_path / "b.txt"), T0, T, 0, 20, V)


def test_one_weak_bit_fails_the_read(tmp_path):
    b = known_bits(60)
    t, y = wave_points(b)
    y[(t > T0 + 29.6 * T) & (t < T0 + 30.4 * T)] *= 0.1
    with open(tmp_path / "w.txt", "w") as fh:
        for a, c in zip(t, y):
            fh.write("%.8e %.8e\n" % (a, c))
    with pytest.raises(bitwave.WaveError, match="edge 30"):
        bitwave.read_bits(str(tmp_path / "w.txt"), T0, T, 0, 60, V)


def test_two_vectors_and_header(tmp_path):
    b = known_bits(50)
    p = write_wave(tmp_path / "out.txt", b, extra=[lambda t: 0.4 + 0 * t])
    t, (vo, dr) = bitwave.read_wrdata(str(p), 2)
    assert np.all(dr == 0.4)
    with open(p) as fh:
        body = fh.read()
    with open(tmp_path / "h.txt", "w") as fh:
        fh.write(" time vo time v(dinref)\n" + body)
    t2, _ = bitwave.read_wrdata(str(tmp_path / "h.txt"), 2)
    assert np.array_equal(t, t2)


GARBLED = {
    "three_columns": " 0.0 1.2 0.0\n 1e-9 1.2 1e-9\n",
    "non_number": " 0.0 1.2\n 1e-9 1.2x\n 2e-9 1.2\n",
    "nan": " 0.0 1.2\n 1e-9 nan\n 2e-9 1.2\n",
    "one_line": " 0.0 1.2\n",
    "empty": "",
    "time_back": " 0.0 1.2\n 2e-9 1.2\n 1e-9 1.2\n 3e-9 1.2\n",
    "header_late": " 0.0 1.2\n time vo\n 2e-9 1.2\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_files_fail(tmp_path, name):
    p = tmp_path / (name + ".txt")
    p.write_text(GARBLED[name])
    with pytest.raises(bitwave.WaveError):
        bitwave.read_bits(str(p), 0.0, 1e-9, 0, 2, V)


def test_time_columns_must_agree(tmp_path):
    p = tmp_path / "two.txt"
    p.write_text(" 0.0 1.2 0.0 0.4\n 1e-9 1.2 1.5e-9 0.4\n 2e-9 1.2 2e-9 0.4\n")
    with pytest.raises(bitwave.WaveError, match="time column"):
        bitwave.read_wrdata(str(p), 2)


def test_missing_file_and_short_record(tmp_path):
    with pytest.raises(bitwave.WaveError, match="no such file"):
        bitwave.read_bits(str(tmp_path / "none.txt"), T0, T, 0, 10, V)
    b = known_bits(40)
    p = write_wave(tmp_path / "out.txt", b)
    with pytest.raises(bitwave.WaveError, match="too short"):
        bitwave.read_bits(str(p), T0, T, 0, 41, V)


def test_cli(tmp_path, capsys):
    b = known_bits(30)
    p = write_wave(tmp_path / "out.txt", b)
    assert bitwave.main([str(p), "--t0", str(T0), "--T", str(T), "--skip", "0", "--n", "30",
                         "--swing", "1.2"]) == 0
    assert [float(s) for s in capsys.readouterr().out.split()] == list(b)
    assert bitwave.main([str(tmp_path / "nope.txt"), "--t0", "0", "--T", str(T), "--skip", "0",
                         "--n", "3", "--swing", "1.2"]) == 1


def test_repeated_time_point_keeps_later_row(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("0 1\n1e-9 1\n1e-9 -1\n2e-9 -1\n")
    t, (v,) = bitwave.read_wrdata(str(p), 1)
    assert list(t) == [0, 1e-9, 2e-9]
    assert list(v) == [1, -1, -1]


def test_decreasing_time_fails(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("0 1\n2e-9 1\n1e-9 -1\n3e-9 -1\n")
    with pytest.raises(bitwave.WaveError):
        bitwave.read_wrdata(str(p), 1)
