"""Datasheet tables and curves from run files with known answers."""

import json
from pathlib import Path

import numpy as np
import pytest

from singlespike.datasheet import (ACTIVE_POWER, RELEASE_NOISE, RELEASE_TOTAL, RESULTS_END, RESULTS_START,
                                   DatasheetError, Row, Run, margin, model_wakeup, model_wakeup_text, noise_groups,
                                   printed, read_report, read_values, readme_results, release_bound_factor,
                                   release_lines, replace_results, source, supply_currents, supply_table, worst)
from singlespike.measure import Sweep

ROOT = Path(__file__).resolve().parents[1]


def test_worst_of_a_two_sided_row_is_the_nearer_limit_in_both_orders():
    values = [("tt", 39.0), ("ff_hot", 40.4)]
    assert worst(values, 38.5, 40.5) == ("ff_hot", 40.4)
    assert worst(values[::-1], 38.5, 40.5) == ("ff_hot", 40.4)
    assert margin(40.4, 38.5, 40.5) == pytest.approx(0.1)


def test_worst_of_one_sided_rows():
    values = [("tt", 9914.0), ("ss_cold", 7952.0), ("ff_hot", 12781.0)]
    assert worst(values, minimum=7000) == ("ss_cold", 7952.0)
    assert worst(values[::-1], minimum=7000) == ("ss_cold", 7952.0)
    assert worst(values, maximum=10000) == ("ff_hot", 12781.0)
    assert margin(12781.0, maximum=10000) == pytest.approx(-2781.0)


def test_row_with_no_limit_has_no_worst():
    assert worst([("tt", 121.3)]) is None
    with pytest.raises(DatasheetError):
        worst([], 1, 2)


def test_values_keep_every_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,39.7,dB,schematic\ngain,ss_cold,39.6,dB,schematic\n"
                    "noise,tt,4.6,uVrms,schematic\n")
    assert read_values(path) == {"gain": [("tt", 39.7), ("ss_cold", 39.6)], "noise": [("tt", 4.6)]}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,39.7x,dB,schematic\n")
    with pytest.raises(DatasheetError):
        read_values(path)
    path.write_text("row,where,value\ngain,tt,nan\n")
    with pytest.raises(DatasheetError):
        read_values(path)


def test_report_reads_stretch_rows_from_their_notes(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "PASS", "checks": {"spec": {
        "items": [{"name": "gain", "status": "pass", "text": ""}],
        "notes": ["stretch row cmrr, missed on the schematic: 69.8 dB", "stretch row nef, met on the schematic"]}}}))
    _, verdict, items = read_report(path)
    assert verdict == "PASS"
    assert items == {"gain": "pass", "cmrr": "fail", "nef": "pass"}


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(DatasheetError):
        read_report(path)
    path.write_text("{")
    with pytest.raises(DatasheetError):
        read_report(path)


def test_noise_groups_refer_device_spectra_to_the_input():
    f = np.array([100.0, 1000.0])
    pair = "onoise.m.xfix.xdut.xch.xota.x{}.msky130_fd_pr__nfet_01v8_lvt"
    sweep = Sweep("frequency", f, {
        "inoise_spectrum": np.array([1e-8, 1e-8]),
        "onoise_spectrum": np.array([1e-6, 1e-6]),
        pair.format(1): np.array([3e-7, 3e-7]),
        pair.format(2): np.array([4e-7, 4e-7]),
        pair.format(1) + ".1overf": np.array([9e-7, 9e-7]),
        "onoise.m.xfix.xdut.xch.xota.x3.msky130_fd_pr__pfet_01v8_lvt": np.array([1e-7, 2e-7]),
        "onoise.m.xfix.xdut.xch.xfb.x4.msky130_fd_pr__pfet_01v8_lvt": np.array([6e-7, 8e-8]),
    })
    groups = noise_groups(sweep)
    assert groups["input pair"] == pytest.approx([5e-9, 5e-9])
    assert groups["loads and their cascodes"] == pytest.approx([1e-9, 2e-9])
    assert groups["pseudo-resistors"] == pytest.approx([6e-9, 8e-10])


