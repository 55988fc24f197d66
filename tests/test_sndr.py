"""Tests of tools/sndr.py: SNDR of a bitstream, and the ideal loop's figure."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import loop  # noqa: E402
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


def test_averaged_parts_second_harmonic():
    # -54 dBc at bin 18 and -66 dBc at bin 27: each order reads its own bin
    r = tone(9, 1.0) + tone(18, 2e-3) + tone(27, 5e-4)
    f = sndr.averaged_parts([r], K9)
    assert f["h2_dbc"] == pytest.approx(20 * math.log10(2e-3), abs=0.01)
    assert f["h3_dbc"] == pytest.approx(20 * math.log10(5e-4), abs=0.01)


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


# the ideal loop from perturbed starts

def test_averaging_identical_records_gives_the_single_figure():
    b = sndr.ideal_bits(0.5, K9, 256, N)
    one = sndr.sndr_parts(b, K9)
    many = sndr.averaged_parts([b] * 5, K9)
    assert many["sndr_db"] == pytest.approx(one["sndr_db"], abs=1e-9)
    assert many["signal"] == pytest.approx(one["signal"], rel=1e-12)


def test_records_from_starts_are_simulate_s():
    x1 = np.array([0.004, -0.008, 0.0])
    x2 = np.array([-0.002, 0.006, 0.0])
    recs = sndr.ideal_records(0.5, K9, 64, N, (x1, x2), T=25e-9, t0=10e-9)
    assert recs.shape == (3, N)
    inp = loop.SineInput(0.5, K9, T=25e-9, t0=10e-9)
    for i in range(3):
        r = loop.simulate(inp, 64 + N, x0=(x1[i], x2[i]))
        assert np.array_equal(recs[i], r.b[64:])
    # the unperturbed start is ideal_bits'
    assert np.array_equal(recs[2], sndr.ideal_bits(0.5, K9, 64, N, 25e-9, 10e-9))


def test_record_figures_known_answer():
    b1 = sndr.ideal_bits(0.5, K9, 256, N)
    b2 = sndr.ideal_bits(0.25, K9, 256, N)
    s, h3 = sndr.record_figures([b1, b2], K9)
    assert s == pytest.approx([sndr.sndr_db(b1, K9), sndr.sndr_db(b2, K9)], abs=1e-12)
    for v, b in zip(h3, (b1, b2)):
        assert v == pytest.approx(sndr.harmonic_dbc(sndr.hann_psd(b), N, K9, 3), abs=1e-12)
    s2, _ = sndr.record_figures([b2, b1], K9)
    assert np.array_equal(s2, s[::-1])
    # further orders come in the order asked for
    s3, h3b, h2 = sndr.record_figures([b1, b2], K9, orders=(3, 2))
    assert np.array_equal(s3, s) and np.array_equal(h3b, h3)
    for v, b in zip(h2, (b1, b2)):
        assert v == pytest.approx(sndr.harmonic_dbc(sndr.hann_psd(b), N, K9, 2), abs=1e-12)
    bad = b1.copy()
    bad[7] = 0.0
    with pytest.raises(sndr.SndrError):
        sndr.record_figures([b1, bad], K9)
    with pytest.raises(sndr.SndrError):
        sndr.record_figures([], K9)


def test_spread_known_answer():
    v = np.arange(101.0)
    assert sndr.spread(v) == pytest.approx((50.0, 5.0, 95.0), abs=1e-12)
    # linear between order statistics: 5 % of the way from 1 to 4 is 1.15
    assert sndr.spread([4.0, 1.0, 3.0, 2.0]) == pytest.approx((2.5, 1.15, 3.85), abs=1e-12)
    rng = np.random.default_rng(5)
    assert sndr.spread(rng.permutation(v)) == pytest.approx((50.0, 5.0, 95.0), abs=1e-12)
    assert sndr.spread(v[::-1]) == pytest.approx((50.0, 5.0, 95.0), abs=1e-12)


@pytest.mark.parametrize("bad", [[1.0, np.nan, 2.0], [1.0, np.inf], [3.0], [], [[1.0, 2.0]]])
def test_spread_rejects_garbled_lists(bad):
    with pytest.raises(sndr.SndrError):
        sndr.spread(bad)


def test_identical_shape_loses_exactly_nothing():
    f = sndr.shape_loss((loop.K0, loop.K1, loop.K2))
    assert f["shape_loss_db"] == 0.0
    assert f["shape_sndr_db"] == f["ideal_sndr_db"]
    # the ideal loop over 64 averaged starts (doc/loop.md)
    assert f["ideal_sndr_db"] == pytest.approx(69.489, abs=0.005)


def test_shape_with_k0_low_loses_over_1db():
    # the ideal loop fitted to a corner whose l[1] is 5 % low after the gain
    f = sndr.shape_loss((0.75, 2.046, 0.999))
    assert f["shape_loss_db"] > 1.0
    assert f["shape_loss_db"] == pytest.approx(f["ideal_sndr_db"] - f["shape_sndr_db"], abs=1e-12)


def test_shape_with_k0_high_loses_under_03db():
    f = sndr.shape_loss((0.9975, 2.0, 1.0))
    assert f["shape_loss_db"] < 0.3


def test_shape_loss_averages_the_starts_of_simulate():
    # three starts, short records: the figures are those of averaged_parts over
    # simulate()'s records from the same starts
    k = (0.8, 2.1, 1.05)
    f = sndr.shape_loss(k, starts=3, skip=64, n=N)
    x1, x2 = loop.perturbed_starts(3)
    inp = loop.SineInput(0.5, sndr.SHAPE_FIN, T=1.0 / FS)
    for key, kk in (("shape_sndr_db", k), ("ideal_sndr_db", (loop.K0, loop.K1, loop.K2))):
        recs = [loop.simulate(inp, 64 + N, *kk, x0=(a, b)).b[64:] for a, b in zip(x1, x2)]
        assert f[key] == pytest.approx(sndr.averaged_parts(recs, sndr.SHAPE_FIN)["sndr_db"],
                                       abs=1e-9)


def test_shape_loss_rejects_a_garbled_shape():
    with pytest.raises(sndr.SndrError):
        sndr.shape_loss((0.875, 2.0))
    with pytest.raises((sndr.SndrError, loop.LoopError)):
        sndr.shape_loss((0.875, np.nan, 1.0), starts=2, n=N, skip=64)


def test_cli_spread_and_shape(capsys):
    assert sndr.main(["--ideal", "--fin", str(K9), "--skip", "64", "--n", "4096",
                      "--t0", "10e-9", "--starts", "200"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(out["ideal_db"]) == pytest.approx(71.286, abs=0.005)
    want = sndr.ideal_spread(0.5, K9, 64, 4096, 200, 25e-9, 10e-9)
    assert list(out)[1:] == list(want)
    assert [float(out[k]) for k in want] == pytest.approx(list(want.values()), abs=1e-3)
    assert sndr.main(["--fin", str(K9), "--shape", "0.875", "2", "1", "--n", "4096"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert list(out) == ["shape_sndr_db", "ideal_sndr_db", "shape_loss_db"]
    assert float(out["shape_loss_db"]) == 0.0
    with pytest.raises(SystemExit):
        sndr.main(["--fin", str(K9), "--shape", "0.875", "2"])
    # one start gives no range: nothing is printed
    capsys.readouterr()
    assert sndr.main(["--fin", str(K9), "--ideal", "--n", "4096", "--starts", "1"]) == 1
    assert capsys.readouterr().out == ""
    assert sndr.main(["--fin", str(K9), "--shape", "0.875", "nan", "1", "--n", "4096"]) == 1
    assert capsys.readouterr().out == ""


# the resonator mode

G = loop.G_NOMINAL


def test_ideal_loop_with_the_resonator_known_figure():
    # one start, 65,536 cycles after 256: 73.00 dB against the textbook 69.35
    assert sndr.ideal_sndr_db(0.5, K9, 256, 65536, g=G) == pytest.approx(72.996, abs=0.005)
    assert sndr.ideal_sndr_db(0.5, K9, 256, 65536, g=0.0) == pytest.approx(69.348, abs=0.005)
    b = sndr.ideal_bits(0.5, K9, 256, N, g=G)
    assert np.array_equal(b, loop.simulate(loop.SineInput(0.5, K9, T=1 / FS), 256 + N, g=G).b[256:])


def test_records_with_g_are_simulate_s():
    x1 = np.array([0.004, -0.008])
    x2 = np.array([-0.002, 0.006])
    recs = sndr.ideal_records(0.5, K9, 64, N, (x1, x2), T=25e-9, t0=10e-9, g=G)
    inp = loop.SineInput(0.5, K9, T=25e-9, t0=10e-9)
    for i in range(2):
        assert np.array_equal(recs[i], loop.simulate(inp, 64 + N, x0=(x1[i], x2[i]), g=G).b[64:])


def test_resonator_shape_loses_nothing_against_itself():
    f = sndr.shape_loss((loop.K0, loop.K1, loop.K2), g=G, ideal_g=G)
    assert f["shape_loss_db"] == 0.0
    # the resonator loop over 64 averaged starts
    assert f["ideal_sndr_db"] == pytest.approx(73.356, abs=0.005)


def test_shape_loss_of_the_textbook_loop_against_the_resonator_both_orders():
    a = sndr.shape_loss((loop.K0, loop.K1, loop.K2), g=0.0, ideal_g=G)
    b = sndr.shape_loss((loop.K0, loop.K1, loop.K2), g=G, ideal_g=0.0)
    assert a["shape_loss_db"] == pytest.approx(3.868, abs=0.005)
    assert b["shape_loss_db"] == pytest.approx(-a["shape_loss_db"], abs=1e-12)
    assert a["shape_sndr_db"] == pytest.approx(b["ideal_sndr_db"], abs=1e-12)


def test_shape_loss_catches_a_resonator_of_the_wrong_sign_or_size():
    wrong = sndr.shape_loss((loop.K0, loop.K1, loop.K2), g=-G, ideal_g=G)
    assert wrong["shape_sndr_db"] == pytest.approx(65.359, abs=0.005)
    assert wrong["shape_loss_db"] > 7.0
    double = sndr.shape_loss((loop.K0, loop.K1, loop.K2), g=2 * G, ideal_g=G)
    assert double["shape_loss_db"] == pytest.approx(2.960, abs=0.005)


def test_resonator_shape_with_k0_low_loses_more_than_high():
    # the landed ss_cold shape with the nominal resonance (g k2 held)
    low = sndr.shape_loss((0.75, 2.046, 0.999), g=G / 0.999, ideal_g=G)
    assert low["shape_loss_db"] == pytest.approx(1.894, abs=0.005)
    high = sndr.shape_loss((0.9975, 2.0, 1.0), g=G, ideal_g=G)
    assert high["shape_loss_db"] < 0.0


@pytest.mark.parametrize("bad", [np.nan, np.inf, "x"])
def test_shape_loss_rejects_a_garbled_g(bad):
    with pytest.raises((sndr.SndrError, loop.LoopError, ValueError)):
        sndr.shape_loss((0.875, 2.0, 1.0), g=bad, ideal_g=G, starts=2, n=N, skip=64)
    with pytest.raises((sndr.SndrError, loop.LoopError, ValueError)):
        sndr.shape_loss((0.875, 2.0, 1.0), g=G, ideal_g=bad, starts=2, n=N, skip=64)


def test_cli_with_g(capsys):
    assert sndr.main(["--ideal", "--fin", str(K9), "--skip", "64", "--n", "4096",
                      "--t0", "10e-9", "--g", repr(G)]) == 0
    assert capsys.readouterr().out.strip() == "ideal_db = 75.272"
    assert sndr.main(["--fin", str(K9), "--shape", "0.875", "2", "1", "--n", "4096",
                      "--g", repr(G), "--shape-g", "0"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    want = sndr.shape_loss((0.875, 2.0, 1.0), g=0.0, ideal_g=G, n=4096)
    assert float(out["shape_loss_db"]) == pytest.approx(want["shape_loss_db"], abs=1e-3)
    assert float(out["shape_loss_db"]) > 1.0
    assert sndr.main(["--ideal", "--fin", str(K9), "--n", "4096", "--g", "nan"]) == 1
    assert capsys.readouterr().out == ""
