"""Decks that command benches write: the corner's parameters come from the header alone; and which
ngspice lines count as a failed run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402


def write(folder, deck):
    (folder / "header.spice").write_text("* ss\n.temp 110\n.param vdd=0.665\n.param cw=3e-16\n")
    (folder / "bench.sp").write_text(deck)
    return folder / "bench.sp", folder / "header.spice"


def test_deck_defaults_give_way_to_the_corner(tmp_path):
    path, header = write(tmp_path, "title\n.param vdd=0.7 cw=0.15f tc=100p\n.param level=0\nv1 a 0 {vdd}\n")
    text = spice.deck(path, header, tmp_path / "cells.spice", level=0.25)
    lines = text.splitlines()
    assert lines[0] == "title" and lines[1] == f'.include "{header}"'
    assert ".param tc=100p" in lines and ".param level=2.500000e-01" in lines
    # no later definition of vdd or cw overrides the header's
    assert not any(line.startswith(".param") and ("vdd=" in line or "cw=" in line) for line in lines)


def test_unknown_parameter_fails(tmp_path):
    path, header = write(tmp_path, "title\n.param tc=100p\n")
    with pytest.raises(spice.SpiceError, match="no '.param level='"):
        spice.deck(path, header, tmp_path / "cells.spice", level=1.0)


def test_header_without_parameters_fails(tmp_path):
    path, header = write(tmp_path, "title\n")
    header.write_text("* nothing\n")
    with pytest.raises(spice.SpiceError, match="sets no parameter"):
        spice.deck(path, header, tmp_path / "cells.spice")


def test_a_pause_is_no_error_but_a_failed_step_is():
    assert not spice.ERROR.search("doAnalyses: pause requested\nsimulation interrupted\n")
    assert spice.ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 3.185e-09")
    assert spice.ERROR.search("doAnalyses: iteration limit reached")
