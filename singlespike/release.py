"""Release noise estimate."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from singlespike import spice
from singlespike.steering import LOAD_MODEL, PAIR_MODEL
from singlespike.measure import BOLTZMANN, ZERO_CELSIUS, MeasurementError, integrate_noise, read_wrdata
from singlespike.corners import CornerError, cells_netlist, corner_files, signoff_conditions

ELECTRODE = Path("benches/electrode.spice")
SWITCHES_SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "switches.spice"
RUN_TIMEOUT_S = 600
SEEDS = tuple(range(1, 21))

# Release timing: settle mode from the settle-mode operating point, then the 64 us
# releasing state, then record
T_RELEASE = 20e-6
T_RELEASING = 64e-6
T_END = T_RELEASE + T_RELEASING + 3e-6

# Take the error at the output with the seeded sources still running. Slow noise frozen
# on the summing nodes is cancelled by the same noise carrying on, so a count of the
# frozen charge alone would overstate the error.
ERROR_WINDOW = (T_END - 1e-6, T_END)
EDGE = 5e-9
RELEASE_STOP = T_RELEASE + T_RELEASING - 50e-9

# Noise band of the seeded sources. Under 1 % of the settle-mode summing-node noise
# lies above 2 MHz, and the record is long enough to hold 100 Hz.
F_LOW = 100.0
F_HIGH = 2e6
SAMPLE_S = 50e-9

# Part of each seeded source that the transient's operating point starts from, below the
# corner of vref with the summing node on it in settle mode
START_HZ = 10e3
RECORDING_HZ = 7e3
RECORD_POINTS = 2 ** 18

# Settle-mode .noise at the summing-node charge probe; the last number keeps every
# device's own density
NOISE_SWEEP = "dec 20 10 100meg 1"
AC_SWEEP = "dec 20 10 100meg"
CHARGE_GAIN = 117.0
PROBE_SHARE = 0.9
CHECK_HZ = (1e3, 1e6)

# Device groups of the breakdown, by instance path
GROUPS = (
    ("reference", ("xref.",)),
    ("pseudo_bias", ("xps.",)),
    ("electrode_p", ("xep.",)),
    ("electrode_n", ("xen.",)),
)
REST = "rest"

# Settle switches on the inverting and the non-inverting side, as the schematic names them.
# The extracted switches number their devices afresh, so settle_switches finds them there.
SETTLE_SWITCHES = ("xsw.xsm.", "xsw.xsp.")

# Drawn blocks grouped by model, because their devices carry the extractor's names
# (x0, x1, ...). The OTA's pmos cascodes share the loads' model, so they count with the
# loads, and the feedback's only pfet_01v8_lvt are the pseudo-resistors.
OTA_OTHER = "ota_other"
DRAWN = {
    "xota.": ({"m" + PAIR_MODEL: "ota_pair", "m" + LOAD_MODEL: "ota_loads"}, OTA_OTHER),
    "xfb.": ({"m" + LOAD_MODEL: "pseudo_resistors"}, REST),
}

# Contributors that the transient carries, each lumped at one injection point
OTA_GROUPS = ("ota_pair", "ota_loads", OTA_OTHER)
REFERENCE_GROUPS = ("reference", "pseudo_bias")
ELECTRODE_GROUPS = ("electrode_p", "electrode_n")
SEEDED_GROUPS = (*OTA_GROUPS, *REFERENCE_GROUPS, *ELECTRODE_GROUPS, "switches")

# The groups that no seeded source stands for may carry at most this share of the
# settle-mode noise power, so the estimate reads at most about 2.5 % low.
UNSEEDED_MAX = 0.05


class ReleaseError(RuntimeError):
    pass


# Noise groups

def device_totals(names):
    """Noise vectors of whole devices, leaving out the generators inside each one."""
    names = set(names)

    def inner(name):
        return any(name.rsplit(separator, 1)[0] in names for separator in (".", "_") if separator in name)

    return sorted(name for name in names
                  if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum" and not inner(name))


def group_of(device, switches=SETTLE_SWITCHES):
    path = device.split(".", 2)[-1] if device.startswith("onoise.") else device.split(".", 1)[-1]
    path = "." + path
    for scope, (models, other) in DRAWN.items():
        if path.startswith("." + scope):
            return models.get(path.rsplit(".", 1)[-1], other)
    for group, prefixes in (*GROUPS, ("switches", switches)):
        if any(f".{prefix}" in path for prefix in prefixes):
            return group
    return REST


def settle_switches(netlist):
    """Instance paths of xsm and xsp: the switches' nfet_01v8_lvt from gate to sum_m and to sum_p."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(r"^\.subckt\s+switches\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ReleaseError(f"{netlist} holds no switches subcircuit")
    found = {"sum_m": [], "sum_p": []}
    for line in body.group(0).splitlines():
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x") or words[2] != "gate":
            continue
        if words[5] not in ("settle_switch", "sky130_fd_pr__nfet_01v8_lvt"):
            continue
        for node in found:
            if node in (words[1], words[3]):
                found[node].append(f"xsw.{words[0]}.")
    if any(len(names) != 1 for names in found.values()):
        raise ReleaseError(f"{netlist}: expected one settle switch on each summing node, found {found}")
    return found["sum_m"][0], found["sum_p"][0]


