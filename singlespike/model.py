"""Signal-path model of the channel."""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from singlespike.measure import BOLTZMANN, ZERO_CELSIUS, MeasurementError, integrate_noise, read_wrdata, transfer_corners
from singlespike import spice
from singlespike.trim import (DEFAULT_CODE, TrimError, cells_netlist, code_bits, corner_files,
                              signoff_conditions)

BAND_HZ = (100.0, 7000.0)
MID_BAND_HZ = 1e3
FIXTURE = Path("benches/fixture.spice")
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
RUN_TIMEOUT_S = 600

# Bench electrode; each input has one, and its own pseudo-resistor
ELECTRODE_RS = 10e3
ELECTRODE_CDL = 1e-9
ELECTRODE_RCT = 100e6
SIDES = 2

# Wake-up sequence at the benches' 1 MHz clock
CLOCK_HZ = 1e6
SYNC_CYCLES = 3
START_CYCLES = 24
SETTLE_CYCLES = 72
WAKE_TOLERANCE_V = 5e-3
RELEASE_CHARGE_C = 0.4e-15

# Block-run sweeps and the points that the parameters are read at
SWEEP = "dec 20 1 100k"
CHANNEL_AC = "ac dec 20 1 1meg"
CHANNEL_NOISE = "noise v(out) vsig dec 20 10 100k"
LOW_HZ = 10.0
CAP_HZ = 1e3
ROLL_OFF_HZ = 10e3
PSEUDO_NOISE_HZ = (30.0, 300.0)
FIT_HZ = (10.0, 20e3)
FIT_EXPONENTS = np.round(np.arange(0.5, 1.5001, 0.01), 2)
MODEL_POINTS = 2000

# Operating-point values that the model reads
OP_VALUES = ("ota_gm", "ota_cgg")

# Nodes of the block runs held at their recording DC level
HELD_AT_VREF = ("vfb_out", "vfb_vref", "vfl_out", "vfl_vref")

# Files that the runs write
OUTPUTS = ("ota_ac.txt", "ota_noise.txt", "buffer_ac.txt", "vref_noise.txt", "buffer_noise.txt", "feedback_sum.txt",
           "feedback_out.txt", "pseudo_noise.txt", "channel_ac.txt", "channel_noise.txt")

# Codes whose conductance is measured; each costs two operating points of the bias blocks
SWEPT_CODES = (0, 4, 8, 12, 15)


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    temperature_k: float
    c1_f: float
    c2_f: float
    c_sum_f: float
    cin_f: float
    c_load_f: float
    c_buffer_f: float
    c_ota_f: float
    gm_s: float
    a_ol: float
    pseudo_g_s: float
    pseudo_noise_factor: float
    ota_thermal_v2hz: float
    ota_flicker_v2: float
    ota_flicker_exponent: float
    out_thermal_v2hz: float
    out_flicker_v2: float
    out_flicker_exponent: float
    buffer_gain: float
    pseudo_g_by_code: dict = field(default_factory=dict)
    electrode_rs_ohm: float = ELECTRODE_RS
    electrode_cdl_f: float = ELECTRODE_CDL
    electrode_rct_ohm: float = ELECTRODE_RCT


# Gain and poles

def midband_gain(c1, c2, cin, a_ol):
    """C1/C2 scaled by T/(1+T), with the feedback factor C2/(C1+C2+Cin)."""
    if math.isinf(a_ol):
        return c1 / c2
    loop_gain = a_ol * c2 / (c1 + c2 + cin)
    return c1 / c2 * loop_gain / (1 + loop_gain)


def low_pole_hz(conductance, c2):
    return conductance / (2 * math.pi * c2)


def high_pole_hz(beta, gm, c_out):
    return beta * gm / (2 * math.pi * c_out)


def feedback_factor(p):
    return p.c2_f / (p.c_sum_f + p.cin_f)


def output_capacitance(p):
    """Load at the OTA output, with C2 in series with the summing node."""
    return p.c_load_f + p.c_buffer_f + p.c_ota_f + p.c2_f * (1 - feedback_factor(p))


