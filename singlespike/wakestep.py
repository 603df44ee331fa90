"""Low corner right after a wake."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from singlespike import spice
from singlespike.corners import CornerError, cells_netlist, code_bits, corner_files, signoff_conditions
from singlespike.measure import MeasurementError, decay_fit
from singlespike.trim import TEMPLATE as TRIM_TEMPLATE
from singlespike.trim import TrimError, trimmed_code
from singlespike.wakeup import (CLOCK_PERIOD, SETTLE_CYCLES, Timeline, WakeupError, first_rise, operating_point,
                                read_checked, run_deck, sequenced_decks)

TEMPLATE = Path("benches/wake_step.sp")
VGPS = "xfix.xdut.vgps"

# Each start records 51 ms from its wake edge, long enough for the second step's fit
RECORD_S = 51e-3
MAX_STEP = "20u"

# The sequencer's cycle counts from the wake synchronizer's first edge to ready
# The steps are placed from these counts, and each start checks them against the recorded ready.
START_CYCLES = 24
SETTLE_MIN, SETTLE_MAX = 48, 80
RELEASE_CYCLES = 64
SYNC_CYCLES = 2

# Differential electrode steps, half on each tissue node with opposite signs
# Keep the step at 100 uV. A 1 mV step puts about 96 mV across the pseudo-resistors,
# outside their linear range, and reads a low corner that the settled channel does not have.
STEP_V = 100e-6
STEP_EDGE_S = 1e-6
STEPS = (("positive", 1, 1e-3), ("negative", -1, 40e-3))
STEP_PLACE_TOLERANCE_S = 0.5e-6

# The fit skips the first 200 us, where the high corner still shapes the edge
FIT_SKIP_S = 0.2e-3
FIT_LENGTH_S = 10e-3

# The smallest output step that counts as the step reaching the output, a quarter of C1/C2 times the step
JUMP_MIN_V = 0.25 * 105 * STEP_V

VGPS_POINTS = (("ready", 0.0), ("2ms", 2e-3))
FL_MIN_HZ = 50.0
FL_MAX_HZ = 250.0
CENTRE_HZ = math.sqrt(FL_MIN_HZ * FL_MAX_HZ)


class WakeStepError(RuntimeError):
    pass


@dataclass
class StepFit:
    start: str
    step: str
    f_hz: float
    tau_s: float
    jump_v: float
    rms_v: float
    at_longest: bool = False


# Figures of a start

def worse_fit(fits):
    """The fit farthest from the centre of 50 to 250 Hz in log frequency; the lower one on a tie."""
    if not fits:
        raise MeasurementError("no fit to compare")
    for fit in fits:
        if not (math.isfinite(fit.f_hz) and fit.f_hz > 0):
            raise MeasurementError(f"the {fit.step} step of the {fit.start} start has an f of {fit.f_hz} Hz")
    return max(sorted(fits, key=lambda fit: fit.f_hz), key=lambda fit: abs(math.log(fit.f_hz / CENTRE_HZ)))


def spread(first, second):
    """larger / smaller - 1 of two fits' corners."""
    low, high = sorted((first, second))
    if not (math.isfinite(low) and low > 0 and math.isfinite(high)):
        raise MeasurementError(f"corners of {first} and {second} Hz have no spread")
    return high / low - 1.0


def ready_time(timeline, t_wake):
    """When the sequencer raises ready after a wake edge, from the clock's windows and its cycle counts."""
    settle = min(max(timeline.settle_cycles, SETTLE_MIN), SETTLE_MAX)
    for start, stop in timeline.clock_runs():
        if start <= t_wake < stop:
            first_edge = start + (math.floor((t_wake - start) / CLOCK_PERIOD - 0.5) + 1.5) * CLOCK_PERIOD
            return first_edge + (SYNC_CYCLES + START_CYCLES + settle + RELEASE_CYCLES) * CLOCK_PERIOD
    raise WakeStepError(f"the clock does not run at the wake edge at {t_wake:g} s")