def group_power(sweep, switches=SETTLE_SWITCHES):
    """Output noise power density of each group, with the total as .noise gave it."""
    devices = device_totals(sweep.vectors)
    if not devices:
        raise MeasurementError("the noise file holds no device contributions")
    power = {}
    for device in devices:
        density = np.real(sweep.vector(device))
        group = group_of(device, switches)
        power[group] = power.get(group, 0.0) + density ** 2
    total = np.real(sweep.vector("onoise_spectrum")) ** 2
    if not np.allclose(sum(power.values()), total, rtol=1e-6, atol=0):
        raise MeasurementError("the device contributions do not add up to the total output noise")
    return power, total


def band_share(freq, power, total, band):
    """Share of the total noise power in band that each group carries."""
    whole = integrate_noise(freq, np.sqrt(total), *band) ** 2
    return {group: integrate_noise(freq, np.sqrt(value), *band) ** 2 / whole for group, value in power.items()}


def unseeded_share(shares, seeded=SEEDED_GROUPS):
    """Share of the noise power in groups that no seeded source stands for."""
    if not shares or not all(math.isfinite(share) and share >= 0 for share in shares.values()):
        raise MeasurementError(f"group shares {shares} are not all finite and not negative")
    return float(sum(share for group, share in shares.items() if group not in seeded))


# Seeded noise

def shaped_noise(freq, density, seed, points=RECORD_POINTS, sample_s=SAMPLE_S, band=(F_LOW, F_HIGH)):
    """A record whose one-sided density follows density (per rtHz) inside band and is zero outside it."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasurementError("density and frequency must be 1-D and of equal length")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("the density must be finite and not negative")
    if band[0] < freq[0] or band[1] > freq[-1]:
        raise MeasurementError(f"the density from {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover the band")
    if band[1] >= 0.5 / sample_s:
        raise MeasurementError("the band reaches the Nyquist frequency")

    # Shape white noise in the frequency domain
    rng = np.random.default_rng(seed)
    white = rng.standard_normal(points)
    spectrum = np.fft.rfft(white)
    bins = np.fft.rfftfreq(points, sample_s)
    inside = (bins >= band[0]) & (bins <= band[1])
    gain = np.zeros_like(bins)
    floor = np.maximum(density, 1e-300)
    gain[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(freq), np.log(floor)))

    # White noise of unit variance has a one-sided density of 2 sample_s
    return np.fft.irfft(spectrum * gain / math.sqrt(2 * sample_s), points)


def settled_start(record, points, sample_s=SAMPLE_S, corner_hz=START_HZ):
    """The last points of a record, with the first replaced by the record's part below corner_hz.

    The transient's operating point holds the first value as if it had always been there.
    A fast sample would then settle slow nodes such as vcopy and vref at an offset that
    decays through the release, which the real noise never does.
    """
    record = np.asarray(record, dtype=float)
    if not 2 <= points <= record.size:
        raise MeasurementError(f"a window of {points} points does not fit a record of {record.size}")
    spectrum = np.fft.rfft(record)
    spectrum[np.fft.rfftfreq(record.size, sample_s) > corner_hz] = 0
    window = record[-points:].copy()
    window[0] = np.fft.irfft(spectrum, record.size)[-points]
    return window


def record_density(record, sample_s=SAMPLE_S, segments=16):
    """Welch estimate of a record's one-sided density, per rtHz."""
    record = np.asarray(record, dtype=float)
    length = record.size // segments
    if length < 16:
        raise MeasurementError("the record is too short for a density estimate")
    window = np.hanning(length)
    power = np.zeros(length // 2 + 1)
    for index in range(segments):
        piece = record[index * length:(index + 1) * length]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power *= 2 * sample_s / (segments * np.sum(window ** 2))
    return np.fft.rfftfreq(length, sample_s), np.sqrt(power)


def pwl(times, values):
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, values))
    words = points.split(" ")
    lines = [" ".join(words[index:index + 16]) for index in range(0, len(words), 16)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# Frozen error

def output_error(t, out, quiet_t, quiet_out, window):
    """Mean output difference from the noiseless run over window, in V."""
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    if t.shape != out.shape or t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(out)):
        raise MeasurementError("time and output records differ in shape or hold values that are not numbers")
    start, stop = window
    for times in (t, quiet_t):
        if not (times[0] <= start < stop <= times[-1]):
            raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside a record")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, t, out) - np.interp(grid, quiet_t, quiet_out)))


