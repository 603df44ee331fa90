"""Electrode steps after a wake, on records with known answers."""

import math

import numpy as np
import pytest

from singlespike import wakestep
from singlespike.measure import MeasurementError, decay_fit
from singlespike.wakestep import StepFit, WakeStepError, ready_time, spread, start_figures, step_timeline, summary, worse_fit
from singlespike.wakeup import Timeline, WakeupError, read_checked

HIGH_CORNER_TAU = 16e-6
GAIN = -96.0


def record_times(stop, edges=()):
    # Take 20 us steps, crowded after each edge as ngspice crowds them
    times = [np.arange(0.0, stop, 20e-6)]
    for edge in edges:
        times.append(edge + np.concatenate([[0.0], np.geomspace(1e-8, 400e-6, 200)]))
    times = np.unique(np.concatenate(times + [[stop]]))
    return times[times <= stop]


def step_response(t, t_step, height, tau):
    x = np.clip(t - t_step, 0.0, None)
    return height * (np.exp(-x / tau) - np.exp(-x / HIGH_CORNER_TAU)) * tau / (tau - HIGH_CORNER_TAU)


# Decay fit

@pytest.mark.parametrize("height", [9.6e-3, -9.6e-3])
@pytest.mark.parametrize("f_low", [30.0, 120.0, 240.0])
def test_single_pole_corner_recovered(height, f_low):
    tau = 1 / (2 * math.pi * f_low)
    t = record_times(20e-3, [5e-3])
    v = 0.88 + step_response(t, 5e-3, height, tau)
    decay = decay_fit(t, v, 5e-3, 5.2e-3, 15e-3)
    print(f"f {decay.f_hz:.3f} Hz against {f_low:g}, step {decay.jump_v * 1e3:+.3f} mV")
    assert decay.f_hz == pytest.approx(f_low, rel=0.01)
    assert decay.jump_v == pytest.approx(height * tau / (tau - HIGH_CORNER_TAU), rel=0.005)
    assert decay.baseline_v == pytest.approx(0.88, abs=1e-5)
    assert not decay.at_longest


def test_factor_of_two_in_tau_is_seen():
    t = record_times(20e-3, [5e-3])
    fast = decay_fit(t, 0.88 + step_response(t, 5e-3, 9.6e-3, 1.2e-3), 5e-3, 5.2e-3, 15e-3)
    slow = decay_fit(t, 0.88 + step_response(t, 5e-3, 9.6e-3, 2.4e-3), 5e-3, 5.2e-3, 15e-3)
    assert slow.tau_s / fast.tau_s == pytest.approx(2.0, rel=0.01)
    assert fast.f_hz == pytest.approx(1 / (2 * math.pi * 1.2e-3), rel=0.01)


def test_held_step_reads_at_the_longest_tau():
    # A small fast tail beside a step that holds must not stand for the step's decay
    t = record_times(20e-3, [5e-3])
    v = 0.88 + np.where(t > 5e-3, -9.6e-3 + 50e-6 * np.exp(-(t - 5e-3) / 3e-3), 0.0)
    decay = decay_fit(t, v, 5e-3, 5.2e-3, 15e-3)
    assert decay.at_longest
    assert decay.f_hz < 0.1
    assert decay.jump_v == pytest.approx(-9.6e-3, rel=0.02)


def test_not_a_number_fails():
    t = record_times(20e-3, [5e-3])
    v = 0.88 + step_response(t, 5e-3, 9.6e-3, 1.3e-3)
    v[400] = np.nan
    with pytest.raises(MeasurementError):
        decay_fit(t, v, 5e-3, 5.2e-3, 15e-3)


def test_window_past_the_record_fails():
    t = record_times(12e-3, [5e-3])
    with pytest.raises(MeasurementError):
        decay_fit(t, 0.88 + step_response(t, 5e-3, 9.6e-3, 1.3e-3), 5e-3, 5.2e-3, 15e-3)


def test_sparse_window_fails():
    t = np.linspace(0, 20e-3, 30)
    with pytest.raises(MeasurementError):
        decay_fit(t, 0.88 + step_response(t, 5e-3, 9.6e-3, 1.3e-3), 5e-3, 5.2e-3, 15e-3)


def test_time_running_backwards_fails():
    t = record_times(20e-3, [5e-3])
    t[300], t[301] = t[301], t[300]
    with pytest.raises(MeasurementError):
        decay_fit(t, 0.88 + step_response(t, 5e-3, 9.6e-3, 1.3e-3), 5e-3, 5.2e-3, 15e-3)


# Worse fit and spread

def fit(f_hz, start="relaxed", step="positive"):
    return StepFit(start, step, f_hz, 1 / (2 * math.pi * f_hz) if f_hz > 0 else math.inf, -9.6e-3, 1e-6)


@pytest.mark.parametrize("low, high, worse", [(60.0, 120.0, 60.0), (100.0, 300.0, 300.0), (40.0, 280.0, 40.0),
                                              (0.016, 127.0, 0.016)])
