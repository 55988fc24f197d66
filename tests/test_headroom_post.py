"""Tests of benches/headroom_post.py on `show` tables written for the purpose
(tests/cases/headroom_*.txt)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import headroom_post  # noqa: E402


def run(capsys, case, *extra):
    rc = headroom_post.main(["--log", os.path.join(CASES, case), *extra])
    out = capsys.readouterr()
    return rc, out.out.splitlines(), out.err


def figures(lines):
    return [float(line.split(" = ")[1]) for line in lines if line.startswith("headroom_mv = ")]


def worst_names(lines):
    return [line.split("lowest: ")[1].split()[0] for line in lines if "lowest: " in line]


def test_known_answer(capsys):
    # state 0: the pair (0.200 - 0.139) between a PMOS and the tail; 0.4: the tail
    # (0.170 - 0.150) in the second block; -0.4: the PMOS in triode (0.120 - 0.145)
    rc, lines, _ = run(capsys, "headroom_known.txt", "--switch", "xb.xms2")
    assert rc == 0
    assert figures(lines) == pytest.approx([61.0, 20.0, -25.0], abs=1e-6)
    assert worst_names(lines) == ["xo1.xm1a", "xo1.xmt", "xo1.xm2a"]
    assert sum("switch xb.xms2 (not in the figure)" in line for line in lines) == 3


def test_both_orders(capsys):
    # same devices with blocks, columns and states in the opposite order
    _, known, _ = run(capsys, "headroom_known.txt", "--switch", "xb.xms2")
    rc, rev, _ = run(capsys, "headroom_reversed.txt", "--switch", "xb.xms2")
    assert rc == 0
    assert figures(rev) == figures(known)
    assert worst_names(rev) == worst_names(known)


def test_switch_counts_unless_named(capsys):
    rc, lines, _ = run(capsys, "headroom_known.txt")
    assert rc == 0
    assert figures(lines) == pytest.approx([3.7 - 156.0] * 3, abs=1e-6)
    assert worst_names(lines) == ["xb.xms2"] * 3


def test_state_order_follows_the_option(capsys):
    rc, lines, _ = run(capsys, "headroom_known.txt", "--switch", "xb.xms2",
                       "--states", "-0.4", "0", "0.4")
    assert rc == 0
    assert figures(lines) == pytest.approx([-25.0, 61.0, 20.0], abs=1e-6)


@pytest.mark.parametrize("case, extra, message", [
    ("headroom_known.txt", ["--switch", "xb.xms9"], "switch xb.xms9 is not in the table"),
    ("headroom_known.txt", ["--states", "0", "0.4", "-0.4", "0.2"], "no table for state 0.2"),
    ("headroom_known.txt", ["--states", "0", "0.4"], "not asked for: -0.4"),
    ("headroom_garbled.txt", ["--states", "0"], "unreadable vdss row"),
    ("headroom_cut_names.txt", ["--states", "0"], "two devices shown as"),
    ("no_such_log.txt", [], "No such file"),
])
def test_bad_input_fails(capsys, case, extra, message):
    rc, lines, err = run(capsys, case, *extra)
    assert rc == 1
    assert message in err
    assert not figures(lines)


def test_unterminated_state_fails(capsys, tmp_path):
    text = open(os.path.join(CASES, "headroom_known.txt")).read()
    cut = text[:text.index("headroom devices end -0.4")]
    p = tmp_path / "run.log"
    p.write_text(cut)
    assert headroom_post.main(["--log", str(p)]) == 1
    assert "no end line" in capsys.readouterr().err


def test_reads_signoff_dir(capsys, tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(open(os.path.join(CASES, "headroom_known.txt")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert headroom_post.main(["--switch", "xb.xms2"]) == 0
    assert figures(capsys.readouterr().out.splitlines()) == pytest.approx([61.0, 20.0, -25.0])


def test_diode_is_set_apart(capsys, tmp_path):
    # the pair of state 0 made a diode (vgs = vds = 0.200): the tail (0.300 -
    # 0.150) becomes that state's worst, and the pair is printed apart
    text = open(os.path.join(CASES, "headroom_known.txt")).read().split("\n")
    begin = text.index("headroom devices begin 0")
    for k in range(begin, len(text)):
        if text[k].split()[:1] == ["vgs"] and "0.333" in text[k]:
            cells = text[k].split()
            cells[2] = "0.200"
            text[k] = "        " + " ".join(f"{c:>20s}" for c in cells)
            break
    case = tmp_path / "diode.txt"
    case.write_text("\n".join(text))
    rc = headroom_post.main(["--log", str(case), "--switch", "xb.xms2"])
    lines = capsys.readouterr().out.splitlines()
    assert rc == 0
    assert figures(lines)[0] == pytest.approx(150.0, abs=1e-6)
    assert any("diode xo1.xm1a (not in the figure)" in line for line in lines)
