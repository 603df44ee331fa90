"""Measurement tests."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from singlespike import measure
from singlespike.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def ngspice_sweep(count_per_decade=20, start=1.0, stop=200e3):
    # Same points as ngspice's "ac dec 20 1 200k"
    steps = int(math.floor(count_per_decade * math.log10(stop / start) + 1e-9))
    return start * 10 ** (np.arange(steps + 1) / count_per_decade)


def band_pass(freq, f_low, f_high, gain=100.0):
    s = 2j * math.pi * np.asarray(freq)
    return gain * (s / (2 * math.pi * f_low)) / (1 + s / (2 * math.pi * f_low)) / (1 + s / (2 * math.pi * f_high))


def exact_corners(f_low, f_high, gain=100.0):
    mid = abs(band_pass(1e3, f_low, f_high, gain))

    def excess(log_f):
        return abs(band_pass(10 ** log_f, f_low, f_high, gain)) - mid / math.sqrt(2)

    return 10 ** brentq(excess, -3, 3), 10 ** brentq(excess, 3, 8)


def run_deck(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


# Transfer corners

def test_band_pass_corners():
    freq = ngspice_sweep()
    corners = measure.transfer_corners(freq, band_pass(freq, 120, 9e3))
    fl_exact, fh_exact = exact_corners(120, 9e3)
    print(f"f_L {corners.fl_hz:.2f} Hz against {fl_exact:.2f}, f_H {corners.fh_hz:.0f} Hz against {fh_exact:.0f}")
    assert corners.gain_db == pytest.approx(20 * math.log10(abs(band_pass(1e3, 120, 9e3))), abs=0.01)
    assert corners.fl_hz == pytest.approx(fl_exact, rel=0.01)
    assert corners.fh_hz == pytest.approx(fh_exact, rel=0.01)
    assert corners.fl_hz == pytest.approx(120, rel=0.03)
    assert corners.fh_hz == pytest.approx(9e3, rel=0.03)


@pytest.mark.parametrize("f_low, f_high", [(400.0, 20e3), (30.0, 2.5e3)])
def test_unequal_poles_each_side_nearer(f_low, f_high):
    freq = ngspice_sweep()
    fl_exact, fh_exact = exact_corners(f_low, f_high)
    for order in (slice(None), slice(None, None, -1)):
        corners = measure.transfer_corners(freq[order], band_pass(freq, f_low, f_high)[order])
        assert corners.fl_hz == pytest.approx(fl_exact, rel=0.01)
        assert corners.fh_hz == pytest.approx(fh_exact, rel=0.01)


def test_magnitude_and_complex_agree():
    freq = ngspice_sweep()
    gain = band_pass(freq, 120, 9e3)
    assert measure.transfer_corners(freq, np.abs(gain)) == measure.transfer_corners(freq, gain)
    assert measure.low_corner(freq, gain) == measure.transfer_corners(freq, gain).fl_hz
    assert measure.high_corner(freq, gain) == measure.transfer_corners(freq, gain).fh_hz


def test_missing_crossings_fail():
    freq = ngspice_sweep()
    with pytest.raises(MeasurementError, match="lower"):
        measure.transfer_corners(freq, band_pass(freq, 0.5, 9e3))
    with pytest.raises(MeasurementError, match="upper"):
        measure.transfer_corners(freq, band_pass(freq, 120, 500e3))
    with pytest.raises(MeasurementError, match="misses"):
        measure.transfer_corners(freq[freq > 2e3], band_pass(freq[freq > 2e3], 120, 9e3))


def test_bad_sweeps_fail():
    freq = ngspice_sweep()
    gain = band_pass(freq, 120, 9e3)
    with pytest.raises(MeasurementError):
        measure.transfer_corners(freq[:-1], gain)
    with pytest.raises(MeasurementError):
        measure.transfer_corners(np.concatenate((freq, freq[-1:])), np.concatenate((gain, gain[-1:])))
    broken = gain.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError):
        measure.transfer_corners(freq, broken)


# Integrated noise

def test_white_noise():
    freq = ngspice_sweep()
    density = np.full(freq.size, 20e-9)
    v_rms = measure.integrate_noise(freq, density, 100, 7000)
    assert v_rms == pytest.approx(20e-9 * math.sqrt(6900), rel=1e-9)


def test_flicker_noise_log_integral():
    freq = ngspice_sweep()
    coefficient = 1e-12
    density = np.sqrt(coefficient / freq)
    v_rms = measure.integrate_noise(freq, density, 100, 7000)
    expected = math.sqrt(coefficient * math.log(7000 / 100))
    print(f"1/f: {v_rms * 1e6:.4f} uVrms against {expected * 1e6:.4f}")
    assert v_rms == pytest.approx(expected, rel=0.01)


def test_band_ends_between_points():
    freq = ngspice_sweep(count_per_decade=5)
    coefficient = 4e-14
    density = np.sqrt(coefficient / freq)
    v_rms = measure.integrate_noise(freq, density, 130, 6100)
    assert v_rms == pytest.approx(math.sqrt(coefficient * math.log(6100 / 130)), rel=0.02)


def test_uncovered_band_fails():
    freq = ngspice_sweep()
    density = np.full(freq.size, 20e-9)
    with pytest.raises(MeasurementError, match="cover"):
        measure.integrate_noise(freq[freq > 200], density[freq > 200], 100, 7000)
    with pytest.raises(MeasurementError, match="cover"):
        measure.integrate_noise(freq[freq < 5e3], density[freq < 5e3], 100, 7000)
    with pytest.raises(MeasurementError, match="empty"):
        measure.integrate_noise(freq, density, 7000, 100)
    with pytest.raises(MeasurementError, match="negative"):
        measure.integrate_noise(freq, -density, 100, 7000)


# Noise efficiency factor

def test_nef_known_case():
    # 3.6 uVrms from 2.2 uA over 6.9 kHz at 27 C: U_T = 25.865 mV, 4kT = 1.6576e-20 J
    assert measure.nef(3.6e-6, 2.2e-6, 300.15, 6900) == pytest.approx(2.4770, rel=1e-3)
    assert measure.nef(3.6e-6, 4.4e-6, 300.15, 6900) == pytest.approx(2.4770 * math.sqrt(2), rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.nef(3.6e-6, 0.0, 300.15, 6900)


# ngspice files

def test_read_wrdata_band_pass(tmp_path):
    run_deck("wrdata_bandpass.sp", tmp_path)
    sweep = measure.read_wrdata(tmp_path / "bandpass_ac.txt")
    assert sweep.scale_name == "frequency"
    assert list(sweep.vectors) == ["v(out)"]
    gain = sweep.vector("v(out)")
    assert np.iscomplexobj(gain)

    # Compare with the deck's own transfer
    r1c1 = 1e3 * 1.32629e-6
    r2c2 = 1e3 * 17.6839e-9
    s = 2j * math.pi * sweep.scale
    expected = 100 * s * r1c1 / (1 + s * r1c1) / (1 + s * r2c2)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_header_less_layout_fails(tmp_path):
    run_deck("wrdata_bandpass.sp", tmp_path)
    with pytest.raises(MeasurementError, match="header"):
        measure.read_wrdata(tmp_path / "bandpass_plain.txt")


def test_ac_command(tmp_path, capsys):
    run_deck("wrdata_bandpass.sp", tmp_path)
    assert measure.main(["ac", str(tmp_path / "bandpass_ac.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    fl_exact, fh_exact = exact_corners(120.0, 9e3)
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(abs(band_pass(1e3, 120, 9e3))), abs=0.01)
    assert float(printed["fl_hz"]) == pytest.approx(fl_exact, rel=0.01)
    assert float(printed["fh_hz"]) == pytest.approx(fh_exact, rel=0.01)


def test_noise_command(tmp_path, capsys):
    run_deck("wrdata_resistor_noise.sp", tmp_path)
    path = str(tmp_path / "resistor_noise.txt")
    assert measure.main(["noise", path, "--band", "100", "7000", "--supply-current", "2.2e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # 10 kOhm at 27 C
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3)
    assert float(printed["vn_uvrms"]) == pytest.approx(density * math.sqrt(6900) * 1e6, rel=0.005)
    assert float(printed["nef"]) == pytest.approx(measure.nef(density * math.sqrt(6900), 2.2e-6, 300.15, 6900), rel=0.005)


def test_noise_command_named_figure(tmp_path, capsys):
    run_deck("wrdata_resistor_noise.sp", tmp_path)
    path = str(tmp_path / "resistor_noise.txt")
    assert measure.main(["noise", path, "--band", "100", "7000", "--name", "vref_uvrms"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert "vn_uvrms" not in printed
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3)
    assert float(printed["vref_uvrms"]) == pytest.approx(density * math.sqrt(6900) * 1e6, rel=0.005)


def test_bad_files_fail(tmp_path, capsys):
    run_deck("wrdata_bandpass.sp", tmp_path)
    good = (tmp_path / "bandpass_ac.txt").read_text()
    truncated = tmp_path / "truncated.txt"
    truncated.write_text(good[:-30])
    garbled = tmp_path / "garbled.txt"
    lines = good.splitlines()
    lines[50] = lines[50].replace("e+", "x+", 1)
    garbled.write_text("\n".join(lines) + "\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")

    for path in (tmp_path / "missing.txt", truncated, garbled, empty, tmp_path / "bandpass_plain.txt"):
        print(f"expecting a failure on {path.name}")
        assert measure.main(["ac", str(path)]) == 1
        error = capsys.readouterr().err
        assert "error" in error and path.name in error


def test_missing_crossing_and_band_fail_on_command_line(tmp_path, capsys):
    run_deck("wrdata_resistor_noise.sp", tmp_path)
    run_deck("wrdata_bandpass.sp", tmp_path)
    assert measure.main(["noise", str(tmp_path / "resistor_noise.txt"), "--band", "0.5", "7000"]) == 1
    assert "cover" in capsys.readouterr().err
    assert measure.main(["ac", str(tmp_path / "bandpass_ac.txt"), "--mid-band", "0.5"]) == 1
    assert "misses" in capsys.readouterr().err

    # A low-pass has no lower corner
    lines = (tmp_path / "bandpass_ac.txt").read_text().splitlines()
    low_pass = [lines[0]]
    for line in lines[1:]:
        f = float(line.split()[0])
        h = 1 / (1 + 2j * math.pi * f * 1e-5)
        low_pass.append(f" {f:.8e}  {h.real:.8e}  {h.imag:.8e}")
    (tmp_path / "low_pass.txt").write_text("\n".join(low_pass) + "\n")
    assert measure.main(["ac", str(tmp_path / "low_pass.txt")]) == 1
    assert "lower" in capsys.readouterr().err
