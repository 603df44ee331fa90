"""Transfer, noise and step measurements."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
HALF_POWER_DB = 10.0 * math.log10(0.5)
MID_BAND_HZ = 1e3

# Decay fits search tau on a log grid, then refine between the best point's neighbours.
# The record is resampled evenly first, because ngspice crowds its points after an edge.
# A step that holds over the window, or drifts away from its baseline, reads at the longest tau.
DECAY_TAU_MIN_S = 1e-6
DECAY_TAU_MAX_S = 10.0
DECAY_GRID = 211
DECAY_SAMPLES = 2001
DECAY_MIN_POINTS = 20


class MeasurementError(ValueError):
    pass


@dataclass
class Sweep:
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def vector(self, name=None):
        if name is None:
            return next(iter(self.vectors.values()))
        if name not in self.vectors:
            known = ", ".join(self.vectors)
            raise MeasurementError(f"no vector {name} (the file has {known})")
        return self.vectors[name]


@dataclass
class Corners:
    gain_db: float
    fl_hz: float
    fh_hz: float


def read_wrdata(path):
    """Read a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set.

    The first line names the columns. The scale (frequency for .ac and .noise) comes
    first and only once. Each real vector then takes one column, and each complex vector
    two, its real and its imaginary part, both headed by the vector's name. This is the
    layout of ngspice 45. Without wr_singlescale every vector brings its own copy of the
    scale, and without wr_vecnames there is no header, so neither is accepted here.
    A real vector written twice in a row would read as one complex vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")

    # Read the header
    names = lines[0].split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasurementError(f"{path}: the first line is not a header of vector names (set wr_vecnames)")
    if len(names) < 2:
        raise MeasurementError(f"{path}: the header names no vector")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value that is not finite in '{line.strip()}'")
        rows.append(values)
    data = np.array(rows)

    # Pair the columns of complex vectors
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasurementError(f"{path}: vector {name} appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return Sweep(names[0], data[:, 0], vectors)


def _sorted_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape != freq.shape:
        raise MeasurementError("frequency and values must be 1-D and of equal length")
    if freq.size < 2:
        raise MeasurementError("a sweep needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("the sweep holds a value that is not finite")
    if np.any(freq <= 0):
        raise MeasurementError("frequencies must be positive")

    # Accept either sweep direction
    order = np.argsort(freq)
    freq = freq[order]
    values = values[order]
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("the sweep repeats a frequency")
    return freq, values


def _gain_db(freq, gain):
    freq, gain = _sorted_sweep(freq, gain)
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasurementError("the gain is zero at some frequency")
    return np.log10(freq), 20.0 * np.log10(magnitude)


def _mid_band(log_freq, gain_db, mid_hz):
    log_mid = math.log10(mid_hz)
    if not log_freq[0] <= log_mid <= log_freq[-1]:
        raise MeasurementError(f"the sweep from {10 ** log_freq[0]:.4g} to {10 ** log_freq[-1]:.4g} Hz misses {mid_hz:.4g} Hz")
    return float(np.interp(log_mid, log_freq, gain_db))


def _crossing(log_freq, gain_db, mid_hz, direction):
    mid_db = _mid_band(log_freq, gain_db, mid_hz)
    level = mid_db + HALF_POWER_DB
    log_mid = math.log10(mid_hz)

    # Walk away from the mid-band point, starting at the mid-band point itself
    if direction < 0:
        side = log_freq < log_mid
        path_freq = np.concatenate(([log_mid], log_freq[side][::-1]))
        path_db = np.concatenate(([mid_db], gain_db[side][::-1]))
    else:
        side = log_freq > log_mid
        path_freq = np.concatenate(([log_mid], log_freq[side]))
        path_db = np.concatenate(([mid_db], gain_db[side]))

    below = np.nonzero(path_db < level)[0]
    if below.size == 0:
        edge = "lower" if direction < 0 else "upper"
        raise MeasurementError(f"no {edge} -3 dB crossing in the sweep")
    index = below[0]

    # Interpolate the level in log frequency
    db_inside, db_outside = path_db[index - 1], path_db[index]
    f_inside, f_outside = path_freq[index - 1], path_freq[index]
    share = (db_inside - level) / (db_inside - db_outside)
    return mid_db, float(10 ** (f_inside + share * (f_outside - f_inside)))


def low_corner(freq, gain, mid_hz=MID_BAND_HZ):
    log_freq, gain_db = _gain_db(freq, gain)
    return _crossing(log_freq, gain_db, mid_hz, -1)[1]


def high_corner(freq, gain, mid_hz=MID_BAND_HZ):
    log_freq, gain_db = _gain_db(freq, gain)
    return _crossing(log_freq, gain_db, mid_hz, +1)[1]


def transfer_corners(freq, gain, mid_hz=MID_BAND_HZ):
    log_freq, gain_db = _gain_db(freq, gain)
    mid_db, fl_hz = _crossing(log_freq, gain_db, mid_hz, -1)
    fh_hz = _crossing(log_freq, gain_db, mid_hz, +1)[1]
    return Corners(mid_db, fl_hz, fh_hz)


@dataclass
class Decay:
    """v(t) = baseline_v + amplitude_v * exp(-(t - t_step) / tau_s) over the fitted window."""
    baseline_v: float
    amplitude_v: float
    tau_s: float
    rms_v: float
    jump_v: float
    at_longest: bool

    @property
    def f_hz(self):
        return 1.0 / (2.0 * math.pi * self.tau_s)


def _decay_solve(x, v, tau, low, high):
    """Baseline, amplitude and squared residual at one tau, with the baseline held between low and high."""
    # Centre and scale the exponential column, so a tau far beyond the window keeps its
    # shape in floating point
    shape = np.expm1(-x / tau)
    mean = shape.mean()
    centred_shape = shape - mean
    norm = float(np.dot(centred_shape, centred_shape))
    if not norm > 0:
        return math.nan, math.nan, math.inf
    amplitude = float(np.dot(centred_shape, v - v.mean())) / norm
    baseline = float(v.mean() - amplitude * (1.0 + mean))

    # Pin a baseline outside its band to the band's edge, where the convex residual is least
    if not low <= baseline <= high:
        baseline = min(max(baseline, low), high)
        column = shape + 1.0
        amplitude = float(np.dot(column, v - baseline) / np.dot(column, column))
    residual = v - baseline - amplitude * (shape + 1.0)
    return baseline, amplitude, float(np.dot(residual, residual))


def time_record(t, v):
    """Time and value records as arrays, checked for shape and for values that are not numbers."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasurementError("time and value records differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the record holds a value that is not a number")
    return t, v


def decay_fit(t, v, t_step, t_from, t_to):
    """Fit baseline, amplitude and tau to v between t_from and t_to, after a step at t_step.

    The baseline is held within half the output's step (v at t_from less v at t_step) of
    the level before the step, so the fitted decay is that of the step and not of a small
    tail beside it. jump_v is the fitted curve at t_step less the record there. A best tau
    at the search's shortest fails, and one at its longest is flagged.
    """
    t, v = time_record(t, v)

    # ngspice writes time to eight digits, so the event steps of d_cosim can repeat a time
    if np.any(np.diff(t) < 0):
        raise MeasurementError("the record's time runs backwards")
    if not t[0] <= t_step < t_from < t_to <= t[-1]:
        raise MeasurementError(f"a step at {t_step:g} s fitted from {t_from:g} to {t_to:g} s lies outside the record "
                               f"from {t[0]:g} to {t[-1]:g} s")
    points = int(np.count_nonzero((t >= t_from) & (t <= t_to)))
    if points < DECAY_MIN_POINTS:
        raise MeasurementError(f"only {points} points between {t_from:g} and {t_to:g} s")

    # Resample the window evenly
    times = np.linspace(t_from, t_to, DECAY_SAMPLES)
    x = times - t_step
    values = np.interp(times, t, v)
    before = float(np.interp(t_step, t, v))
    half_step = abs(values[0] - before) / 2
    low, high = before - half_step, before + half_step

    # Search tau on the grid, then between the best point's neighbours
    grid = np.geomspace(DECAY_TAU_MIN_S, DECAY_TAU_MAX_S, DECAY_GRID)
    residuals = [_decay_solve(x, values, tau, low, high)[2] for tau in grid]
    best = int(np.argmin(residuals))
    if best == 0:
        raise MeasurementError(f"the output decays faster than the search's shortest tau of {grid[0]:g} s")
    if best == grid.size - 1:
        tau = float(grid[-1])
    else:
        found = minimize_scalar(lambda log_tau: _decay_solve(x, values, math.exp(log_tau), low, high)[2],
                                method="bounded", bounds=(math.log(grid[best - 1]), math.log(grid[best + 1])),
                                options={"xatol": 1e-7})
        tau = math.exp(found.x)
    baseline, amplitude, residual = _decay_solve(x, values, tau, low, high)
    rms = math.sqrt(residual / values.size)
    return Decay(baseline, amplitude, tau, rms, float(baseline + amplitude - before), best == grid.size - 1)


def _density_at(f, freq, density):
    index = int(np.searchsorted(freq, f))
    if index < freq.size and freq[index] == f:
        return float(density[index])
    below, above = density[index - 1], density[index]
    if below <= 0 or above <= 0:
        raise MeasurementError(f"zero density next to {f:.4g} Hz, where the band ends")
    share = (math.log(f) - math.log(freq[index - 1])) / (math.log(freq[index]) - math.log(freq[index - 1]))
    return float(math.exp(math.log(below) + share * (math.log(above) - math.log(below))))


def integrate_noise(freq, density, f_low, f_high):
    """Integrated rms of a density in V/rtHz from f_low to f_high."""
    freq, density = _sorted_sweep(freq, density)
    density = density.real.astype(float) if np.iscomplexobj(density) else density.astype(float)
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    if not 0 < f_low < f_high:
        raise MeasurementError(f"the band {f_low:.4g} to {f_high:.4g} Hz is empty")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasurementError(
            f"the sweep from {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {f_low:.4g} to {f_high:.4g} Hz")

    # Add the band's ends to the sweep's own points
    inside = (freq > f_low) & (freq < f_high)
    points = np.concatenate(([f_low], freq[inside], [f_high]))
    values = np.concatenate(([_density_at(f_low, freq, density)], density[inside], [_density_at(f_high, freq, density)]))

    # Sum trapezoids of the squared density
    power = values ** 2
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points))))


def nef(v_rms, i_supply, temperature_k, bandwidth_hz):
    for name, value in (("v_rms", v_rms), ("i_supply", i_supply), ("temperature_k", temperature_k), ("bandwidth_hz", bandwidth_hz)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive, not {value}")
    thermal_voltage = BOLTZMANN * temperature_k / CHARGE
    return v_rms * math.sqrt(2 * i_supply / (math.pi * thermal_voltage * 4 * BOLTZMANN * temperature_k * bandwidth_hz))


def _ac(arguments):
    sweep = read_wrdata(arguments.file)
    gain = sweep.vector(arguments.vector)
    print(f"read {arguments.file}: {sweep.scale.size} points from {sweep.scale[0]:.4g} to {sweep.scale[-1]:.4g} Hz")
    corners = transfer_corners(sweep.scale, gain, arguments.mid_band)
    print(f"gain_db = {corners.gain_db:.6g}")
    print(f"fh_hz = {corners.fh_hz:.6g}")
    print(f"fl_hz = {corners.fl_hz:.6g}")


def _density(arguments):
    sweep = read_wrdata(arguments.file)
    density = sweep.vector(arguments.vector)
    if np.iscomplexobj(density):
        raise MeasurementError("the noise vector is complex, expected a density in V/rtHz")
    print(f"read {arguments.file}: {sweep.scale.size} points from {sweep.scale[0]:.4g} to {sweep.scale[-1]:.4g} Hz")
    return sweep.scale, density


def _noise(arguments):
    freq, density = _density(arguments)
    f_low, f_high = arguments.band
    v_rms = integrate_noise(freq, density, f_low, f_high)
    print(f"{arguments.name} = {v_rms * 1e6:.6g}")
    if arguments.supply_current is not None:
        temperature_k = arguments.temperature + ZERO_CELSIUS
        print(f"nef = {nef(v_rms, arguments.supply_current, temperature_k, f_high - f_low):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m singlespike.measure", description="Measure ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("ac", help="mid-band gain and -3 dB corners of an AC sweep")
    ac.add_argument("file")
    ac.add_argument("--vector", help="vector to measure (default: the first)")
    ac.add_argument("--mid-band", type=float, default=MID_BAND_HZ, help="mid-band frequency in Hz (default 1000)")
    ac.set_defaults(run=_ac)

    noise = commands.add_parser("noise", help="integrated noise of a density in V/rtHz, and NEF")
    noise.add_argument("file")
    noise.add_argument("--band", type=float, nargs=2, required=True, metavar=("F_LOW", "F_HIGH"))
    noise.add_argument("--vector", help="density vector (default: the first)")
    noise.add_argument("--name", default="vn_uvrms", help="name of the printed figure (default vn_uvrms)")
    noise.add_argument("--supply-current", type=float, help="amplifier supply current in A, for NEF")
    noise.add_argument("--temperature", type=float, default=27.0, help="temperature in C for NEF (default 27)")
    noise.set_defaults(run=_noise)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (MeasurementError, OSError) as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
