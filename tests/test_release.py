"""Release noise tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from singlespike import release
from singlespike.measure import BOLTZMANN, MeasurementError, Sweep, integrate_noise
from singlespike.release import ReleaseError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

FREQ = np.logspace(1, 8, 141)


def noise_sweep(densities, total=None):
    vectors = dict(densities)
    power = sum(np.asarray(value) ** 2 for value in densities.values())
    vectors["onoise_spectrum"] = np.sqrt(power) if total is None else total
    return Sweep("frequency", FREQ, vectors)


# Device groups

def test_device_totals_leave_out_inner_generators():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
             "onoise_r.xref.xr_fixed.x0.rbody",
             "onoise_r.xref.xr_fixed.x0.rbody_thermal",
             "onoise_r.xref.xr_fixed.x0.rbody_1overf"]
    assert release.device_totals(names) == ["onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt",
                                            "onoise_r.xref.xr_fixed.x0.rbody"]


@pytest.mark.parametrize("device, group", [
    ("onoise.m.xref.xn_unit.msky130_fd_pr__nfet_01v8", "reference"),
    ("onoise_r.xref.xr_fixed.x0.rbody", "reference"),
    ("onoise.m.xps.xmd.msky130_fd_pr__nfet_01v8", "pseudo_bias"),
    ("onoise.m.xref.x42.msky130_fd_pr__pfet_01v8", "reference"),
    ("onoise_r.xref.x7.x0.rbody", "reference"),
    ("onoise.m.xps.x2.msky130_fd_pr__nfet_01v8", "pseudo_bias"),
    ("onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt", "ota_pair"),
    ("onoise.m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt", "ota_pair"),
    ("onoise.m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt", "ota_loads"),
    ("onoise.m.xota.xm12.msky130_fd_pr__pfet_01v8", "ota_other"),
    ("onoise.m.xota.xm14.msky130_fd_pr__nfet_01v8", "ota_other"),
    ("onoise.m.xsw.xsm.msky130_fd_pr__nfet_01v8_lvt", "switches"),
    ("onoise.m.xsw.xrep.msky130_fd_pr__nfet_01v8_lvt", "rest"),
    ("onoise.m.xfb.xrpm2.msky130_fd_pr__pfet_01v8_lvt", "pseudo_resistors"),
    ("onoise_r.xep.rs", "electrode_p"),
    ("onoise_r.xen.rct", "electrode_n"),
    ("onoise.m.xbuf.xmf.msky130_fd_pr__pfet_01v8_lvt", "rest"),
    ("onoise.m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt", "ota_loads"),
    ("onoise.m.xota.x4.msky130_fd_pr__nfet_01v8_lvt", "ota_pair"),
    ("onoise.m.xota.x0.msky130_fd_pr__pfet_01v8_lvt", "ota_loads"),
    ("onoise.m.xota.x20.msky130_fd_pr__pfet_01v8", "ota_other"),
    ("onoise.m.xota.x1.msky130_fd_pr__nfet_01v8", "ota_other"),
    ("onoise.m.xfb.x40.msky130_fd_pr__pfet_01v8_lvt", "pseudo_resistors"),
    ("onoise_r.xfb.xrl.x0.rbody", "rest"),
])
def test_groups(device, group):
    assert release.group_of(device) == group


def test_group_shares_of_known_densities():
    pair = np.full_like(FREQ, 3e-9)
    reference = np.full_like(FREQ, 4e-9)
    sweep = noise_sweep({"onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt": pair,
                         "onoise.m.xref.xn_unit.msky130_fd_pr__nfet_01v8": reference})
    power, total = release.group_power(sweep)
    shares = release.band_share(FREQ, power, total, (100, 1e8))
    print(shares)
    assert shares["ota_pair"] == pytest.approx(9 / 25, rel=1e-6)
    assert shares["reference"] == pytest.approx(16 / 25, rel=1e-6)


def test_unseeded_share_counts_the_groups_without_a_source():
    shares = {"ota_pair": 0.5, "reference": 0.25, "electrode_p": 0.05, "electrode_n": 0.05, "switches": 0.05,
              "pseudo_resistors": 0.04, "rest": 0.06}
    assert release.unseeded_share(shares) == pytest.approx(0.10)
    shares["rest"] = 0.01
    assert release.unseeded_share(shares) == pytest.approx(0.05)


@pytest.mark.parametrize("shares", [{}, {"rest": math.nan}, {"rest": -0.1, "ota_pair": 1.1}])
def test_unseeded_share_of_garbled_shares_fails(shares):
    with pytest.raises(MeasurementError):
        release.unseeded_share(shares)


def test_contributions_that_miss_the_total_fail():
    density = np.full_like(FREQ, 3e-9)
    sweep = noise_sweep({"onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt": density}, total=2 * density)
    with pytest.raises(MeasurementError, match="add up"):
        release.group_power(sweep)


def test_noise_file_without_devices_fails():
    with pytest.raises(MeasurementError, match="no device"):
        release.group_power(Sweep("frequency", FREQ, {"onoise_spectrum": np.ones_like(FREQ)}))


# Seeded noise

def test_flat_record_has_the_band_rms():
    record = release.shaped_noise(FREQ, np.full_like(FREQ, 1e-6), 3)
    expected = 1e-6 * math.sqrt(release.F_HIGH - release.F_LOW)
    print(f"rms {record.std():.4g} against {expected:.4g}")
    assert record.std() == pytest.approx(expected, rel=0.02)


def test_record_follows_a_sloped_density():
    density = 1e-7 * np.sqrt(1e3 / FREQ)
    record = release.shaped_noise(FREQ, density, 5)
    whole, band = release.record_check(FREQ, density, record)
    bins, measured = release.record_density(record)
    at = np.searchsorted(bins, [2e4, 2e5])
    expected = 1e-7 * np.sqrt(1e3 / bins[at])
    print(whole, band, measured[at] / expected)
    assert whole == pytest.approx(1, abs=0.05)
    assert band == pytest.approx(1, abs=0.05)
    assert measured[at[0]] / measured[at[1]] == pytest.approx(math.sqrt(10), rel=0.25)


def test_records_scale_with_density_and_repeat_by_seed():
    density = np.full_like(FREQ, 1e-8)
    first = release.shaped_noise(FREQ, density, (7, 1))
    assert np.array_equal(first, release.shaped_noise(FREQ, density, (7, 1)))
    assert np.allclose(release.shaped_noise(FREQ, 2 * density, (7, 1)), 2 * first)
    other = release.shaped_noise(FREQ, density, (8, 1))
    assert abs(np.corrcoef(first, other)[0, 1]) < 0.05


@pytest.mark.parametrize("freq, density", [
    (np.logspace(3, 8, 101), np.ones(101)),
    (FREQ, -np.ones_like(FREQ)),
    (FREQ, np.full_like(FREQ, np.nan)),
    (FREQ, np.ones(10)),
])
def test_bad_densities_fail(freq, density):
    with pytest.raises(MeasurementError):
        release.shaped_noise(freq, density, 1)


def test_settled_start_keeps_only_the_slow_part_at_the_first_point():
    points = 2 ** 14
    t = np.arange(points) * release.SAMPLE_S
    length = points * release.SAMPLE_S
    slow = 1e-3 * np.sin(2 * np.pi * 2 / length * t + 0.3)
    fast = 5e-3 * np.sin(2 * np.pi * 800 / length * t + 1.1)
    window = release.settled_start(slow + fast, 100)
    assert window[0] == pytest.approx(slow[-100], abs=2e-5)
    assert abs(window[0] - (slow + fast)[-100]) > 1e-3
    assert np.array_equal(window[1:], (slow + fast)[-99:])
    with pytest.raises(MeasurementError):
        release.settled_start(slow, points + 1)


def test_pwl_round_trip():
    times = np.arange(40) * 50e-9
    values = np.sin(np.arange(40))
    text = release.pwl(times, values)
    numbers = [float(word) for word in text[4:-1].replace("+", " ").split()]
    assert np.allclose(numbers[0::2], times, rtol=1e-5)
    assert np.allclose(numbers[1::2], values, atol=1e-5)


# Output error

def test_output_error_of_a_known_step():
    t = np.linspace(0, 90e-6, 901)
    quiet = np.full_like(t, 0.9)
    noisy = quiet + np.where(t > 80e-6, 1.5e-3, 0.0)
    error = release.output_error(t, noisy, t, quiet, (85e-6, 86e-6))
    assert error == pytest.approx(1.5e-3, rel=1e-9)
    assert release.output_error(t, quiet, t, noisy, (85e-6, 86e-6)) == pytest.approx(-1.5e-3, rel=1e-9)
    assert release.output_error(t, noisy, t, quiet, (70e-6, 79e-6)) == pytest.approx(0.0, abs=1e-12)


def test_output_error_outside_the_record_fails():
    t = np.linspace(0, 50e-6, 501)
    with pytest.raises(MeasurementError, match="outside"):
        release.output_error(t, np.zeros_like(t), t, np.zeros_like(t), (85e-6, 86e-6))


def test_output_error_of_a_garbled_record_fails():
    t = np.linspace(0, 90e-6, 901)
    out = np.zeros_like(t)
    out[5] = np.nan
    with pytest.raises(MeasurementError):
        release.output_error(t, out, t, np.zeros_like(t), (85e-6, 86e-6))
    with pytest.raises(MeasurementError):
        release.output_error(t, out[:-1], t, np.zeros_like(t), (85e-6, 86e-6))


def test_settled_step_of_a_known_output():
    t = np.linspace(0, release.T_END, 871)
    record_at = release.T_RELEASE + release.T_RELEASING
    for step in (0.4e-3, -0.4e-3):
        kick = 5e-3 * np.exp(-np.maximum(t - record_at, 0.0) / 100e-9) * (t > record_at)
        out = 0.9 + np.where(t > record_at, step, 0.0) + kick
        print(f"step {step * 1e3:+.1f} mV after a 5 mV kick")
        assert release.settled_step(t, out, 0.9) == pytest.approx(step, rel=1e-6)


def test_settled_step_of_a_garbled_record_fails():
    t = np.linspace(0, release.T_END, 871)
    out = np.full_like(t, 0.9)
    with pytest.raises(MeasurementError):
        release.settled_step(t, out, math.nan)
    with pytest.raises(MeasurementError):
        release.settled_step(t, out[:-1], 0.9)
    out[-3] = np.inf
    with pytest.raises(MeasurementError):
        release.settled_step(t, out, 0.9)
    with pytest.raises(MeasurementError, match="outside"):
        release.settled_step(t[:400], np.full(400, 0.9), 0.9)


def test_error_total_adds_a_step_of_either_sign():
    assert release.error_total(0.4, 2.1) == pytest.approx(2.5)
    assert release.error_total(-0.4, 2.1) == pytest.approx(2.5)
    assert release.error_total(-1.7, 0.3) == pytest.approx(2.0)
    for step, noise in ((math.nan, 2.1), (0.4, math.inf), (0.4, -2.1)):
        with pytest.raises(MeasurementError):
            release.error_total(step, noise)


def test_three_sigma():
    assert release.three_sigma([1e-3, -1e-3, 1e-3, -1e-3]) == pytest.approx(3e-3)
    assert release.three_sigma([2e-3, 0.0]) == pytest.approx(3 * math.sqrt(2e-6))
    with pytest.raises(MeasurementError):
        release.three_sigma([1e-3])
    with pytest.raises(MeasurementError):
        release.three_sigma([1e-3, math.inf])


# Release checks

def release_sweep(gate_after=0.0, c2=200e-15, factor=1.0):
    t = np.linspace(0, release.T_END, 2001)
    elapsed = np.maximum(t - release.T_RELEASE, 1e-9)
    conductance_us = np.where(t > release.T_RELEASE, c2 / (factor * elapsed), 1e-3) * 1e6
    gate = np.where(t > release.T_RELEASE + release.T_RELEASING + 0.5e-6, gate_after, 1.0)
    vref = np.full_like(t, 0.6)
    vref[(t > release.T_RELEASE) & (t < release.T_RELEASE + 1e-6)] += 2e-3
    out = np.full_like(t, 0.9003)
    return Sweep("time", t, {"v(out)": out, "v(vref)": vref, "v(xsw.gate)": gate, "v(conductance)": conductance_us})


def test_release_checks_of_a_tracked_switch():
    figures = release.release_checks(release_sweep(factor=0.8), 200e-15, 0.9)
    print(figures)
    assert figures["rc2_over_t_max"] == pytest.approx(0.8, rel=0.03)
    assert figures["rc2_over_t_min"] == pytest.approx(0.8, rel=0.03)
    assert figures["r_release_end_mohm"] == pytest.approx(0.8 * release.T_RELEASING / 200e-15 / 1e6, rel=0.02)
    assert figures["release_step_mv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["release_out_peak_mv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["vref_disturbance_mv"] == pytest.approx(2.0, rel=1e-6)


def test_release_checks_average_a_ringing_conductance():
    sweep = release_sweep(factor=0.8)
    ringing = sweep.vector("v(conductance)") * (1 + 0.5 * (-1) ** np.arange(sweep.scale.size))
    figures = release.release_checks(Sweep("time", sweep.scale, {**sweep.vectors, "v(conductance)": ringing}),
                                     200e-15, 0.9)
    assert figures["rc2_over_t_max"] == pytest.approx(0.8, rel=0.05)


def test_release_checks_need_the_pull_down():
    with pytest.raises(MeasurementError, match="pulled down"):
        release.release_checks(release_sweep(gate_after=0.9), 200e-15, 0.9)


def test_switch_scale_of_a_known_density():
    conductance = 1e-6
    density = np.full_like(FREQ, math.sqrt(2 * 4 * BOLTZMANN * 300.0 * conductance))
    assert release.switch_scale(FREQ, density, conductance, 300.0) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(MeasurementError):
        release.switch_scale(FREQ, density, 0.0, 300.0)


# Logs

def test_printed_value_is_read_once():
    assert release.printed("c2_f = 2.06e-13\n", "c2_f") == pytest.approx(2.06e-13)
    with pytest.raises(ReleaseError):
        release.printed("nothing here\n", "c2_f")
    with pytest.raises(ReleaseError):
        release.printed("c2_f = 1\nc2_f = 2\n", "c2_f")
    with pytest.raises(ReleaseError):
        release.printed("c2_f = garbled\n", "c2_f")


def test_band_integral_matches_the_record_check():
    density = np.full_like(FREQ, 5e-9)
    record = release.shaped_noise(FREQ, density, 11)
    expected = integrate_noise(FREQ, density, release.F_LOW, release.F_HIGH)
    assert record.std() == pytest.approx(expected, rel=0.02)


# Reference noise at vref

def write_sweep(path, vectors, complex_names=()):
    names = ["frequency"]
    columns = [FREQ]
    for name, value in vectors.items():
        value = np.broadcast_to(np.asarray(value, dtype=float), FREQ.shape)
        if name in complex_names:
            names += [name, name]
            columns += [value, np.zeros_like(FREQ)]
        else:
            names.append(name)
            columns.append(value)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_vref_runs(folder, settle=3e-7, record=2e-7, z_settle=2e5, z_record=4e5, z_copy=1e5):
    pair = np.full_like(FREQ, 1e-7)
    for state, density in (("settle", settle), ("record", record)):
        reference = np.full_like(FREQ, density)
        write_sweep(folder / f"vref_{state}_noise.txt",
                    {"onoise_spectrum": np.sqrt(reference ** 2 + pair ** 2),
                     "onoise.m.xref.xn_follow1.msky130_fd_pr__nfet_01v8_lvt": reference,
                     "onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt": pair})
    for name, gain in (("vref_settle", z_settle), ("vref_record", z_record), ("copy_settle", z_copy)):
        write_sweep(folder / f"transfer_{name}.txt", {"v(vref)": gain}, ("v(vref)",))


def test_reference_is_sized_from_the_filtered_vref(tmp_path):
    write_vref_runs(tmp_path)
    densities = release.reference_noise(tmp_path, FREQ)
    assert densities["reference"] == pytest.approx(np.full_like(FREQ, 2e-7 / 4e5), rel=1e-6)
    extra = math.sqrt(3e-7 ** 2 - (2e-7 / 4e5 * 2e5) ** 2)
    assert densities["copy"] == pytest.approx(np.full_like(FREQ, extra / 1e5), rel=1e-6)


def test_reference_states_are_not_swapped(tmp_path):
    write_vref_runs(tmp_path, settle=1e-7, record=3e-7)
    densities = release.reference_noise(tmp_path, FREQ)
    assert densities["reference"] == pytest.approx(np.full_like(FREQ, 3e-7 / 4e5), rel=1e-6)
    assert densities["copy"] == pytest.approx(np.full_like(FREQ, 1e-10 / 1e5), rel=1e-6)
    assert release.vref_noise_uvrms(tmp_path, (1e3, 1e6))["vref_record_uvrms"] == pytest.approx(
        3e-7 * math.sqrt(1e6 - 1e3) * 1e6, rel=1e-3)


def test_reference_without_its_record_run_fails(tmp_path):
    write_vref_runs(tmp_path)
    (tmp_path / "vref_record_noise.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        release.reference_noise(tmp_path, FREQ)


def test_record_of_no_density_fails():
    record = release.shaped_noise(FREQ, np.full_like(FREQ, 1e-9), 3)
    with pytest.raises(MeasurementError):
        release.record_check(FREQ, np.zeros_like(FREQ), record)


# Electrodes at the charge probe

ELECTRODE_DEVICES = {"onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt": 3e-6,
                     "onoise.m.xsw.xsm.msky130_fd_pr__nfet_01v8_lvt": 1e-6,
                     "onoise.m.xsw.xsp.msky130_fd_pr__nfet_01v8_lvt": 1e-6,
                     "onoise_r.xep.rs": 2e-6,
                     "onoise_r.xen.rs": 1e-6}


def write_settle_runs(folder, devices):
    write_vref_runs(folder)
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    write_sweep(folder / "settle_noise.txt", {"onoise_spectrum": total, **devices})
    for name, gain in (("ota", 10.0), ("switch_m", 1e6), ("switch_p", 1e6), ("electrode_p", 0.5), ("electrode_n", 0.1)):
        write_sweep(folder / f"transfer_{name}.txt", {"v(release)": gain}, ("v(release)",))


def test_electrodes_are_sized_from_their_noise_at_the_probe(tmp_path):
    write_settle_runs(tmp_path, ELECTRODE_DEVICES)
    _, shares, _, densities, _ = release.settle_noise(tmp_path)
    print({name: value[0] for name, value in densities.items()})
    assert densities["electrode_p"] == pytest.approx(np.full_like(FREQ, 2e-6 / 0.5), rel=1e-6)
    assert densities["electrode_n"] == pytest.approx(np.full_like(FREQ, 1e-6 / 0.1), rel=1e-6)
    assert shares["electrode_p"] == pytest.approx(4 / 16, rel=1e-6)
    assert shares["electrode_n"] == pytest.approx(1 / 16, rel=1e-6)
    assert release.unseeded_share(shares) == pytest.approx(0.0, abs=1e-12)


def test_noise_without_an_electrode_fails(tmp_path):
    devices = {name: value for name, value in ELECTRODE_DEVICES.items() if ".xen." not in name}
    write_settle_runs(tmp_path, devices)
    with pytest.raises(MeasurementError, match="electrode_n"):
        release.settle_noise(tmp_path)


# Missing and garbled inputs

def test_missing_noise_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        release.settle_noise(tmp_path)


def test_garbled_noise_file_fails(tmp_path):
    (tmp_path / "settle_noise.txt").write_text(
        " frequency onoise_spectrum onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt\n"
        " 1.0e+01 3.0e-09 3.0e-09\n 1.1e+01 3.0e-0x 3.0e-09\n")
    with pytest.raises(MeasurementError, match="garbled"):
        release.settle_noise(tmp_path)


def test_estimate_without_its_files_fails(tmp_path):
    with pytest.raises(ReleaseError, match="no such file"):
        release.estimate(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert release.main([]) == 1
    assert "not set" in capsys.readouterr().err


# Settle switches by their wiring

def test_settle_switches_in_the_schematic():
    assert release.settle_switches(ROOT / "circuits" / "switches.spice") == ("xsw.xsm.", "xsw.xsp.")


def test_settle_switches_in_an_extracted_netlist():
    assert release.settle_switches(CASES / "switches_extracted.spice") == ("xsw.x12.", "xsw.x15.")


def test_switch_groups_follow_the_extracted_names():
    switches = release.settle_switches(CASES / "switches_extracted.spice")
    assert release.group_of("onoise.m.xsw.x15.msky130_fd_pr__nfet_01v8_lvt", switches) == "switches"
    assert release.group_of("onoise.m.xsw.x7.msky130_fd_pr__nfet_01v8_lvt", switches) == "rest"
    assert release.group_of("onoise.m.xsw.x1.msky130_fd_pr__nfet_01v8_lvt", switches) == "rest"


def test_settle_switches_on_one_node_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "switches_extracted.spice").read_text().replace("sum_p gate vref", "sum_m gate vref"))
    with pytest.raises(ReleaseError, match="one settle switch"):
        release.settle_switches(netlist)


def test_netlist_without_switches_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no switches\n.subckt buffer vdd vss in out ibuf\n.ends\n")
    with pytest.raises(ReleaseError, match="no switches"):
        release.settle_switches(netlist)


def test_sense_switch_comes_from_the_schematic_for_an_extracted_netlist():
    lines = release.sense_switch(CASES / "switches_extracted.spice")
    assert lines[1].split()[:2] == [".subckt", "settle_switch"]
    assert lines[-1].startswith(".ends")
    assert any("sky130_fd_pr__nfet_01v8_lvt" in line and "w=0.84" in line for line in lines)


def test_sense_switch_is_not_defined_twice():
    assert release.sense_switch(ROOT / "circuits" / "switches.spice") == []