def electrode_impedance(f, p):
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return p.electrode_rs_ohm + 1 / (1 / p.electrode_rct_ohm + 1j * omega * p.electrode_cdl_f)


def electrode_divider(f, p):
    """Share of the tissue signal that reaches C1, whose far plate is a virtual ground."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / (1 + 1j * omega * p.c1_f * electrode_impedance(f, p))


def _admittances(f, p):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    input_branch = s * p.c1_f
    feedback = p.pseudo_g_s + s * p.c2_f
    summing_node = p.pseudo_g_s + s * (p.c_sum_f + p.cin_f)
    return input_branch, feedback, summing_node


def open_loop_gain(f, p):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return p.a_ol / (1 + s * p.a_ol * output_capacitance(p) / p.gm_s)


def amplifier_gain(f, p):
    """From the in_p pin to the OTA output: -(Y1/Yfb) T/(1+T)."""
    input_branch, feedback, summing_node = _admittances(f, p)
    loop_gain = open_loop_gain(f, p) * feedback / summing_node
    return -input_branch / feedback * loop_gain / (1 + loop_gain)


def transfer(f, p):
    """From the tissue node to the buffered output."""
    return electrode_divider(f, p) * amplifier_gain(f, p) * p.buffer_gain


# Low corner against code

def conductance_at_code(code, conductance_default, default_code=DEFAULT_CODE):
    """pseudo_bias scales the replica current with code + 1, and the pseudo-resistors follow it."""
    return conductance_default * (code + 1) / (default_code + 1)


def low_corner_at_code(code, p):
    conductance = p.pseudo_g_by_code.get(code)
    if conductance is None:
        conductance = conductance_at_code(code, p.pseudo_g_s)
    return low_pole_hz(conductance, p.c2_f)


# Input-referred noise

def output_density(f, p):
    """Reference and buffer noise at the OTA output, where vref passes at unity gain."""
    f = np.asarray(f, dtype=float)
    return p.out_thermal_v2hz + p.out_flicker_v2 / f ** p.out_flicker_exponent


def noise_terms(f, p):
    """Input-referred densities in V^2/Hz at the tissue node, by source."""
    f = np.asarray(f, dtype=float)
    input_branch, feedback, summing_node = _admittances(f, p)
    divider = np.abs(electrode_divider(f, p)) ** 2
    four_kt = 4 * BOLTZMANN * p.temperature_k

    # Scale the OTA's own noise by (C1+C2+Cin)/C1
    # With both summing nodes on equal capacitance the pair loads the differential input by
    # exactly its cgg, although its sources follow half of the swing.
    ota_gain = np.abs(summing_node / input_branch) ** 2 / divider
    ota_thermal = p.ota_thermal_v2hz * ota_gain
    ota_flicker = p.ota_flicker_v2 / f ** p.ota_flicker_exponent * ota_gain

    # Refer the pseudo-resistor current through C1
    # Its current reaches the output shaped by C2 and the gain C1/C2 divides it back.
    pseudo = SIDES * p.pseudo_noise_factor * four_kt * p.pseudo_g_s / np.abs(input_branch) ** 2 / divider

    # Refer output noise through the whole gain
    reference = output_density(f, p) * np.abs(feedback / input_branch) ** 2 / divider

    electrodes = SIDES * four_kt * np.real(electrode_impedance(f, p))
    return {
        "ota_thermal": ota_thermal,
        "ota_flicker": ota_flicker,
        "pseudo": pseudo,
        "reference_buffer": reference,
        "electrodes": electrodes,
    }


def band_rms(density_v2, band=BAND_HZ, points=MODEL_POINTS):
    """Integrated rms of a density function in V^2/Hz over the band."""
    f = np.geomspace(band[0], band[1], points)
    return integrate_noise(f, np.sqrt(density_v2(f)), band[0], band[1])


def input_noise_rms(p, band=BAND_HZ):
    return band_rms(lambda f: sum(noise_terms(f, p).values()), band)


def noise_breakdown(p, band=BAND_HZ):
    return {name: band_rms(lambda f, name=name: noise_terms(f, p)[name], band) for name in noise_terms(band[0], p)}


# Wake-up settling

def release_settling_s(error_v, tolerance_v, conductance, c2):
    """Time for a release error at the output to decay into the tolerance with R C2."""
    if tolerance_v <= 0:
        raise ModelError("the settling tolerance must be positive")
    if abs(error_v) <= tolerance_v:
        return 0.0
    return c2 / conductance * math.log(abs(error_v) / tolerance_v)


def wake_time_s(p, charge_c=RELEASE_CHARGE_C, settle_cycles=SETTLE_CYCLES, clock_hz=CLOCK_HZ):
    sequence = (SYNC_CYCLES + START_CYCLES + settle_cycles) / clock_hz
    return sequence + release_settling_s(charge_c / p.c2_f, WAKE_TOLERANCE_V, p.pseudo_g_s, p.c2_f)


# Flicker fit

def fit_flicker(f, density_v2, band=FIT_HZ, exponents=FIT_EXPONENTS):
    """Fit white + K / f^alpha to a density in V^2/Hz, in relative error, over the band."""
    f = np.asarray(f, dtype=float)
    density_v2 = np.asarray(density_v2, dtype=float)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"fewer than four points between {band[0]:g} and {band[1]:g} Hz to fit")
    f, density_v2 = f[inside], density_v2[inside]
    if np.any(density_v2 <= 0) or not np.all(np.isfinite(density_v2)):
        raise ModelError("the density to fit is not positive everywhere")

    # Solve the two linear terms for every exponent
    best = None
    for exponent in exponents:
        rows = np.column_stack((1 / density_v2, f ** -exponent / density_v2))
        (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)
        if white < 0 or flicker < 0:
            continue
        error = float(np.max(np.abs((white + flicker * f ** -exponent) / density_v2 - 1)))
        if best is None or error < best[3]:
            best = (float(white), float(flicker), float(exponent), error)
    if best is None:
        raise ModelError("no white plus 1/f fit with positive terms")
    return best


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


def _point(sweep, name, frequency):
    index = int(np.argmin(np.abs(np.log(sweep.scale / frequency))))
    if abs(sweep.scale[index] / frequency - 1) > 0.01:
        raise ModelError(f"the sweep has no point at {frequency:g} Hz")
    return complex(sweep.vector(name)[index])


def _same_points(first, second):
    if first.scale.shape != second.scale.shape or not np.allclose(first.scale, second.scale, rtol=1e-9):
        raise ModelError("an AC sweep and a noise sweep do not share their points")


def _fit_range(f, density_v2, name):
    white, flicker, exponent, error = fit_flicker(f, density_v2)
    print(f"fitted {name}: {math.sqrt(white) * 1e9:.4g} nV/rtHz white, 1/f^{exponent:g}, "
          f"worst point {100 * error:.2g} % off", flush=True)
    return white, flicker, exponent


def extract_parameters(folder, temperature_c):
    """Parameters of the model from the block runs in folder."""
    folder = Path(folder)
    op = read_values(folder / "blocks.log", OP_VALUES)
    ota_ac = read_wrdata(folder / "ota_ac.txt")
    ota_noise = read_wrdata(folder / "ota_noise.txt")
    buffer_ac = read_wrdata(folder / "buffer_ac.txt")
    vref_noise = read_wrdata(folder / "vref_noise.txt")
    buffer_noise = read_wrdata(folder / "buffer_noise.txt")
    summing = read_wrdata(folder / "feedback_sum.txt")
    reverse = read_wrdata(folder / "feedback_out.txt")
    pseudo_noise = read_wrdata(folder / "pseudo_noise.txt")
    for first, second in ((ota_ac, ota_noise), (buffer_ac, buffer_noise), (buffer_ac, vref_noise), (summing, pseudo_noise)):
        _same_points(first, second)

    # Read the OTA
    gm = op["ota_gm"]
    a_ol = abs(_point(ota_ac, "aol", LOW_HZ))
    inverse = 1 / _point(ota_ac, "aol", ROLL_OFF_HZ)
    c_ota = gm * inverse.imag / (2 * math.pi * ROLL_OFF_HZ)
    if not (gm > 0 and a_ol > 1 and c_ota > 0):
        raise ModelError(f"the OTA run gives gm {gm:g} S, A_OL {a_ol:g} and an output capacitance of {c_ota:g} F")
    ota = _fit_range(ota_noise.scale, np.real(ota_noise.vector("inoise_spectrum")) ** 2, "OTA input noise")

    # Read the buffer and the output-side noise
    buffer_gain = abs(_point(buffer_ac, "buffer_gain", CAP_HZ))
    c_buffer = _point(buffer_ac, "buffer_in", CAP_HZ).imag / (2 * math.pi * CAP_HZ)
    gain = np.abs(buffer_ac.vector("buffer_gain"))
    output = np.real(vref_noise.vector("onoise_spectrum")) ** 2 + np.real(buffer_noise.vector("onoise_spectrum")) ** 2 / gain ** 2
    out = _fit_range(vref_noise.scale, output, "reference and buffer noise")

    # Read the feedback network
    omega = 2 * math.pi * CAP_HZ
    c1 = _point(summing, "input_branch", CAP_HZ).imag / omega
    c_sum = _point(summing, "summing_node", CAP_HZ).imag / omega
    c2 = _point(reverse, "feedback", CAP_HZ).imag / omega
    c_load = _point(reverse, "output_node", CAP_HZ).imag / omega - c2
    conductance = _point(reverse, "feedback", LOW_HZ).real
    if not (c1 > 0 and c2 > 0 and c_sum > c1 + c2 and c_load > 0 and conductance > 0):
        raise ModelError(f"the feedback run gives C1 {c1:g} F, C2 {c2:g} F, summing node {c_sum:g} F, "
                         f"load {c_load:g} F and G {conductance:g} S")

    # Take the pseudo-resistor current noise from both floating summing nodes
    f = pseudo_noise.scale
    inside = (f >= PSEUDO_NOISE_HZ[0]) & (f <= PSEUDO_NOISE_HZ[1])
    current = np.real(pseudo_noise.vector("onoise_spectrum")) ** 2 * np.abs(summing.vector("summing_node")) ** 2 / SIDES
    temperature_k = temperature_c + ZERO_CELSIUS
    noise_factor = float(np.mean(current[inside])) / (4 * BOLTZMANN * temperature_k * conductance)

    # Read the conductance at every code
    by_code = {}
    for code in SWEPT_CODES:
        sweep = read_wrdata(folder / f"pseudo_{code}.txt")
        by_code[code] = _point(sweep, "feedback", LOW_HZ).real
        if not by_code[code] > 0:
            raise ModelError(f"code {code} gives a pseudo-resistor conductance of {by_code[code]:g} S")

    return Parameters(
        temperature_k=temperature_k, c1_f=c1, c2_f=c2, c_sum_f=c_sum, cin_f=op["ota_cgg"],
        c_load_f=c_load, c_buffer_f=c_buffer, c_ota_f=c_ota, gm_s=gm, a_ol=a_ol,
        pseudo_g_s=conductance, pseudo_noise_factor=noise_factor,
        ota_thermal_v2hz=ota[0], ota_flicker_v2=ota[1], ota_flicker_exponent=ota[2],
        out_thermal_v2hz=out[0], out_flicker_v2=out[1], out_flicker_exponent=out[2],
        buffer_gain=buffer_gain, pseudo_g_by_code=by_code)


# Decks

def _pins(vdd, suffix, code=DEFAULT_CODE):
    bits = code_bits(code)
    return [
        f"ven en{suffix} 0 {{vdd}}",
        f"vset set{suffix} 0 0",
        f"vrec rec{suffix} 0 {{vdd}}",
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
        "xref vdd 0 en set rec i2 i1 i0 iota ibuf ips vref vwell reference",
        "xps vdd 0 en ips f3 f2 f1 f0 vref vwell vgps pseudo_bias",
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
        f".include {Path(fixture).resolve()}",
        "",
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


def _run(folder, name, text, temperature_c, timeout=RUN_TIMEOUT_S):
    start = time.monotonic()
    log, problems = spice.run(folder, name, text, timeout, ModelError)
    if problems:
        raise ModelError(f"{name}.sp failed: {problems[0]}")

    spice.check_temperature(log, temperature_c, f"{name}.sp", ModelError)
    print(f"{name}.sp took {time.monotonic() - start:.1f} s", flush=True)
    return log


# Model against transistors

@dataclass
class Comparison:
    parameters: Parameters
    model: dict
    transistors: dict
    breakdown: dict


def compare(header, netlist, folder, vdd, temperature_c, fixture=FIXTURE):
    folder = Path(folder)
    for path in (header, netlist, fixture):
        if not Path(path).is_file():
            raise ModelError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*(folder / name for name in OUTPUTS), *folder.glob("pseudo_*.txt")]:
        stale.unlink(missing_ok=True)

    # Run the blocks and the channel
    log = _run(folder, "blocks", blocks_deck(header, netlist, vdd), temperature_c)
    supply = read_values(folder / "blocks.log", ("vdd_v",))["vdd_v"]
    if abs(supply - vdd) > 1e-6 * vdd:
        raise ModelError(f"the block runs ran at {supply:.4g} V, not {vdd:g} V")
    if log.count("model_code") != len(SWEPT_CODES):
        raise ModelError("the code sweep of the block runs is incomplete")
    _run(folder, "channel", channel_deck(header, netlist, fixture, vdd), temperature_c)

    # Build the model
    parameters = extract_parameters(folder, temperature_c)
    f = np.geomspace(1.0, 1e6, 1201)
    corners = transfer_corners(f, transfer(f, parameters))
    model = {
        "vn_uvrms": input_noise_rms(parameters) * 1e6,
        "gain_db": corners.gain_db,
        "fl_hz": corners.fl_hz,
        "fh_hz": corners.fh_hz,
    }

    # Measure the transistors
    ac = read_wrdata(folder / "channel_ac.txt")
    noise = read_wrdata(folder / "channel_noise.txt")
    measured = transfer_corners(ac.scale, ac.vector("v(out)"))
    transistors = {
        "vn_uvrms": integrate_noise(noise.scale, np.real(noise.vector("inoise_spectrum")), *BAND_HZ) * 1e6,
        "gain_db": measured.gain_db,
        "fl_hz": measured.fl_hz,
        "fh_hz": measured.fh_hz,
    }
    breakdown = {name: value * 1e6 for name, value in noise_breakdown(parameters).items()}
    return Comparison(parameters, model, transistors, breakdown)


def report(result):
    p = result.parameters
    model, transistors = result.model, result.transistors
    beta = feedback_factor(p)

    # Print the extracted parameters
    figures = [
        ("gm_s", p.gm_s),
        ("a_ol_db", 20 * math.log10(p.a_ol)),
        ("c1_f", p.c1_f),
        ("c2_f", p.c2_f),
        ("c_sum_f", p.c_sum_f),
        ("cin_f", p.cin_f),
        ("c_out_f", output_capacitance(p)),
        ("feedback_factor", beta),
        ("buffer_gain", p.buffer_gain),
        ("pseudo_g_s", p.pseudo_g_s),
        ("pseudo_noise_factor", p.pseudo_noise_factor),
        ("ota_thermal_nv_rthz", math.sqrt(p.ota_thermal_v2hz) * 1e9),
        ("ota_thermal_factor", p.ota_thermal_v2hz * p.gm_s / (4 * BOLTZMANN * p.temperature_k)),
        ("ota_flicker_k_v2", p.ota_flicker_v2),
        ("ota_flicker_exponent", p.ota_flicker_exponent),
        ("ota_flicker_corner_hz", (p.ota_flicker_v2 / p.ota_thermal_v2hz) ** (1 / p.ota_flicker_exponent)),
        ("out_thermal_nv_rthz", math.sqrt(p.out_thermal_v2hz) * 1e9),
        ("out_flicker_k_v2", p.out_flicker_v2),
        ("out_flicker_exponent", p.out_flicker_exponent),
    ]

    # Print the model's own figures
    figures += [
        ("gain_midband_db", 20 * math.log10(midband_gain(p.c1_f, p.c2_f, p.c_sum_f - p.c1_f - p.c2_f + p.cin_f, p.a_ol))),
        ("fl_pole_hz", low_pole_hz(p.pseudo_g_s, p.c2_f)),
        ("fh_pole_hz", high_pole_hz(beta, p.gm_s, output_capacitance(p))),
        ("release_tau_ms", p.c2_f / p.pseudo_g_s * 1e3),
        ("t_wake_model_us", wake_time_s(p) * 1e6),
    ]
    figures += [(f"vn_{name}_uvrms", value) for name, value in result.breakdown.items()]
    for name in ("gain_db", "fl_hz", "fh_hz", "vn_uvrms"):
        stem, unit = name.rsplit("_", 1)
        figures += [(f"{stem}_model_{unit}", model[name]), (f"{stem}_transistor_{unit}", transistors[name])]
    figures.append(("noise_error_pct", 100 * abs(model["vn_uvrms"] - transistors["vn_uvrms"]) / transistors["vn_uvrms"]))
    for name, value in figures:
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")

    # Print the comparison table
    print()
    print(f"{'figure':<28}{'model':>12}{'transistors':>14}  unit")
    rows = (("gain at 1 kHz", "gain_db", "dB"), ("low -3 dB corner", "fl_hz", "Hz"),
            ("high -3 dB corner", "fh_hz", "Hz"), ("noise, 100 Hz to 7 kHz", "vn_uvrms", "uVrms"))
    for title, name, unit in rows:
        print(f"{title:<28}{model[name]:>12.4g}{transistors[name]:>14.4g}  {unit}")
    print()
    print(f"{'code':>4}  {'bits':>4}  {'f_L, measured G':>18}  {'f_L, code + 1 law':>18}")
    for code in sorted(p.pseudo_g_by_code):
        law = low_pole_hz(conductance_at_code(code, p.pseudo_g_s), p.c2_f)
        print(f"{code:>4}  {code_bits(code):>4}  {low_corner_at_code(code, p):>15.4g} Hz  {law:>15.4g} Hz")
    return 0


# Command line

def kit_netlist(root="."):
    """Cells of the configuration, with the kit's standard cells that the fixture drives pins through."""
    text = cells_netlist(root)
    if "sky130_fd_sc_hd.spice" not in text:
        kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
        if not kit.is_file():
            raise ModelError(f"{kit}: no such file")
        text += f".include {kit}\n"
    return text


