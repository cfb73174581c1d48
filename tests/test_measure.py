import math
import shutil
import subprocess

import numpy as np
import pytest

from model import measure, readout

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def run_deck(tmp_path, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / name, tmp_path / name)
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# rc noise

def test_rc_noise_is_ktc(tmp_path):
    run_deck(tmp_path, "rc_noise.sp")
    table = measure.read_table(tmp_path / "rc_noise.dat")
    rms = measure.noise_rms(table["frequency"], measure.column(table, "onoise_spectrum"))
    assert rms == pytest.approx(measure.ktc_rms(1e-12, 27.0), rel=0.01)
    assert rms == pytest.approx(64.34e-6, rel=0.01)


def test_rc_noise_bandwidth_is_pi_f0_over_2(tmp_path):
    run_deck(tmp_path, "rc_noise.sp")
    table = measure.read_table(tmp_path / "rc_gain.dat")
    bandwidth = measure.noise_rms(table["frequency"], table["gain"]) ** 2
    corner = 1 / (2 * math.pi * 10e3 * 1e-12)
    assert bandwidth == pytest.approx(math.pi * corner / 2, rel=0.01)


# charge through a reset channel

def channel_charge_case(tmp_path):
    run_deck(tmp_path, "channel_charge.sp")
    current = measure.read_table(tmp_path / "channel_charge_current.dat")
    voltage = measure.read_table(tmp_path / "channel_charge_voltage.dat")
    node = measure.read_table(tmp_path / "channel_charge_ac.dat")
    return current, voltage, node


def test_channel_charge_leaves_out_the_coupled_source(tmp_path):
    current, voltage, node = channel_charge_case(tmp_path)
    capacitance = measure.node_capacitance(node["frequency"], measure.column(node, "node_ac"), 1e6)
    assert capacitance == pytest.approx(1.25e-12, rel=1e-3)
    outside = measure.node_capacitance(node["frequency"], measure.column(node, "node_ac"), 1e6,
                                       measure.column(node, "channel_ac"))
    assert outside == pytest.approx(1.25e-12, rel=1e-3)

    charge = measure.channel_charge_rms(current["frequency"], measure.column(current, "channel_current"))
    assert charge / capacitance == pytest.approx(measure.ktc_rms(1.25e-12, 27.0), rel=0.01)
    assert charge / capacitance == pytest.approx(57.58e-6, rel=0.01)

    # the node voltage holds the coupled source as well, about twice the charge figure
    rms = measure.noise_rms(voltage["frequency"], measure.column(voltage, "node_voltage"))
    assert rms > 1.8 * charge / capacitance


def test_channel_charge_converges_in_its_upper_limit(tmp_path):
    current, _, _ = channel_charge_case(tmp_path)
    freq = current["frequency"]
    density = measure.column(current, "channel_current")
    low = measure.channel_charge_rms(freq, density, upper=1e10)
    high = measure.channel_charge_rms(freq, density, upper=1e15)
    assert high == pytest.approx(low, rel=0.01)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.channel_charge_rms(freq, density, upper=1e16)