def three_sigma(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasurementError("three sigma needs at least two finite errors")
    return 3.0 * math.sqrt(float(np.mean(errors ** 2)))


# Decks

def _body(settle, record, sources, kelvin, scales=(1.0, 1.0)):
    """The channel at block level, with the injection points and ammeters of the bench."""
    return "\n".join([
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "",
        "* electrodes, with their noise as a voltage at the tissue side",
        "xep tis_p in_p electrode voffset=30m",
        "xen tis_n in_n electrode voffset=-20m",
        f"vnep tis_p 0 {sources['electrode_p']}",
        f"vnen tis_n 0 {sources['electrode_n']}",
        "",
        "* pins through kit buffers",
        "ven en 0 {vdd}",
        f"vset set 0 {settle}",
        f"vrec rec 0 {record}",
        "vi2 i2 0 {vdd}",
        "vi1 i1 0 0",
        "vi0 i0 0 0",
        "vf3 f3 0 {vdd}",
        "vf2 f2 0 0",
        "vf1 f1 0 0",
        "vf0 f0 0 0",
        *(f"xb{pin} {pin} 0 0 vdrv vdrv {net} sky130_fd_sc_hd__buf_2" for pin, net in (
            ("en", "bias_en"), ("set", "settle"), ("rec", "record"), ("i2", "ib_trim2"), ("i1", "ib_trim1"),
            ("i0", "ib_trim0"), ("f3", "fl_trim3"), ("f2", "fl_trim2"), ("f1", "fl_trim1"), ("f0", "fl_trim0"))),
        "",
        "* blocks of the macro",
        "xref vdd 0 bias_en settle record ib_trim2 ib_trim1 ib_trim0 iota ibuf ips vref vwell hold reference",
        "xps vdd 0 settle hold ips fl_trim3 fl_trim2 fl_trim1 fl_trim0 vref vref vwell vgps pseudo_bias",
        "xota vdd 0 ota_p sum_m amp iota ota",
        "xfb 0 in_p in_n sum_m sum_p amp vref vgps vwell feedback",
        "xsw vdd 0 sum_m sum_p amp vref settle record bias_en switches",
        "xbuf vdd 0 amp out ibuf buffer",
        "xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36",
        "",
        "* injection points: reference noise into vref, OTA noise at its input",
        f"inref 0 vref {sources['reference']}",
        f"vnota ota_p sum_p {sources['ota']}",
        "",
        "* reference noise that the vref filters sample when their precharge opens",
        f"incopy 0 xref.vcopy {sources['copy']}",
        "",
        "* switch conductance in uS, from a copy of the switch at its own gate voltage",
        "* The copy at zero drain-source voltage takes out the junction leakage.",
        "bsg sense_g 0 v=v(xsw.gate)",
        "bsd sense_d 0 v=v(vref)+1m",
        "bss sense_s 0 v=v(vref)",
        "vsense sense_d sense_dm 0",
        "xsense sense_dm sense_g sense_s 0 settle_switch",
        "vzero sense_s sense_zm 0",
        "xzero sense_zm sense_g sense_s 0 settle_switch",
        "bg conductance 0 v=max((i(vsense)-i(vzero))*1e9, 0)",
        "",
        "* switch channel noise, 4kT g(t) scaled to the .noise density of each switch",
        f"vwm white_m 0 {sources['white_m']}",
        f"vwp white_p 0 {sources['white_p']}",
        f"bnm sum_m amp i=v(white_m)*{math.sqrt(4e-6 * BOLTZMANN * kelvin * scales[0]):.8g}*sqrt(abs(v(conductance)))",
        f"bnp sum_p vref i=v(white_p)*{math.sqrt(4e-6 * BOLTZMANN * kelvin * scales[1]):.8g}*sqrt(abs(v(conductance)))",
        "ism sum_m amp dc 0 ac 0",
        "isp sum_p vref dc 0 ac 0",
        "",
        "* same geometry as C2, for the charge-to-output gain",
        "vc2 c2_probe 0 dc 0 ac 0",
        "xc2 c2_probe 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "",
        "* summing-node charge probe, C1/(C1 + Cin) taken as 0.9",
        f"erelease release 0 value={{v(sum_p) - v(sum_m) - {PROBE_SHARE}*(v(in_n) - v(in_p))}}",
    ])


def _head(header, netlist, electrode):
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            f".include {Path(electrode).resolve()}", *sense_switch(netlist)]


