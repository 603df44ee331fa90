"""Wake-up time of the channel."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from singlespike import spice
from singlespike.measure import MeasurementError, read_wrdata, time_record
from singlespike.corners import CornerError, cells_netlist, corner_files, signoff_conditions

TEMPLATE = Path("benches/wakeup.sp")
VVP = Path("build/rtl/sequencer.vvp")
TOLERANCE_V = 5e-3
RUN_TIMEOUT_S = 3600

CLOCK_PERIOD = 1e-6
CLOCK_EDGE = 5e-9
SETTLE_CYCLES = 72


@dataclass
class Timeline:
    """Wake from the relaxed power-down point and record for five R C2 at the specification's
    lowest low corner (50 Hz), so a slow electrode error shows at the output. Then power
    down for 100 us and wake again. With abort_cycle set, a first wake falls that many
    cycles after the synchronizer, and the relaxed start follows it. abort_after sets the
    aborted wake's length in seconds instead.
    """
    settle_cycles: int = SETTLE_CYCLES
    abort_cycle: int | None = None
    abort_after: float | None = None
    first_record: float = 15.995e-3
    second_record: float = 0.8998e-3

    def __post_init__(self):
        if not 0 <= self.settle_cycles <= 255:
            raise WakeupError(f"settle_cycles {self.settle_cycles} does not fit 8 bits")
        if self.abort_cycle is not None and not 0 <= self.abort_cycle <= 250:
            raise WakeupError(f"abort cycle {self.abort_cycle} lies outside 0 to 250")
        if self.abort_cycle is not None and self.abort_after is not None:
            raise WakeupError("an aborted wake takes a cycle or a length, not both")
        if self.abort_after is not None and not 10 * CLOCK_EDGE <= self.abort_after <= 250 * CLOCK_PERIOD:
            raise WakeupError(f"aborted wake of {self.abort_after:g} s lies outside 50 ns to 250 us")
        if not self.first_record > 0 < self.second_record:
            raise WakeupError("both records must be longer than zero")
        self.t_abort = 5.2e-6
        if self.abort_cycle is not None:
            self.abort_length = (3 + self.abort_cycle) * CLOCK_PERIOD
            delay = (3 + self.abort_cycle + 30) * CLOCK_PERIOD
        elif self.abort_after is not None:
            self.abort_length = self.abort_after
            delay = self.abort_after + 30 * CLOCK_PERIOD
        else:
            self.abort_length = None
            delay = 0
        self.t_wake1 = 5.2e-6 + delay
        self.t_sleep = self.t_wake1 + self.first_record
        self.t_wake2 = self.t_sleep + 100e-6
        self.t_stop = self.t_wake2 + self.second_record

    def clock_runs(self):
        # The clock runs while the sequencer changes state and stops once it records. No
        # analog node sees it, and a running clock would cost every 0.5 us a time step.
        return ((0.0, self.t_wake1 + 200e-6), (self.t_sleep - 100e-6, self.t_wake2 + 300e-6))

    def wake_edges(self):
        points = [(0.0, "0")]
        if self.abort_length is not None:
            fall = self.t_abort + self.abort_length
            points += [(self.t_abort, "0"), (self.t_abort + CLOCK_EDGE, "{vdd}"), (fall, "{vdd}"), (fall + CLOCK_EDGE, "0")]
        points += [(self.t_wake1, "0"), (self.t_wake1 + CLOCK_EDGE, "{vdd}"), (self.t_sleep, "{vdd}"),
                   (self.t_sleep + CLOCK_EDGE, "0"), (self.t_wake2, "0"), (self.t_wake2 + CLOCK_EDGE, "{vdd}")]
        return " ".join(f"{time:.9g} {level}" for time, level in points)

    def parameters(self):
        bits = " ".join(f"settle_b{bit}={(self.settle_cycles >> bit) & 1}" for bit in range(7, -1, -1))
        return f".param {bits}"


class WakeupError(RuntimeError):
    pass


def settling_time(t, v, target, tolerance, t_from, t_to):
    """Time from t_from until v enters the band target +- tolerance and stays in it up to t_to."""
    t, v = time_record(t, v)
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


def read_checked(path, vdd):
    """A transient record whose v(vdd) holds the corner's supply throughout."""
    sweep = read_wrdata(path)
    supply = np.real(sweep.vector("v(vdd)"))
    worst = float(np.max(np.abs(supply - vdd)))
    if worst > 1e-6 * vdd:
        raise WakeupError(f"{path} ran at a supply {worst:.4g} V away from the corner's {vdd:g} V")
    return sweep