def tissue_edges(timeline, side):
    """PWL points of one tissue node: half the step, of sign side, after the ready of each start."""
    level = side * STEP_V / 2
    points = [(0.0, 0.0)]
    for t_wake in (timeline.t_wake1, timeline.t_wake2):
        ready = ready_time(timeline, t_wake)
        up, down = (ready + delay for _, _, delay in STEPS)
        points += [(up, 0.0), (up + STEP_EDGE_S, level), (down, level), (down + STEP_EDGE_S, 0.0)]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def step_timeline(settle_cycles=SETTLE_CYCLES, abort_after=None):
    return Timeline(settle_cycles, abort_after=abort_after, first_record=RECORD_S, second_record=RECORD_S)


def decks(header, netlist, template, folder, root, timeline, code):
    bits = " ".join(f"fl_b{bit}={(code >> bit) & 1}" for bit in (3, 2, 1, 0))
    sources = {"pwl(tissue_p_edges)": tissue_edges(timeline, 1), "pwl(tissue_n_edges)": tissue_edges(timeline, -1)}
    return sequenced_decks(
        header, netlist, template, folder, root, timeline,
        [("out_dc_v", "v(out)"), ("vgps_dc_v", f"v({VGPS})"), ("supply_v", "v(vdd)")],
        f"out ready vdd tis_p tis_n {VGPS}", f"tran 5u {timeline.t_stop:g} 0 {MAX_STEP}",
        f"wrdata wake_step.txt v(out) v(ready) v(tis_p) v(tis_n) v({VGPS}) v(vdd)",
        sources=sources, parameters=f".param {bits}", title="electrode steps after a wake")


# Fits of a record

def first_fall(t, v, threshold, t_from, t_to):
    return first_rise(t, -np.asarray(v, dtype=float), -threshold, t_from, t_to)


def start_figures(name, t, out, ready, tissue, vgps, vgps_dc, vdd, t_wake, t_end):
    """The fits of both steps of one start, and vgps's error from its operating point."""
    t_ready = first_rise(t, ready, vdd / 2, t_wake, t_end)
    fits = []
    for step, sign, delay in STEPS:
        cross = first_rise if sign > 0 else first_fall
        middle = cross(t, tissue, STEP_V / 2, t_ready, t_end)
        if abs(middle - STEP_EDGE_S / 2 - t_ready - delay) > STEP_PLACE_TOLERANCE_S:
            raise WakeStepError(f"the {step} step of the {name} start lies {(middle - t_ready) * 1e3:.4f} ms after "
                                f"ready, not {delay * 1e3:g} ms")
        t_step = middle - STEP_EDGE_S / 2
        decay = decay_fit(t, out, t_step, t_step + FIT_SKIP_S, t_step + FIT_LENGTH_S)
        if abs(decay.jump_v) < JUMP_MIN_V:
            raise WakeStepError(f"the {step} step of the {name} start moved the output {decay.jump_v * 1e3:.3g} mV")
        fits.append(StepFit(name, step, decay.f_hz, decay.tau_s, decay.jump_v, decay.rms_v, decay.at_longest))
    if fits[0].jump_v * fits[1].jump_v > 0:
        raise WakeStepError(f"both steps of the {name} start moved the output the same way")
    errors = {point: float(np.interp(t_ready + delay, t, vgps)) - vgps_dc for point, delay in VGPS_POINTS}
    return t_ready, fits, errors