def test_worse_fit_in_both_orders(low, high, worse):
    assert worse_fit([fit(low), fit(high)]).f_hz == worse
    assert worse_fit([fit(high), fit(low)]).f_hz == worse


def test_tie_about_the_centre_picks_the_lower():
    centre = math.sqrt(50 * 250)
    assert worse_fit([fit(centre * 2), fit(centre / 2)]).f_hz == pytest.approx(centre / 2)
    assert worse_fit([fit(centre / 2), fit(centre * 2)]).f_hz == pytest.approx(centre / 2)


def test_pair_25_percent_apart_is_flagged():
    assert spread(100.0, 125.0) == pytest.approx(0.25)
    assert spread(125.0, 100.0) == pytest.approx(0.25)
    assert spread(100.0, 110.0) == pytest.approx(0.10)


def test_zero_corner_fails():
    with pytest.raises(MeasurementError):
        spread(0.0, 100.0)
    with pytest.raises(MeasurementError):
        worse_fit([fit(0.0), fit(100.0)])


@pytest.mark.parametrize("order", [("relaxed", "resumed"), ("resumed", "relaxed")])
def test_summary_takes_the_worst_start_in_both_orders(order):
    starts = {"relaxed": (0.0, [fit(110.0, "relaxed"), fit(120.0, "relaxed", "negative")], {}),
              "resumed": (0.0, [fit(90.0, "resumed"), fit(126.0, "resumed", "negative")], {})}
    worst, spreads, worst_spread = summary({name: starts[name] for name in order})
    assert (worst.start, worst.f_hz) == ("resumed", 90.0)
    assert spreads["relaxed"] == pytest.approx(120 / 110 - 1)
    assert worst_spread == pytest.approx(0.4)


def test_summary_of_one_fit_fails():
    with pytest.raises(MeasurementError):
        summary({"relaxed": (0.0, [fit(110.0)], {})})


# Timeline and sources

def test_ready_follows_the_cycle_count():
    timeline = step_timeline()
    assert ready_time(timeline, timeline.t_wake1) - timeline.t_wake1 == pytest.approx(162.3e-6, abs=1e-9)
    assert ready_time(timeline, timeline.t_wake2) - timeline.t_wake2 == pytest.approx(162.5e-6, abs=1e-9)
    assert ready_time(step_timeline(48), timeline.t_wake1) - timeline.t_wake1 == pytest.approx(138.3e-6, abs=1e-9)
    assert ready_time(step_timeline(20), timeline.t_wake1) - timeline.t_wake1 == pytest.approx(138.3e-6, abs=1e-9)


def tissue(timeline, t):
    def levels(side):
        words = wakestep.tissue_edges(timeline, side).split()
        return np.interp(t, [float(word) for word in words[0::2]], [float(word) for word in words[1::2]])
    return levels(1), levels(-1)


def test_tissue_steps_sit_after_ready_with_opposite_signs():
    timeline = step_timeline()
    for t_wake in (timeline.t_wake1, timeline.t_wake2):
        ready = ready_time(timeline, t_wake)
        probe = ready + np.array([0.5e-3, 1.0005e-3, 1.5e-3, 39.9e-3, 40.0005e-3, 41e-3])
        positive, negative = tissue(timeline, probe)
        assert list(np.round((positive - negative) * 1e6, 6)) == [0, 50, 100, 100, 50, 0]
        assert list(positive + negative) == pytest.approx([0.0] * 6, abs=1e-15)
    assert timeline.t_sleep > ready_time(timeline, timeline.t_wake1) + 50e-3
    assert timeline.t_stop > ready_time(timeline, timeline.t_wake2) + 50e-3


def test_short_abort_comes_first():
    timeline = step_timeline(abort_after=2e-6)
    words = timeline.wake_edges().split()
    times, levels = [float(word) for word in words[0::2]], words[1::2]
    fall = times[levels.index("{vdd}") + 1]
    assert fall == pytest.approx(7.2e-6)
    assert timeline.t_wake1 == pytest.approx(37.2e-6)
    assert timeline.t_sleep - timeline.t_wake1 == pytest.approx(51e-3)
    with pytest.raises(WakeupError):
        Timeline(abort_cycle=60, abort_after=2e-6)
    with pytest.raises(WakeupError):
        Timeline(abort_after=1e-3)


# Figures of a start

def start_record(timeline, f_low=120.0, gain=GAIN, shift=0.0, vgps_error=1.0):
    ready = ready_time(timeline, timeline.t_wake1)
    steps = [ready + 1e-3, ready + 40e-3]
    t = record_times(timeline.t_sleep, [ready] + steps)
    tau = 1 / (2 * math.pi * f_low)
    out = 0.88 + sum(step_response(t, step, sign * gain * 100e-6, tau) for step, sign in zip(steps, (1, -1)))
    ready_v = np.where(t > ready, 1.8, 0.0)
    positive, negative = tissue(timeline, t - shift)
    vgps = 0.29 + vgps_error * np.exp(-(t - ready) / 1e-3)
    return t, out, ready_v, positive - negative, vgps