def test_channel_charge_refuses_bad_input():
    freq = np.logspace(0, 6, 61)
    density = np.full_like(freq, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.channel_charge_rms(freq, density[:-1])
    with pytest.raises(measure.MeasureError):
        measure.channel_charge_rms(freq[::-1], density)
    with pytest.raises(measure.MeasureError):
        measure.channel_charge_rms(np.concatenate(([0.0], freq[1:])), density)
    garbled = density.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.channel_charge_rms(freq, garbled)
    with pytest.raises(measure.MeasureError):
        measure.node_capacitance(freq, np.zeros_like(freq, dtype=complex), 1e3)
    with pytest.raises(measure.MeasureError):
        measure.node_capacitance(freq, 1 / (2j * np.pi * freq * 1e-12), 1e9)


# double-sampling transfer

def test_ds_transfer_peaks_and_nulls():
    period = 4.1e-6
    assert measure.ds_transfer(1 / (2 * period), period) == pytest.approx(2.0)
    assert measure.ds_transfer(1 / period, period) == pytest.approx(0.0, abs=1e-9)
    assert measure.ds_transfer(1e-3, period) < 1e-6


def test_white_noise_through_ds_doubles_power():
    period = 4.1e-6
    freq = np.linspace(0, 200 / period, 400001)
    density = np.full_like(freq, 10e-9)
    rms = measure.noise_rms(freq, density, weight=measure.ds_transfer(freq, period))
    assert rms == pytest.approx(math.sqrt(2 * 200 / period) * 10e-9, rel=0.01)


# loop gain

def test_double_injection_recovers_two_pole_loop(tmp_path):
    run_deck(tmp_path, "loop_gain.sp")
    table = measure.read_table(tmp_path / "loop_gain.dat")
    freq = table["frequency"]
    loop = measure.loop_gain_double_injection(
        measure.column(table, "v_driver"), measure.column(table, "v_load"), measure.column(table, "i_probe"))
    s = 2j * math.pi * freq
    expected = 12 / ((1 + s * 10e3 * 1e-9) * (1 + s * 10e3 * 100e-12))
    assert np.max(np.abs(loop / expected - 1)) < 1e-3

    margin, crossover = measure.phase_margin(freq, loop)
    crossing = freq[np.argmin(np.abs(np.abs(expected) - 1))]
    assert crossover == pytest.approx(crossing, rel=0.05)
    analytic = 180 - math.degrees(math.atan(crossover / 15.915e3) + math.atan(crossover / 159.15e3))
    assert margin == pytest.approx(analytic, abs=0.5)
    assert 30 < margin < 60


def test_swapped_probe_current_is_not_the_loop(tmp_path):
    run_deck(tmp_path, "loop_gain.sp")
    table = measure.read_table(tmp_path / "loop_gain.dat")
    loop = measure.loop_gain_double_injection(
        measure.column(table, "v_driver"), measure.column(table, "v_load"), -measure.column(table, "i_probe"))
    assert abs(loop[0] - 12) > 1


def test_phase_margin_of_single_pole_is_near_90():
    freq = np.logspace(0, 8, 801)
    loop = 1000 / (1 + 1j * freq / 100)
    margin, crossover = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(90.06, abs=0.1)
    assert crossover == pytest.approx(1e5, rel=0.01)


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(0, 8, 801)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -1000 / (1 + 1j * freq / 100))


def test_phase_margin_needs_a_crossover():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 1000 / (1 + 1j * freq / 100))


# linearity, power and worst case

def test_inl_of_one_bent_point():
    x = np.linspace(0, 0.5, 11)
    y = x.copy()
    y[5] += 0.011
    inl = measure.best_fit_inl_pct(x, y, 0.5)
    assert inl == pytest.approx(100 * 0.011 * 10 / 11 / 0.5, rel=1e-6)
    assert measure.best_fit_inl_pct(x, 2 * x + 0.3, 0.5) == pytest.approx(0, abs=1e-9)


def test_average_power_of_half_duty_pulse():
    time = np.array([0, 1e-6, 1e-6, 2e-6, 2e-6, 5e-6])
    power = np.array([1e-3, 1e-3, 0, 0, 0, 0])
    assert measure.average_power_uw(time, power) == pytest.approx(200.0)
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(time[::-1], power)


def test_worst_in_both_orders():
    assert measure.worst([61.0, 48.0]) == 48.0
    assert measure.worst([48.0, 61.0]) == 48.0
    assert measure.worst([0.6, 0.7], lower_is_worse=False) == 0.7
    assert measure.worst([0.7, 0.6], lower_is_worse=False) == 0.7


