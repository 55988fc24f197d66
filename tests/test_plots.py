"""Tests of tools/plots.py without ngspice or Icarus: the figures it reads
from the runs' logs, the worst corner, the spectrum's scale, the noise
density and its band power, and the failure of a run or a log."""
import math
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "tools"))
import plots  # noqa: E402
import sndr  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# worst corner

def test_worst_corner_lowest_in_both_orders():
    assert plots.worst_corner({"tt": 70.1, "ss_hot": 69.4}, ("tt", "ss_hot")) == "ss_hot"
    assert plots.worst_corner({"tt": 69.4, "ss_hot": 70.1}, ("tt", "ss_hot")) == "tt"
    assert plots.worst_corner({"ss_hot": 69.4, "tt": 70.1}, ("ss_hot", "tt")) == "ss_hot"
    five = {"tt": 69.64, "ss_hot": 69.40, "ss_cold": 69.88, "ff_cold": 69.55, "ff_hot": 69.00}
    assert plots.worst_corner(five) == "ff_hot"
    five["ss_cold"] = 68.9
    assert plots.worst_corner(five) == "ss_cold"


def test_worst_corner_missing_or_bad_figure_fails():
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.worst_corner({"tt": 69.6, "ss_hot": 69.4, "ss_cold": 69.9, "ff_cold": 69.5})
    for bad in (float("nan"), float("-inf"), "69.0", None):
        with pytest.raises(plots.PlotError):
            plots.worst_corner({"tt": 69.6, "ss_hot": bad}, ("tt", "ss_hot"))
    with pytest.raises(plots.PlotError):
        plots.worst_corner({}, ())


def test_model_figure_known_and_garbled():
    figures = plots.model_figures({"tt": case("plots_model.log")})
    assert figures == {"tt": 69.6403}
    assert plots.seed_figure(case("plots_model.log"), 11, "tt") == 69.971
    assert plots.seed_figure(case("plots_model.log"), 53, "tt") == 69.530
    with pytest.raises(plots.PlotError, match="ss_hot"):
        plots.model_figures({"ss_hot": case("plots_model_garbled.log")})
    with pytest.raises(plots.PlotError, match="seed 37"):
        plots.seed_figure(case("plots_model_garbled.log"), 37, "tt")
    with pytest.raises(plots.PlotError, match="0 lines"):
        plots.model_figures({"tt": "seed 11: sndr_db 69.9\n"})
    with pytest.raises(plots.PlotError, match="2 lines"):
        plots.model_figures({"tt": "sndr_db = 69.1\nsndr_db = 69.2\n"})
    with pytest.raises(plots.PlotError):
        plots.model_figures({"tt": "sndr_db = nan\n"})


# impulse line

def test_loop_line_known():
    l, gain = plots.loop_line(case("plots_impulse.log"), "tt")
    assert list(l) == [0.27, 0.4, 0.533, 0.667, 0.8, 0.933]
    assert gain == 7.4848
    err = plots.figure(case("plots_impulse.log"), "err_pct", "tt")
    assert plots.check_loop(l, gain, err, "tt") == pytest.approx(7.4848, abs=1e-4)


@pytest.mark.parametrize("text", [
    case("plots_impulse_garbled.log"),
    "err_pct = 0.4\n",
    "loop response l[1..6]: 0.27 0.40 0.53 0.67 0.80 0.93 0.99  (fitted gain 7.5)\n",
    "loop response l[1..6]: 0.27 0.40 0.53 0.67 0.80 nan  (fitted gain 7.5)\n",
    "loop response l[1..6]: 0.27 0.40 0.53 0.67 0.80 0.93\n",
    "loop response l[1..6]: 0.27 0.40 0.53 0.67 0.80 0.93  (fitted gain 0)\n",
    "loop response l[1..6]: 0.27 0.40 0.53 0.67 0.80 0.9x  (fitted gain 7.5)\n",
    case("plots_impulse.log") * 2,
])
def test_loop_line_garbled_or_missing_fails(text):
    with pytest.raises(plots.PlotError):
        plots.loop_line(text, "tt")