def read_record(path, vdd):
    """Time, output, ready and settle of a transient record, checked against the corner's supply."""
    sweep = read_checked(path, vdd)
    return (sweep.scale, np.real(sweep.vector("v(out)")), np.real(sweep.vector("v(ready)")),
            np.real(sweep.vector("v(settle_pin)")))


def clock_edges(runs, period=CLOCK_PERIOD, edge=CLOCK_EDGE):
    """PWL points of a clock that runs in the given windows and rests low between them."""
    points = [(0.0, "0")]
    for start, stop in runs:
        cycles = round((stop - start) / period)
        for cycle in range(cycles):
            rise = start + cycle * period + period / 2
            points += [(rise, "0"), (rise + edge, "{vdd}"), (rise + period / 2, "{vdd}"), (rise + period / 2 + edge, "0")]
    return " ".join(f"{time:.9g} {level}" for time, level in points)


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


def sequenced_decks(header, netlist, template, folder, root, timeline, operating, saves, analysis, record,
                    sources=None, parameters="", title="sequenced wake-up"):
    """An operating-point deck in recording mode and a transient deck, alike device for device.

    Both hold the same devices in the same order, so a mismatch sample draws the same
    values in each. The operating point drives the macro's bias_en, settle and record from the
    bench and leaves the sequencer's outputs on spare nodes. operating pairs each printed name
    with its expression, and sources maps a marker such as pwl(name) in the template to its points.
    """
    template = Path(template)
    body = spice.inline(template, spice.subcircuits(netlist, WakeupError),
                        {"sequencer_cosim.spice": _cosim_copy(folder, root)}, WakeupError)
    markers = {"pwl(clock_edges)": clock_edges(timeline.clock_runs()), "pwl(wake_edges)": timeline.wake_edges()}
    markers.update(sources or {})
    for marker in markers:
        if marker not in body:
            raise WakeupError(f"{template}: no source written as {marker}")
    for marker, points in markers.items():
        body = body.replace(marker, f"pwl({points})")
    timing = "\n".join(filter(None, [timeline.parameters(), parameters]))
    head = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", body, timing]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    sequenced = re.compile(r"(?m)^(xseq .*) bias_en_pin settle_pin ready (sequencer_cosim)$")
    if not sequenced.search(body):
        raise WakeupError(f"{template}: no sequencer line that drives bias_en_pin, settle_pin and ready")
    idle = sequenced.sub(r"\1 bias_en_idle settle_idle ready_idle \2", body)
    prints = [f"let {name} = {expression}" for name, expression in operating]
    operating_deck = ["* recording operating point", *head[:2], idle, timing,
                      "vrecord bias_en_pin 0 {vdd}", "vopen settle_pin 0 0", "vready ready 0 {vdd}",
                      ".control", *control, "op", *prints, f"print {' '.join(name for name, _ in operating)}",
                      ".endc", ".end", ""]
    transient_deck = [f"* {title}", *head,
                      ".control", *control, f"save {saves}", analysis, record, ".endc", ".end", ""]
    return "\n".join(operating_deck), "\n".join(transient_deck)


