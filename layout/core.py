# Core layout of ota and feedback

import sys

from layout.draw import (DEVICE_GAP, NFET, NFET_LVT, OUT, PFET, PFET_LVT, ROOT, Block, Kit, grid, read_sizes,
                         snap, write)

# Fold xrl into 32 segments so that it stands as tall as xcl. Every segment adds its own
# contact resistance, which puts the drawn resistor 1.8 % above the schematic's single device.
LOAD_RESISTOR_LENGTH = 1100.0
LOAD_RESISTOR_SEGMENTS = 32

# xcl is 33.2 x 33.2 um in the schematic, above the generator's 30 um limit, so it is drawn as
# four units of half its side with the same area, which LVS merges back into the one device.
LOAD_CAPACITOR_SIDE = 33.2

SIZES = ["ota_pair_w", "ota_pair_l", "ota_ncas_w", "ota_ncas_l", "ota_load_w", "ota_load_l",
         "ota_pcas_w", "ota_pcas_l", "ota_tail_fingers", "fb_c1_units"]


def ota(kit, sizes):
    pair_w, pair_l = sizes["ota_pair_w"] / 4, sizes["ota_pair_l"]
    pair = kit.mos(NFET_LVT, pair_w, pair_l)
    ncas = kit.mos(NFET, sizes["ota_ncas_w"], sizes["ota_ncas_l"])
    load = kit.mos(PFET_LVT, sizes["ota_load_w"], sizes["ota_load_l"])
    pcas = kit.mos(PFET_LVT, sizes["ota_pcas_w"], sizes["ota_pcas_l"])
    fingers = int(sizes["ota_tail_fingers"])
    if fingers % 2:
        sys.exit("layout: the tail is drawn as two halves and needs an even finger count")
    tail = kit.mos(NFET, 1, 4, fingers // 2)
    diode = kit.mos(NFET, 1, 4)
    pcas_sink = kit.mos(NFET, 1, 8)
    cascode_diode = kit.mos(NFET, 3, 1)
    pcas_diode = kit.mos(PFET, 0.5, 16)
    edge = kit.mos(NFET_LVT, 2, pair_l)
    return pair, ncas, load, pcas, tail, diode, pcas_sink, cascode_diode, pcas_diode, edge


def draw_ota(kit, names):
    pair, ncas, load, pcas, tail, diode, pcas_sink, cascode_diode, pcas_diode, edge = names
    # Give both inputs alike neighbours, so both summing nodes carry the same load.
    ports = ["vdd", "vss", "inp", "inn", "out", "iota"]
    order = ["vdd", "vss", "out", "iota", "vcp", "vcn", "nb", "p1", "p2", "x1", "n1", "inp", "tail", "inn", "n2"]
    block = Block("ota", ports, order, quiet=["inp", "inn"])
    tail_strips = ["vss" if index % 2 == 0 else "tail" for index in range(len(kit.cells[tail].strips))]

    # ring ABBA over BAAB with dummies
    dummy = (pair, ["vss", "vss"], "vss", "vss")
    edge_row = [(edge, ["vss", "vss"], "vss", "vss")] * 6
    a_left, a_right = (pair, ["n1", "tail"], "inp", "vss"), (pair, ["tail", "n1"], "inp", "vss")
    b_left, b_right = (pair, ["n2", "tail"], "inn", "vss"), (pair, ["tail", "n2"], "inn", "vss")
    rows = [
        [(tail, tail_strips, "iota", "vss"), (tail, tail_strips, "iota", "vss"), (diode, ["iota", "vss"], "iota", "vss"),
         (pcas_sink, ["vcp", "vss"], "iota", "vss"), (cascode_diode, ["vcn", "nb"], "vcn", "vss"),
         (cascode_diode, ["nb", "vss"], "nb", "vss")],
        edge_row,
        [dummy, a_left, b_left, b_right, a_right, dummy],
        [dummy, b_left, a_left, a_right, b_right, dummy],
        edge_row,
        [(ncas, ["x1", "n1"], "vcn", "vss"), (ncas, ["n2", "out"], "vcn", "vss")],
        [(load, ["p1", "vdd"], "x1", "vdd"), (load, ["vdd", "p2"], "x1", "vdd")],
        [(pcas, ["x1", "p1"], "vcp", "vdd"), (pcas, ["p2", "out"], "vcp", "vdd"), 3.0,
         (pcas_diode, ["vcp", "vdd"], "vcp", "vdd"), (pcas_diode, ["vcn", "vdd"], "vcp", "vdd")],
    ]

    # centre each row, with room between the wells of the loads and the cascodes below
    block.rows(kit, rows, gaps=[3.0 if items[0][0] == load else DEVICE_GAP for items in rows])
    block.spines()
    return block


def feedback(kit, sizes):
    units = int(sizes["fb_c1_units"])
    unit = kit.mim(10, 10)
    load_unit = kit.mim(LOAD_CAPACITOR_SIDE / 2, LOAD_CAPACITOR_SIDE / 2)
    load_resistor = kit.resistor(LOAD_RESISTOR_LENGTH / LOAD_RESISTOR_SEGMENTS, LOAD_RESISTOR_SEGMENTS)
    pseudo = kit.mos(PFET_LVT, 0.5, 20)
    tap = kit.mos(NFET, 1, 1)
    return units, unit, load_unit, load_resistor, pseudo, tap


def array_layout(units):
    """C1 units around C2 in the middle, spare inner places as dummies on the bottom row, and a dummy ring."""
    columns = 12
    rows = -(-(units + 1) // columns)
    inner = [["c1"] * columns for _ in range(rows)]
    inner[rows // 2][columns // 2 - 1] = "c2"
    spare = rows * columns - units - 1
    for index in range(spare):
        column = index // 2 if index % 2 == 0 else columns - 1 - index // 2
        inner[0][column] = "dummy"
    ring = [["dummy"] * (columns + 2)]
    return ring + [["dummy"] + line + ["dummy"] for line in inner] + ring


def draw_feedback(kit, names):
    units, unit, load_unit, load_resistor, pseudo, tap = names

    # Put vgps midway between the summing nodes in the channel and among the spines. It settles
    # for milliseconds after a wake, and any coupling it has to one summing node alone reaches the output.
    ports = ["vss", "in_p", "in_n", "sum_m", "sum_p", "out", "vref", "vgps", "vwell"]
    spines = ["in_p", "out", "sum_m", "vgps", "sum_p", "vref", "in_n", "vss", "vwell"]
    tracks = ["out", "vref", "rm1", "rm2", "rp1", "rp2", "vwell", "sum_m", "vgps", "sum_p", "vss"]
    block = Block("feedback", ports, spines, quiet=["sum_m", "sum_p"], track_order=tracks)

    layout = array_layout(units)
    found = sum(line.count("c1") for line in layout)
    if found != units:
        sys.exit(f"layout: the array holds {found} C1 units, not {units}")
    pitch_x, pitch_y, xs, ys, _ = grid(kit.cells[unit], layout)
    below, above = pitch_y / 2 + 2.0, ys[-1] + pitch_y / 2

    # place the non-inverting side
    y = below
    block.capacitors(kit, unit, layout, {"top": "sum_p", "bottom": "in_n", "second": "vref"}, 6.0, y)
    y += above

    # place both stacks and a tap
    row = [(tap, ["vss", "vss"], "vss", "vss"), 3.0]
    for side, first, last in (("m", "sum_m", "out"), ("p", "sum_p", "vref")):
        chain = [first, f"r{side}1", f"r{side}2", last]
        stack = [(pseudo, [chain[index], chain[index + 1]], "vgps", "vwell", side == "m") for index in range(3)]
        row += [(name, nets[::-1], *rest) for name, nets, *rest in stack[::-1]] if side == "m" else stack
    height = kit.cells[pseudo].y1 - kit.cells[pseudo].y0
    y = block.row(kit, row, 6.0, snap(y + 3.0 + height))

    # mirror the inverting side
    y = snap(y + 3.0 + above)
    block.capacitors(kit, unit, layout, {"top": "sum_m", "bottom": "in_p", "second": "out"}, 6.0, y, flip=True)
    y += below + 2.0

    # add xcl, with xrl beside it
    load_layout = [["c1", "c1"], ["c1", "c1"]]
    load_pitch_x, load_pitch_y, load_xs, load_ys, _ = grid(kit.cells[load_unit], load_layout)
    load_y = snap(y + (kit.cells[load_unit].y1 - kit.cells[load_unit].y0) / 2 + 0.6)
    load_top = block.capacitors(kit, load_unit, load_layout, {"top": "load", "bottom": "vss"}, 6.0, load_y)
    resistor = kit.cells[load_resistor]
    resistor_x = 6.0 + load_xs[-1] + load_pitch_x / 2 + 4.0
    resistor_top = snap((load_y - load_pitch_y / 2 + load_top + resistor.y1 - resistor.y0) / 2)
    pins = block.resistor(kit, load_resistor, ["load", "out"], "vss", resistor_x, resistor_top)
    block.channel(pins, max(resistor_top, load_top))
    block.spines()
    return block


def main():
    sizes = read_sizes(ROOT / "circuits" / "sizes.spice", SIZES)
    print("layout: sizes " + ", ".join(f"{name} {sizes[name]:g}" for name in SIZES))
    kit = Kit(OUT / "devices")
    ota_names = ota(kit, sizes)
    feedback_names = feedback(kit, sizes)
    kit.build()

    for draw, names in ((draw_ota, ota_names), (draw_feedback, feedback_names)):
        write(draw(kit, names))


if __name__ == "__main__":
    main()
