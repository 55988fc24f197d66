"""Tests of tb/run_decim.py: the summary parser and the runner's failures."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tb"))
import run_decim  # noqa: E402

RATIOS = """\
ratio 0  M 16  sine 0.50 FS 87.891 kHz  words 256  wrong 0  missing 0  extra 0  unheld 0
ratio 1  M 32  sine 0.50 FS 156.250 kHz  words 128  wrong 2  missing 1  extra 0  unheld 0
ratio 2  M 64  sine 0.50 FS 87.891 kHz  words 64  wrong 0  missing 0  extra 3  unheld 0
ratio 3  M 128  dc 0.40 FS  words 32  wrong 0  missing 0  extra 0  unheld 4
ratio 4  M 256  sine 0.50 FS 39.062 kHz  words 24  wrong 0  missing 0  extra 0  unheld 0
ratio 5  M 256  dc -0.40 FS  words 24  wrong 0  missing 0  extra 0  unheld 0
ratio 6  M 256  sine 0.70 FS 19.531 kHz  words 24  wrong 0  missing 0  extra 0  unheld 0
ratio 7  M 256  sine 0.50 FS 29.297 kHz  words 24  wrong 0  missing 0  extra 0  unheld 0
ratio 4  M 256  forced full scale  words 20  wrong 5  missing 0  extra 0  unheld 0
reset test  resets 9  edges checked for x or z 46656
"""
SUMMARY = "failures = 15\nwords_checked = 596\nunknown_outputs = 7\n"
FINISH = "tb/qct_sinc3_tb.sv:262: $finish called at 1166425000 (1ps)\n"
KNOWN = RATIOS + SUMMARY + FINISH


def test_known_summary():
    figures, segments = run_decim.parse(KNOWN)
    assert figures == {"failures": 15, "words_checked": 596, "unknown_outputs": 7}
    assert len(segments) == 9
    assert [s["failures"] for s in segments] == [0, 3, 3, 4, 0, 0, 0, 0, 5]
    assert segments[8]["code"] == 4 and segments[8]["words"] == 20


@pytest.mark.parametrize("name", run_decim.FIGURES)
def test_missing_summary_line(name):
    text = "".join(line + "\n" for line in KNOWN.splitlines() if not line.startswith(name))
    with pytest.raises(run_decim.BenchError, match="missing"):
        run_decim.parse(text)


@pytest.mark.parametrize("line", [
    "failures = x", "failures = -1", "failures = 1.5", "failures =", "failures = 0 0",
    "failures=0", "words_checked = 596 words", "unknown_outputs: 0"])
def test_garbled_summary_line(line):
    name = line.split("=")[0].split(":")[0].strip()
    text = KNOWN.replace([l for l in SUMMARY.splitlines() if l.startswith(name)][0], line)
    with pytest.raises(run_decim.BenchError):
        run_decim.parse(text)


def test_summary_line_twice():
    with pytest.raises(run_decim.BenchError, match="twice"):
        run_decim.parse(KNOWN + "failures = 15\n")


@pytest.mark.parametrize("old, new", [
    ("words 256  wrong 0", "words 256 wrong 0"),
    ("M 32  sine", "M 64  sine"),
    ("missing 1", "missing one"),
])
def test_garbled_ratio_line(old, new):
    with pytest.raises(run_decim.BenchError):
        run_decim.parse(KNOWN.replace(old, new, 1))


def test_no_words_checked():
    text = "".join(l + "\n" for l in RATIOS.splitlines() if not l.startswith("ratio"))
    text += "failures = 0\nwords_checked = 0\nunknown_outputs = 0\n"
    with pytest.raises(run_decim.BenchError, match="words checked"):
        run_decim.parse(text)


def test_ratio_code_missing():
    text = KNOWN.replace(RATIOS.splitlines()[5] + "\n", "").replace("596", "572")
    with pytest.raises(run_decim.BenchError, match="code 5"):
        run_decim.parse(text)


def test_too_few_words():
    text = KNOWN.replace("dc -0.40 FS  words 24", "dc -0.40 FS  words 19").replace("596", "591")
    with pytest.raises(run_decim.BenchError, match="code 5"):
        run_decim.parse(text)


@pytest.mark.parametrize("old, new", [("failures = 15", "failures = 14"),
                                      ("words_checked = 596", "words_checked = 597")])
def test_totals_disagree(old, new):
    with pytest.raises(run_decim.BenchError, match="sum"):
        run_decim.parse(KNOWN.replace(old, new))


def test_fatal_stops():
    with pytest.raises(run_decim.BenchError, match="stopped"):
        run_decim.parse("FATAL: tb.sv:200: bit_in unknown at edge 3 after reset\n" + KNOWN)


def project(tmp_path):
    root = tmp_path / "project"
    for source in run_decim.SOURCES:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        (root / source).write_text("")
    return root


def fake_tools(monkeypatch, compile_rc=0, run_rc=0, stdout=KNOWN):
    """iverilog and vvp replaced: the compiler writes its image, vvp prints STDOUT."""
    def run(command, **kw):
        if command[0] == "iverilog":
            if compile_rc == 0:
                open(command[command.index("-o") + 1], "w").close()
            return subprocess.CompletedProcess(command, compile_rc, "", "syntax error")
        return subprocess.CompletedProcess(command, run_rc, stdout, "")
    monkeypatch.setattr(run_decim.subprocess, "run", run)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    fake_tools(monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert run_decim.main(["--root", str(project(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["failures = 15", "words_checked = 596", "unknown_outputs = 7"]
    assert not any(" = " in line for line in lines[:-3])
    assert (tmp_path / "work" / "decim.log").read_text() == KNOWN


@pytest.mark.parametrize("kw", [
    {"compile_rc": 1}, {"run_rc": 1}, {"stdout": KNOWN[: len(KNOWN) // 2]},
    {"stdout": RATIOS}, {"stdout": ""}])
def test_main_fails_without_figures(tmp_path, monkeypatch, capsys, kw):
    fake_tools(monkeypatch, **kw)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_decim.main(["--root", str(project(tmp_path))]) != 0
    assert " = " not in capsys.readouterr().out


def test_main_missing_source(tmp_path, monkeypatch, capsys):
    fake_tools(monkeypatch)
    root = project(tmp_path)
    (root / "model" / "qct_model.sv").unlink()
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_decim.main(["--root", str(root)]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "qct_model.sv" in captured.err
