"""Block runs of the channel model."""

import math
import re
import time
from pathlib import Path

import numpy as np

from singlespike import spice
from singlespike.corners import DEFAULT_CODE, code_bits

FIXTURE = Path("benches/fixture.spice")
ELECTRODE = Path("benches/electrode.spice")
RUN_TIMEOUT_S = 600

# Blocks of the channel, as the netlist names their subcircuits
BLOCKS = ("reference", "pseudo_bias", "ota", "feedback", "switches", "buffer")

# Block-run sweeps and the points that the parameters are read at
SWEEP = "dec 20 1 100k"
CHANNEL_AC = "ac dec 20 1 1meg"
CHANNEL_NOISE = "noise v(out) vsig dec 20 10 100k"
FILTER_SWEEP = "dec 10 1m 100k"
LOW_HZ = 10.0
CAP_HZ = 1e3
ROLL_OFF_HZ = 10e3

# Operating-point values that the model reads
OP_VALUES = ("ota_gm", "ota_cgg")
RECORDING_VALUES = ("out_recording_v", "vref_recording_v")

# Nodes of the block runs held at their recording DC level
HELD_AT_VREF = ("vfb_out", "vfb_vref", "vfl_out", "vfl_vref")

# Files that the runs write
OUTPUTS = ("ota_ac.txt", "ota_noise.txt", "buffer_ac.txt", "vref_noise.txt", "buffer_noise.txt", "feedback_sum.txt",
           "feedback_out.txt", "pseudo_noise.txt", "channel_ac.txt", "channel_noise.txt", "release.txt",
           "vref_gate_filter.txt", "vref_sink_filter.txt")

# Codes whose conductance is measured; each costs two operating points of the bias blocks
SWEPT_CODES = (0, 4, 8, 12, 15)

# Wake-up sequence at the benches' 1 MHz clock, from the wake edge
CLOCK_HZ = 1e6
SYNC_CYCLES = 3
START_CYCLES = 24
SETTLE_CYCLES = 72
RELEASING_CYCLES = 64
EDGE_S = 5e-9

# The release error is read over a microsecond once the hard pull-down has opened the
# switches, after the record edge's kick on vref has passed.
OPEN_DELAY_S = 2e-6
OPEN_WINDOW_S = 1e-6
TRAN_STEP_S = 50e-9
TRAN_MAX_STEP_S = 100e-9

# Reference nodes on both sides of vref's two filters
FILTERS = {"gate": ("xref.vcopy", "xref.follow_gate"), "sink": ("xref.nsink", "xref.sink_gate")}


class ModelError(RuntimeError):
    pass


# Source of each block

def netlist_sources(path, blocks=BLOCKS):
    """For each block, 'schematic' or the extractor's words from the title above its subcircuit."""
    found = {}
    _scan_netlist(Path(path), found, set())
    missing = [block for block in blocks if block not in found]
    if missing:
        raise ModelError(f"{path}: no subcircuit {', '.join(missing)}")
    return {block: found[block] for block in blocks}


def _scan_netlist(path, found, seen):
    path = path.resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    comments = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword.startswith("*"):
            comments.append(line.lstrip("* \t").strip())
        elif keyword == ".include" and len(words) > 1:
            _scan_netlist(path.parent / words[1].strip("\"'"), found, seen)
        elif keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            titles = [re.match(rf"{re.escape(name)}\s*,\s*(extracted\b.*)$", comment, re.IGNORECASE) for comment in comments]
            titles = [title.group(1).strip() for title in titles if title]
            found.setdefault(name, titles[-1] if titles else "schematic")
            comments = []
        elif keyword == ".ends":
            comments = []


# Reading block runs

