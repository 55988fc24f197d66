"""DAC slice delays by direction, from the dacdelay record to the model's second harmonic."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import model_bench as mb  # noqa: E402
import plots  # noqa: E402
import spicerun as sr  # noqa: E402

VDD, T, TCK0 = 1.2, 25e-9, 10e-9
PERIODS = 20
COLUMNS = ("ck", "clk", "q", "qb", "v1p", "v1n", "v2p", "v2n", "v0p", "v0n", "irp", "irn",
           "vrefp", "vrefn")


# a dacdelay record

def _pwl(levels, times, width):
    """Breakpoints of a signal that holds levels[0], then ramps to levels[k]
    over width centred on times[k - 1]."""
    pts = [(0.0, levels[0])]
    for k, t in enumerate(times, 1):
        pts += [(t - width / 2, levels[k - 1]), (t + width / 2, levels[k])]
    pts.append((PERIODS * T, levels[-1]))
    return pts


def _record(path, delays):
    """A wrdata file as benches/dacdelay.sp writes it: the bit alternating at
    every falling edge of ck, each slice's differential output stepping at
    its own delay for the bit's direction (delays[slice][0] rising, [1]
    falling); int1's slice follows q, int2's and the direct path's qb."""
    falls = TCK0 + T / 2 + T * np.arange(PERIODS - 1)
    bits = [k % 2 for k in range(len(falls) + 1)]
    waves = {}
    ck = []
    for k in range(PERIODS):
        rise = TCK0 + k * T
        ck += [(rise - 50e-12, 0.0), (rise + 50e-12, VDD), (rise + T / 2 - 50e-12, VDD),
               (rise + T / 2 + 50e-12, 0.0)]
    waves["ck"] = waves["clk"] = [(0.0, 0.0)] + ck + [(PERIODS * T + TCK0, 0.0)]
    waves["q"] = _pwl([VDD * b for b in bits], falls + 0.25e-9, 40e-12)
    waves["qb"] = _pwl([VDD * (1 - b) for b in bits], falls + 0.25e-9, 40e-12)
    for name, sign in (("1", 1.0), ("2", -1.0), ("0", -1.0)):
        rise, fall = delays[name]
        level = [sign * (0.25 if b else -0.25) for b in bits]
        at = [t + (rise if bits[k + 1] else fall) for k, t in enumerate(falls)]
        d = _pwl(level, at, 30e-12)
        waves[f"v{name}p"] = [(t, 0.6 + v / 2) for t, v in d]
        waves[f"v{name}n"] = [(t, 0.6 - v / 2) for t, v in d]
    waves["irp"] = waves["irn"] = [(0.0, 0.0), (PERIODS * T, 0.0)]
    waves["vrefp"] = [(0.0, 0.85), (PERIODS * T, 0.85)]
    waves["vrefn"] = [(0.0, 0.35), (PERIODS * T, 0.35)]
    grid = set(np.arange(0.0, PERIODS * T, 0.5e-9))
    for pts in waves.values():
        grid |= {t for t, _ in pts if 0.0 <= t <= PERIODS * T}
    t = np.array(sorted(grid))
    cols = []
    for name in COLUMNS:
        pts = waves[name]
        cols += [t, np.interp(t, [p[0] for p in pts], [p[1] for p in pts])]
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")
    return path


GIVEN = {"1": (330e-12, 310e-12), "2": (455e-12, 420e-12), "0": (505e-12, 540e-12)}


@pytest.mark.parametrize("order", [1, -1])
def test_delays_land_in_their_slice_and_direction(tmp_path, order):
    delays = {k: v[::order] for k, v in GIVEN.items()}
    d = mb.read_dac_delays(_record(tmp_path / "waves.txt", delays), VDD)
    for k, (rise, fall) in delays.items():
        assert d[f"tdac{k}r"] == pytest.approx(rise, abs=0.2e-12)
        assert d[f"tdac{k}f"] == pytest.approx(fall, abs=0.2e-12)