def sense_switch(netlist):
    """The settle_switch subcircuit for the sense copies, from the schematic when the netlist lacks it.

    An extracted switches cell is flat, so its netlist no longer defines settle_switch.
    """
    subckt = re.compile(r"^\.subckt\s+settle_switch\s.*?^\.ends\b.*?$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if subckt.search(Path(netlist).read_text()):
        return []
    found = subckt.search(SWITCHES_SCHEMATIC.read_text())
    if not found:
        raise ReleaseError(f"{SWITCHES_SCHEMATIC} holds no settle_switch subcircuit")
    return ["* settle switch for the sense copies", *found.group(0).splitlines()]


def noise_deck(header, netlist, electrode, temperature_c):
    """Settle-mode noise at the charge probe and at vref, the record-mode noise at vref, and their transfers."""
    quiet = {"reference": "dc 0 ac 0", "ota": "dc 0 ac 1", "copy": "dc 0 ac 0", "white_m": "dc 0", "white_p": "dc 0",
             "electrode_p": "dc 0 ac 0", "electrode_n": "dc 0 ac 0"}
    lines = ["* settle-mode noise of the release", *_head(header, netlist, electrode),
             _body("{vdd}", "0", quiet, temperature_c + ZERO_CELSIUS), "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op",
             "let vdd_v = v(vdd)",
             "let g_settle_s = v(conductance)*1e-6",
             "print vdd_v g_settle_s",
             "set supply = \"$&vdd_v\""]

    # Run each .noise with vnota as its input, then ac with one source at a time
    # Clear the plots first, because ngspice numbers a later noise plot past the ac plots.
    def noise(output, name):
        return ["destroy all", "alter vnota acmag=1", f"noise {output} vnota {NOISE_SWEEP}", "setplot noise1",
                f"wrdata {name}.txt all", "alter vnota acmag=0"]

    def transfer(source, output, name):
        return [f"alter {source} acmag=1", f"ac {AC_SWEEP}", f"wrdata transfer_{name}.txt {output}",
                f"alter {source} acmag=0"]

    # Settle mode at the charge probe
    lines += noise("v(release)", "settle_noise")
    for source, name in (("vnota", "ota"), ("ism", "switch_m"), ("isp", "switch_p"), ("vnep", "electrode_p"),
                         ("vnen", "electrode_n")):
        lines += transfer(source, "v(release)", name)
    lines += ["alter vc2 acmag=1", "ac lin 1 1meg 1meg", "let c2_f = mag(i(vc2))/(2*pi*1e6)", "print c2_f",
              "alter vc2 acmag=0"]

    # Settle mode at vref, precharge closed
    lines += noise("v(vref)", "vref_settle_noise")
    lines += transfer("inref", "v(vref)", "vref_settle")
    lines += transfer("incopy", "v(vref)", "copy_settle")

    # Record mode at vref, precharge open as while releasing
    lines += ["alter vset dc=0", "alter vrec dc=$supply", "op",
              "let out_recording_v = v(out)", "print out_recording_v"]
    lines += noise("v(vref)", "vref_record_noise")
    lines += transfer("inref", "v(vref)", "vref_record")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transient_deck(header, netlist, electrode, temperature_c, scales, sources, save_all):
    settle = f"pwl(0 {{vdd}} {T_RELEASE:.9g} {{vdd}} {T_RELEASE + EDGE:.9g} 0)"
    record_at = T_RELEASE + T_RELEASING
    record = f"pwl(0 0 {record_at:.9g} 0 {record_at + EDGE:.9g} {{vdd}})"
    saved = "out vref xsw.gate conductance vdd" if save_all else "out vdd"
    vectors = "v(out) v(vref) v(xsw.gate) v(conductance)" if save_all else "v(out)"
    return "\n".join([
        "* release transient", *_head(header, netlist, electrode),
        _body(settle, record, sources, temperature_c + ZERO_CELSIUS, scales), "",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save {saved}",
        f"tran {SAMPLE_S:.6g} {T_END:.9g} 0 {SAMPLE_S:.6g}",
        "let vdd_v = v(vdd)[0]",
        "print vdd_v",
        f"wrdata release.txt {vectors}",
        ".endc", ".end", ""])


# Runs

def _run(folder, name, text, temperature_c, vdd):
    start = time.monotonic()
    log, problems = spice.run(folder, name, text, RUN_TIMEOUT_S, ReleaseError)
    if problems:
        raise ReleaseError(f"{name}.sp failed: {problems[0]}")

    # Check the corner's temperature and supply
    spice.check_temperature(log, temperature_c, f"{name}.sp", ReleaseError)
    supply = printed(log, "vdd_v", name)
    if abs(supply - vdd) > 1e-6 * vdd:
        raise ReleaseError(f"{name}.sp ran at {supply:.4g} V, not {vdd:g} V")
    print(f"{name}.sp took {time.monotonic() - start:.1f} s", flush=True)
    return log


def printed(log, name, deck="the run"):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ReleaseError(f"{deck} printed {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise ReleaseError(f"{deck} printed {name} = {found[0]}") from None


def _transfer(folder, name, freq, output="v(release)"):
    sweep = read_wrdata(Path(folder) / f"transfer_{name}.txt")
    if sweep.scale.shape != freq.shape or not np.allclose(sweep.scale, freq, rtol=1e-9):
        raise MeasurementError(f"transfer_{name}.txt has other frequencies than the noise run")
    return np.abs(sweep.vector(output))


def settle_noise(folder, switches=SETTLE_SWITCHES):
    """Group shares, the lumped densities and the switches' scale, from the settle-mode runs."""
    folder = Path(folder)
    sweep = read_wrdata(folder / "settle_noise.txt")
    freq = sweep.scale
    power, total = group_power(sweep, switches)
    band = (F_LOW, min(1e8, freq[-1]))
    shares = band_share(freq, power, total, band)
    frozen_mv = 3 * CHARGE_GAIN * integrate_noise(freq, np.sqrt(total), *band) * 1e3

    # Lump the OTA at its input and each electrode at its tissue side
    densities = {"ota": np.sqrt(group_sum(power, OTA_GROUPS, freq)) / _transfer(folder, "ota", freq)}
    for group in ELECTRODE_GROUPS:
        if group not in power:
            raise MeasurementError(f"the noise file holds no device of {group}")
        densities[group] = np.sqrt(power[group]) / _transfer(folder, group, freq)
    densities.update(reference_noise(folder, freq))
    switch = {}
    for side, device in zip("mp", switches):
        names = [name for name in device_totals(sweep.vectors) if f".{device}" in "." + name.split(".", 2)[-1]]
        if len(names) != 1:
            raise MeasurementError(f"the noise file names {len(names)} devices {device}")
        switch[side] = np.real(sweep.vector(names[0])) / _transfer(folder, f"switch_{side}", freq)
    return freq, shares, frozen_mv, densities, switch


def group_sum(power, groups, freq):
    return sum((power.get(group, np.zeros_like(freq)) for group in groups), np.zeros_like(freq))


def reference_noise(folder, freq):
    """Current densities into vref and into the follower's gate copy, from the .noise runs at vref.

    While releasing, the precharge is open and vref is filtered, so the current into vref
    is sized from the record-mode run. What settle mode adds on top enters at vcopy,
    where the filters sample it as the precharge opens and then hold it. A floor of a
    millionth of the settle-mode power keeps that density above zero for the record.
    """
    folder = Path(folder)
    densities = {}
    vref = {}
    for state in ("settle", "record"):
        sweep = read_wrdata(folder / f"vref_{state}_noise.txt")
        if sweep.scale.shape != freq.shape or not np.allclose(sweep.scale, freq, rtol=1e-9):
            raise MeasurementError(f"vref_{state}_noise.txt has other frequencies than the noise run")
        power, _ = group_power(sweep)
        vref[state] = group_sum(power, REFERENCE_GROUPS, freq)
    densities["reference"] = np.sqrt(vref["record"]) / _transfer(folder, "vref_record", freq, "v(vref)")
    filtered = (densities["reference"] * _transfer(folder, "vref_settle", freq, "v(vref)")) ** 2
    extra = np.maximum(vref["settle"] - filtered, 1e-6 * vref["settle"])
    densities["copy"] = np.sqrt(extra) / _transfer(folder, "copy_settle", freq, "v(vref)")
    return densities


def vref_noise_uvrms(folder, band=(F_LOW, F_HIGH)):
    """The reference's noise at vref with the precharge closed and open, in uVrms over band."""
    figures = {}
    for state in ("settle", "record"):
        sweep = read_wrdata(Path(folder) / f"vref_{state}_noise.txt")
        power, _ = group_power(sweep)
        density = np.sqrt(group_sum(power, REFERENCE_GROUPS, sweep.scale))
        figures[f"vref_{state}_uvrms"] = integrate_noise(sweep.scale, density, *band) * 1e6
    return figures


def switch_scale(freq, current_density, conductance, temperature_k, band=CHECK_HZ):
    """Ratio of a switch's .noise current power to 4kTg, its median over band."""
    inside = (freq >= band[0]) & (freq <= band[1])
    if not np.any(inside) or not conductance > 0:
        raise MeasurementError("no switch density in the check band, or no conductance")
    return float(np.median(current_density[inside] ** 2 / (4 * BOLTZMANN * temperature_k * conductance)))


def record_check(freq, density, record, sample_s=SAMPLE_S):
    """Ratios of a record's rms to that of its density, over the whole band and from 10 kHz to 1 MHz."""
    band = (1e4, 1e6)
    expected = integrate_noise(freq, density, F_LOW, F_HIGH), integrate_noise(freq, density, *band)
    if not min(expected) > 0:
        raise MeasurementError("a seeded record stands for a density with no noise in its band")
    bins, measured = record_density(record, sample_s)
    return float(np.std(record)) / expected[0], integrate_noise(bins[1:], measured[1:], *band) / expected[1]


def estimate(header, netlist, folder, vdd, temperature_c, electrode=ELECTRODE, seeds=SEEDS):
    folder = Path(folder)
    for path in (header, netlist, electrode):
        if not Path(path).is_file():
            raise ReleaseError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("transfer_*.txt"), *folder.glob("release*.txt"), *folder.glob("*_noise.txt")]:
        stale.unlink(missing_ok=True)
    kelvin = temperature_c + ZERO_CELSIUS
    figures = {}

    # Settle-mode noise and its breakdown
    log = _run(folder, "settle_noise", noise_deck(header, netlist, electrode, temperature_c), temperature_c, vdd)
    g_settle = printed(log, "g_settle_s")
    c2 = printed(log, "c2_f")
    out_recording = printed(log, "out_recording_v")
    freq, shares, frozen_mv, densities, switch = settle_noise(folder, settle_switches(netlist))
    print("settle-mode noise at the charge probe, 100 Hz to 100 MHz, share of power by group:")
    for group, share in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"  {group:<18} {100 * share:6.2f} %")
        figures[f"share_{group}_pct"] = 100 * share
    unseeded = unseeded_share(shares)
    print(f"  no seeded source stands for {100 * unseeded:.2f} % (at most {100 * UNSEEDED_MAX:g} %)")
    figures["share_unseeded_pct"] = 100 * unseeded
    if unseeded > UNSEEDED_MAX:
        raise ReleaseError(f"{100 * unseeded:.2f} % of the settle-mode noise power has no seeded source, "
                           f"more than {100 * UNSEEDED_MAX:g} %")
    figures["release_frozen_3sigma_mv"] = frozen_mv
    for band, suffix in (((F_LOW, F_HIGH), ""), ((F_LOW, RECORDING_HZ), "_inband")):
        vref = vref_noise_uvrms(folder, band)
        print(f"reference noise at vref, {band[0]:g} Hz to {band[1]:.3g} Hz: {vref['vref_settle_uvrms']:.1f} uVrms "
              f"with the precharge closed, {vref['vref_record_uvrms']:.1f} uVrms open as while releasing")
        figures.update({name.replace("_uvrms", f"{suffix}_uvrms"): value for name, value in vref.items()})
    scales = (switch_scale(freq, switch["m"], g_settle, kelvin), switch_scale(freq, switch["p"], g_settle, kelvin))
    figures["switch_noise_scale"] = max(scales)
    figures["c2_ff"] = c2 * 1e15

    # Seeded records, checked against the densities they stand for
    times = np.arange(int(round(T_END / SAMPLE_S)) + 2) * SAMPLE_S
    flat = np.ones_like(freq)
    records = {}
    for seed in seeds:
        shaped = {"reference": shaped_noise(freq, densities["reference"], (seed, 1)),
                  "ota": shaped_noise(freq, densities["ota"], (seed, 2)),
                  "copy": shaped_noise(freq, densities["copy"], (seed, 5)),
                  "white_m": shaped_noise(freq, flat, (seed, 3)),
                  "white_p": shaped_noise(freq, flat, (seed, 4)),
                  "electrode_p": shaped_noise(freq, densities["electrode_p"], (seed, 6)),
                  "electrode_n": shaped_noise(freq, densities["electrode_n"], (seed, 7))}
        records[seed] = shaped
    checks = {name: record_check(freq, densities.get(name, flat), records[seeds[0]][name])
              for name in records[seeds[0]]}
    for name, (whole, band) in checks.items():
        print(f"record {name} of seed {seeds[0]}: rms against its density {whole:.3f} in the whole band, "
              f"{band:.3f} from 10 kHz to 1 MHz")
        figures[f"record_ratio_{name}"] = whole
    if any(abs(ratio - 1) > 0.1 for pair in checks.values() for ratio in pair):
        raise ReleaseError("a seeded record misses its density by more than 10 %")

    # Noiseless release
    quiet = {name: "dc 0" for name in ("reference", "ota", "copy", "white_m", "white_p", "electrode_p", "electrode_n")}
    run_folder = folder / "quiet"
    _run(run_folder, "release", transient_deck(header, netlist, electrode, temperature_c, scales, quiet, True),
         temperature_c, vdd)
    sweep = read_wrdata(run_folder / "release.txt")
    figures.update(release_checks(sweep, c2, out_recording))
    quiet = (sweep.scale, np.real(sweep.vector("v(out)")))

    # Seeded releases, window from the settle-mode operating point
    errors = []
    for seed in seeds:
        sources = {}
        for name, record in records[seed].items():
            sources[name] = pwl(times, settled_start(record, times.size))
        run_folder = folder / f"seed_{seed}"
        _run(run_folder, "release", transient_deck(header, netlist, electrode, temperature_c, scales, sources, False),
             temperature_c, vdd)
        sweep = read_wrdata(run_folder / "release.txt")
        error = output_error(sweep.scale, np.real(sweep.vector("v(out)")), *quiet, ERROR_WINDOW)
        errors.append(error)
        print(f"seed {seed}: output error {error * 1e3:+.3f} mV", flush=True)
    figures["release_noise_mean_mv"] = float(np.mean(errors)) * 1e3
    figures["release_noise_3sigma_mv"] = three_sigma(errors) * 1e3
    figures["release_error_total_mv"] = error_total(figures["release_step_mv"], figures["release_noise_3sigma_mv"])
    figures["seeds"] = len(errors)
    return figures