def test_sample_at_sees_the_edge_where_it_is():
    time = np.array([0, 1e-6, 1.02e-6, 2e-6])
    level = np.array([0, 0, 1, 1])
    assert measure.sample_at(time, level, 0.9e-6)[0] == pytest.approx(0)
    assert measure.sample_at(time, level, 1.5e-6)[0] == pytest.approx(1)


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" frequency  gain\n 1.0  oops\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(path)
    path.write_text(" frequency  gain\n 1.0  2.0  3.0\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(path)
    path.write_text(" frequency  gain\n")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.read_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ok.dat"
    path.write_text(" frequency  gain\n 1.0  2.0\n 2.0  3.0\n")
    with pytest.raises(measure.MeasureError, match="no single column"):
        measure.column(measure.read_table(path), "phase")


def test_figure_refuses_nan(capsys):
    with pytest.raises(measure.MeasureError):
        measure.figure("pm_deg", float("nan"))
    measure.figure("pm_deg", 61.25)
    assert capsys.readouterr().out == "pm_deg = 61.25\n"


# loop gain of the DS amplifier from its ports

def load_bench_script(name):
    import importlib.util

    path = CASES.parent.parent / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_port_return_ratio_matches_cut_transconductance(tmp_path):
    run_deck(tmp_path, "port_loop.sp")
    bench = load_bench_script("ds_amp_loop")

    def run(name):
        table = measure.read_table(tmp_path / f"port_loop_{name}.dat")
        return np.real(table["frequency"]), [np.asarray(measure.column(table, vector), dtype=complex) for vector in bench.NAMES]

    freq, inject = run("inject")
    _, column = run("column")
    loop = bench.return_ratio(inject, column)
    reference = measure.read_table(tmp_path / "port_loop_reference.dat")["loop"]
    assert np.max(np.abs(loop / reference - 1)) < 1e-4

    margin, _ = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(measure.phase_margin(freq, reference)[0], abs=0.1)
    assert 40 < margin < 80

    # the two runs given the wrong way round are not the loop
    swapped = bench.return_ratio(column, inject)
    assert np.max(np.abs(swapped / reference - 1)) > 0.1


# edges and the readout-noise density file

def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.1, 5.0, 5.1, 6.0])
    wave = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert measure.crossings(time, wave) == pytest.approx([1.05, 5.05])
    assert measure.crossings(time, wave, rising=False) == pytest.approx([3.05])
    assert measure.crossings(time, wave, after=2.0) == pytest.approx([5.05])


def row_of_pd(exposure):
    """One 5 us row's end and the next row's start, 1 ns steps, cycle 0 of the next row at 5 us."""
    time = np.arange(0, 6e-6, 1e-9)
    hold_sig = 1.2 * ((time > 0.7e-6) & (time < 4.8e-6))
    hold_ref = 1.2 * ((time > 5.3e-6) & (time < 5.65e-6))
    # light from cycle 97 to 99.6, deselect at cycle 98 lifts pd, select at cycle 0 lowers it again
    light = exposure * np.clip((time - 4.85e-6) / 130e-9, 0, 1)
    select = 0.093 * ((time >= 4.9e-6) & (time < 5.0e-6))
    return time, 1.75 - light + select, hold_ref, hold_sig


def test_pixel_swing_leaves_out_the_select_steps():
    time, pd, hold_ref, hold_sig = row_of_pd(0.5)
    swing, (before, after) = measure.pixel_swing(time, pd, hold_ref, hold_sig, 5.0e-6)
    assert swing == pytest.approx(0.5, abs=1e-6)
    assert (before, after) == pytest.approx((4.8e-6, 5.65e-6), abs=1e-9)

    # read from before the light to the row start, the deselect step is taken off the same exposure
    assert measure.sample_at(time, pd, 4.84e-6)[0] - measure.sample_at(time, pd, 4.999e-6)[0] < 0.42

    time, pd, hold_ref, hold_sig = row_of_pd(0.0)
    assert measure.pixel_swing(time, pd, hold_ref, hold_sig, 5.0e-6)[0] == pytest.approx(0.0, abs=1e-9)


def test_pixel_swing_needs_both_samples():
    time, pd, hold_ref, hold_sig = row_of_pd(0.5)
    with pytest.raises(measure.MeasureError, match="no hold_sig opening"):
        measure.pixel_swing(time, pd, hold_ref, hold_sig, 0.5e-6)


