"""Wake-up settling time on records with known answers."""

import numpy as np
import pytest

from singlespike.measure import MeasurementError
from singlespike.spice import check_temperature
from singlespike.wakeup import (Timeline, WakeupError, clock_edges, decks, read_record, settling_time,
                                wake_time, worse_start)


def exponential(start, tau, t_from=10e-6, stop=400e-6):
    t = np.linspace(0, stop, 4001)
    v = 0.9 + np.where(t < t_from, start, start * np.exp(-(t - t_from) / tau))
    return t, v


@pytest.mark.parametrize("start", [0.2, -0.2])
@pytest.mark.parametrize("tau", [20e-6, 50e-6])
def test_exponential_entry(start, tau):
    t, v = exponential(start, tau)
    expected = tau * np.log(abs(start) / 5e-3)
    found = settling_time(t, v, 0.9, 5e-3, 10e-6, 400e-6)
    assert found == pytest.approx(expected, rel=2e-3)


def test_last_entry_counts_after_an_overshoot():
    t = np.linspace(0, 300e-6, 3001)
    v = 0.9 + np.interp(t, [0, 50e-6, 100e-6, 150e-6, 300e-6], [0.1, 0.0, 0.02, 0.0, 0.0])
    found = settling_time(t, v, 0.9, 5e-3, 0.0, 300e-6)
    assert found == pytest.approx(150e-6 - 50e-6 * 5e-3 / 0.02, rel=1e-3)


def test_already_settled_is_zero():
    t = np.linspace(0, 100e-6, 101)
    assert settling_time(t, np.full_like(t, 0.901), 0.9, 5e-3, 0.0, 100e-6) == 0.0


def test_unsettled_at_the_end_fails():
    t, v = exponential(0.2, 200e-6)
    with pytest.raises(MeasurementError):
        settling_time(t, v, 0.9, 5e-3, 10e-6, 400e-6)


def test_drift_out_of_the_band_fails():
    t = np.linspace(0, 400e-6, 4001)
    v = 0.9 + 20.0 * t
    with pytest.raises(MeasurementError):
        settling_time(t, v, 0.9, 5e-3, 0.0, 400e-6)


def test_window_outside_the_record_fails():
    t, v = exponential(0.2, 20e-6)
    with pytest.raises(MeasurementError):
        settling_time(t, v, 0.9, 5e-3, 10e-6, 500e-6)


def test_not_a_number_fails():
    t, v = exponential(0.2, 20e-6)
    v[7] = np.nan
    with pytest.raises(MeasurementError):
        settling_time(t, v, 0.9, 5e-3, 10e-6, 400e-6)


def project(root):
    """A project tree with a compiled sequencer and its wrapper; returns the template's path."""
    vvp = root / "build/rtl/sequencer.vvp"
    vvp.parent.mkdir(parents=True)
    vvp.write_text("")
    (root / "benches").mkdir()
    (root / "benches/sequencer_cosim.spice").write_text('.model m d_cosim sim_args=["$ROOT/build/rtl/sequencer.vvp"]\n')
    (root / "cells.spice").write_text("* cells\n")
    return root / "benches/wakeup.sp"


def test_decks_differ_only_in_the_sequencer_outputs(tmp_path):
    template = project(tmp_path)
    template.write_text("* body\n.include sequencer_cosim.spice\nvclk clk 0 pwl(clock_edges)\nvwake wake 0 pwl(wake_edges)\n"
                        "xseq vdd 0 clk rst_n wake bias_en_pin settle_pin ready sequencer_cosim\n"
                        "xfix vdd out bias_en_pin settle_pin ready fixture\n")
    operating, transient = decks("header.spice", tmp_path / "cells.spice", template, tmp_path, tmp_path)
    assert "bias_en_idle settle_idle ready_idle sequencer_cosim" in operating
    assert "bias_en_pin settle_pin ready sequencer_cosim" in transient
    devices = lambda text: [line.split()[0] for line in text.splitlines() if line[:1] and line[0] in "xXmM"]
    assert devices(operating) == devices(transient)
    assert 'sim_args=["./sequencer.vvp"]' in (tmp_path / "sequencer_cosim.spice").read_text()


