"""Tests of tools/sndr.py: SNDR of a bitstream, and the ideal loop's figure."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import sndr  # noqa: E402

FS = 40e6
N = 4096
K9 = 9 * FS / N          # 87.89 kHz, the sine bench's tone


def tone(k, a, n=N, ph=0.3):
    return a * np.sin(2 * np.pi * k * np.arange(n) / n + ph)


def test_two_tones_known_answer():
    x = tone(9, 0.5) + tone(27, 0.5e-3, ph=1.1)
    assert sndr.sndr_parts(x, K9)["sndr_db"] == pytest.approx(60.0, abs=1e-6)


def test_doubled_amplitude_reads_6db_more_signal():
    e = tone(27, 1e-3, ph=1.1)
    a = sndr.sndr_parts(tone(9, 0.25) + e, K9)
    b = sndr.sndr_parts(tone(9, 0.5) + e, K9)
    assert 10 * math.log10(b["signal"] / a["signal"]) == pytest.approx(6.0206, abs=1e-4)
    assert b["sndr_db"] - a["sndr_db"] == pytest.approx(6.0206, abs=1e-4)


def test_band_edge_and_dc():
    s = tone(9, 0.5)
    ref = sndr.sndr_parts(s + tone(20, 1e-3), K9)["sndr_db"]
    # bin 31 (its Hann skirt 30..32) lies inside the 312.5 kHz band: counted
    assert sndr.sndr_parts(s + tone(31, 1e-3), K9)["sndr_db"] == pytest.approx(ref, abs=1e-6)
    # bin 34 (skirt 33..35) lies outside: not counted
    out = sndr.sndr_parts(s + tone(20, 1e-3) + tone(34, 0.3), K9)["sndr_db"]
    assert out == pytest.approx(ref, abs=1e-6)
    # a DC offset is left out
    assert sndr.sndr_parts(s + tone(20, 1e-3) + 0.3, K9)["sndr_db"] == pytest.approx(ref, abs=1e-6)
    assert sndr.sndr_parts(s + tone(20, 1e-3), K9)["k_band"] == 32


def test_ideal_loop_known_figures():
    # the ideal loop at -6 dBFS over 65,536 cycles after 256 (doc/loop.md);
    # half the amplitude reads 6 dB less signal
    b1 = sndr.ideal_bits(0.5, K9, 256, 65536)
    b2 = sndr.ideal_bits(0.25, K9, 256, 65536)
    p1 = sndr.sndr_parts(b1, K9)
    p2 = sndr.sndr_parts(b2, K9)
    assert p1["sndr_db"] == pytest.approx(69.348, abs=0.005)
    assert 10 * math.log10(p1["signal"] / p2["signal"]) == pytest.approx(6.02, abs=0.1)
    # a sign-inverted bitstream has the same SNDR
    assert sndr.sndr_db(-b1, K9) == pytest.approx(p1["sndr_db"], abs=1e-9)
    assert sndr.ideal_sndr_db(0.5, K9, 256, 65536) == pytest.approx(p1["sndr_db"])


def test_tone_between_bins_needs_the_window():
    # a large tone at bin 100.5, out of band and between bins, beside the 60 dB
    # case: the Hann window keeps its leakage out of the band; a rectangular
    # window lets about 31 dB of it in
    x = tone(9, 0.5) + tone(20, 0.5e-3, ph=1.1) + tone(100.5, 0.5, ph=0.7)
    assert sndr.sndr_parts(x, K9)["sndr_db"] == pytest.approx(60.0, abs=1e-3)
    p = np.abs(np.fft.rfft(x)) ** 2
    signal = p[7:12].sum()
    assert 10 * math.log10(signal / (p[3:33].sum() - signal)) < 40.0


def test_ideal_loop_on_the_sine_bench_record():
    # the sine bench's record: 4096 edges after 64, first rising edge at 10 ns;
    # 71.29 dB with the Hann window, 69.02 dB without it
    v = sndr.ideal_sndr_db(0.5, K9, 64, 4096, 25e-9, 10e-9)
    assert v == pytest.approx(71.286, abs=0.005)


@pytest.mark.parametrize("bad", [0.0, 0.5, np.nan, np.inf, 2.0])
def test_garbled_bits_fail(bad):
    b = sndr.ideal_bits(0.5, K9, 256, N).copy()
    b[100] = bad
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(b, K9)


def test_bad_requests_fail():
    b = sndr.ideal_bits(0.5, K9, 256, N)
    with pytest.raises(sndr.SndrError, match="coherent"):
        sndr.sndr_db(b, K9 * 1.01)
    with pytest.raises(sndr.SndrError, match="band"):
        sndr.sndr_db(b, 40 * FS / N)
    with pytest.raises(sndr.SndrError, match="band"):
        sndr.sndr_db(b, 2 * FS / N)
    with pytest.raises(sndr.SndrError, match="short"):
        sndr.sndr_db(b[:512], K9)
    with pytest.raises(sndr.SndrError, match="noise"):
        sndr.sndr_parts(tone(9, 0.5), K9)
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(np.ones((64, 64)), K9)


def test_cli(tmp_path, capsys):
    b = sndr.ideal_bits(0.5, K9, 256, N)
    p = tmp_path / "bits.txt"
    p.write_text("".join("%d\n" % v for v in b))
    assert sndr.main([str(p), "--fin", str(K9)]) == 0
    out = capsys.readouterr().out.strip()
    assert float(out.split(" = ")[1]) == pytest.approx(sndr.sndr_db(b, K9), abs=1e-3)
    g = tmp_path / "garbled.txt"
    g.write_text("1\n-1\nx\n" * 2000)
    assert sndr.main([str(g), "--fin", str(K9)]) == 1
    assert sndr.main([str(tmp_path / "none.txt"), "--fin", str(K9)]) == 1
    assert sndr.main(["--fin", str(K9)]) == 1
    assert sndr.main(["--ideal", "--fin", str(K9), "--n", "4096"]) == 0
    assert capsys.readouterr().out.startswith("ideal_db = ")
    # the sine bench's record
    assert sndr.main(["--ideal", "--fin", str(K9), "--skip", "64", "--n", "4096",
                      "--t0", "10e-9"]) == 0
    assert capsys.readouterr().out.strip() == "ideal_db = 71.286"


# averaged spectra (the model bench's four seeds)

def test_averaged_parts_known_answer():
    # in-band "noise" a tone at bin 20 of 0.01 in one record, 0.03 in the other
    r1 = tone(9, 1.0) + tone(20, 0.01, ph=1.1)
    r2 = tone(9, 1.0) + tone(20, 0.03, ph=0.2)
    want = 10 * math.log10(1.0 / ((0.01 ** 2 + 0.03 ** 2) / 2))
    assert sndr.averaged_parts([r1, r2], K9)["sndr_db"] == pytest.approx(want, abs=0.01)
    assert sndr.averaged_parts([r2, r1], K9)["sndr_db"] == pytest.approx(want, abs=0.01)


def test_averaged_parts_third_harmonic():
    r = tone(9, 1.0) + tone(27, 1e-3) + tone(20, 1e-4)
    assert sndr.averaged_parts([r], K9)["h3_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_averaged_parts_rejects_bad_sets():
    with pytest.raises(sndr.SndrError):
        sndr.averaged_parts([], K9)
    with pytest.raises(sndr.SndrError):
        sndr.averaged_parts([tone(9, 1.0) + tone(20, 0.01), tone(9, 1.0, n=N // 2)], K9)
    with pytest.raises(sndr.SndrError):
        sndr.averaged_parts([np.full(N, np.nan)], K9)


def test_harmonic_outside_band_fails():
    k = 11
    p = sndr.hann_psd(tone(k, 1.0) + tone(20, 0.01))
    with pytest.raises(sndr.SndrError):
        sndr.harmonic_dbc(p, N, k * FS / N, 3)
