"""Tone gain from a transient record."""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import minimize_scalar

from singlespike.measure import MeasurementError, read_wrdata


def _linear_fit(t, v, omega, tau):
    columns = [np.ones_like(t), np.sin(omega * t), np.cos(omega * t)]
    if tau is not None:
        columns.append(np.exp(-(t - t[0]) / tau))
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
    residual = v - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual**2)))


def fit_tone(t, v, frequency, t_from=0.0):
    """Fit v = c + a sin(wt) + b cos(wt) + d exp(-(t - t0)/tau) from t_from on.

    Returns the tone's amplitude, the time constant and the rms residual. The time
    constant is searched in log steps from 10 us to 1 s, then refined.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("time and value records differ in shape")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasurementError("the record holds a value that is not a number")
    keep = t >= t_from
    t, v = t[keep], v[keep]
    period = 1.0 / frequency
    if t.size < 20 or t[-1] - t[0] < 2 * period:
        raise MeasurementError(f"the record from {t_from:g} s holds under two periods of {frequency:g} Hz")
    omega = 2 * math.pi * frequency

    # Search the time constant
    grid = np.logspace(-5, 0, 51)
    errors = [_linear_fit(t, v, omega, tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, grid.size - 1)])
    found = minimize_scalar(lambda x: _linear_fit(t, v, omega, math.exp(x))[1], bounds=(low, high), method="bounded",
                            options={"xatol": 1e-3})
    tau = math.exp(found.x)
    coefficients, residual = _linear_fit(t, v, omega, tau)
    amplitude = math.hypot(coefficients[1], coefficients[2])
    return amplitude, tau, residual


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m singlespike.tone", description=__doc__)
    parser.add_argument("file", help="wrdata file of the output against time")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--amplitude", type=float, required=True, help="tone amplitude at the input in V")
    parser.add_argument("--from", dest="t_from", type=float, default=0.0, help="start of the fit in s")
    parser.add_argument("--vector", help="vector to fit (default: the first)")
    options = parser.parse_args(argv)
    try:
        sweep = read_wrdata(options.file)
        values = np.real(sweep.vector(options.vector))
        print(f"tone: fitting {values.size} points from {options.t_from:g} s", file=sys.stderr)
        amplitude, tau, residual = fit_tone(sweep.scale, values, options.frequency, options.t_from)
    except MeasurementError as error:
        print(f"tone: error: {error}", file=sys.stderr)
        return 1
    if amplitude <= 0:
        print("tone: error: no tone in the record", file=sys.stderr)
        return 1
    print(f"tone_amplitude_v = {amplitude:.6e}")
    print(f"settle_tau_s = {tau:.4e}")
    print(f"fit_residual_v = {residual:.4e}")
    print(f"gain_db = {20 * math.log10(amplitude / options.amplitude):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
