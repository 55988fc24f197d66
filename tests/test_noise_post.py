"""Tests of benches/noise_post.py on noise plots built here with known spectra."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import noise_post  # noqa: E402

GAIN = 2.0       # onoise / inoise
WHITE = 4e-16    # input-referred V^2/Hz of the MOS channel
KF = 2e-13       # input-referred V^2 of its flicker: KF / f
RES = 1e-16      # input-referred V^2/Hz of the resistor
BAND = (1.8e3, 312.5e3)


def grid(stop=320e3, per_decade=200):
    n = int(math.floor(per_decade * math.log10(stop / 1.8e3))) + 1
    return 1.8e3 * 10 ** (np.arange(n) / per_decade)


def columns(f, white=WHITE, kf=KF, res=RES, swap=False):
    """Output densities (V/rtHz) by column name; the MOS flicker is listed
    twice under one name as ngspice 45 does (the edge term zero)."""
    mos = "onoise_n.xi1.xota.xm1a.nsg13_lv_nmos"
    r = "onoise_n.xi1.xrip1.nr1"
    cols = [
        (mos, np.sqrt((white + kf / f)) * GAIN),
        (mos + "_flicker", np.zeros_like(f)),
        (mos + "_flicker", np.sqrt(kf / f) * GAIN),
        (mos + "_idid", np.sqrt(white) * GAIN + 0 * f),
        (r, np.sqrt(res + 1e-3 * res * 1e4 / f) * GAIN),
        (r + "_body thermal noise", np.sqrt(res) * GAIN + 0 * f),
        (r + "_body 1/f noise", np.sqrt(1e-3 * res * 1e4 / f) * GAIN),
    ]
    if swap:
        cols = cols[4:] + cols[:4]
    total_in = white + kf / f + res * (1 + 10 / f)
    head = [("frequency", f), ("inoise_spectrum", np.sqrt(total_in)),
            ("onoise_spectrum", np.sqrt(total_in) * GAIN)]
    return head + cols


def write_case(tmp_path, cols, total=None, drop_values=False):
    f = cols[0][1]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(cols)}", f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, (name, _) in enumerate(cols)]
    if not drop_values:
        lines.append("Values:")
        for i in range(len(f)):
            for k, (_, v) in enumerate(cols):
                lines.append((f"{i}\t" if k == 0 else "\t") + f"{v[i]:.12e}")
    raw = tmp_path / "noise1.raw"
    raw.write_text("\n".join(lines) + "\n")
    if total is None:
        spec = [v for n, v in cols if n == "inoise_spectrum"][0]
        total = math.sqrt(noise_post.integrate(f, spec ** 2))
    log = tmp_path / "run.log"
    log.write_text(f"op: balanced\ninoise_total = {total:.10e}\n")
    return str(raw), str(log)


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in out.splitlines() if " = " in line}


def run(capsys, raw, log):
    sys.argv = ["noise_post.py", "--raw", raw, "--log", log]
    noise_post.main()
    return figures(capsys.readouterr().out)


def expected():
    width = BAND[1] - BAND[0]
    ln = math.log(BAND[1] / BAND[0])
    thermal = WHITE * width + RES * width
    flicker = KF * ln + RES * 10 * ln
    return math.sqrt(thermal + flicker), math.sqrt(thermal), math.sqrt(flicker)


def test_known_answer(tmp_path, capsys):
    f = grid()
    fig = run(capsys, *write_case(tmp_path, columns(f)))
    inband, thermal, flicker = expected()
    assert fig["inband_uv"] == pytest.approx(inband * 1e6, rel=2e-3)
    assert fig["thermal_uv"] == pytest.approx(thermal * 1e6, rel=2e-3)
    assert fig["flicker_uv"] == pytest.approx(flicker * 1e6, rel=2e-3)


def test_doubled_density_reads_root_two_higher(tmp_path, capsys):
    f = grid()
    base = run(capsys, *write_case(tmp_path, columns(f)))
    doubled = run(capsys, *write_case(tmp_path, columns(f, WHITE * 2, KF * 2, RES * 2)))
    assert doubled["inband_uv"] / base["inband_uv"] == pytest.approx(math.sqrt(2), rel=1e-3)


def test_band_edge_is_312_5_khz(tmp_path, capsys):
    # the sweep runs past the band; the white part counts only up to 312.5 kHz
    f = grid(stop=400e3)
    fig = run(capsys, *write_case(tmp_path, columns(f, kf=0.0, res=0.0)))
    assert fig["thermal_uv"] == pytest.approx(math.sqrt(WHITE * (BAND[1] - BAND[0])) * 1e6,
                                              rel=2e-3)


def test_column_order_does_not_matter(tmp_path, capsys):
    f = grid()
    a = run(capsys, *write_case(tmp_path, columns(f)))
    b = run(capsys, *write_case(tmp_path, columns(f, swap=True)))
    assert a == pytest.approx(b, rel=1e-9)


def test_contributors_largest_first(tmp_path, capsys):
    f = grid()
    for white, res, first in ((WHITE, RES * 40, "xi1.xrip1"), (WHITE * 40, RES, "xi1.xota.xm1a")):
        raw, log = write_case(tmp_path, columns(f, white=white, res=res))
        sys.argv = ["noise_post.py", "--raw", raw, "--log", log]
        noise_post.main()
        out = capsys.readouterr().out
        assert out.splitlines()[1].startswith(f"contributor 1: {first} ")


def test_sweep_too_short_for_band_fails(tmp_path, capsys):
    f = grid(stop=300e3)
    raw, log = write_case(tmp_path, columns(f))
    sys.argv = ["noise_post.py", "--raw", raw, "--log", log]
    with pytest.raises(ValueError):
        noise_post.main()


def test_disagreeing_total_fails(tmp_path):
    f = grid()
    raw, log = write_case(tmp_path, columns(f), total=1e-6)
    sys.argv = ["noise_post.py", "--raw", raw, "--log", log]
    with pytest.raises(ValueError, match="inoise_total"):
        noise_post.main()


def test_missing_values_fail(tmp_path):
    raw, log = write_case(tmp_path, columns(grid()), drop_values=True)
    sys.argv = ["noise_post.py", "--raw", raw, "--log", log]
    with pytest.raises(ValueError):
        noise_post.main()


def test_missing_total_fails(tmp_path):
    raw, log = write_case(tmp_path, columns(grid()))
    open(log, "w").write("op: balanced\n")
    sys.argv = ["noise_post.py", "--raw", raw, "--log", log]
    with pytest.raises(ValueError, match="no inoise_total"):
        noise_post.main()


def test_truncated_values_fail(tmp_path):
    raw, log = write_case(tmp_path, columns(grid()))
    text = open(raw).read().splitlines()
    open(raw, "w").write("\n".join(text[:-5]) + "\n")
    sys.argv = ["noise_post.py", "--raw", raw, "--log", log]
    with pytest.raises(ValueError):
        noise_post.main()