def read_values(path, names):
    """The values that a run printed as 'name = number', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise ModelError(f"{path}: {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise ModelError(f"{path}: garbled {name} = {found[0]}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {found[0]}")
        values[name] = value
    return values


def point(sweep, name, frequency):
    index = int(np.argmin(np.abs(np.log(sweep.scale / frequency))))
    if abs(sweep.scale[index] / frequency - 1) > 0.01:
        raise ModelError(f"the sweep has no point at {frequency:g} Hz")
    return complex(sweep.vector(name)[index])


def same_points(first, second):
    if first.scale.shape != second.scale.shape or not np.allclose(first.scale, second.scale, rtol=1e-9):
        raise ModelError("an AC sweep and a noise sweep do not share their points")


def window_mean(sweep, name, start, stop, points=101):
    t = sweep.scale
    if not (t[0] <= start < stop <= t[-1]):
        raise ModelError(f"the window {start:g} to {stop:g} s lies outside the run's {t[0]:g} to {t[-1]:g} s")
    values = np.real(sweep.vector(name))
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds values that are not numbers")
    return float(np.mean(np.interp(np.linspace(start, stop, points), t, values)))


def filter_time_constant(sweep, name):
    """Time constant of a low-pass transfer, 1/H = (1 + j w tau)/H0, read at its -3 dB point."""
    transfer = np.asarray(sweep.vector(name), dtype=complex)
    if not np.all(np.isfinite(transfer)) or abs(transfer[0]) <= 0:
        raise ModelError(f"{name} holds values that are not numbers or starts at zero")
    level = np.abs(transfer) / abs(transfer[0])
    half_power = 1 / math.sqrt(2)
    below = np.flatnonzero(level < half_power)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"{name} has no -3 dB point inside {sweep.scale[0]:g} to {sweep.scale[-1]:g} Hz")

    # Take the point nearer the corner, where the filter's own pole dominates
    first = below[0]
    index = first if abs(level[first] - half_power) < abs(level[first - 1] - half_power) else first - 1
    omega = 2 * math.pi * sweep.scale[index]
    tau = (abs(transfer[0]) / transfer[index]).imag / omega
    if not tau > 0:
        raise ModelError(f"{name} gives a time constant of {tau:g} s")
    return tau


def release_times(settle_cycles=SETTLE_CYCLES, clock_hz=CLOCK_HZ):
    """Edges of bias_en, settle, the end of settle and record after a wake edge at zero."""
    enable = SYNC_CYCLES / clock_hz
    settle = enable + START_CYCLES / clock_hz
    release = settle + settle_cycles / clock_hz
    record = release + RELEASING_CYCLES / clock_hz
    return enable, settle, release, record


def open_window(settle_cycles=SETTLE_CYCLES, clock_hz=CLOCK_HZ):
    record = release_times(settle_cycles, clock_hz)[3]
    return record + OPEN_DELAY_S, record + OPEN_DELAY_S + OPEN_WINDOW_S


# Decks

def _pins(vdd, suffix, code=DEFAULT_CODE, edges=None):
    """Pin sources at their recording levels, with the sequence's edges for a transient."""
    bits = code_bits(code)
    edges = edges or {}
    return [
        f"ven en{suffix} 0 dc {{vdd}} {edges.get('en', '')}".rstrip(),
        f"vset set{suffix} 0 dc 0 {edges.get('set', '')}".rstrip(),
        f"vrec rec{suffix} 0 dc {{vdd}} {edges.get('rec', '')}".rstrip(),
        f"vi2 i2{suffix} 0 {{vdd}}",
        f"vi1 i1{suffix} 0 0",
        f"vi0 i0{suffix} 0 0",
        *(f"vf{3 - index} f{3 - index}{suffix} 0 dc {vdd * int(bit):g}" for index, bit in enumerate(bits)),
    ]


