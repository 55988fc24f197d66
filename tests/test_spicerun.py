"""Tests of the figure reading that the command benches use (tools/spicerun.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import spicerun  # noqa: E402


def test_figures_last_value_wins():
    log = "rc1 = 1.5e-08\nother text\nrc1 = 2.5e-08\nrc2 = -3\n"
    f = spicerun.figures(log, ["rc1", "rc2"])
    assert f == {"rc1": 2.5e-08, "rc2": -3.0}


def test_missing_figure_fails():
    with pytest.raises(spicerun.SpiceError):
        spicerun.figures("rc1 = 1\n", ["rc1", "rc2"])


def test_garbled_figure_is_not_read():
    # a value that is not a number is no figure: the name then counts as missing
    with pytest.raises(spicerun.SpiceError):
        spicerun.figures("rc1 = nan-ish\n", ["rc1"])


def test_read_columns_checks_shape(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("0 1 0 2\n1 1 1 2\n")
    assert spicerun.read_columns(p, 4).shape == (2, 4)
    with pytest.raises(spicerun.SpiceError):
        spicerun.read_columns(p, 2)
    with pytest.raises(spicerun.SpiceError):
        spicerun.read_columns(tmp_path / "missing.txt", 4)
