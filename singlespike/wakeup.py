"""Wake-up time of the channel."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from singlespike import spice
from singlespike.measure import MeasurementError, read_wrdata
from singlespike.trim import signoff_conditions

TEMPLATE = Path("benches/wakeup.sp")
VVP = Path("build/rtl/sequencer.vvp")
TOLERANCE_V = 5e-3
RUN_TIMEOUT_S = 3600

# Wake from the relaxed power-down point and record for five R C2 at the specification's
# lowest low corner (50 Hz), so a slow electrode error shows at the output. Then power
# down for 100 us and wake again.
T_WAKE_RELAXED = 5.2e-6
T_SLEEP = 16.0002e-3
T_WAKE_RESUME = 16.1002e-3
T_STOP = 17.0e-3
CLOCK_PERIOD = 1e-6
CLOCK_EDGE = 5e-9

# The clock runs while the sequencer changes state and stops once it records. No analog
# node sees it, and a running clock would cost every 0.5 us a time step.
CLOCK_RUNS = ((0.0, 200e-6), (15.9e-3, 16.4e-3))


class WakeupError(RuntimeError):
    pass


def settling_time(t, v, target, tolerance, t_from, t_to):
    """Time from t_from until v enters the band target +- tolerance and stays in it up to t_to."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasurementError("time and value records differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the record holds a value that is not a number")
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise MeasurementError(f"the window {t_from:g} to {t_to:g} s lies outside the record")

    # Sample the window's ends
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    error = np.abs(np.interp(times, t, v) - target) - tolerance
    if error[-1] > 0:
        raise MeasurementError(f"the output is {error[-1] + tolerance:.4g} V from its DC point at {t_to:g} s")

    # Find the last entry into the band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - t_from


def first_rise(t, v, threshold, t_from, t_to):
    """Time of the first rising crossing of threshold between t_from and t_to."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = np.nonzero((t >= t_from) & (t <= t_to))[0]
    for index in window[1:]:
        if v[index - 1] < threshold <= v[index]:
            fraction = (threshold - v[index - 1]) / (v[index] - v[index - 1])
            return t[index - 1] + fraction * (t[index] - t[index - 1])
    raise MeasurementError(f"no rise through {threshold:g} V between {t_from:g} and {t_to:g} s")


def last_fall(t, v, threshold, t_from, t_to):
    """Time of the last falling crossing of threshold between t_from and t_to."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = np.nonzero((t >= t_from) & (t <= t_to))[0]
    for index in window[:0:-1]:
        if v[index - 1] > threshold >= v[index]:
            fraction = (v[index - 1] - threshold) / (v[index - 1] - v[index])
            return t[index - 1] + fraction * (t[index] - t[index - 1])
    raise MeasurementError(f"no fall through {threshold:g} V between {t_from:g} and {t_to:g} s")


def wake_time(t, out, ready, settle, out_dc, vdd, t_wake, t_end):
    """From the wake edge until the output is within the band with the switches open.

    The switches are fully open once the releasing state ends, when ready rises, so the
    figure is never shorter than that. Settle must have risen and fallen before ready
    rises, or the record is not a sequenced wake-up.
    """
    threshold = vdd / 2
    ready_rise = first_rise(t, ready, threshold, t_wake, t_end)
    settle_rise = first_rise(t, settle, threshold, t_wake, ready_rise)
    last_fall(t, settle, threshold, settle_rise, ready_rise)
    entry = settling_time(t, out, out_dc, TOLERANCE_V, t_wake, t_end)
    release = ready_rise - t_wake
    return max(entry, release), entry, release


def worse_start(starts):
    """The name and figures of the start with the longest wake-up."""
    if not starts:
        raise MeasurementError("no wake-up to compare")
    name = max(starts, key=lambda key: starts[key][0])
    return name, starts[name]


def read_record(path, vdd):
    """Time, output, ready and settle of a transient record, checked against the corner's supply."""
    sweep = read_wrdata(path)
    supply = np.real(sweep.vector("v(vdd)"))
    worst = float(np.max(np.abs(supply - vdd)))
    if worst > 1e-6 * vdd:
        raise WakeupError(f"{path} ran at a supply {worst:.4g} V away from the corner's {vdd:g} V")
    return (sweep.scale, np.real(sweep.vector("v(out)")), np.real(sweep.vector("v(ready)")),
            np.real(sweep.vector("v(settle_pin)")))


def check_temperature(log, temp, name):
    """Every analysis in an ngspice log ran at temp."""
    seen = [float(match) for match in re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log)]
    if not seen:
        raise WakeupError(f"{name} ran no analysis")
    wrong = [value for value in seen if abs(value - temp) > 1e-6]
    if wrong:
        raise WakeupError(f"{name} ran at {wrong[0]:g} C, not at the corner's {temp:g} C")


def clock_edges(runs=CLOCK_RUNS, period=CLOCK_PERIOD, edge=CLOCK_EDGE):
    """PWL points of a clock that runs in the given windows and rests low between them."""
    points = [(0.0, "0")]
    for start, stop in runs:
        cycles = round((stop - start) / period)
        for cycle in range(cycles):
            rise = start + cycle * period + period / 2
            points += [(rise, "0"), (rise + edge, "{vdd}"), (rise + period / 2, "{vdd}"), (rise + period / 2 + edge, "0")]
    return " ".join(f"{time:.9g} {level}" for time, level in points)


def _absolute_includes(text, folder, replacements):
    def place(match):
        name = match[1]
        if name in replacements:
            return f".include {replacements[name]}"
        path = Path(name)
        return f".include {path if path.is_absolute() else (folder / path).resolve()}"

    return re.sub(r"(?m)^\.include\s+(\S+)", place, text)


