"""Tone fit on records with known answers."""

import math

import numpy as np
import pytest

from singlespike.measure import MeasurementError
from singlespike.tone import fit_tone, main


def record(amplitude, tau, step=0.3, frequency=1e3, phase=0.4, stop=4e-3):
    t = np.arange(0, stop, 1e-6)
    v = 0.9 + amplitude * np.sin(2 * math.pi * frequency * t + phase) + step * np.exp(-t / tau)
    return t, v


@pytest.mark.parametrize("amplitude", [10e-3, 5e-3])
@pytest.mark.parametrize("tau", [0.3e-3, 3e-3])
def test_amplitude_under_a_settling_step(amplitude, tau):
    t, v = record(amplitude, tau)
    found, found_tau, residual = fit_tone(t, v, 1e3, t_from=0.5e-3)
    assert found == pytest.approx(amplitude, rel=1e-3)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert residual < 1e-6


def test_wrong_frequency_finds_little():
    t, v = record(10e-3, 1e-3)
    found, *_ = fit_tone(t, v, 2e3, t_from=0.5e-3)
    assert found < 2e-3


def test_short_record_fails():
    t, v = record(10e-3, 1e-3, stop=1.5e-3)
    with pytest.raises(MeasurementError):
        fit_tone(t, v, 1e3, t_from=0.5e-3)


def test_not_a_number_fails():
    t, v = record(10e-3, 1e-3)
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        fit_tone(t, v, 1e3)


def test_command_line(tmp_path, capsys):
    t, v = record(10e-3, 1e-3)
    path = tmp_path / "tone.txt"
    rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, v))
    path.write_text("time v(out)\n" + rows + "\n")
    assert main([str(path), "--frequency", "1e3", "--amplitude", "100e-6", "--from", "5e-4"]) == 0
    printed = capsys.readouterr().out
    gain = float(printed.split("gain_db = ")[1].split()[0])
    assert gain == pytest.approx(40.0, abs=0.01)


def test_command_line_missing_file(tmp_path):
    assert main([str(tmp_path / "none.txt"), "--frequency", "1e3", "--amplitude", "1e-4"]) == 1


def test_command_line_garbled_file(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("time v(out)\n0 0.9\n1e-6 zero\n")
    assert main([str(path), "--frequency", "1e3", "--amplitude", "1e-4"]) == 1