def blocks_deck(header, netlist, vdd):
    lines = [
        "* singlespike model block runs",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* supplies and pins, the digital ones through kit buffers",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        *_pins(vdd, "_in"),
        *(f"xb{pin} {pin}_in 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__buf_2" for pin in ("en", "set", "rec", "i2", "i1", "i0", "f3", "f2", "f1", "f0")),
        "",
        "* reference and pseudo-resistor bias",
        "xref vdd 0 en set rec i2 i1 i0 iota ibuf ips vref vwell hold reference",
        "xps vdd 0 set hold ips f3 f2 f1 f0 vref vref vwell vgps pseudo_bias",
        "",
        "* OTA, inputs on vref and output fed back at DC only",
        "* The 1 TOhm resistors are noiseless and the 1 F capacitors ground both inputs for AC,",
        "* so the run sees the OTA's own noise and none from vref.",
        "xota vdd 0 ota_p ota_n ota_out iota ota",
        "rota_p vref ota_p 1e12 noisy=0",
        "cota_p ota_p ota_sig 1",
        "vota ota_sig 0 dc 0 ac 1",
        "rota_n ota_out ota_n 1e12 noisy=0",
        "cota_n ota_n 0 1",
        "",
        "* copy of the OTA held at the real one's pin voltages, for gm and input capacitance",
        "* The drawn OTA's devices carry the extractor's names, so its pair is read at the pins.",
        "xotg vdd 0 otg_p otg_n otg_out otg_iota ota",
        "eotg_p otg_p_held 0 ota_p 0 1",
        "votg otg_p otg_p_held dc 0 ac 0",
        "eotg_n otg_n 0 ota_n 0 1",
        "eotg_out otg_out_held 0 ota_out 0 1",
        "votg_out otg_out otg_out_held dc 0",
        "eotg_iota otg_iota 0 iota 0 1",
        "",
        "* buffer from a held input into the ADC capacitor",
        "xbuf vdd 0 buf_in buf_out ibuf buffer",
        "vbuf buf_in 0 dc 0.6 ac 0",
        "xadc buf_out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36",
        "",
        "* feedback network with its nodes held",
        "xfb 0 fb_in_p fb_in_n fb_sum_m fb_sum_p fb_out fb_vref vgps vwell feedback",
        "xsw vdd 0 fb_sum_m fb_sum_p fb_out fb_vref set rec en switches",
        "vfb_in_p fb_in_p 0 dc 0 ac 0",
        "vfb_in_n fb_in_n 0 dc 0",
        "vfb_sum_m fb_sum_m 0 dc 0.6 ac 0",
        "vfb_sum_p fb_sum_p 0 dc 0.6",
        "vfb_out fb_out 0 dc 0.6 ac 0",
        "vfb_vref fb_vref 0 dc 0.6",
        "",
        "* feedback network with floating summing nodes",
        "xfl 0 fl_in_p fl_in_n fl_sum_m fl_sum_p fl_out fl_vref vgps vwell feedback",
        "xswf vdd 0 fl_sum_m fl_sum_p fl_out fl_vref set rec en switches",
        "vfl_in_p fl_in_p 0 dc 0",
        "vfl_in_n fl_in_n 0 dc 0",
        "vfl_out fl_out 0 dc 0.6",
        "vfl_vref fl_vref 0 dc 0.6",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* Hold the network at vref and the summing nodes where they float",
        "* The pseudo-resistors carry the junction leakage of their wells, so the floating",
        "* level sets their conductance and the held copy must sit exactly there.",
        "op",
        "let held = v(vref)",
        *(f"alter @{source}[dc] = held" for source in HELD_AT_VREF),
        "let held_out = v(ota_out)",
        "alter @vbuf[dc] = held_out",
        "op",
        "let held_m = v(fl_sum_m)",
        "let held_p = v(fl_sum_p)",
        "alter @vfb_sum_m[dc] = held_m",
        "alter @vfb_sum_p[dc] = held_p",
        "op",
        "let vdd_v = v(vdd)",
        "let vref_v = v(vref)",
        "let ota_out_v = v(ota_out)",
        "let sum_m_v = v(fl_sum_m)",
        "print vdd_v vref_v ota_out_v sum_m_v",
        "",
        "* OTA gm with the output shorted, and the input capacitance with the other input held",
        "alter @votg[acmag] = 1",
        f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
        "let ota_gm = abs(i(votg_out))",
        "print ota_gm",
        f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
        f"let ota_cgg = abs(imag(i(votg)))/(2*pi*{CAP_HZ:g})",
        "print ota_cgg",
        "alter @votg[acmag] = 0",
        "",
        "* OTA open loop",
        f"ac {SWEEP}",
        "let aol = v(ota_out)",
        "wrdata ota_ac.txt aol",
        "",
        "* buffer gain and input capacitance",
        "alter @vota[acmag] = 0",
        "alter @vbuf[acmag] = 1",
        f"ac {SWEEP}",
        "let buffer_gain = v(buf_out)",
        "let buffer_in = -i(vbuf)",
        "wrdata buffer_ac.txt buffer_gain buffer_in",
        "",
        "* summing node driven",
        "alter @vbuf[acmag] = 0",
        "alter @vfb_sum_m[acmag] = 1",
        f"ac {SWEEP}",
        "let summing_node = -i(vfb_sum_m)",
        "let input_branch = i(vfb_in_p)",
        "wrdata feedback_sum.txt summing_node input_branch",
        "",
        "* output driven, as the OTA drives it",
        "alter @vfb_sum_m[acmag] = 0",
        "alter @vfb_out[acmag] = 1",
        f"ac {SWEEP}",
        "let feedback = i(vfb_sum_m)",
        "let output_node = -i(vfb_out)",
        "wrdata feedback_out.txt feedback output_node",
        "",
        "* noise of the OTA, vref, the buffer and the pseudo-resistors",
        f"noise v(ota_out) vota {SWEEP}",
        "setplot previous",
        "wrdata ota_noise.txt inoise_spectrum",
        f"noise v(vref) vota {SWEEP}",
        "setplot previous",
        "wrdata vref_noise.txt onoise_spectrum",
        f"noise v(buf_out) vota {SWEEP}",
        "setplot previous",
        "wrdata buffer_noise.txt onoise_spectrum",
        "* Taking the two summing nodes against each other cancels the gate and well lines.",
        f"noise v(fl_sum_m, fl_sum_p) vota {SWEEP}",
        "setplot previous",
        "wrdata pseudo_noise.txt onoise_spectrum",
        "",
        "* pseudo-resistor conductance at every code",
    ]
    for code in SWEPT_CODES:
        lines += [f"echo model_code {code}"]
        lines += [f"alter @vf{3 - index}[dc] = {vdd * int(bit):g}" for index, bit in enumerate(code_bits(code))]
        lines += [
            "op",
            "let held_m = v(fl_sum_m)",
            "let held_p = v(fl_sum_p)",
            "alter @vfb_sum_m[dc] = held_m",
            "alter @vfb_sum_p[dc] = held_p",
            f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
            "let feedback = i(vfb_sum_m)",
            f"wrdata pseudo_{code}.txt feedback",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def channel_deck(header, netlist, fixture, vdd):
    return "\n".join([
        "* singlespike channel transfer and noise",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* fixture, with every block from the cells netlist",
        spice.inline(fixture, spice.subcircuits(netlist, ModelError), error=ModelError),
        "* supplies, electrode signal and pins",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vsig tis_p 0 dc 0 ac 1",
        *_pins(vdd, ""),
        "xfix vdd 0 vdrv tis_p 0 out en set rec i2 i1 i0 f3 f2 f1 f0 fixture",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        CHANNEL_AC,
        "wrdata channel_ac.txt v(out)",
        CHANNEL_NOISE,
        "setplot previous",
        "wrdata channel_noise.txt inoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def _edges(*times):
    """A pwl that starts low and toggles at each time."""
    points, level = ["0 0"], "0"
    for at in times:
        high = "{vdd}" if level == "0" else "0"
        points += [f"{at:.9g} {level}", f"{at + EDGE_S:.9g} {high}"]
        level = high
    return "pwl(" + " ".join(points) + ")"


def release_deck(header, netlist, electrode, vdd, settle_cycles=SETTLE_CYCLES):
    enable, settle, release, record = release_times(settle_cycles)
    stop = open_window(settle_cycles)[1]
    edges = {"en": _edges(enable), "set": _edges(settle, release), "rec": _edges(record)}
    lines = [
        "* singlespike model release run",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(electrode).resolve()}",
        "",
        "* supplies, and pins through kit buffers in the wake sequence's order",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        *_pins(vdd, "_in", edges=edges),
        *(f"xb{pin} {pin}_in 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__buf_2" for pin in ("en", "set", "rec", "i2", "i1", "i0", "f3", "f2", "f1", "f0")),
        "",
        "* electrodes",
        "xep 0 in_p electrode voffset=30m",
        "xen 0 in_n electrode voffset=-20m",
        "",
        "* blocks in their settle loop",
        "xref vdd 0 en set rec i2 i1 i0 iota ibuf ips vref vwell hold reference",
        "xps vdd 0 set hold ips f3 f2 f1 f0 vref vref vwell vgps pseudo_bias",
        "xota vdd 0 sum_p sum_m amp iota ota",
        "xfb 0 in_p in_n sum_m sum_p amp vref vgps vwell feedback",
        "xsw vdd 0 sum_m sum_p amp vref set rec en switches",
        "xbuf vdd 0 amp out ibuf buffer",
        "xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36",
        "",
        "* probes of vref's filters",
        *(f"i{name}_filter 0 {source} dc 0 ac 0" for name, (source, _) in FILTERS.items()),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* Take the recording operating point from the sources' dc levels",
        "op",
        "let out_recording_v = v(out)",
        "let vref_recording_v = v(vref)",
        "print out_recording_v vref_recording_v",
    ]
    for name, (source, filtered) in FILTERS.items():
        lines += [
            f"alter i{name}_filter acmag=1",
            f"ac {FILTER_SWEEP}",
            f"let {name}_filter = v({filtered})/v({source})",
            f"wrdata vref_{name}_filter.txt {name}_filter",
            f"alter i{name}_filter acmag=0",
        ]
    lines += [
        "",
        "* Wake from the power-down operating point, which the pwl levels at zero set",
        f"tran {TRAN_STEP_S:.6g} {stop:.9g} 0 {TRAN_MAX_STEP_S:.6g}",
        "wrdata release.txt v(out) v(vref)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _run(folder, name, text, temperature_c, timeout=RUN_TIMEOUT_S):
    start = time.monotonic()
    log, problems = spice.run(folder, name, text, timeout, ModelError)
    if problems:
        raise ModelError(f"{name}.sp failed: {problems[0]}")

    spice.check_temperature(log, temperature_c, f"{name}.sp", ModelError)
    print(f"{name}.sp took {time.monotonic() - start:.1f} s", flush=True)
    return log


def run_blocks(header, netlist, folder, vdd, temperature_c, fixture=FIXTURE, electrode=ELECTRODE):
    """Run the blocks, the release and the channel in folder."""
    folder = Path(folder)
    for path in (header, netlist, fixture, electrode):
        if not Path(path).is_file():
            raise ModelError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*(folder / name for name in OUTPUTS), *folder.glob("pseudo_*.txt")]:
        stale.unlink(missing_ok=True)

    # Run the blocks
    log = _run(folder, "blocks", blocks_deck(header, netlist, vdd), temperature_c)
    supply = read_values(folder / "blocks.log", ("vdd_v",))["vdd_v"]
    if abs(supply - vdd) > 1e-6 * vdd:
        raise ModelError(f"the block runs ran at {supply:.4g} V, not {vdd:g} V")
    if log.count("model_code") != len(SWEPT_CODES):
        raise ModelError("the code sweep of the block runs is incomplete")

    # Run the release and the channel
    _run(folder, "release", release_deck(header, netlist, electrode, vdd), temperature_c)
    _run(folder, "channel", channel_deck(header, netlist, fixture, vdd), temperature_c)
