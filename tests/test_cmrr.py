"""CMRR command tests."""

import math
import os
import shutil
from pathlib import Path

import pytest

from singlespike import cmrr, corners, trim
from singlespike.cmrr import CmrrError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def log_of(results):
    return "\n".join(["Circuit: cmrr"] + [f"cmrr_result {code} {dm} {cm}" for code, dm, cm in results] + [""])


def test_known_cmrr():
    gains = cmrr.read_results(log_of([(8, "100", "0.01"), (5, "98.0", "3.1e-2")]), [5, 8])
    assert cmrr.cmrr_db(gains[8]) == pytest.approx(80.0)
    assert cmrr.cmrr_db(gains[5]) == pytest.approx(20 * math.log10(98.0 / 0.031))


def test_worse_code_in_both_orders():
    assert cmrr.worst({8: 75.0, 5: 71.0}) == (5, 71.0)
    assert cmrr.worst({5: 75.0, 8: 71.0}) == (8, 71.0)


@pytest.mark.parametrize("results, codes", [
    ([(8, "100", "0.01")], [5, 8]),
    ([(8, "100", "nan"), (5, "100", "0.01")], [5, 8]),
    ([(8, "100", "0"), (5, "100", "0.01")], [5, 8]),
    ([(8, "100", "-0.01")], [8]),
    ([], [8]),
])
def test_missing_or_garbled_results_fail(results, codes):
    with pytest.raises(CmrrError):
        cmrr.read_results(log_of(results), codes)


def test_deck_steps_every_code(tmp_path):
    deck = cmrr.cmrr_deck(tmp_path / "header.spice", CASES / "trim_stand_in_cells.spice", CASES / "cmrr_stand_in.sp",
                          [5, 8])
    assert deck.count("ac lin 1 1k 1k") == 4
    assert deck.index("alterparam fl_b2 = 1") < deck.index('echo "cmrr_result 5')
    assert deck.index('echo "cmrr_result 5') < deck.index("alterparam fl_b3 = 1") < deck.index('echo "cmrr_result 8')


def test_search_without_held_phase(tmp_path):
    cells, template = CASES / "trim_stand_in_cells.spice", CASES / "trim_stand_in.sp"
    deck = trim.search_deck(tmp_path / "h", cells, template, 1.62, 70, held=False)
    assert "trim_point trim" in deck and "trim_point held" not in deck
    both = trim.search_deck(tmp_path / "h", cells, template, 1.62, 70)
    assert "trim_point held" in both


def test_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert cmrr.main([]) == 1
    assert "cmrr: error" in capsys.readouterr().err


def test_stand_in_end_to_end(tmp_path, capsys):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice or PDK_ROOT is missing")
    header = tmp_path / "header.spice"
    header.write_text(corners.build_header(corners.resolve_corner("ss_hot", ROOT)))
    print("trim search and CMRR on the stand-ins at ss_hot")
    cmrr.run(header, CASES / "trim_stand_in_cells.spice", CASES / "cmrr_stand_in.sp", CASES / "trim_stand_in.sp",
             tmp_path, 120, temperature_c=70.0)
    printed = figures(capsys.readouterr().out)

    # The common-mode leak is 0.01 (1 + code) against a differential gain of 100
    code = int(printed["trim_code"])
    assert code != corners.DEFAULT_CODE
    assert printed["cmrr_default_db"] == pytest.approx(20 * math.log10(100 / 0.09), abs=0.01)
    assert printed["cmrr_trimmed_db"] == pytest.approx(20 * math.log10(100 / (0.01 * (1 + code))), abs=0.01)
    assert printed["cmrr_db"] == pytest.approx(min(printed["cmrr_default_db"], printed["cmrr_trimmed_db"]))
    assert printed["gain_dm_db"] == pytest.approx(40.0, abs=0.01)


def test_stand_in_at_another_temperature_fails(tmp_path):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice or PDK_ROOT is missing")
    header = tmp_path / "header.spice"
    header.write_text(corners.build_header(corners.resolve_corner("ss_hot", ROOT)))
    with pytest.raises(cmrr.CmrrError):
        cmrr.run(header, CASES / "trim_stand_in_cells.spice", CASES / "cmrr_stand_in.sp", CASES / "trim_stand_in.sp",
                 tmp_path, 120, fixed_code=8, temperature_c=0.0)
