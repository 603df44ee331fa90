"""Channel model tests."""

import math
import os
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from singlespike import model, trim
from singlespike.measure import BOLTZMANN, MeasurementError, transfer_corners
from singlespike.model import ModelError, Parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BLOCKS_LOG = CASES / "model_blocks.log"
BLOCKS_GARBLED = CASES / "model_blocks_garbled.log"
SWEEP_GARBLED = CASES / "model_sweep_garbled.txt"

TEMPERATURE_K = 300.0
FOUR_KT = 4 * BOLTZMANN * TEMPERATURE_K
BANDWIDTH = model.BAND_HZ[1] - model.BAND_HZ[0]


def quiet(**changes):
    """A channel with every noise source off, an ideal electrode and a wide band."""
    base = Parameters(
        temperature_k=TEMPERATURE_K, c1_f=20e-12, c2_f=200e-15, c_sum_f=20.5e-12, cin_f=2.0e-12,
        c_load_f=1e-15, c_buffer_f=0.0, c_ota_f=0.0, gm_s=1.0, a_ol=1e12,
        pseudo_g_s=1e-18, pseudo_noise_factor=0.0,
        ota_thermal_v2hz=0.0, ota_flicker_v2=0.0, ota_flicker_exponent=1.0,
        out_thermal_v2hz=0.0, out_flicker_v2=0.0, out_flicker_exponent=1.0,
        buffer_gain=1.0, electrode_rs_ohm=0.0, electrode_cdl_f=1.0, electrode_rct_ohm=1e30)
    return replace(base, **changes)


def ota_noise_gain(p):
    return (p.c_sum_f + p.cin_f) / p.c1_f


# Gain and poles

def test_midband_gain_with_infinite_loop_gain():
    assert model.midband_gain(21e-12, 200e-15, 2.5e-12, math.inf) == pytest.approx(105.0, rel=1e-12, abs=0)
    assert 20 * math.log10(model.midband_gain(21e-12, 200e-15, 0.0, math.inf)) == pytest.approx(40.424, abs=1e-3)


def test_midband_gain_with_finite_loop_gain():
    # Feedback factor 1/10 and A_OL 100 give T = 10, so 9 * 10 / 11
    assert model.midband_gain(9.0, 1.0, 0.0, 100.0) == pytest.approx(90 / 11, rel=1e-12, abs=0)
    assert model.midband_gain(8.0, 1.0, 1.0, 100.0) == pytest.approx(8 * 10 / 11, rel=1e-12, abs=0)


def test_poles():
    assert model.low_pole_hz(1e-10, 200e-15) == pytest.approx(79.5775, rel=1e-5, abs=0)
    assert model.high_pole_hz(0.01, 25e-6, 2e-12) == pytest.approx(19894.4, rel=1e-5, abs=0)


def test_output_capacitance_has_c2_in_series():
    p = quiet(c1_f=4e-12, c2_f=1e-12, c_sum_f=5e-12, cin_f=0.0, c_load_f=2e-12, c_buffer_f=0.1e-12, c_ota_f=0.05e-12)
    assert model.output_capacitance(p) == pytest.approx(2.15e-12 + 0.8e-12, rel=1e-12, abs=0)


def test_transfer_reduces_to_midband_gain():
    p = quiet(a_ol=1000.0, buffer_gain=0.5)
    gain = model.transfer(np.array([1e3]), p)[0]
    expected = 0.5 * model.midband_gain(p.c1_f, p.c2_f, p.c_sum_f - p.c1_f - p.c2_f + p.cin_f, p.a_ol)
    assert abs(gain) == pytest.approx(expected, rel=1e-4, abs=0)

    # Check that in_p drives the inverting side
    assert abs(np.angle(gain, deg=True)) == pytest.approx(180.0, abs=0.1)


def test_transfer_corners_follow_the_poles():
    c_out = 1e-12
    p = quiet(pseudo_g_s=2 * math.pi * 10.0 * 200e-15, gm_s=1e-3, c_load_f=c_out)
    beta = model.feedback_factor(p)
    f = np.geomspace(0.1, 1e8, 2001)
    corners = transfer_corners(f, model.transfer(f, p))
    assert corners.fl_hz == pytest.approx(10.0, rel=0.01)
    assert corners.fh_hz == pytest.approx(model.high_pole_hz(beta, p.gm_s, model.output_capacitance(p)), rel=0.01)
    assert corners.gain_db == pytest.approx(20 * math.log10(p.c1_f / p.c2_f), abs=0.01)