def test_check_loop_catches_swapped_values_and_wrong_gain():
    l, gain = plots.loop_line(case("plots_impulse_swapped.log"), "tt")
    err = plots.figure(case("plots_impulse_swapped.log"), "err_pct", "tt")
    with pytest.raises(plots.PlotError, match="gain"):
        plots.check_loop(l, gain, err, "tt")
    l, gain = plots.loop_line(case("plots_impulse.log"), "tt")
    with pytest.raises(plots.PlotError):
        plots.check_loop(l, 2 * gain, 0.4698, "tt")
    with pytest.raises(plots.PlotError):
        plots.check_loop(-l, gain, 0.4698, "tt")


# model parameters and levels

def test_parameters_known():
    p = plots.read_parameters(case("plots_parameters.txt"), "tt")
    assert set(p) == set(plots.PARAMETERS)
    assert p["c1"] == 1.47939077e-11
    assert p["vos2"] == -2.08797306e-12
    assert p["gbw2"] == 120434433.0


@pytest.mark.parametrize("name", ["plots_parameters_garbled.txt", "plots_parameters_short.txt"])
def test_parameters_garbled_or_short_fail(name):
    with pytest.raises(plots.PlotError):
        plots.read_parameters(case(name), name)


def test_parameters_twice_or_without_plus_fail():
    text = case("plots_parameters.txt")
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_parameters(text + "+ra=1\n", "tt")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_parameters(text.replace("+ra=", "ra="), "tt")
    with pytest.raises(plots.PlotError):
        plots.read_parameters("", "tt")


def test_amplitude():
    assert plots.amplitude(20 * math.log10(0.5)) == pytest.approx(0.5, rel=1e-12)
    assert plots.amplitude(-20) == pytest.approx(0.1, rel=1e-12)
    assert plots.amplitude(0) == 1.0
    assert plots.LEVELS[0] == pytest.approx(-80) and plots.LEVELS[-1] == pytest.approx(-1)
    assert plots.amplitude(plots.LEVELS[0]) == pytest.approx(1e-4)
    for bad in (0.5, float("nan")):
        with pytest.raises(plots.PlotError):
            plots.amplitude(bad)


def test_levels_hold_the_bench_amplitude():
    assert any(abs(plots.amplitude(d) - plots.BENCH_AMP) < 1e-12 for d in plots.LEVELS)


def ideal_records(count, n=4096):
    return [sndr.ideal_bits(0.5, plots.FIN, 256 + 7 * k, n) for k in range(count)]


def test_level_data_checks_the_bench_figure(monkeypatch):
    monkeypatch.setattr(plots, "LEVELS", (20 * math.log10(0.5),))
    monkeypatch.setattr(plots, "CYCLES", 4096)
    bits = ideal_records(1)[0]
    value = sndr.sndr_db(bits, plots.FIN)
    results = {("tt", plots.LEVELS[0]): bits}
    out = plots.level_data("tt", results, f"seed 11: sndr_db {value:.3f}\n")
    assert out[0] == pytest.approx(value)
    with pytest.raises(plots.PlotError, match="in the bench"):
        plots.level_data("tt", results, f"seed 11: sndr_db {value + 0.01:.3f}\n")
    with pytest.raises(plots.PlotError, match="seed 11"):
        plots.level_data("tt", results, f"seed 23: sndr_db {value:.3f}\n")
    with pytest.raises(plots.PlotError, match="cycles"):
        plots.level_data("tt", {("tt", plots.LEVELS[0]): bits[:-1]}, f"seed 11: sndr_db {value:.3f}\n")


def test_level_data_reads_the_mode_of_its_own(monkeypatch):
    monkeypatch.setattr(plots, "LEVELS", (20 * math.log10(0.5),))
    monkeypatch.setattr(plots, "CYCLES", 4096)
    bits = ideal_records(1)[0]
    value = sndr.sndr_db(bits, plots.FIN)
    log = f"seed 11: sndr_db {value + 3.5:.3f}\ntextbook loop, seed 11: sndr_db {value:.3f}\n"
    results = {("tt", plots.LEVELS[0], "textbook"): bits}
    assert plots.level_data("tt", results, log, "textbook")[0] == pytest.approx(value)
    with pytest.raises(plots.PlotError, match="in the bench"):
        plots.level_data("tt", {("tt", plots.LEVELS[0]): bits}, log, "resonator")
    with pytest.raises(plots.PlotError, match="0 lines"):
        plots.seed_figure(f"seed 11: sndr_db {value:.3f}\n", 11, "tt", "textbook")
    with pytest.raises(plots.PlotError, match="mode"):
        plots.seed_figure(log, 11, "tt", "sideways")


# spectrum