def measure(header, netlist, template, trim_template, folder, vdd, temp, root=".", timeline=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timeline = timeline or step_timeline()

    # Pick the trimmed code
    code = trimmed_code(header, netlist, trim_template, folder / "trim")
    print(f"trimmed code {code} ({code_bits(code)})", flush=True)

    # Take the recording DC point
    operating, transient = decks(header, netlist, template, folder, root, timeline, code)
    dc = operating_point(folder, operating, ["out_dc_v", "vgps_dc_v"], vdd, temp)

    # Step the electrodes after both wake edges
    log = run_deck(folder, "transient", transient)
    spice.check_temperature(log, temp, "transient.sp", WakeupError)
    sweep = read_checked(folder / "wake_step.txt", vdd)
    t = sweep.scale
    out, ready, vgps = (np.real(sweep.vector(f"v({name})")) for name in ("out", "ready", VGPS))
    tissue = np.real(sweep.vector("v(tis_p)") - sweep.vector("v(tis_n)"))
    first = "relaxed" if timeline.abort_length is None else "after_abort"
    starts = {}
    for name, t_wake, t_end in ((first, timeline.t_wake1, timeline.t_sleep), ("resumed", timeline.t_wake2, timeline.t_stop)):
        starts[name] = start_figures(name, t, out, ready, tissue, vgps, dc["vgps_dc_v"], vdd, t_wake, t_end)
    return code, dc, starts


def summary(starts):
    """The worse fit of every start, each start's spread and the worst spread."""
    if not starts:
        raise MeasurementError("no start to compare")
    spreads = {}
    for name, (_, fits, _) in starts.items():
        if len(fits) != 2:
            raise MeasurementError(f"the {name} start has {len(fits)} fits, not two")
        spreads[name] = spread(fits[0].f_hz, fits[1].f_hz)
    worst = worse_fit([fit for _, fits, _ in starts.values() for fit in fits])
    return worst, spreads, max(spreads.values())


def report(code, dc, starts):
    worst, spreads, worst_spread = summary(starts)
    print(f"trim_code = {code}")
    print(f"out_dc_v = {dc['out_dc_v']:.6f}")
    print(f"vgps_dc_v = {dc['vgps_dc_v']:.6f}")
    for name, (t_ready, fits, errors) in starts.items():
        print(f"{name} start: ready {t_ready * 1e6:.3f} us into the run")
        for fit in fits:
            longest = ", at the fit's longest tau" if fit.at_longest else ""
            print(f"fl_{name}_{fit.step}_hz = {fit.f_hz:.6g}")
            print(f"  tau {fit.tau_s * 1e3:.6g} ms, output step {fit.jump_v * 1e3:+.4f} mV, "
                  f"fit rms {fit.rms_v * 1e6:.3g} uV{longest}")
        print(f"fl_spread_{name} = {spreads[name]:.6g}")
        for point, error in errors.items():
            print(f"vgps_error_{name}_{point}_mv = {error * 1e3:.4f}")
    print(f"worse fit: {worst.step} step of the {worst.start} start")
    print(f"f_low_hz = {worst.f_hz:.6g}")
    print(f"fl_spread = {worst_spread:.6g}")


def _corner_mode(options, timeline):
    corner, folder, header, netlist = corner_files(options.corner, options.out or f"build/wake_step/{options.corner}",
                                                   cells_netlist("."), options.seed)
    print(f"wake steps at {corner.name} from the schematics: {corner.vdd:g} V, {corner.temp:g} C", flush=True)
    return measure(header, netlist, options.template, options.trim_template, folder, corner.vdd, corner.temp, ".",
                   timeline)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m singlespike.wakestep", description=__doc__,
                                     epilog="With no --corner the corner comes from signoff's SIGNOFF_* variables.")
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--trim-template", default=str(TRIM_TEMPLATE))
    parser.add_argument("--corner", help="corner of the limits file, for a run outside sign-off")
    parser.add_argument("--seed", type=int, help="mismatch seed with --corner (default: no mismatch)")
    parser.add_argument("--out", help="run folder with --corner (default build/wake_step/CORNER)")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES, help="settle_cycles pins")
    parser.add_argument("--abort-us", type=float, help="abort a first wake this many us after its edge")
    options = parser.parse_args(argv)
    try:
        timeline = step_timeline(options.settle_cycles, None if options.abort_us is None else options.abort_us * 1e-6)
        if options.corner:
            results = _corner_mode(options, timeline)
        else:
            vdd, temp = signoff_conditions(WakeStepError)
            print(f"wake steps at {os.environ.get('SIGNOFF_CORNER', '?')}: {vdd:g} V, {temp:g} C", flush=True)
            results = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], options.template,
                              options.trim_template, os.environ["SIGNOFF_DIR"], vdd, temp, ".", timeline)
        report(*results)
    except (WakeStepError, WakeupError, TrimError, MeasurementError, CornerError, OSError) as error:
        print(f"wakestep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