def sequenced(t, settle_on=20e-6, settle_off=100e-6, ready_on=120e-6, high=1.8):
    settle = np.where((t > settle_on) & (t < settle_off), high, 0.0)
    ready = np.where(t > ready_on, high, 0.0)
    return settle, ready


def test_wake_time_waits_for_the_release():
    t = np.linspace(0, 300e-6, 3001)
    out = 0.9 + np.where(t < 50e-6, 0.1 * (1 - t / 50e-6), 0.0)
    settle, ready = sequenced(t)
    total, entry, release = wake_time(t, out, ready, settle, 0.9, 1.8, 10e-6, 300e-6)
    assert entry == pytest.approx(50e-6 * (1 - 5e-3 / 0.1) - 10e-6, rel=1e-3)
    assert release == pytest.approx(110e-6, abs=0.2e-6)
    assert total == release


def test_wake_time_after_a_release_step():
    t = np.linspace(0, 300e-6, 3001)
    out = 0.9 + np.where(t < 120e-6, 0.0, 0.02 * np.exp(-(t - 120e-6) / 20e-6))
    settle, ready = sequenced(t)
    total, entry, release = wake_time(t, out, ready, settle, 0.9, 1.8, 10e-6, 300e-6)
    assert total == entry
    assert entry == pytest.approx(110e-6 + 20e-6 * np.log(4), rel=2e-3)


def test_no_release_fails():
    t = np.linspace(0, 300e-6, 3001)
    settle, _ = sequenced(t)
    with pytest.raises(MeasurementError):
        wake_time(t, np.full_like(t, 0.9), np.zeros_like(t), settle, 0.9, 1.8, 10e-6, 300e-6)


def test_settle_still_high_at_ready_fails():
    t = np.linspace(0, 300e-6, 3001)
    settle, ready = sequenced(t, settle_off=200e-6)
    with pytest.raises(MeasurementError):
        wake_time(t, np.full_like(t, 0.9), ready, settle, 0.9, 1.8, 10e-6, 300e-6)


def test_settle_never_high_fails():
    t = np.linspace(0, 300e-6, 3001)
    _, ready = sequenced(t)
    with pytest.raises(MeasurementError):
        wake_time(t, np.full_like(t, 0.9), ready, np.zeros_like(t), 0.9, 1.8, 10e-6, 300e-6)


def test_threshold_follows_the_corner_supply():
    # A ready that swings to 0.8 V never crosses half of a 1.8 V supply.
    t = np.linspace(0, 300e-6, 3001)
    settle, ready = sequenced(t)
    with pytest.raises(MeasurementError):
        wake_time(t, np.full_like(t, 0.9), ready * 0.8 / 1.8, settle, 0.9, 1.8, 10e-6, 300e-6)
    total, _, _ = wake_time(t, np.full_like(t, 0.9), ready * 0.8 / 1.8, settle * 0.8 / 1.8, 0.9, 0.8, 10e-6, 300e-6)
    assert total == pytest.approx(110e-6, abs=0.2e-6)


@pytest.mark.parametrize("order", [("relaxed", "resumed"), ("resumed", "relaxed")])
def test_worse_start_in_both_orders(order):
    figures = {"relaxed": (160e-6, 40e-6, 160e-6), "resumed": (175e-6, 175e-6, 160e-6)}
    name, picked = worse_start({key: figures[key] for key in order})
    assert name == "resumed"
    assert picked[0] == 175e-6


def test_worse_start_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worse_start({})


def write_record(path, supply):
    rows = ["time v(out) v(ready) v(settle_pin) v(vdd)"]
    rows += [f"{time:.6e} 0.9 0 0 {supply:.6f}" for time in (0.0, 1e-6, 2e-6)]
    path.write_text("\n".join(rows) + "\n")


