# Bias layout of reference and pseudo_bias

import sys

from layout.draw import DEVICE_GAP, METAL3, METAL4, NFET, NFET_LVT, OUT, PFET, PFET_LVT, Block, Kit, grid, snap, write

# Split the long multi-finger devices into pieces of this many fingers, so rows stay near 250 um
PIECE_FINGERS = 4

# Interleave the code units symmetrically about the base unit, so every weight has its
# centroid in the middle of the row. The precharge replica's sinks follow the same pattern.
CODE_UNITS = ["d3", "d2", "d3", "d1", "d3", "d2", "d3", "d0", "vgps", "d3", "d2", "d3", "d1", "d3", "d2", "d3"]
PRECHARGE_UNITS = ["f3", "f2", "f3", "f1", "f3", "f2", "f3", "f0", "vfast", "f3", "f2", "f3", "f1", "f3", "f2", "f3"]

# Place the 22 pmos units of the reference in mirrored pairs, with the odd ones out in
# the middle: diode and feed.
MIRROR_DRAINS = {"d": "pbias", "f": "nbias", "i": "iota", "p": "ips"}
MIRROR_HALF = "difiidifpi"


def mirror_drains():
    return [MIRROR_DRAINS[key] for key in MIRROR_HALF + "fd" + MIRROR_HALF[::-1]]


def segment_length(length, segments):
    """Length of each of an even number of series segments, which must fall on the grid."""
    if segments % 2 or abs(snap(length / segments) * segments - length) > 1e-6:
        sys.exit(f"layout: {length} um cannot be split into {segments} segments on the grid")
    return snap(length / segments)


def pseudo_bias(kit):
    names = {
        "diode": kit.mos(NFET, 0.5, 16, PIECE_FINGERS),
        "copy": kit.mos(NFET, 0.5, 16),
        "boost": kit.mos(NFET, 0.5, 2, PIECE_FINGERS),
        "divider": kit.mos(PFET, 0.5, 2, PIECE_FINGERS),
        "code_diode": kit.mos(NFET, 0.5, 2, PIECE_FINGERS),
        "unit": kit.mos(NFET, 0.5, 2),
        "precharge_unit": kit.mos(NFET, 0.42, 8),
        "switch": kit.mos(NFET, 0.42, 4),
        "small_switch": kit.mos(NFET, 0.42, 0.5),
        "replica": kit.mos(PFET_LVT, 0.5, 20),
        "precharge_replica": kit.mos(PFET_LVT, 12.5, 2, PIECE_FINGERS),
    }
    return names


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


def draw_pseudo_bias(kit, names):
    ports = ["vdd", "vss", "settle", "hold", "ips", "fl_trim3", "fl_trim2", "fl_trim1", "fl_trim0", "vref", "vfeed",
             "vwell", "vgps"]
    order = ports + ["pdiv", "ndiv", "boost", "vfast", "mr1", "mr2", "d0", "d1", "d2", "d3", "f0", "f1", "f2", "f3"]
    block = Block("pseudo_bias", ports, order, jog_short_gates=True)
    strips = PIECE_FINGERS + 1

    # input diode, eight pieces around the one-finger copy, and the boost
    diode = (names["diode"], alternate("vss", "ips", strips), "ips", "vss")
    copy = (names["copy"], ["pdiv", "vss"], "ips", "vss")
    boost = (names["boost"], alternate("vss", "boost", strips), "ips", "vss")
    rows = [[boost, diode, diode, diode, boost], [diode, copy, diode], [boost, diode, diode, diode, boost]]

    # pmos divider, fourteen pieces with the four pieces of its copy between them
    divider = (names["divider"], alternate("vdd", "pdiv", strips), "pdiv", "vdd")
    divider_copy = (names["divider"], alternate("vdd", "ndiv", strips), "pdiv", "vdd")
    rows += [[divider, divider_copy, divider, divider, divider_copy, divider], [divider] * 6,
             [divider, divider_copy, divider, divider, divider_copy, divider]]

    # code units between the halves of the code diode
    code_diode = (names["code_diode"], alternate("vss", "ndiv", strips), "ndiv", "vss")
    units = [(names["unit"], [net, "vss"], "ndiv", "vss") for net in CODE_UNITS]
    rows.append([code_diode, code_diode, *units, code_diode, code_diode])

    # precharge sinks
    rows.append([(names["precharge_unit"], [net, "vss"], "ips", "vss") for net in PRECHARGE_UNITS])

    # code switches, hold clamp, precharge switches and the precharge replica
    switches = [(names["switch"], ["vgps", f"d{bit}"], f"fl_trim{bit}", "vss") for bit in range(4)]
    precharge = [(names["small_switch"], ["vfast", f"f{bit}"], f"fl_trim{bit}", "vss") for bit in range(4)]
    rows.append(switches + [(names["switch"], ["vgps", "vss"], "hold", "vss"),
                            (names["small_switch"], ["pdiv", "boost"], "hold", "vss"),
                            (names["small_switch"], ["vgps", "vfast"], "settle", "vss")] + precharge +
                [(names["precharge_replica"], alternate("vfeed", "vfast", strips), "vfast", "vwell")])

    # Draw the replica as single 0.5/20 devices upright like the feedback stacks, the three
    # levels interleaved along each row.
    levels = [("vgps", "mr1"), ("mr1", "mr2"), ("mr2", "vref")]
    replica = [(names["replica"], [source, drain], "vgps", "vwell") for source, drain in levels]
    rows += [replica * 4 for _ in range(6)]

    block.rows(kit, rows)
    block.spines()
    return block