def test_delay_names_are_the_model_parameters():
    names = [name for name, _ in mb.DELAYS]
    assert sorted(names) == sorted(f"tdac{k}{d}" for k in "120" for d in "rf")
    assert set(names) <= set(plots.PARAMETERS)
    assert "tdac" not in plots.PARAMETERS


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(sr.SpiceError):
        mb.read_dac_delays(tmp_path / "none.txt", VDD)
    good = _record(tmp_path / "waves.txt", GIVEN).read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(good[:40] + [" ".join(good[40].split()[:-1])] + good[41:]) + "\n")
    with pytest.raises(sr.SpiceError):
        mb.read_dac_delays(cut, VDD)
    word = tmp_path / "word.txt"
    word.write_text("\n".join(good[:40] + [good[40].replace(good[40].split()[5], "x")] + good[41:])
                    + "\n")
    with pytest.raises(sr.SpiceError):
        mb.read_dac_delays(word, VDD)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(good[:len(good) // 3]) + "\n")
    with pytest.raises(sr.SpiceError):
        mb.read_dac_delays(short, VDD)


def test_a_step_before_the_edge_fails(tmp_path):
    early = dict(GIVEN, **{"2": (-0.2e-9, 420e-12)})
    with pytest.raises(sr.SpiceError):
        mb.read_dac_delays(_record(tmp_path / "waves.txt", early), VDD)


# the model's second harmonic

# linear OTAs at 80 MHz, which leave the integration its longest step; a
# 2,048-cycle record with the tone in bin 5
MODEL = dict(rin1=5600.0, c1=15e-12, cp1=1e-12, rd1=5600.0, a01=3000.0, vl1=100.0, vsat1=100.0,
             gbw1=80e6, r21=21900.0, c2=1.9e-12, cp2=0.1e-12, rd2=33600.0, a02=1000.0, vl2=100.0,
             vsat2=100.0, gbw2=80e6, ra=6376.0, rb=33624.0, sw=0.0, sf=0.0,
             tdac2r=320e-12, tdac2f=320e-12, tdac0r=320e-12, tdac0f=320e-12)
N, KIN = 2048, 5
FIN = KIN * 40e6 / N
SKEW = 40e-12


def _phasors(b):
    """Phasors of the tone and its second harmonic under a periodic Hann
    window, and the same of the transition density |b[n] - b[n-1]| / 2."""
    b = np.asarray(b, dtype=float)
    w = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(N) / N)
    x = np.fft.rfft(b * w)
    tr = np.fft.rfft(np.abs(np.diff(b, prepend=b[0])) / 2 * w)
    return x[KIN], x[2 * KIN], tr[2 * KIN]


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac")
    exe = mb.compile_model(folder)
    out = {}
    for name, rise, fall in (("equal", 320e-12, 320e-12), ("rise_late", 340e-12, 300e-12),
                             ("fall_late", 300e-12, 340e-12)):
        b = mb.run_model(exe, folder, dict(MODEL, tdac1r=rise, tdac1f=fall), name,
                         cycles=N, amp=0.5, skip=256, fin=FIN)
        out[name] = _phasors(b)
    return out


def test_model_second_harmonic_follows_the_skew(records):
    # int1's slice D late on a rising bit gives -D/T of a bit at each
    # transition, so the input sees +D/T times the transition density, whose
    # second harmonic is about -12.5 dB of the tone: near -68 dBc at 40 ps
    h1, h2, tr2 = records["equal"]
    expected = 20 * math.log10(SKEW / T * abs(tr2) / abs(h1))
    assert -71.0 < expected < -66.0
    h1, h2, _ = records["rise_late"]
    assert 20 * math.log10(abs(h2) / abs(h1)) == pytest.approx(expected, abs=2.0)
    h1, h2, _ = records["equal"]
    # a 2,048-cycle record of the loop alone reads -80 to -90 dBc there
    assert 20 * math.log10(abs(h2) / abs(h1)) < expected - 8.0


def test_model_swapped_directions_flip_the_harmonic(records):
    size, sign = {}, {}
    for name in ("rise_late", "fall_late"):
        h1, h2, tr2 = records[name]
        # the harmonic and the density's against the tone's phase, squared
        turn = np.conj(h1) ** 2 / abs(h1) ** 2
        size[name] = 20 * math.log10(abs(h2) / abs(h1))
        sign[name] = np.sign((h2 * turn).real) * np.sign((tr2 * turn).real)
        assert abs((h2 * turn).real) > 0.8 * abs(h2)
    assert size["rise_late"] == pytest.approx(size["fall_late"], abs=1.5)
    assert sign["rise_late"] == 1.0
    assert sign["fall_late"] == -1.0


@pytest.mark.parametrize("delay", [-10e-12, 30e-9])
def test_model_rejects_a_delay_outside_the_period(tmp_path, delay):
    exe = mb.compile_model(tmp_path)
    with pytest.raises(sr.SpiceError):
        mb.run_model(exe, tmp_path, dict(MODEL, tdac1r=delay), "bits", cycles=16, amp=0.5, skip=4)