def test_noise_density_file_must_be_whole(tmp_path):
    bench = readout
    with pytest.raises(measure.MeasureError, match="no such file"):
        bench.read_densities(tmp_path / "absent.dat")
    path = tmp_path / "density.dat"
    path.write_text(" frequency onoise_spectrum onoise_r1 rppd part\n 1.0 2e-9 oops\n 2.0 2e-9 1e-9\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        bench.read_densities(path)
    path.write_text(" frequency onoise_spectrum onoise_r1 rppd part\n 1.0 2e-9 1e-9\n 2.0 2e-9 1e-9\n")
    table = bench.read_densities(path)
    assert list(table) == ["frequency", "onoise_spectrum", "onoise_r1 rppd part"]
    path.write_text(" frequency onoise_r1\n 1.0 2e-9\n 2.0 2e-9\n")
    with pytest.raises(measure.MeasureError, match="onoise_spectrum"):
        bench.read_densities(path)


def test_held_read_averages_a_flat_window():
    time = np.linspace(0, 1e-6, 101)
    held = 0.5 + 0.1e-3 * (time > 0.5e-6)
    # half the window at each level
    assert measure.held_read(time, held, 0.25e-6, 0.75e-6) == pytest.approx(0.50005, abs=2e-6)


def test_held_read_fails_on_drift_of_either_sign():
    time = np.linspace(0, 1e-6, 101)
    for slope in (1e3, -1e3):
        held = 0.5 + slope * time
        with pytest.raises(measure.MeasureError):
            measure.held_read(time, held, 0.2e-6, 0.6e-6)
    # 0.1 mV over the same window passes
    assert measure.held_read(time, 0.5 + 250 * time, 0.2e-6, 0.6e-6) == pytest.approx(0.5001, abs=1e-6)


def test_held_read_refuses_a_window_outside_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.held_read(time, np.zeros(11), 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.held_read(time, np.zeros(11), 0.6e-6, 0.5e-6)

# closed-loop pole and sequencer edges

def test_pole_of_rc_low_pass():
    freq = np.logspace(2, 9, 701)
    response = 5 / (1 + 1j * freq / 1.7e6)
    assert measure.pole_frequency(freq, response) == pytest.approx(1.7e6, rel=0.01)


def test_pole_is_found_above_the_peak_of_a_band_pass():
    freq = np.logspace(2, 9, 701)
    s = 1j * freq
    response = 5 * (s / 1e3) / (1 + s / 1e3) / (1 + s / 2e6)
    assert measure.pole_frequency(freq, response) == pytest.approx(2e6, rel=0.02)


def test_pole_needs_a_roll_off():
    freq = np.logspace(2, 5, 31)
    with pytest.raises(measure.MeasureError):
        measure.pole_frequency(freq, 5 / (1 + 1j * freq / 1e7))


def test_pole_refuses_garbled_response():
    freq = np.logspace(2, 9, 701)
    response = 5 / (1 + 1j * freq / 1.7e6)
    with pytest.raises(measure.MeasureError):
        measure.pole_frequency(freq[:-1], response)
    response[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.pole_frequency(freq, response)


def test_localparams_are_read_by_name(tmp_path):
    path = tmp_path / "seq.sv"
    path.write_text("module m;\n    localparam int unsigned AzOpen = 12;\n    localparam int unsigned RefOpen    = 21;\nendmodule\n")
    assert measure.localparams(path, ("RefOpen", "AzOpen")) == {"RefOpen": 21, "AzOpen": 12}


def test_missing_localparam_fails(tmp_path):
    path = tmp_path / "seq.sv"
    path.write_text("module m;\n    localparam int unsigned AzOpen = twelve;\nendmodule\n")
    with pytest.raises(measure.MeasureError):
        measure.localparams(path, ("AzOpen",))
    with pytest.raises(measure.MeasureError):
        measure.localparams(tmp_path / "none.sv", ("AzOpen",))