def mean_over(t, values, start, stop, points=101):
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the record")
    return float(np.mean(np.interp(np.linspace(start, stop, points), t, values)))


def settled_step(t, out, out_recording, window=ERROR_WINDOW):
    """The noiseless output against the recording operating point over window, after the record edge, in V."""
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    if t.shape != out.shape or t.ndim != 1 or t.size < 2:
        raise MeasurementError("time and output records differ in shape")
    if not (np.all(np.isfinite(out)) and math.isfinite(out_recording)):
        raise MeasurementError("the output or its recording operating point is not a number")
    return mean_over(t, out, *window) - out_recording


def error_total(step_mv, noise_mv):
    """Worst release error: the noiseless step of either sign plus the noise's three sigma."""
    if not (math.isfinite(step_mv) and math.isfinite(noise_mv) and noise_mv >= 0):
        raise MeasurementError(f"a step of {step_mv} mV and a noise of {noise_mv} mV give no total")
    return abs(step_mv) + noise_mv


def release_checks(sweep, c2, out_recording):
    """Switch resistance against time, the noiseless step and vref's disturbance."""
    t = sweep.scale
    conductance = np.real(sweep.vector("v(conductance)")) * 1e-6
    gate = np.real(sweep.vector("v(xsw.gate)"))
    vref = np.real(sweep.vector("v(vref)"))
    out = np.real(sweep.vector("v(out)"))
    # Average the conductance over 1 us, because the sense copies' currents alternate from
    # one time step to the next by picoamperes, and stop 50 ns before record rises
    centres = T_RELEASE + np.arange(2e-6, T_RELEASING - 0.5e-6 + 1e-9, 0.5e-6)
    conductance = np.array([mean_over(t, conductance, centre - 0.5e-6, min(centre + 0.5e-6, RELEASE_STOP))
                            for centre in centres])
    if np.any(conductance <= 0):
        raise MeasurementError("no switch conductance while releasing")
    ratio = c2 / (conductance * (centres - T_RELEASE))
    end = 1 / conductance[-1]
    if np.interp(T_END, t, gate) > 0.1:
        raise MeasurementError("the gate line is not pulled down after record rises")
    before = np.interp(T_RELEASE - 0.5e-6, t, vref)
    window = (t >= T_RELEASE) & (t <= T_END)
    return {
        "r_release_end_mohm": end / 1e6,
        "rc2_over_t_max": float(np.max(ratio)),
        "rc2_over_t_min": float(np.min(ratio)),
        "release_step_mv": settled_step(t, out, out_recording) * 1e3,
        "release_out_peak_mv": float(np.max(np.abs(out[window] - out_recording))) * 1e3,
        "vref_disturbance_mv": float(np.max(np.abs(vref[window] - before))) * 1e3,
    }


