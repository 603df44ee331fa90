"""gm/ID table tests."""

import math
import os
import shutil

import numpy as np
import pytest

from singlespike import tables
from singlespike.tables import TableError

# Synthetic device: gm/ID = 25 / (1 + x) at ID/W = 1e-7 x A/um, gain and flicker in powers of L
PEAK_GM_ID = 25.0
UNIT_DENSITY = 1e-7


def density_at(gm_id):
    return UNIT_DENSITY * (PEAK_GM_ID / gm_id - 1)


def gain_at(length):
    return 50.0 * length


def flicker_at(length):
    return 3e-12 * length ** -0.5


def write_synthetic(path, lengths=(1.0, 4.0)):
    rows = []
    for length in lengths:
        x = np.geomspace(1e-3, 1e3, 400)
        gm_id = PEAK_GM_ID / (1 + x)

        # Put a dip below the peak, as leakage does in deep weak inversion
        x = np.concatenate(([1e-4, 3e-4], x))
        gm_id = np.concatenate(([18.0, 22.0], gm_id))
        for index, (point, value) in enumerate(zip(x, gm_id)):
            density = UNIT_DENSITY * point
            row = {name: 0.0 for name in tables.COLUMNS}
            row.update(length_um=length, width_um=10.0, vgs_v=0.01 * index, vds_v=0.9, id_a=density * 10,
                       id_w_a_per_um=density, gm_id_per_v=value, gm_gds=gain_at(length),
                       flicker_v2_um2_per_hz=flicker_at(length), ft_hz=1e6 * value)
            rows.append([row[name] for name in tables.COLUMNS])
    tables.write_table(path, rows)
    return path


@pytest.fixture
def table(tmp_path):
    return tables.read_table(write_synthetic(tmp_path / "nfet_01v8_lvt_tt.csv"))


def test_reader_keeps_columns_and_names(table):
    assert table.device == "nfet_01v8_lvt"
    assert table.corner == "tt"
    assert list(table.lengths) == [1.0, 4.0]
    assert set(tables.COLUMNS) <= set(table.columns)


def test_width_for_current(table):
    for gm_id in (8.0, 15.0, 22.0):
        expected = 2e-6 / density_at(gm_id)
        assert table.width(2e-6, gm_id, 4.0) == pytest.approx(expected, rel=0.01)
        assert table.current_density(gm_id, 1.0) == pytest.approx(density_at(gm_id), rel=0.01)


def test_gm_id_for_density(table):
    for gm_id in (5.0, 12.5, 24.0):
        assert table.gm_id(density_at(gm_id), 1.0) == pytest.approx(gm_id, rel=0.01)


def test_gain_and_flicker_between_lengths(table):
    assert table.intrinsic_gain(12.0, 4.0) == pytest.approx(gain_at(4.0), rel=1e-9)
    assert table.intrinsic_gain(12.0, 2.0) == pytest.approx(gain_at(2.0), rel=1e-6)
    assert table.flicker(12.0, 2.0) == pytest.approx(flicker_at(2.0), rel=1e-6)


def test_out_of_range_fails(table):
    with pytest.raises(TableError, match="gm/ID"):
        table.width(1e-6, 26.0, 1.0)
    with pytest.raises(TableError, match="L = 8"):
        table.intrinsic_gain(12.0, 8.0)
    with pytest.raises(TableError, match="ID/W"):
        table.gm_id(1.0, 1.0)
    with pytest.raises(TableError, match="no column"):
        table.at("noise_floor", 12.0, 1.0)


def test_bad_files_fail(tmp_path):
    good = write_synthetic(tmp_path / "good.csv").read_text().splitlines()
    cases = {
        "missing.csv": None,
        "garbled.csv": good[:10] + [good[10].replace("e", "x", 1)] + good[11:],
        "truncated.csv": good[:-1] + [good[-1][: len(good[-1]) // 2]],
        "headless.csv": good[1:],
        "empty.csv": [],
    }
    for name, lines in cases.items():
        if lines is not None:
            (tmp_path / name).write_text("\n".join(lines) + "\n")
        print(f"expecting a failure on {name}")
        with pytest.raises(TableError):
            tables.read_table(tmp_path / name)


def test_pmos_deck_is_mirrored(tmp_path):
    deck = tables.sweep_deck("pfet_01v8_lvt", "ss", tmp_path / "sky130.lib.spice", lengths=(1.0,))
    assert "vd d 0 -0.9" in deck
    assert "dc vg 0 -1.8 -0.010000" in deck
    assert ".lib " in deck and " ss\n" in deck
    assert "ad=2.9000 as=2.9000 pd=20.5800 ps=20.5800" in deck
    with pytest.raises(TableError):
        tables.sweep_deck("nokit_nfet", "tt", tmp_path / "sky130.lib.spice")


def test_sweep_one_length_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice or PDK_ROOT is missing")
    print("sweeping nfet_01v8_lvt at tt, L = 2 um")
    rows = tables.run_sweep("nfet_01v8_lvt", "tt", tmp_path / "run", lengths=(2.0,))
    tables.write_table(tmp_path / "nfet_01v8_lvt_tt.csv", rows)
    table = tables.load(tmp_path, "nfet_01v8_lvt", "tt")

    # Check the physics loosely: weak-inversion slope, fT and flicker in their usual ranges
    peak = np.max(table.columns["gm_id_per_v"])
    print(f"peak gm/ID {peak:.1f} S/A, gain {table.intrinsic_gain(10, 2.0):.0f}, "
          f"fT {table.at('ft_hz', 10, 2.0) / 1e6:.0f} MHz, flicker x area {table.flicker(10, 2.0):.2e} V^2 um^2/Hz")
    assert 20 < peak < 1 / (0.0259 * 1.0)
    assert 1e6 < table.at("ft_hz", 10, 2.0) < 1e10
    assert 1e-14 < table.flicker(10, 2.0) < 1e-10
    width = table.width(1e-6, 20, 2.0)
    assert table.gm_id(1e-6 / width, 2.0) == pytest.approx(20, rel=1e-3)
    assert math.isfinite(table.columns["vth_v"][0])