def test_noise_groups_without_a_pair_fail():
    sweep = Sweep("frequency", np.array([100.0]), {"inoise_spectrum": np.array([1e-8]),
                                                    "onoise_spectrum": np.array([1e-6])})
    with pytest.raises(DatasheetError):
        noise_groups(sweep)


class FakeRun:
    def __init__(self, folder):
        self.folder = folder
        self.cells = ["reference", "ota", "feedback", "buffer"]


def test_source_names_the_extracted_blocks(tmp_path):
    bench = tmp_path / "spec" / "ac" / "tt"
    bench.mkdir(parents=True)
    (bench / "cells.spice").write_text("* The cells of bench ac\n* ota, extracted by Magic\n.subckt ota a b\n.ends\n"
                                       "* feedback, extracted by Magic\n.subckt feedback a b\n.ends\n"
                                       ".subckt reference a b\n.ends\n")
    run = FakeRun(tmp_path)
    assert source(Row("x", "gain", "ac.gain_db", "dB", ""), run) == "extracted ota, feedback, schematic reference"
    assert source(Row("x", "model_noise", "model.noise_error_pct", "%", ""), run) == "model, from block runs"
    with pytest.raises(DatasheetError):
        source(Row("x", "noise", "noise.vn_uvrms", "uVrms", ""), run)


def test_source_of_a_whole_extracted_channel(tmp_path):
    bench = tmp_path / "spec" / "ac" / "tt"
    bench.mkdir(parents=True)
    (bench / "cells.spice").write_text("".join(f"* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n"
                                               for cell in ("reference", "ota", "feedback", "buffer")))
    assert source(Row("x", "gain", "ac.gain_db", "dB", ""), FakeRun(tmp_path)) == "extracted"


def test_source_counts_only_the_blocks_a_bench_holds(tmp_path):
    bench = tmp_path / "spec" / "startup" / "tt"
    bench.mkdir(parents=True)
    (bench / "cells.spice").write_text("* reference, extracted by Magic\n.subckt reference a b\n.ends\n"
                                       "* ota, extracted by Magic\n.subckt ota a b\n.ends\n")
    assert source(Row("x", "startup", "startup.t_start_us", "us", ""), FakeRun(tmp_path)) == "extracted"


# Release estimate, supply currents, the model's wake-up and the README

CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
           {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 70}]