def decks(header, netlist, template, folder, root, timeline=None):
    """The wake-up bench's operating-point and transient decks."""
    timeline = timeline or Timeline()
    return sequenced_decks(header, netlist, template, folder, root, timeline,
                           [("out_dc_v", "v(out)"), ("supply_v", "v(vdd)")], "out ready settle_pin vdd",
                           f"tran 5u {timeline.t_stop:g}", "wrdata wakeup.txt v(out) v(ready) v(settle_pin) v(vdd)")


def run_deck(folder, name, text):
    log, problems = spice.run(folder, name, text, RUN_TIMEOUT_S, WakeupError)
    problems += [line.strip() for line in log.splitlines() if "mismatched XSPICE" in line]
    if problems:
        raise WakeupError(f"{name}.sp failed: {problems[0]}")
    return log


def operating_point(folder, deck, names, vdd, temp):
    """Run the operating-point deck and read back the named values, checked against the corner."""
    log = run_deck(folder, "operating", deck)
    spice.check_temperature(log, temp, "operating.sp", WakeupError)
    values = {}
    for name in (*names, "supply_v"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise WakeupError(f"the operating point printed no {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise WakeupError(f"the operating point printed {name} as {found[0]}") from None
    if abs(values["supply_v"] - vdd) > 1e-6 * vdd:
        raise WakeupError(f"operating.sp ran at {values['supply_v']:.4g} V, not at the corner's {vdd:g} V")
    return values


def measure(header, netlist, template, folder, vdd, temp, root=".", timeline=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timeline = timeline or Timeline()
    operating, transient = decks(header, netlist, template, folder, root, timeline)

    # Take the recording DC point
    out_dc = operating_point(folder, operating, ["out_dc_v"], vdd, temp)["out_dc_v"]

    # Settle after both wake edges
    log = run_deck(folder, "transient", transient)
    spice.check_temperature(log, temp, "transient.sp", WakeupError)
    t, out, ready, settle = read_record(folder / "wakeup.txt", vdd)
    first = "relaxed" if timeline.abort_length is None else "after_abort"
    starts = {first: wake_time(t, out, ready, settle, out_dc, vdd, timeline.t_wake1, timeline.t_sleep),
              "resumed": wake_time(t, out, ready, settle, out_dc, vdd, timeline.t_wake2, timeline.t_stop)}
    return out_dc, starts


def _corner_mode(options, timeline):
    corner, folder, header, netlist = corner_files(options.corner, options.out or f"build/wakeup/{options.corner}",
                                                   cells_netlist("."), options.seed)
    print(f"wake-up at {corner.name} from the schematics: {corner.vdd:g} V, {corner.temp:g} C", flush=True)
    return measure(header, netlist, options.template, folder, corner.vdd, corner.temp, ".", timeline)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m singlespike.wakeup", description=__doc__,
                                     epilog="With no --corner the corner comes from signoff's SIGNOFF_* variables.")
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--corner", help="corner of the limits file, for a run outside sign-off")
    parser.add_argument("--seed", type=int, help="mismatch seed with --corner (default: no mismatch)")
    parser.add_argument("--out", help="run folder with --corner (default build/wakeup/CORNER)")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES, help="settle_cycles pins")
    parser.add_argument("--abort-cycle", type=int, help="abort a first wake this many cycles after the synchronizer")
    options = parser.parse_args(argv)
    try:
        timeline = Timeline(options.settle_cycles, options.abort_cycle)
        if options.corner:
            out_dc, starts = _corner_mode(options, timeline)
        else:
            vdd, temp = signoff_conditions(WakeupError)
            print(f"wake-up at {os.environ.get('SIGNOFF_CORNER', '?')}: {vdd:g} V, {temp:g} C", flush=True)
            out_dc, starts = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     options.template, os.environ["SIGNOFF_DIR"], vdd, temp, ".", timeline)
        worst, (total, _, _) = worse_start(starts)
    except (WakeupError, MeasurementError, CornerError, OSError) as error:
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