def _cosim_copy(folder, root):
    """The d_cosim wrapper with the compiled logic linked into the run folder.

    ngspice lowers the case of sim_args, so the path is a lower-case link beside the deck.
    """
    vvp = (Path(root) / VVP).resolve()
    if not vvp.is_file():
        raise WakeupError(f"{vvp}: no such file (run make rtl)")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    text = (Path(root) / "benches/sequencer_cosim.spice").read_text()
    text, count = re.subn(r'sim_args=\["\$ROOT/build/rtl/sequencer\.vvp"\]', 'sim_args=["./sequencer.vvp"]', text)
    if count != 1:
        raise WakeupError("benches/sequencer_cosim.spice names no $ROOT/build/rtl/sequencer.vvp")
    copy = folder / "sequencer_cosim.spice"
    copy.write_text(text)
    return copy


def decks(header, netlist, template, folder, root):
    """The operating-point deck in recording mode and the transient deck, alike device for device.

    Both hold the same devices in the same order, so a mismatch sample draws the same
    values in each. The operating point drives the macro's bias_en, settle and record from the
    bench and leaves the sequencer's outputs on spare nodes.
    """
    template = Path(template)
    body = _absolute_includes(template.read_text(), template.parent.resolve(),
                              {"sequencer_cosim.spice": _cosim_copy(folder, root)})
    if "pwl(clock_edges)" not in body:
        raise WakeupError(f"{template}: no clock source written as pwl(clock_edges)")
    body = body.replace("pwl(clock_edges)", f"pwl({clock_edges()})")
    timing = f".param t_wake1={T_WAKE_RELAXED:g} t_sleep={T_SLEEP:g} t_wake2={T_WAKE_RESUME:g}"
    head = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", body, timing]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    sequenced = re.compile(r"(?m)^(xseq .*) bias_en_pin settle_pin ready (sequencer_cosim)$")
    if not sequenced.search(body):
        raise WakeupError(f"{template}: no sequencer line that drives bias_en_pin, settle_pin and ready")
    idle = sequenced.sub(r"\1 bias_en_idle settle_idle ready_idle \2", body)
    operating = ["* recording operating point", *head[:2], idle, timing,
                 "vrecord bias_en_pin 0 {vdd}", "vopen settle_pin 0 0", "vready ready 0 {vdd}",
                 ".control", *control, "op", "let out_dc_v = v(out)", "let supply_v = v(vdd)", "print out_dc_v supply_v",
                 ".endc", ".end", ""]
    transient = ["* sequenced wake-up", *head,
                 ".control", *control, "save out ready settle_pin vdd", f"tran 5u {T_STOP:g}",
                 "wrdata wakeup.txt v(out) v(ready) v(settle_pin) v(vdd)", ".endc", ".end", ""]
    return "\n".join(operating), "\n".join(transient)


def _run(folder, name, text):
    log, problems = spice.run(folder, name, text, RUN_TIMEOUT_S, WakeupError)
    problems += [line.strip() for line in log.splitlines() if "mismatched XSPICE" in line]
    if problems:
        raise WakeupError(f"{name}.sp failed: {problems[0]}")
    return log


def measure(header, netlist, template, folder, vdd, temp, root="."):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    operating, transient = decks(header, netlist, template, folder, root)

    # Take the recording DC point
    log = _run(folder, "operating", operating)
    check_temperature(log, temp, "operating.sp")
    found = re.findall(r"(?m)^out_dc_v\s*=\s*(\S+)", log)
    supply = re.findall(r"(?m)^supply_v\s*=\s*(\S+)", log)
    if len(found) != 1 or len(supply) != 1:
        raise WakeupError("the operating point printed no out_dc_v or supply_v")
    if abs(float(supply[0]) - vdd) > 1e-6 * vdd:
        raise WakeupError(f"operating.sp ran at {float(supply[0]):.4g} V, not at the corner's {vdd:g} V")
    out_dc = float(found[0])

    # Settle after both wake edges
    log = _run(folder, "transient", transient)
    check_temperature(log, temp, "transient.sp")
    t, out, ready, settle = read_record(folder / "wakeup.txt", vdd)
    starts = {"relaxed": wake_time(t, out, ready, settle, out_dc, vdd, T_WAKE_RELAXED, T_SLEEP),
              "resumed": wake_time(t, out, ready, settle, out_dc, vdd, T_WAKE_RESUME, T_STOP)}
    return out_dc, starts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m singlespike.wakeup", description=__doc__)
    parser.add_argument("--template", default=str(TEMPLATE))
    options = parser.parse_args(argv)
    try:
        vdd, temp = signoff_conditions(WakeupError)
        print(f"wake-up at {os.environ.get('SIGNOFF_CORNER', '?')}: {vdd:g} V, {temp:g} C", flush=True)
        out_dc, starts = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 options.template, os.environ["SIGNOFF_DIR"], vdd, temp)
        worst, (total, _, _) = worse_start(starts)
    except (WakeupError, MeasurementError) as error:
        print(f"wakeup: error: {error}", file=sys.stderr)
        return 1
    print(f"out_dc_v = {out_dc:.6f}")
    for name, (start_total, entry, release) in starts.items():
        print(f"t_settle_{name}_us = {entry * 1e6:.3f}")
        print(f"t_release_{name}_us = {release * 1e6:.3f}")
        print(f"t_wake_{name}_us = {start_total * 1e6:.3f}")
    print(f"worse start: {worst}")
    print(f"t_wake_us = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