# Command line

def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ReleaseError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    print("release_noise_3sigma_mv is an estimate: seeded sources sized from settle-mode .noise, "
          f"{figures['seeds']:g} seeds, {F_LOW:g} Hz to {F_HIGH:.3g} Hz")
    print("release_error_total_mv adds the noiseless run's settled step, of either sign, to that estimate")
    return 0


def _signoff_mode(arguments):
    vdd, temp = signoff_conditions(ReleaseError)
    print(f"release noise at {os.environ.get('SIGNOFF_CORNER', '?')}: {vdd:g} V, {temp:g} C", flush=True)
    return report(estimate(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                           vdd, temp, arguments.electrode, SEEDS[:arguments.seeds]))


def _corner_mode(arguments):
    corner, folder, header, netlist = corner_files(arguments.corner, arguments.out or f"build/release/{arguments.corner}",
                                                   cells_netlist("."))
    print(f"release noise at {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C", flush=True)
    return report(estimate(header, netlist, folder, corner.vdd, corner.temp, arguments.electrode,
                           SEEDS[:arguments.seeds]))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m singlespike.release",
        description="Estimate the output error that noise leaves on the summing nodes when the settle switches "
                    "release. With no --corner the corner comes from signoff's SIGNOFF_* variables.")
    parser.add_argument("--corner", help="corner of the limits file (ss_hot) or a process (tt ss ff sf fs)")
    parser.add_argument("--electrode", default=str(ELECTRODE), help=f"electrode model (default {ELECTRODE})")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), choices=range(2, len(SEEDS) + 1), metavar="N",
                        help=f"seeds to run, 2 to {len(SEEDS)} (default {len(SEEDS)})")
    parser.add_argument("--out", help="run folder (default build/release/CORNER)")
    arguments = parser.parse_args(argv)
    try:
        return _corner_mode(arguments) if arguments.corner else _signoff_mode(arguments)
    except (ReleaseError, MeasurementError, CornerError, OSError) as error:
        print(f"release: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