# Resistors of the reference: net at each end, schematic length, segments
RESISTORS = [
    ("degen", "trim_a", 1118, 20), ("trim_a", "trim_b", 425, 8), ("trim_b", "trim_c", 212, 4), ("trim_c", "vss", 106, 2),
    ("vref_source", "vref_a", 743, 20), ("vref_a", "vref_b", 283, 8), ("vref_b", "vref_c", 141, 4), ("vref_c", "vss", 71, 2),
    ("copy_source", "copy_a", 743, 20), ("copy_a", "copy_b", 283, 8), ("copy_b", "copy_c", 141, 4), ("copy_c", "vss", 71, 2),
]


def reference(kit):
    names = {
        "nunit": kit.mos(NFET, 2, 4),
        "punit": kit.mos(PFET, 1, 4),
        "copy": kit.mos(PFET, 1, 4, 4),
        "well_feed": kit.mos(PFET, 1, 2, 2),
        "sink_feed": kit.mos(PFET, 1, 4, 5),
        "lift": kit.mos(NFET_LVT, 5, 6),
        "copy_lift": kit.mos(NFET_LVT, 5, 6, 4),
        "inject": kit.mos(NFET, 0.42, 8),
        "trim": kit.mos(NFET, 1, 0.5),
        "copy_trim": kit.mos(NFET, 4, 0.5),
        "filter": kit.mos(PFET, 0.42, 10),
        "charge_gate": kit.mos(PFET, 2, 0.15),
        "charge_sink": kit.mos(PFET_LVT, 4, 0.35),
        "supply": kit.mos(PFET, 0.42, 1),
        "nlogic": kit.mos(NFET, 0.42, 0.15),
        "plogic": kit.mos(PFET, 0.42, 0.15),
        "nclamp": kit.mos(NFET, 0.42, 0.5),
        "pclamp": kit.mos(PFET, 0.42, 0.5),
        "filter_cap": kit.mim(15.8, 15.8),
        "kick_cap": kit.mim(5, 5),
    }
    for start, end, length, segments in RESISTORS:
        names[(start, end)] = kit.resistor(segment_length(length, segments), segments)
    return names