def test_electrode_divider_against_c1():
    p = quiet(electrode_rs_ohm=model.ELECTRODE_RS, electrode_cdl_f=model.ELECTRODE_CDL,
              electrode_rct_ohm=model.ELECTRODE_RCT, c1_f=21e-12)
    divider = abs(model.electrode_divider(np.array([1e3]), p)[0])
    assert divider == pytest.approx(1e-9 / (1e-9 + 21e-12), rel=1e-4, abs=0)


# Noise

def test_white_ota_noise():
    density = 40e-9
    p = quiet(ota_thermal_v2hz=density ** 2)
    expected = density * ota_noise_gain(p) * math.sqrt(BANDWIDTH)
    assert model.noise_breakdown(p)["ota_thermal"] == pytest.approx(expected, rel=1e-4, abs=0)
    assert model.input_noise_rms(p) == pytest.approx(expected, rel=1e-4, abs=0)


def test_flicker_ota_noise():
    coefficient = 1e-12
    p = quiet(ota_flicker_v2=coefficient, ota_flicker_exponent=1.0)
    expected = math.sqrt(coefficient * math.log(model.BAND_HZ[1] / model.BAND_HZ[0])) * ota_noise_gain(p)
    assert model.input_noise_rms(p) == pytest.approx(expected, rel=1e-4, abs=0)


def test_pseudo_resistor_noise_refers_through_c1():
    conductance = 1e-10
    p = quiet(pseudo_g_s=conductance, pseudo_noise_factor=0.5)
    power = 2 * 0.5 * FOUR_KT * conductance / (2 * math.pi * p.c1_f) ** 2 * (1 / model.BAND_HZ[0] - 1 / model.BAND_HZ[1])
    assert model.input_noise_rms(p) == pytest.approx(math.sqrt(power), rel=1e-3, abs=0)

    # Check that C2 only sets the shaping, not the input-referred level
    assert model.input_noise_rms(replace(p, c2_f=400e-15)) == pytest.approx(math.sqrt(power), rel=1e-3, abs=0)


def test_output_noise_refers_through_the_gain():
    density = 1e-6
    p = quiet(out_thermal_v2hz=density ** 2)
    expected = density * p.c2_f / p.c1_f * math.sqrt(BANDWIDTH)
    assert model.input_noise_rms(p) == pytest.approx(expected, rel=1e-4, abs=0)


def test_electrode_noise():
    p = quiet(electrode_rs_ohm=model.ELECTRODE_RS, electrode_cdl_f=model.ELECTRODE_CDL,
              electrode_rct_ohm=model.ELECTRODE_RCT)
    tau = model.ELECTRODE_RCT * model.ELECTRODE_CDL
    shunt = (math.atan(2 * math.pi * model.BAND_HZ[1] * tau) - math.atan(2 * math.pi * model.BAND_HZ[0] * tau)) \
        / (2 * math.pi * model.ELECTRODE_CDL)
    power = 2 * FOUR_KT * (model.ELECTRODE_RS * BANDWIDTH + shunt)
    assert model.noise_breakdown(p)["electrodes"] == pytest.approx(math.sqrt(power), rel=1e-3, abs=0)


def test_noise_terms_add_in_power():
    p = quiet(ota_thermal_v2hz=(40e-9) ** 2, pseudo_g_s=1e-10, pseudo_noise_factor=0.6, out_thermal_v2hz=1e-12)
    parts = model.noise_breakdown(p)
    assert model.input_noise_rms(p) == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())), rel=1e-3, abs=0)


# Low corner against code

def test_conductance_follows_code_plus_one():
    assert model.conductance_at_code(8, 9e-10) == pytest.approx(9e-10, abs=0)
    assert model.conductance_at_code(0, 9e-10) == pytest.approx(1e-10, abs=0)
    assert model.conductance_at_code(15, 9e-10) == pytest.approx(16e-10, abs=0)