def write_log(folder, text, name="command.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def fake_run(folder, rows):
    return Run(Path("signoff/singlespike.toml"), "singlespike", CORNERS, [], rows, "PASS", {}, folder, "then")


def release_run(folder, noise=(2.0, 2.5), total=(2.3, 2.6), seeds=("20", "20")):
    rows = [Row("singlespike", "release_noise", RELEASE_NOISE, "mV", "", maximum=4.5, own=True,
                values=list(zip(("tt", "ff_hot"), noise)), status="pass"),
            Row("singlespike", "release_error_total", RELEASE_TOTAL, "mV", "", maximum=5, own=True,
                values=list(zip(("tt", "ff_hot"), total)), status="pass")]
    for corner, count in zip(("tt", "ff_hot"), seeds):
        write_log(folder / "spec" / "release" / corner, f"seed 1: output error +0.1 mV\nseeds = {count}\n")
    return fake_run(folder, rows)


def test_bound_factor_follows_the_seed_count():
    print(f"20 seeds: {release_bound_factor(20):.4f}")
    assert release_bound_factor(20) == pytest.approx(1.3576, abs=1e-4)
    assert release_bound_factor(40) < release_bound_factor(20) < release_bound_factor(10)
    assert release_bound_factor(20, 0.99) > release_bound_factor(20)
    with pytest.raises(DatasheetError):
        release_bound_factor(1)


def test_release_lines_give_the_bound_at_every_corner(tmp_path):
    lines = release_lines(release_run(tmp_path))
    text = "\n".join(lines)
    print(text)
    assert "estimates from 20 seeded transients" in text
    assert "| tt | 2 | 2.715 | 2.3 | 3.015 |" in lines
    assert "| ff_hot | 2.5 | 3.394 | 2.6 | 3.494 |" in lines
    assert lines[-1].startswith("At the bound the total reaches 3.494 mV at ff_hot")


def test_release_bound_picks_the_worse_corner_in_both_orders(tmp_path):
    lines = release_lines(release_run(tmp_path, noise=(2.5, 2.0), total=(2.6, 2.3)))
    assert lines[-1].startswith("At the bound the total reaches 3.494 mV at tt")


@pytest.mark.parametrize("seeds", [("20", "10"), ("20", "twenty"), ("20", "nan")])
def test_release_seeds_that_differ_or_are_garbled_fail(tmp_path, seeds):
    with pytest.raises(DatasheetError):
        release_lines(release_run(tmp_path, seeds=seeds))


def test_release_without_its_log_fails(tmp_path):
    run = release_run(tmp_path)
    (tmp_path / "spec" / "release" / "ff_hot" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        release_lines(run)


def supply_run(folder, power=6.03, ota="2.17e-06", buffer="5.0e-07", logic="1.8e-01"):
    noise = folder / "spec" / "noise" / "tt"
    write_log(noise, f"{ota}\n", "i_ota.txt")
    write_log(noise, f"{buffer}\n", "i_buf.txt")
    write_log(folder / "spec" / "supply" / "tt", f"p_active_uw = {power}\np_logic_uw = {logic}\n", "run.log")
    row = Row("singlespike", "active_power", ACTIVE_POWER, "uW", "", maximum=9.5, values=[("tt", power)],
              status="pass")
    return fake_run(folder, [row])


def test_supply_currents_of_known_parts(tmp_path):
    parts, power, vdd = supply_currents(supply_run(tmp_path))
    print(parts)
    assert (power, vdd) == (6.03, 1.8)
    assert parts["ota"] == pytest.approx(2.17)
    assert parts["buffer"] == pytest.approx(0.5)
    assert parts["sequencer"] == pytest.approx(0.1)
    assert parts["total"] == pytest.approx(6.03 / 1.8)
    assert parts["reference"] == pytest.approx(6.03 / 1.8 - 2.77)
    assert "| total | 3.350 | the supply bench, 6.030 uW at 1.8 V |" in supply_table(supply_run(tmp_path))


@pytest.mark.parametrize("change", [{"ota": "2.17e-0x"}, {"buffer": "5e-07 6e-07"}, {"logic": "nan"},
                                    {"power": 4.0}])
def test_garbled_or_impossible_supply_currents_fail(tmp_path, change):
    with pytest.raises(DatasheetError):
        supply_currents(supply_run(tmp_path, **change))


def test_supply_current_file_missing_fails(tmp_path):
    run = supply_run(tmp_path)
    (tmp_path / "spec" / "noise" / "tt" / "i_buf.txt").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        supply_currents(run)


def model_run(folder, figures):
    for corner, (release_mv, vref_mv, settling_us) in zip(("tt", "ff_hot"), figures):
        write_log(folder / "spec" / "model" / corner,
                  f"t_sequence_us = 163\nrelease_error_mv = {release_mv}\nvref_error_mv = {vref_mv}\n"
                  f"t_settling_us = {settling_us}\nt_wake_model_us = {163 + settling_us}\n")
    return fake_run(folder, [])


def test_model_wakeup_is_described_by_its_parts(tmp_path):
    text = model_wakeup_text(model_wakeup(model_run(tmp_path, [(-0.16, 0.05, 0), (0.12, -0.08, 0)])))
    print(text)
    assert "not a simulated wake-up" in text
    assert "163 us with 72 settle cycles" in text
    assert "at most 0.16 mV from the summing nodes and 0.08 mV from vref" in text
    assert text.endswith("The decay adds 0 us, and the figure reads 163 us.")
    text = model_wakeup_text(model_wakeup(model_run(tmp_path, [(7.5, 0.05, 12.5), (0.12, 0.08, 0)])))
    assert text.endswith("The decay adds 0 to 12.5 us, and the figure reads 163 to 175.5 us.")


def test_model_wakeup_with_a_garbled_log_fails(tmp_path):
    model_run(tmp_path, [(0.1, 0.05, 0), (0.1, 0.05, 0)])
    log = tmp_path / "spec" / "model" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("t_settling_us = 0", "t_settling_us = -"))
    with pytest.raises(DatasheetError, match="garbled"):
        model_wakeup(fake_run(tmp_path, []))


def test_printed_figure_is_read_once(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("seeds = 20\nseeds_used = 3\n")
    assert printed(path, "seeds") == 20
    path.write_text("seeds = 20\nseeds = 20\n")
    with pytest.raises(DatasheetError, match="2 times"):
        printed(path, "seeds")


README_TEXT = f"# title\n\nbefore\n\n{RESULTS_START}\nold figures 2.17 uA\n{RESULTS_END}\n\nafter\n"


def test_results_part_is_replaced_and_the_rest_kept():
    block = f"{RESULTS_START}\nnew figures\n{RESULTS_END}"
    text = replace_results(README_TEXT, block)
    assert text == f"# title\n\nbefore\n\n{block}\n\nafter\n"
    assert "2.17" not in text
    assert replace_results(text, block) == text


@pytest.mark.parametrize("text", [
    "# title\n\nno markers\n",
    README_TEXT.replace(RESULTS_END, ""),
    README_TEXT + RESULTS_START + "\n",
    f"# title\n{RESULTS_END}\nold\n{RESULTS_START}\n",
])
def test_readme_without_its_markers_fails(text):
    with pytest.raises(DatasheetError):
        replace_results(text, f"{RESULTS_START}\nnew\n{RESULTS_END}")


def test_readme_results_of_a_whole_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    release = release_run(tmp_path)
    supply = supply_run(tmp_path)
    model_run(tmp_path, [(0.1, 0.05, 0), (-0.2, 0.05, 0)])
    main = fake_run(tmp_path, supply.rows + release.rows)
    block = fake_run(tmp_path, [Row("ota", "open_loop_gain", "ol.aol_db", "dB", "", minimum=66,
                                    values=[("tt", 78.8), ("ff_hot", 71.1)], status="pass")])
    block.config, block.cells, block.report = Path("signoff/ota.toml"), ["ota"], {"figures": {"ota.area_um2": 24587}}
    text = readme_results(main, [block])
    print(text)
    lines = text.splitlines()
    assert lines[0] == RESULTS_START and lines[-1] == RESULTS_END
    assert "| active_power | at most 9.5 | uW | 6.03 | 6.03 | tt | met |" in lines
    assert "| release_noise | at most 4.5 | mV | 2 | 2.5 | ff_hot | met |" in lines
    assert "| signoff/ota.toml | open_loop_gain | at least 66 | dB | 71.1 | 24587 |" in lines
    assert any(line.startswith("| ota | 2.170 |") for line in lines)
    assert "at most 0.2 mV from the summing nodes" in text


def test_source_names_kit_cells_left_to_the_kit_netlist(tmp_path):
    bench = tmp_path / "spec" / "ac" / "tt"
    bench.mkdir(parents=True)
    blocks = "".join(f"* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n"
                     for cell in ("reference", "ota", "feedback", "buffer"))
    (bench / "cells.spice").write_text(blocks + ".subckt sky130_fd_sc_hd__buf_2 A X\n.ends\n")
    row = Row("x", "gain", "ac.gain_db", "dB", "")
    assert source(row, FakeRun(tmp_path)) == "extracted reference, ota, feedback, buffer, kit netlist sky130_fd_sc_hd__buf_2"
    (bench / "cells.spice").write_text(blocks + "* sky130_fd_sc_hd__buf_2, extracted by Magic\n"
                                                ".subckt sky130_fd_sc_hd__buf_2 A X\n.ends\n")
    assert source(row, FakeRun(tmp_path)) == "extracted"
