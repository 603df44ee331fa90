"""Deck assembly and ngspice log tests."""

import shutil
from pathlib import Path

import pytest

from singlespike import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TREE = CASES / "leaf_free"


class DeckError(RuntimeError):
    pass


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def supply_current(log):
    found = [line.split("=")[1] for line in log.splitlines() if line.startswith("i_sup")]
    assert len(found) == 1, log
    return float(found[0])


def deck(*parts):
    return "\n".join(["* include test", *parts, ".control", "op", "let i_sup = -i(vsup)", "print i_sup", ".endc",
                      ".end", ""])


def test_redefinitions_are_read_from_a_log():
    print("reading a log with two redefined blocks")
    log = (CASES / "redefined_subcircuits.log").read_text()
    assert spice.redefinitions(log) == ["reference", "ota"]
    assert spice.redefinitions(log.replace("Warning: redefinition", "Warning: something else")) == []


def test_subcircuits_follow_includes():
    assert spice.subcircuits(TREE / "cells.spice") == {"leaf"}
    assert spice.subcircuits(TREE / "fixture.spice") == {"fixture", "level", "leaf", "spare"}


def test_inline_leaves_out_the_netlist_cells():
    body = spice.inline(TREE / "body.sp", spice.subcircuits(TREE / "cells.spice"))
    print(body)
    subcircuits = [line.split()[1] for line in body.splitlines() if line.startswith(".subckt")]
    assert subcircuits == ["spare", "level", "fixture"]
    assert ".include" not in body
    assert "r1 a b 1k" not in body
    assert "xfix sup 0 fixture" in body


def test_inline_keeps_a_replaced_include(tmp_path):
    copy = tmp_path / "level.spice"
    copy.write_text(".subckt level a b\nr1 a b 3k\n.ends level\n")
    body = spice.inline(TREE / "body.sp", {"leaf"}, {"level.spice": copy})
    assert f".include {copy.resolve()}" in body
    assert ".subckt level" not in body


def test_missing_or_unterminated_files_fail(tmp_path):
    with pytest.raises(DeckError):
        spice.subcircuits(tmp_path / "absent.spice", DeckError)
    with pytest.raises(DeckError):
        spice.inline(tmp_path / "absent.sp", set(), error=DeckError)
    with pytest.raises(DeckError):
        spice.inline(TREE / "unterminated.spice", {"leaf"}, error=DeckError)


def test_run_takes_the_cells_from_the_netlist_alone(tmp_path):
    need_ngspice()
    cells = TREE / "cells.spice"
    print("leaf-free body: the netlist's 2 kOhm leaf")
    log, problems = spice.run(tmp_path / "inline", "inline",
                              deck(f".include {cells}", spice.inline(TREE / "body.sp", spice.subcircuits(cells))),
                              60, DeckError)
    assert problems == []
    assert supply_current(log) == pytest.approx(0.5e-3, rel=1e-6)

    print("body included as it stands: the schematic leaf is read again and flagged")
    log, problems = spice.run(tmp_path / "included", "included",
                              deck(f".include {cells}", f".include {TREE / 'body.sp'}"), 60, DeckError)
    assert problems == ["ngspice read .subckt leaf twice and kept the first"]