def test_low_corner_against_code():
    c2 = 200e-15
    p = quiet(pseudo_g_s=2 * math.pi * 120.0 * c2, c2_f=c2)
    assert model.low_corner_at_code(8, p) == pytest.approx(120.0)
    assert model.low_corner_at_code(0, p) == pytest.approx(120.0 / 9)
    assert model.low_corner_at_code(15, p) / model.low_corner_at_code(0, p) == pytest.approx(16.0)

    # A measured conductance takes precedence over the law
    measured = replace(p, pseudo_g_by_code={0: 2 * math.pi * 20.0 * c2})
    assert model.low_corner_at_code(0, measured) == pytest.approx(20.0)


# Wake-up settling

def test_release_settling():
    conductance, c2 = 1e-10, 200e-15
    tau = c2 / conductance
    assert model.release_settling_s(20e-3, 5e-3, conductance, c2) == pytest.approx(tau * math.log(4))
    assert model.release_settling_s(-20e-3, 5e-3, conductance, c2) == pytest.approx(tau * math.log(4))
    assert model.release_settling_s(3e-3, 5e-3, conductance, c2) == 0.0
    with pytest.raises(ModelError):
        model.release_settling_s(3e-3, 0.0, conductance, c2)


def test_wake_time_adds_the_sequence():
    p = quiet(pseudo_g_s=1e-10, c2_f=200e-15)
    sequence = (model.SYNC_CYCLES + model.START_CYCLES + model.SETTLE_CYCLES) / model.CLOCK_HZ
    assert model.wake_time_s(p, charge_c=0.4e-15) == pytest.approx(sequence)
    assert model.wake_time_s(p, charge_c=4e-15) == pytest.approx(sequence + 2e-3 * math.log(4))


# Flicker fit

def test_fit_recovers_white_and_flicker():
    f = np.geomspace(1.0, 1e5, 101)
    density = (40e-9) ** 2 + 1e-12 / f ** 0.9
    white, flicker, exponent, error = model.fit_flicker(f, density)
    assert white == pytest.approx((40e-9) ** 2, rel=1e-3, abs=0)
    assert flicker == pytest.approx(1e-12, rel=1e-3, abs=0)
    assert exponent == pytest.approx(0.9)
    assert error < 1e-6


def test_fit_rejects_a_bad_density():
    f = np.geomspace(1.0, 1e5, 101)
    with pytest.raises(ModelError):
        model.fit_flicker(f, np.zeros_like(f))
    with pytest.raises(ModelError):
        model.fit_flicker(f[:3], np.ones(3))


# Block-run files

def test_read_values():
    values = model.read_values(BLOCKS_LOG, model.OP_VALUES)
    assert values["ota_gm"] == pytest.approx(2.508586e-05, abs=0)
    assert values["ota_cgg"] == pytest.approx(2.526313e-12, abs=0)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.read_values(tmp_path / "blocks.log", model.OP_VALUES)
    with pytest.raises(ModelError, match="garbled"):
        model.read_values(BLOCKS_GARBLED, model.OP_VALUES)
    with pytest.raises(ModelError, match="0 times"):
        model.read_values(BLOCKS_LOG, ("ota_gds",))

    # A value printed twice is ambiguous
    twice = tmp_path / "twice.log"
    twice.write_text(BLOCKS_LOG.read_text() + "ota_gm = 3e-05\n")
    with pytest.raises(ModelError, match="2 times"):
        model.read_values(twice, model.OP_VALUES)


def test_missing_block_runs_fail(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.extract_parameters(tmp_path, 27.0)
    shutil.copy(BLOCKS_LOG, tmp_path / "blocks.log")
    with pytest.raises(MeasurementError, match="no such file"):
        model.extract_parameters(tmp_path, 27.0)


def test_garbled_sweep_fails(tmp_path):
    shutil.copy(BLOCKS_LOG, tmp_path / "blocks.log")
    shutil.copy(SWEEP_GARBLED, tmp_path / "ota_ac.txt")
    with pytest.raises(MeasurementError, match="garbled"):
        model.extract_parameters(tmp_path, 27.0)


# Command

def test_command_needs_a_corner(monkeypatch, capsys):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert model.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch, capsys):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice or PDK_ROOT is missing")

    # Give the decks a netlist without the cells
    header = tmp_path / "header.spice"
    header.write_text(trim.build_header(trim.resolve_corner("tt", ROOT)))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "run",
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.chdir(ROOT)
    assert model.main([]) == 1
    assert "blocks.sp failed" in capsys.readouterr().err
