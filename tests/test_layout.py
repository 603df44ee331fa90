"""Layout script tests."""

from pathlib import Path

import pytest

from layout import bias, core, draw

CASES = Path(__file__).resolve().parent / "cases"


def test_sizes_follow_the_file():
    sizes = draw.read_sizes(CASES / "sizes_large_loads.spice", core.SIZES)
    assert sizes["ota_load_w"] == 3.15
    assert sizes["ota_load_l"] == 18
    assert sizes["fb_c1_units"] == 105


def test_missing_size_stops_the_script():
    with pytest.raises(SystemExit, match="fb_c1_units"):
        draw.read_sizes(CASES / "sizes_missing_units.spice", core.SIZES)


def test_garbled_size_stops_the_script(tmp_path):
    garbled = tmp_path / "sizes.spice"
    garbled.write_text((CASES / "sizes_large_loads.spice").read_text().replace("= 18", "= 1O"))
    with pytest.raises(ValueError):
        draw.read_sizes(garbled, core.SIZES)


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


def resistor_cell(segments):
    cell = draw.gdstk.Cell("resistor")
    cell.add(draw.gdstk.rectangle((-0.5, -20.0), (-0.25, 20.0), layer=draw.METAL1, datatype=draw.DRAWING))
    for index in range(segments):
        x = 0.83 * index
        for y0, y1 in ((17.1, 19.2), (-19.2, -17.1)):
            cell.add(draw.gdstk.rectangle((x - 0.125, y0), (x + 0.125, y1), layer=draw.METAL1, datatype=draw.DRAWING))
    return cell


def test_resistor_segments_join_in_series():
    kit = draw.Kit(None)
    kit.cells["resistor"] = draw.Resistor(resistor_cell(4))
    block = draw.Block("top", ["a", "b"])
    pins = block.resistor(kit, "resistor", ["a", "b"], "vss", 0.0, 20.0)

    # Check the guard and both free ends, which are the outer tops
    assert [net for net, _, _ in pins] == ["vss", "a", "b"]
    origin = 0.5
    assert pins[1][1] == pytest.approx(origin)
    assert pins[2][1] == pytest.approx(origin + 3 * 0.83)

    # Check the bridges: 0-1 and 2-3 below, 1-2 above
    boxes = [polygon.bounding_box() for polygon in block.cell.polygons if polygon.layer == draw.METAL1]
    bridges = sorted((round(box[0][0] - origin, 3), box[0][1] > 0) for box in boxes)
    assert bridges == [(-0.125, False), (0.705, True), (1.535, False)]


def test_odd_resistor_segments_stop_the_script():
    with pytest.raises(SystemExit, match="segment ends"):
        draw.Resistor(resistor_cell(3))


def test_mirror_units_pair_about_the_middle():
    drains = bias.mirror_drains()
    counts = {net: drains.count(net) for net in set(drains)}
    assert counts == {"pbias": 5, "nbias": 5, "iota": 10, "ips": 2}

    # Check every group's centroid against the middle unit, within one pitch
    middle = (len(drains) - 1) / 2
    for net in counts:
        places = [index for index, drain in enumerate(drains) if drain == net]
        assert abs(sum(places) / len(places) - middle) <= 1.0 / len(places) + 1e-9, net


def test_swapped_mirror_counts_follow_the_map(monkeypatch):
    monkeypatch.setitem(bias.MIRROR_DRAINS, "i", "ips")
    monkeypatch.setitem(bias.MIRROR_DRAINS, "p", "iota")
    drains = bias.mirror_drains()
    assert (drains.count("iota"), drains.count("ips")) == (2, 10)


@pytest.mark.parametrize("units, prefix, base", [(bias.CODE_UNITS, "d", "vgps"), (bias.PRECHARGE_UNITS, "f", "vfast")])
def test_code_units_weigh_by_bit_and_share_a_centre(units, prefix, base):
    assert [units.count(f"{prefix}{bit}") for bit in range(4)] == [1, 2, 4, 8]
    assert units.count(base) == 1

    # Check the weights against the middle, the single unit within half a pitch
    middle = (len(units) - 1) / 2
    for bit in range(4):
        places = [index for index, net in enumerate(units) if net == f"{prefix}{bit}"]
        assert abs(sum(places) / len(places) - middle) <= (0.5 if bit == 0 else 0.0)


@pytest.mark.parametrize("length, segments, each", [(1118, 20, 55.9), (2971, 50, 59.42), (71, 2, 35.5)])
def test_resistor_split_into_grid_segments(length, segments, each):
    assert bias.segment_length(length, segments) == pytest.approx(each)
    assert bias.segment_length(length, segments) * segments == pytest.approx(length)


@pytest.mark.parametrize("length, segments", [(1118, 21), (2971, 30)])
def test_odd_or_off_grid_split_stops_the_script(length, segments):
    with pytest.raises(SystemExit, match="segments on the grid"):
        bias.segment_length(length, segments)


def short_mos_cell():
    """Metal1 of a 0.42/0.15 generator device: guard strip, source, drain and both gate contacts."""
    cell = draw.gdstk.Cell("short")
    for corner in (((-0.905, -0.97), (-0.675, 0.97)), ((-0.335, -0.21), (-0.105, 0.21)), ((0.105, -0.21), (0.335, 0.21)),
                   ((-0.145, 0.37), (0.145, 0.6)), ((-0.145, -0.6), (0.145, -0.37))):
        cell.add(draw.gdstk.rectangle(*corner, layer=draw.METAL1, datatype=draw.DRAWING))
    cell.add(draw.gdstk.rectangle((-1.055, -1.26), (1.055, 1.26), layer=64, datatype=20))
    return cell


@pytest.mark.parametrize("mirror", [False, True])
def test_short_device_gate_leaves_beside_the_drain(mirror):
    kit = draw.Kit(None)
    kit.cells["short"] = device = draw.Mos(short_mos_cell(), 0.42)
    assert device.short
    block = draw.Block("top", ["d", "g", "s"], jog_short_gates=True)
    block.row(kit, [("short", ["s", "d"], "g", "vss", mirror)], 0.0, 1.26)

    # The gate's via sits 0.45 um beyond the outer strip, on the side the device faces
    centre = 1.055
    sign = -1 if mirror else 1
    gate = next(track for track in block.tracks if track[0] == "g")
    assert (gate[2] + gate[3]) / 2 == pytest.approx(centre + sign * (0.22 + 0.45))

    # Check that the source and drain pads are narrow enough to keep 0.14 um apart
    pads = sorted(polygon.bounding_box() for polygon in block.cell.polygons
                  if polygon.layer == draw.METAL1 and abs(polygon.bounding_box()[0][1] + 0.16) < 1e-6)
    assert len(pads) == 2
    assert pads[1][0][0] - pads[0][1][0] >= 0.14 - 1e-9
