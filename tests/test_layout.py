"""Layout script tests."""

from pathlib import Path

import pytest

from layout import core

CASES = Path(__file__).resolve().parent / "cases"


def test_sizes_follow_the_file():
    sizes = core.read_sizes(CASES / "sizes_large_loads.spice")
    assert sizes["ota_load_w"] == 3.15
    assert sizes["ota_load_l"] == 18
    assert sizes["fb_c1_units"] == 105


def test_missing_size_stops_the_script():
    with pytest.raises(SystemExit, match="fb_c1_units"):
        core.read_sizes(CASES / "sizes_missing_units.spice")


def test_garbled_size_stops_the_script(tmp_path):
    garbled = tmp_path / "sizes.spice"
    garbled.write_text((CASES / "sizes_large_loads.spice").read_text().replace("= 18", "= 1O"))
    with pytest.raises(ValueError):
        core.read_sizes(garbled)


@pytest.mark.parametrize("units", [105, 100, 63])
def test_array_holds_the_units_around_the_second_plate(units):
    layout = core.array_layout(units)
    kinds = [kind for line in layout for kind in line]
    assert kinds.count("c1") == units
    assert kinds.count("c2") == 1

    # Check the dummy ring and that C2 sits in the middle rows and columns
    assert set(layout[0]) == set(layout[-1]) == {"dummy"}
    assert {line[0] for line in layout} == {line[-1] for line in layout} == {"dummy"}
    row = next(index for index, line in enumerate(layout) if "c2" in line)
    column = layout[row].index("c2")
    assert abs(2 * row - (len(layout) - 1)) <= 1
    assert abs(2 * column - (len(layout[0]) - 1)) <= 1