def square(k, n=4096, sign=1):
    """A +-1 square wave of k cycles in n samples."""
    return sign * np.where((np.arange(n) * k // (n // 2)) % 2 == 0, 1.0, -1.0)


def harmonic_dbfs(order, period):
    """Level of a harmonic of the sampled +-1 square wave of even PERIOD,
    4 / (period sin(order pi / period)), near 4 / (order pi)."""
    return 20 * math.log10(4 / (period * math.sin(order * math.pi / period)))


def test_spectrum_scale_known_answer():
    # the fundamental of a +-1 square wave has amplitude near 4/pi, 2.10 dBFS
    f, level = plots.spectrum_dbfs([square(16)], fs=40e6)
    assert f[0] == pytest.approx(40e6 / 4096)
    k = int(np.argmax(level))
    assert f[k] == pytest.approx(16 * 40e6 / 4096)
    assert level[k] == pytest.approx(harmonic_dbfs(1, 256), abs=1e-9)
    assert level[k] == pytest.approx(2.10, abs=0.01)
    assert level[3 * 16 - 1] == pytest.approx(harmonic_dbfs(3, 256), abs=1e-9)


def test_spectrum_is_a_mean_not_a_sum():
    f, level = plots.spectrum_dbfs([square(16), square(32)], fs=40e6)
    assert level[16 - 1] == pytest.approx(harmonic_dbfs(1, 256) - 10 * math.log10(2), abs=1e-9)
    assert level[32 - 1] == pytest.approx(harmonic_dbfs(1, 128) - 10 * math.log10(2), abs=1e-9)
    # a record and its negation share one spectrum
    f, level = plots.spectrum_dbfs([square(16), square(16, sign=-1)], fs=40e6)
    assert level[16 - 1] == pytest.approx(harmonic_dbfs(1, 256), abs=1e-9)


def test_spectrum_bad_records_fail():
    with pytest.raises(plots.PlotError):
        plots.spectrum_dbfs([])
    with pytest.raises(plots.PlotError):
        plots.spectrum_dbfs([square(16), square(16, n=2048)])
    with pytest.raises(sndr.SndrError):
        plots.spectrum_dbfs([0.5 * square(16)])


def test_spectrum_data_checks_the_bench_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    monkeypatch.setattr(plots, "bench_folder", lambda bench, corner: tmp_path)
    monkeypatch.setattr(plots, "CYCLES", 4096)
    records = ideal_records(4)
    for s, r in zip(plots.SEEDS, records):
        (tmp_path / f"bits_{s}.txt").write_text("".join(f"{int(b)}\n" for b in r))
    mean = sndr.averaged_parts(records, plots.FIN)["sndr_db"]
    data = plots.spectrum_data("ss_hot", round(mean, 4))
    assert data["corner"] == "ss_hot"
    assert np.max(data["level"]) == pytest.approx(-6.0, abs=0.3)
    with pytest.raises(plots.PlotError, match="printed"):
        plots.spectrum_data("ss_hot", round(mean, 4) + 0.01)
    (tmp_path / "bits_37.txt").write_text("".join(f"{int(b)}\n" for b in records[2][:-1]))
    with pytest.raises(plots.PlotError, match="cycles"):
        plots.spectrum_data("ss_hot", round(mean, 4))
    (tmp_path / "bits_37.txt").unlink()
    with pytest.raises(sndr.SndrError):
        plots.spectrum_data("ss_hot", round(mean, 4))


# noise

def noise_plot(white_nv=10.0, flicker=0.0):
    f = 1.8e3 * 10 ** (np.arange(0, 450) / 200)
    density = np.sqrt((white_nv * 1e-9) ** 2 + flicker / f)
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"]
    return names, np.column_stack([f, 2 * density, density])


def test_noise_density_and_band_power_known_answer():
    names, data = noise_plot(10.0)
    f, density = plots.noise_density(names, data, "tt")
    assert density == pytest.approx(np.full(len(f), 10.0))
    assert plots.inband_uv(f, density) == pytest.approx(10e-9 * math.sqrt(312.5e3 - 1.8e3) * 1e6,
                                                        rel=1e-6)
    names, data = noise_plot(0.0, 1e-12)
    f, density = plots.noise_density(names, data, "tt")
    assert plots.inband_uv(f, density) == pytest.approx(
        math.sqrt(1e-12 * math.log(312.5e3 / 1.8e3)) * 1e6, rel=1e-6)


def test_noise_density_bad_plot_fails():
    names, data = noise_plot()
    with pytest.raises(plots.PlotError, match="inoise_spectrum"):
        plots.noise_density(names[:2] + ["onoise_x"], data, "tt")
    bad = data.copy()
    bad[5, 2] = 0.0
    with pytest.raises(plots.PlotError):
        plots.noise_density(names, bad, "tt")
    bad = data.copy()
    bad[5, 0] = bad[4, 0]
    with pytest.raises(plots.PlotError, match="rising"):
        plots.noise_density(names, bad, "tt")
    f, density = plots.noise_density(names, data, "tt")
    with pytest.raises(plots.PlotError):
        plots.inband_uv(f[10:], density[10:])


def test_netlist_kind(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.netlist_kind(tmp_path)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "qct_int1.schematic.spice").write_text("* qct_int1\n")
    assert plots.netlist_kind(tmp_path) == "schematic"
    (tmp_path / "netlists" / "qct_int1.spice").write_text("* qct_int1, extracted by the project\n")
    assert plots.netlist_kind(tmp_path).startswith("int1 extracted")


# runs

def fake_signoff(tmp_path, body):
    script = tmp_path / "fake_signoff"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


@pytest.fixture
def build(monkeypatch, tmp_path):
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    monkeypatch.setattr(plots, "BUILD", tmp_path / "build" / "plots")
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    plots.BUILD.mkdir(parents=True)
    return tmp_path


def test_simulate_records_exit_and_reuses_only_a_finished_run(build):
    marker = build / "ran"
    signoff = fake_signoff(build, f"echo run >> {marker}\nexit 3")
    rc, seconds = plots.simulate(signoff, "impulse", "tt", reuse=True)
    assert rc == 3 and seconds is not None
    assert (plots.BUILD / "impulse_tt.rc").read_text().strip() == "3"
    plots.simulate(signoff, "impulse", "tt", reuse=True)
    assert marker.read_text().count("run") == 2
    (plots.BUILD / "impulse_tt.rc").write_text("0\n")
    (plots.BUILD / "impulse_tt").mkdir()
    assert plots.simulate(signoff, "impulse", "tt", reuse=True) == (0, None)
    assert marker.read_text().count("run") == 2
    rc, _ = plots.simulate(signoff, "impulse", "tt", reuse=False)
    assert rc == 3 and marker.read_text().count("run") == 3


def test_simulate_without_signoff_fails(build):
    rc, _ = plots.simulate(str(build / "nosignoff"), "noise", "tt", reuse=False)
    assert rc == 127
    assert "cannot start" in (plots.BUILD / "noise_tt.log").read_text()


def test_main_fails_naming_a_failed_run(build, capsys):
    signoff = fake_signoff(build, 'case "$3 $5" in "noise ff_hot") exit 1;; esac\n'
                                  'mkdir -p "$7/spec/$3/$5"\necho "sndr_db = 69.5" > "$7/spec/$3/$5/command.log"')
    assert plots.main(["--jobs", "2", "--signoff", signoff]) == 1
    err = capsys.readouterr().err
    assert "noise ff_hot: signoff sim exit 1" in err
    assert not (build / "doc").exists()


def test_main_fails_naming_a_garbled_model_log(build, capsys):
    signoff = fake_signoff(build, 'mkdir -p "$7/spec/$3/$5"\n'
                                  'echo "sndr_db = 69.5" > "$7/spec/$3/$5/command.log"\n'
                                  '[ "$3 $5" = "model ss_cold" ] && echo "sndr_db = 69.5x" > "$7/spec/$3/$5/command.log"\n'
                                  'exit 0')
    assert plots.main(["--jobs", "1", "--signoff", signoff]) == 1
    err = capsys.readouterr().err
    assert "model ss_cold: sndr_db" in err
    assert not (build / "doc").exists()


def test_jobs_bounded():
    with pytest.raises(SystemExit):
        plots.main(["--jobs", "5"])
    with pytest.raises(SystemExit):
        plots.main(["--jobs", "0"])


def test_import_needs_no_matplotlib():
    # CI installs no matplotlib, and these tests run there
    code = "import sys; sys.path.insert(0, 'tools'); import plots; print('matplotlib' in sys.modules)"
    out = subprocess.run([sys.executable, "-c", code], cwd=HERE.parent, capture_output=True,
                         text=True, check=True)
    assert out.stdout.strip() == "False"