def draw_reference(kit, names):
    ports = ["vdd", "vss", "bias_en", "settle", "record", "ib_trim2", "ib_trim1", "ib_trim0", "iota", "ibuf", "ips",
             "vref", "vwell", "hold"]
    # Put the switched nets at the foot of each channel and the filtered gates at its head, so
    # that the precharge edge reaches them through static tracks only
    tracks = ["bias_en", "enable_n", "precharge_n", "settle", "record", "record_n", "seen", *ports,
              "vcopy", "nsink", "filter_gate_mid", "filter_sink_mid", "follow_gate", "sink_gate"]
    block = Block("reference", ports, ports, quiet=["follow_gate", "sink_gate"], track_order=tracks,
                  jog_short_gates=True)

    def n(name, strips, gate, guard="vss"):
        return (names[name], strips, gate, guard)

    # nmos mirror: wide units around the core's unit, the output copies either side
    wide = n("nunit", ["pbias", "degen"], "nbias")
    ndummy = n("nunit", ["vss", "vss"], "vss")
    core = [ndummy, n("nunit", ["ibuf", "vss"], "nbias"), wide, wide, wide, wide, n("nunit", ["nbias", "vss"], "nbias"),
            wide, wide, wide, wide, n("nunit", ["ibuf", "vss"], "nbias"), ndummy, 3.0,
            ndummy, n("nunit", ["vref", "vss"], "sink_gate"), n("nunit", ["nsink", "vss"], "nsink"),
            n("nunit", ["nsink", "vss"], "nsink"), n("nunit", ["vref", "vss"], "sink_gate"), ndummy]

    # pmos mirror with a dummy at each end
    pdummy = n("punit", ["vdd", "vdd"], "vdd", "vdd")
    mirror = [pdummy] + [n("punit", [drain, "vdd"], "pbias", "vdd") for drain in mirror_drains()] + [pdummy]

    # copies for the follower's chain and the sinks, and the pmos switches
    copy = n("copy", ["vdd", "vcopy", "vdd", "vcopy", "vdd"], "pbias", "vdd")
    sink_feed = n("sink_feed", ["vdd", "nsink", "vdd", "nsink", "vdd", "nsink"], "pbias", "vdd")
    well = n("well_feed", ["vdd", "vwell", "vdd"], "pbias", "vdd")
    copies = [sink_feed, well, copy, well, copy, well, copy, well, copy, well, copy, sink_feed, 3.0,
              n("supply", ["follow_drain", "vdd"], "enable_n", "vdd"), n("pclamp", ["pbias", "vdd"], "bias_en", "vdd"),
              n("pclamp", ["ibuf", "vdd"], "bias_en", "vdd")]

    # Give the follower a unit either side of the copy chain's lift, whose gate-source voltage it copies
    follow = n("lift", ["vref", "follow_drain"], "follow_gate")
    chains = [n("copy_lift", ["copy_source", "copy_core", "copy_source", "copy_core", "copy_source"], "copy_core"),
              follow, n("copy_lift", ["copy_core", "vcopy", "copy_core", "vcopy", "copy_core"], "vcopy"), follow, 3.0,
              n("copy_lift", ["vref_source", "vref_core", "vref_source", "vref_core", "vref_source"], "vref_core"),
              n("copy_lift", ["vref_core", "vwell", "vref_core", "vwell", "vref_core"], "vwell")]

    # trim switches of the three chains, the injector's arm and the clamps
    trims = []
    for prefix, device in (("trim", "trim"), ("vref", "copy_trim"), ("copy", "copy_trim")):
        taps = [f"{prefix}_a", f"{prefix}_b", f"{prefix}_c", "vss"]
        trims += [n(device, [taps[index], taps[index + 1]], f"ib_trim{2 - index}") for index in range(3)]
    trims += [n("nclamp", [net, "vss"], "enable_n") for net in ("nbias", "iota", "ips", "vref", "vwell", "nsink")]

    # filters in the wells of their own inputs
    filters = [n("filter", ["vcopy", "filter_gate_mid"], "filter_gate_mid", "vcopy"),
               n("filter", ["filter_gate_mid", "follow_gate"], "filter_gate_mid", "vcopy"),
               n("charge_gate", ["follow_gate", "vcopy"], "precharge_n", "vcopy"), 3.0,
               n("filter", ["nsink", "filter_sink_mid"], "filter_sink_mid", "nsink"),
               n("filter", ["filter_sink_mid", "sink_gate"], "filter_sink_mid", "nsink"),
               n("charge_sink", ["sink_gate", "nsink"], "precharge_n", "nsink")]

    # enable inverter, precharge latch and gate
    nlogic = [n("nlogic", strips, gate) for strips, gate in (
        (["enable_n", "vss"], "bias_en"), (["seen", "vss"], "enable_n"), (["seen", "vss"], "hold"),
        (["hold", "vss"], "settle"), (["hold", "vss"], "record"), (["hold", "vss"], "seen"), (["record_n", "vss"], "record"),
        (["precharge_n", "precharge_low1"], "hold"), (["precharge_n", "precharge_low1"], "settle"),
        (["precharge_low1", "precharge_low2"], "bias_en"), (["precharge_low2", "vss"], "record_n"))]
    plogic = [n("plogic", strips, gate, "vdd") for strips, gate in (
        (["enable_n", "vdd"], "bias_en"), (["seen_mid1", "vdd"], "enable_n"), (["seen", "seen_mid1"], "hold"),
        (["seen_mid2", "vdd"], "settle"), (["seen_mid3", "seen_mid2"], "record"), (["hold", "seen_mid3"], "seen"),
        (["record_n", "vdd"], "record"), (["precharge_mid", "vdd"], "hold"), (["precharge_n", "precharge_mid"], "settle"),
        (["precharge_n", "vdd"], "bias_en"), (["precharge_n", "vdd"], "record_n"))]

    # Keep the start-up devices and the kick capacitor in one row, so that kick needs no spine.
    # Its capacitance to vss divides the kick that the capacitor gives on a supply ramp.
    startup = [n("nclamp", ["kick_ground", "vss"], "bias_en"), n("inject", ["pbias", "kick_ground"], "kick"),
               n("nunit", ["kick", "vss"], "nbias"), n("pclamp", ["kick", "vdd"], "bias_en", "vdd")]
    y = draw_kick(block, kit, names["kick_cap"], startup)

    y = block.rows(kit, [core, mirror, copies, chains, trims + nlogic, plogic, filters], y)

    # Put the capacitors left of the resistors. Their metal3 tracks run right over the
    # resistors, which carry no metal3.
    resistors = [names[(start, end)] for start, end, _, _ in RESISTORS]
    height = max(kit.cells[name].y1 - kit.cells[name].y0 for name in resistors)
    width = sum(kit.cells[name].x1 - kit.cells[name].x0 + DEVICE_GAP for name in resistors)
    filter_layout = [["c1"] * 4]
    pitch_x, pitch_y, xs, _, _ = grid(kit.cells[names["filter_cap"]], filter_layout)
    cap_width = xs[-1] + pitch_x + 4.0
    left = snap(-(width + cap_width) / 2)
    top = snap(y + DEVICE_GAP + 2.0 + height)
    cap_y = snap(top - height + pitch_y / 2)
    for cap_net in ("follow_gate", "sink_gate"):
        cap_top = block.capacitors(kit, names["filter_cap"], filter_layout, {"top": cap_net, "bottom": "vss"},
                                   left + pitch_x / 2, cap_y)
        cap_y = snap(cap_top + 3.0 + pitch_y / 2)

    # resistors side by side, joined in series in their own cells
    x = left + cap_width
    pins = []
    for start, end, _, _ in RESISTORS:
        name = names[(start, end)]
        pins += block.resistor(kit, name, [start, end], "vss", x, top)
        x += kit.cells[name].x1 - kit.cells[name].x0 + DEVICE_GAP
    block.channel(pins, top)
    block.spines()
    return block