def _signoff_mode(arguments):
    vdd, temp = signoff_conditions(ModelError)
    print(f"model at {os.environ.get('SIGNOFF_CORNER', '?')}: {vdd:g} V, {temp:g} C", flush=True)
    result = compare(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                     vdd, temp, arguments.fixture)
    return report(result)


def _corner_mode(arguments):
    corner, folder, header, netlist = corner_files(arguments.corner, arguments.out or f"build/model/{arguments.corner}",
                                                   kit_netlist("."))
    print(f"model at {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
          f"res {corner.res}, cap {corner.cap}", flush=True)
    result = compare(header, netlist, folder, corner.vdd, corner.temp, arguments.fixture)
    return report(result)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m singlespike.model",
        description="Extract the model's parameters from block runs, and compare the model with the "
                    "transistors. With no --corner the corner comes from signoff's SIGNOFF_* variables.")
    parser.add_argument("--corner", help="corner of the limits file (ss_hot) or a process (tt ss ff sf fs)")
    parser.add_argument("--fixture", default=str(FIXTURE), help=f"test fixture (default {FIXTURE})")
    parser.add_argument("--out", help="run folder (default build/model/CORNER)")
    arguments = parser.parse_args(argv)

    try:
        return _corner_mode(arguments) if arguments.corner else _signoff_mode(arguments)
    except (ModelError, MeasurementError, TrimError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
