"""benches/f0_post.py: the resonance of int1 and int2 read from an .ac sweep."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import f0_post  # noqa: E402


def sweep(points=400, start=1e4, stop=1e7):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(int(decades * points) + 1) / points)


def resonator(f, f0, q=30.0, gain=200.0):
    x = f / f0
    return gain / np.abs(1 - x * x + 1j * x / q)


def loop(f, f0, q=30.0, gain=2.5e14, sign=1):
    """x2/u of two integrators closed through Rg: -K/(s^2 + s w0/Q + sign w0^2)."""
    s = 2j * math.pi * f
    w0 = 2 * math.pi * f0
    return -gain / (s * s + s * w0 / q + sign * w0 * w0)


def write(path, f, h):
    h = np.asarray(h, dtype=complex)
    with open(path, "w") as out:
        for a, b in zip(f, h):
            out.write(f" {a:.10e}  {abs(b):.10e}  {a:.10e}  {np.angle(b):.10e}"
                      f"  {a:.10e}  {b.real:.10e}  {a:.10e}  {b.imag:.10e}\n")


@pytest.mark.parametrize("f0", [180.4e3, 90.2e3, 160.0e3, 203.9e3])
def test_known_resonance(f0):
    f = sweep()
    found, top = f0_post.peak(f, resonator(f, f0))
    assert found == pytest.approx(f0, rel=2e-3)
    assert top == pytest.approx(200.0 * 30.0, rel=0.02)


def test_a_low_q_resonance_reads_its_magnitude_peak():
    # the peak of |x2/u| sits at f0 sqrt(1 - 1/(2 Q^2)): 175.3 kHz at Q 3, and
    # within 0.1 % of f0 above Q 25, where the transistors' loop lies
    f = sweep()
    found, _ = f0_post.peak(f, resonator(f, 180.4e3, q=3.0))
    assert found == pytest.approx(180.4e3 * math.sqrt(1 - 1 / 18), rel=2e-3)


def test_textbook_loop_has_no_resonance():
    f = sweep()
    leak = 2e3
    with pytest.raises(f0_post.ResonanceError, match="no resonance"):
        f0_post.peak(f, 1e9 / np.abs((1j * f + leak) * (1j * f + leak)))


def test_wrong_sign_has_no_resonance():
    f = sweep()
    x = f / 180.4e3
    with pytest.raises(f0_post.ResonanceError, match="no resonance"):
        f0_post.peak(f, 200.0 / np.abs(1 + x * x + 1j * x / 30.0))


def test_peak_at_the_sweep_end_fails():
    f = sweep(stop=150e3)
    with pytest.raises(f0_post.ResonanceError, match="no resonance"):
        f0_post.peak(f, resonator(f, 180.4e3))


def test_peak_without_an_octave_either_side_fails():
    f = sweep(start=120e3, stop=1e7)
    with pytest.raises(f0_post.ResonanceError, match="octave"):
        f0_post.peak(f, resonator(f, 180.4e3))


def test_a_flat_bump_is_no_resonance():
    f = sweep()
    x = f / 180.4e3
    bump = 1.0 + 0.5 * np.exp(-np.log(x) ** 2)
    with pytest.raises(f0_post.ResonanceError, match="no resonance"):
        f0_post.peak(f, bump)


@pytest.mark.parametrize("bad", ["nan", "short", "falling", "zero"])
def test_garbled_sweeps_fail(bad):
    f = sweep()
    mag = resonator(f, 180.4e3)
    if bad == "nan":
        mag[100] = np.nan
    elif bad == "short":
        f, mag = f[:4], mag[:4]
    elif bad == "falling":
        f = f[::-1]
    else:
        mag[3] = 0.0
    with pytest.raises(f0_post.ResonanceError):
        f0_post.peak(f, mag)


@pytest.mark.parametrize("f0", [180.4e3, 90.2e3, 203.9e3])
@pytest.mark.parametrize("polarity", [1, -1])
def test_signed_resonance_known(f0, polarity):
    f = sweep()
    assert f0_post.signed(f, polarity * loop(f, f0)) == pytest.approx(f0, rel=5e-3)
    assert f0_post.signed(f, polarity * loop(f, f0, sign=-1)) == pytest.approx(-f0, rel=5e-3)


def test_textbook_loop_reads_its_leaks_only():
    f = sweep()
    s = 2j * math.pi * f
    leak = 2 * math.pi * 2e3
    assert abs(f0_post.signed(f, -2.5e14 / ((s + leak) * (s + leak)))) < 5e3


def test_signed_fit_refuses_what_is_no_double_integration(tmp_path):
    f = sweep()
    s = 2j * math.pi * f
    with pytest.raises(f0_post.ResonanceError, match="not a line"):
        f0_post.signed(f, 1e3 / (1 + s / (2 * math.pi * 1e5)) ** 4)
    with pytest.raises(f0_post.ResonanceError):
        f0_post.signed(f, 1e3 / (1 + s / (2 * math.pi * 1e5)))
    with pytest.raises(f0_post.ResonanceError, match="fewer than ten"):
        f0_post.signed(f[:40], loop(f[:40], 180.4e3))
    h = loop(f, 180.4e3)
    h[500] = np.nan
    with pytest.raises(f0_post.ResonanceError, match="not a number"):
        f0_post.signed(f, h)


def test_main_prints_f0(tmp_path, capsys):
    f = sweep()
    write(tmp_path / "f0.txt", f, loop(f, 184.3e3))
    assert f0_post.main([str(tmp_path / "f0.txt")]) == 0
    out = capsys.readouterr().out
    value = float(out.split("f0_khz = ")[1].split()[0])
    assert value == pytest.approx(184.3, rel=2e-3)


def test_main_prints_a_wrong_sign_as_negative(tmp_path, capsys):
    f = sweep()
    write(tmp_path / "f0.txt", f, loop(f, 184.3e3, sign=-1))
    assert f0_post.main([str(tmp_path / "f0.txt")]) == 0
    out = capsys.readouterr().out
    assert "wrong sign" in out
    value = float(out.split("f0_khz = ")[1].split()[0])
    assert value == pytest.approx(-184.3, rel=5e-3)


def test_main_fails_on_missing_or_garbled_file(tmp_path, capsys):
    assert f0_post.main([str(tmp_path / "none.txt")]) == 1
    (tmp_path / "bad.txt").write_text(" 1.0e4 1.0 1.0e4\n 2.0e4 x 2.0e4 0\n")
    assert f0_post.main([str(tmp_path / "bad.txt")]) == 1
    assert "f0_khz" not in capsys.readouterr().out


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    f = sweep()
    write(tmp_path / "f0.txt", f, loop(f, 170.0e3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert f0_post.main([]) == 0
    value = float(capsys.readouterr().out.split("f0_khz = ")[1].split()[0])
    assert value == pytest.approx(170.0, rel=2e-3)