def test_start_figures_of_a_settled_channel():
    timeline = step_timeline()
    t, out, ready, tissue_v, vgps = start_record(timeline)
    t_ready, fits, errors = start_figures("relaxed", t, out, ready, tissue_v, vgps, 0.29, 1.8, timeline.t_wake1,
                                          timeline.t_sleep)
    assert t_ready == pytest.approx(ready_time(timeline, timeline.t_wake1), abs=20e-6)
    assert [fit.step for fit in fits] == ["positive", "negative"]
    assert [fit.f_hz for fit in fits] == pytest.approx([120.0, 120.0], rel=0.01)
    assert fits[0].jump_v == pytest.approx(GAIN * 100e-6, rel=0.02)
    assert fits[1].jump_v == pytest.approx(-GAIN * 100e-6, rel=0.02)
    assert errors["ready"] == pytest.approx(1.0, rel=0.02)
    assert errors["2ms"] == pytest.approx(math.exp(-2), rel=0.05)


def test_step_away_from_its_place_fails():
    timeline = step_timeline()
    t, out, ready, tissue_v, vgps = start_record(timeline, shift=5e-6)
    with pytest.raises(WakeStepError):
        start_figures("relaxed", t, out, ready, tissue_v, vgps, 0.29, 1.8, timeline.t_wake1, timeline.t_sleep)


def test_step_missing_at_the_output_fails():
    timeline = step_timeline()
    t, out, ready, tissue_v, vgps = start_record(timeline, gain=-10.0)
    with pytest.raises(WakeStepError):
        start_figures("relaxed", t, out, ready, tissue_v, vgps, 0.29, 1.8, timeline.t_wake1, timeline.t_sleep)


def test_steps_moving_the_output_alike_fail():
    timeline = step_timeline()
    t, out, ready, tissue_v, vgps = start_record(timeline)
    ready_at = ready_time(timeline, timeline.t_wake1)
    out = 0.88 + sum(step_response(t, ready_at + delay, GAIN * 100e-6, 1.3e-3) for delay in (1e-3, 40e-3))
    with pytest.raises(WakeStepError):
        start_figures("relaxed", t, out, ready, tissue_v, vgps, 0.29, 1.8, timeline.t_wake1, timeline.t_sleep)


def test_no_ready_fails():
    timeline = step_timeline()
    t, out, ready, tissue_v, vgps = start_record(timeline)
    with pytest.raises(MeasurementError):
        start_figures("relaxed", t, out, np.zeros_like(t), tissue_v, vgps, 0.29, 1.8, timeline.t_wake1,
                      timeline.t_sleep)


# Records

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_checked(tmp_path / "wake_step.txt", 1.8)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "wake_step.txt"
    path.write_text("time v(out) v(ready) v(tis_p) v(tis_n) v(xfix.xdut.vgps) v(vdd)\n"
                    "0 0.88 0 0 0 1.8 1.8\n1e-6 0.88 0 0 0 1.8 1.8\n2e-6 0.88 0 0 0 1,8 1.8\n")
    with pytest.raises(MeasurementError):
        read_checked(path, 1.8)


def test_decks_carry_the_code_and_both_tissue_nodes(tmp_path):
    vvp = tmp_path / "build/rtl/sequencer.vvp"
    vvp.parent.mkdir(parents=True)
    vvp.write_text("")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/sequencer_cosim.spice").write_text('.model m d_cosim sim_args=["$ROOT/build/rtl/sequencer.vvp"]\n')
    template = tmp_path / "benches/wake_step.sp"
    body = ("* body\n.include sequencer_cosim.spice\nvclk clk 0 pwl(clock_edges)\nvwake wake 0 pwl(wake_edges)\n"
            "vtp tis_p 0 pwl(tissue_p_edges)\nvtn tis_n 0 pwl(tissue_n_edges)\n"
            "xseq vdd 0 clk rst_n wake bias_en_pin settle_pin ready sequencer_cosim\n")
    template.write_text(body)
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    operating, transient = wakestep.decks("header.spice", cells, template, tmp_path, tmp_path, step_timeline(), 11)
    for deck in (operating, transient):
        assert ".param fl_b3=1 fl_b2=0 fl_b1=1 fl_b0=1" in deck
        assert "tissue_" not in deck
    assert "let vgps_dc_v = v(xfix.xdut.vgps)" in operating
    assert " 0 20u" in transient.split("tran ")[1].splitlines()[0]
    template.write_text(body.replace("pwl(tissue_n_edges)", "0"))
    with pytest.raises(WakeupError):
        wakestep.decks("header.spice", cells, template, tmp_path, tmp_path, step_timeline(), 11)


def test_without_signoff_or_a_corner_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert wakestep.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
