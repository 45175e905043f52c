import re

import pytest

from lna.model.spice import SimulationError, corner_files, run_deck

DIVIDER = """\
* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_a_good_deck_runs_and_keeps_its_log(tmp_path):
    log = run_deck(DIVIDER, tmp_path, "divider")
    assert re.search(r"v\(b\) = 7\.50*e-01", log)
    assert (tmp_path / "divider.log").read_text() == log


def test_an_unknown_command_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(DIVIDER.replace("op\n", "opp\n"), tmp_path, "typo")


def test_a_missing_subcircuit_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(DIVIDER.replace("r2 b 0 3k", "x2 b 0 nosuchcell"), tmp_path, "missing")


def test_corner_files_need_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SimulationError):
        corner_files()


def test_an_operating_point_found_by_a_transient_fails(tmp_path):
    # With gmin and source stepping off, the diodes' floating middle node makes
    # ngspice fall back on a transient operating point, which still prints v(b).
    deck = DIVIDER.replace("r2 b 0 3k", "d1 b c dmod\nd2 0 c dmod\n.model dmod d is=1e-14\n"
                                        ".option noopiter gminsteps=0 srcsteps=0")
    with pytest.raises(SimulationError, match="(?i)transient op started"):
        run_deck(deck, tmp_path, "transient_op")