def draw_kick(block, kit, unit, items):
    """The start-up row with the kick capacitor at its left, strapped up to the row's own tracks."""
    plate = kit.cells[unit]
    height = max(kit.cells[item[0]].y1 - kit.cells[item[0]].y0 for item in items)
    y_top = snap(max(height, plate.y1 - plate.y0 + 0.6) + DEVICE_GAP)
    cap_x, cap_y = snap(-plate.x1), snap(y_top - 0.6 - plate.y1)
    block.place(kit, unit, cap_x, cap_y)
    first = len(block.tracks)
    y = block.row(kit, items, snap(cap_x + plate.x1 + DEVICE_GAP), y_top)

    # strap the top plate to kick and the bottom plate's strip to vdd, on metal4 over the tracks
    tracks = {track[0]: track for track in block.tracks[first:]}
    for net, (low, high) in (("kick", plate.top), ("vdd", plate.strip)):
        x = snap(cap_x + (low[0] + high[0]) / 2)
        track = tracks[net]
        block.rect(METAL4, x - 0.2, cap_y + high[1] - 0.5, x + 0.2, track[1])
        block.via(METAL3, x, track[1], 0.2)
        track[2] = min(track[2], x - 0.3)
    return y


def main():
    kit = Kit(OUT / "bias_devices")
    pseudo_names = pseudo_bias(kit)
    reference_names = reference(kit)
    kit.build()
    write(draw_pseudo_bias(kit, pseudo_names))
    write(draw_reference(kit, reference_names))


if __name__ == "__main__":
    main()