def test_record_at_the_corner_supply_reads(tmp_path):
    write_record(tmp_path / "wakeup.txt", 1.62)
    t, out, ready, settle = read_record(tmp_path / "wakeup.txt", 1.62)
    assert list(t) == [0.0, 1e-6, 2e-6]
    assert out[0] == 0.9


def test_record_at_another_supply_fails(tmp_path):
    write_record(tmp_path / "wakeup.txt", 1.8)
    with pytest.raises(WakeupError):
        read_record(tmp_path / "wakeup.txt", 1.62)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "wakeup.txt", 1.8)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "wakeup.txt").write_text("time v(out) v(ready) v(settle_pin) v(vdd)\n0 0.9 0 x 1.8\n")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "wakeup.txt", 1.8)


def test_record_without_the_supply_fails(tmp_path):
    (tmp_path / "wakeup.txt").write_text("time v(out) v(ready) v(settle_pin)\n0 0.9 0 0\n1e-6 0.9 0 0\n")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "wakeup.txt", 1.8)


def test_temperature_of_every_analysis():
    log = "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"
    check_temperature(log, 70.0, "run", WakeupError)
    with pytest.raises(WakeupError):
        check_temperature(log, 0.0, "run", WakeupError)
    with pytest.raises(WakeupError):
        check_temperature(log + log.replace("70.0", "27.0"), 70.0, "run", WakeupError)
    with pytest.raises(WakeupError):
        check_temperature("no analysis here\n", 70.0, "run", WakeupError)


def test_clock_runs_only_in_its_windows():
    words = clock_edges(((0.0, 3e-6), (10e-6, 12e-6)), period=1e-6, edge=5e-9).split()
    times = [float(word) for word in words[0::2]]
    levels = words[1::2]
    assert times == sorted(times)
    rises = [times[index] for index in range(1, len(times)) if levels[index] == "{vdd}" and levels[index - 1] == "0"]
    assert len(rises) == 5
    assert rises[0] == pytest.approx(0.5e-6 + 5e-9)
    assert rises[3] == pytest.approx(10.5e-6 + 5e-9)
    assert levels[-1] == "0"


def test_template_without_a_clock_fails(tmp_path):
    template = project(tmp_path)
    template.write_text("xseq vdd 0 clk rst_n wake bias_en_pin settle_pin ready sequencer_cosim\n")
    with pytest.raises(WakeupError):
        decks("header.spice", tmp_path / "cells.spice", template, tmp_path, tmp_path)


def test_template_without_a_wake_source_fails(tmp_path):
    template = project(tmp_path)
    template.write_text("vclk clk 0 pwl(clock_edges)\nxseq vdd 0 clk rst_n wake bias_en_pin settle_pin ready sequencer_cosim\n")
    with pytest.raises(WakeupError):
        decks("header.spice", tmp_path / "cells.spice", template, tmp_path, tmp_path)


def test_settle_cycles_reach_the_pins():
    assert Timeline(72).parameters().split()[1:] == [
        "settle_b7=0", "settle_b6=1", "settle_b5=0", "settle_b4=0", "settle_b3=1", "settle_b2=0", "settle_b1=0", "settle_b0=0"]
    assert "settle_b0=1" in Timeline(81).parameters()
    with pytest.raises(WakeupError):
        Timeline(256)


def test_aborted_wake_comes_first():
    plain, aborted = Timeline(), Timeline(abort_cycle=130)
    assert plain.wake_edges().split()[2:4] == [f"{plain.t_wake1:.9g}", "0"]
    times = [float(word) for word in aborted.wake_edges().split()[0::2]]
    levels = aborted.wake_edges().split()[1::2]
    assert times == sorted(times)
    fall = times[levels.index("{vdd}") + 1]
    assert fall == pytest.approx(5.2e-6 + 133e-6)
    assert aborted.t_wake1 > fall + 20e-6
    assert aborted.t_sleep - aborted.t_wake1 == pytest.approx(plain.t_sleep - plain.t_wake1)
    assert aborted.clock_runs()[0][1] > aborted.t_wake1 + 171e-6
