import math

import numpy as np
import pytest

from model import column, readout


# kT/C

def test_ktc_of_1pf_at_300k():
    assert math.sqrt(column.ktc_variance(1e-12, 300.0)) == pytest.approx(64.36e-6, rel=1e-3)
    assert math.sqrt(column.ktc_variance(4e-12, 300.0)) == pytest.approx(32.18e-6, rel=1e-3)


def test_ktc_refuses_bad_input():
    with pytest.raises(column.ModelError):
        column.ktc_variance(0.0, 300.0)
    with pytest.raises(column.ModelError):
        column.ktc_variance(1e-12, -1.0)


# noise through the double-sampling transfer

def test_white_noise_through_ds_and_one_pole():
    period, pole, white = 4.15e-6, 1.5e6, 1e-16
    freq = column.readout_grid(period, high=1e10)
    power = white * column.ds_power(freq, period) * np.abs(column.low_pass(freq, pole)) ** 2
    expected = white * math.pi * pole * (1 - math.exp(-2 * math.pi * pole * period))
    assert column.integrate(freq, power) == pytest.approx(expected, rel=0.01)


def test_ds_transfer_in_power():
    period = 4.1e-6
    assert column.ds_power(1 / (2 * period), period) == pytest.approx(4.0)
    assert column.ds_power(1 / period, period) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(column.ModelError):
        column.ds_power(1e3, 0.0)


def test_flicker_and_white_behind_one_pole():
    white, corner, pole, low = 1e-16, 20e3, 5e6, 1.0
    freq = np.logspace(0, 12, 24001)
    total = column.integrate(freq, column.white_flicker_pole(freq, white, corner, pole))
    plain = column.integrate(freq, column.white_flicker_pole(freq, white, 0.0, pole))
    assert plain == pytest.approx(white * pole * (math.pi / 2 - math.atan(low / pole)), rel=0.005)
    assert total - plain == pytest.approx(white * corner / 2 * math.log(1 + (pole / low) ** 2), rel=0.005)


def test_fit_recovers_white_and_flicker():
    freq = np.logspace(0, 6, 121)
    power = column.white_flicker(freq, 4e-16, 3e4, 1.1)
    white, corner, slope, misfit = column.fit_white_flicker(freq, power, 10, 1e6, slopes=(0.9, 1.0, 1.1, 1.2))
    assert (white, corner, slope) == pytest.approx((4e-16, 3e4, 1.1), rel=1e-6)
    assert misfit < 1e-9


def test_fit_refuses_garbled_density():
    freq = np.logspace(0, 6, 121)
    power = column.white_flicker(freq, 4e-16, 3e4)
    with pytest.raises(column.ModelError):
        column.fit_white_flicker(freq, power[:-1], 10, 1e6)
    garbled = power.copy()
    garbled[60] = np.nan
    with pytest.raises(column.ModelError):
        column.fit_white_flicker(freq, garbled, 10, 1e6)
    with pytest.raises(column.ModelError):
        column.fit_white_flicker(freq, power, 2e6, 3e6)


def test_output_pole_is_found():
    freq = np.logspace(0, 9, 181)
    power = column.white_flicker_pole(freq, 1e-16, 1e4, 2e6)
    assert column.fit_output_pole(freq, power, 1e-16, 1e4, 1.0, 1e5) == pytest.approx(2e6, rel=0.01)


# gain

def test_gain_at_infinite_and_finite_loop_gain():
    assert column.closed_loop_gain(4.0, 1.0, 1e12) == pytest.approx(4.0, rel=1e-9)
    assert column.closed_loop_gain(4.0, 1.0, 1000.0) == pytest.approx(4 / 1.006, rel=1e-9)
    assert column.closed_loop_gain(4.0, 1.0, 100.0) == pytest.approx(3.7736, rel=1e-4)
    with pytest.raises(column.ModelError):
        column.closed_loop_gain(4.0, 1.0, 0.0)


# reset noise

def test_channel_without_loop_is_ktc():
    freq = np.logspace(0, 14, 14001)
    channel, _, _ = column.reset_node_power(freq, 5e-9, 18e-15, 0.0, 300.0)
    assert column.integrate(freq, channel) == pytest.approx(column.ktc_variance(18e-15, 300.0), rel=0.01)


def test_flat_loop_divides_ktc_by_one_plus_loop_gain():
    freq = np.logspace(0, 14, 14001)
    channel, _, _ = column.reset_node_power(freq, 5e-9, 18e-15, 3.0, 300.0)
    assert column.integrate(freq, channel) == pytest.approx(column.ktc_variance(18e-15, 300.0) / 4, rel=0.01)


def test_gate_noise_is_followed_inside_the_loop():
    freq = np.logspace(0, 14, 14001)
    g_end, c_node, loop = 5e-9, 18e-15, 100.0
    _, gate, _ = column.reset_node_power(freq, g_end, c_node, loop, 300.0, error_power=1e-16)

    # a one-pole low pass of loop / (1 + loop) at g_end (1 + loop) / (2 pi C)
    pole = g_end * (1 + loop) / (2 * math.pi * c_node)
    assert column.integrate(freq, gate) == pytest.approx(1e-16 * (loop / (1 + loop)) ** 2 * math.pi / 2 * pole, rel=0.01)


def test_flat_impedance_is_r_out_parallel_to_r_z_and_r_buf_at_dc():
    r_out, c_rd, r_z, r_buf = 30e6, 0.5e-12, 280e3, 10e3
    z = column.flat_impedance(np.array([1e-3, 1.0, 1e3]), r_out, c_rd, r_z, r_buf)
    flat = 1 / (1 / r_out + 1 / (r_z + r_buf))
    assert np.abs(z) == pytest.approx(flat, rel=1e-6)
    assert np.angle(z[0]) == pytest.approx(0.0, abs=1e-6)


def test_flat_impedance_rolls_off_on_c_rd():
    r_out, c_rd, r_z, r_buf = 30e6, 0.5e-12, 280e3, 10e3
    flat = 1 / (1 / r_out + 1 / (r_z + r_buf))
    pole = 1 / (2 * math.pi * flat * c_rd)
    z = column.flat_impedance(np.array([pole, 1e10, 1e12]), r_out, c_rd, r_z, r_buf)
    assert abs(z[0]) == pytest.approx(flat / math.sqrt(2), rel=1e-9)
    for freq, value in zip((1e10, 1e12), z[1:]):
        assert abs(value) == pytest.approx(1 / (2 * math.pi * freq * c_rd), rel=1e-3)


def test_r_buf_adds_to_r_z_in_the_loop_gain():
    # A = gm (R_z + R_buf) G_sf from dc to the rd pole, the OTA's output resistance far above
    z = column.flat_impedance(np.array([1.0]), 1e15, 0.5e-12, 280e3, 10e3)
    loop = column.reset_loop_gain(np.array([1.0]), 14e-6, 0.8, 1e9, z)
    assert abs(loop[0]) == pytest.approx(14e-6 * 290e3 * 0.8, rel=1e-6)


# telegraph noise

def test_step_of_one_electron():
    # Noise chapter, "How big is one step": 1 um by 1 um at 8.3 fF/um2 gives 19 uV
    assert column.trap_step(8.3e-15) == pytest.approx(19.3e-6, rel=0.01)
    assert column.trap_step(2.4 * 4.65e-15) == pytest.approx(14.36e-6, rel=0.01)
    assert column.trap_step(8.3e-15, depth=1e-9, oxide=4e-9) == pytest.approx(0.75 * 19.3e-6, rel=0.01)
    with pytest.raises(column.ModelError):
        column.trap_step(0.0)


def test_lorentzian_holds_the_telegraph_variance():
    step, tau, occupancy = 15e-6, 1e-5, 0.3
    freq = np.logspace(-3, 12, 30001)
    variance = column.integrate(freq, column.lorentzian(freq, step, tau, occupancy))
    assert variance == pytest.approx(step ** 2 * occupancy * (1 - occupancy), rel=0.01)


@pytest.mark.parametrize("tau", [3e-7, 4e-6, 1e-4])
def test_lorentzian_through_ds_against_closed_form(tau):
    period = 4.15e-6
    freq = column.readout_grid(period, low=1e-3, high=1e10)
    numeric = column.trap_ds_weight([tau], period, freq, np.ones_like(freq))[0]
    assert numeric == pytest.approx(column.trap_ds_weight([tau], period)[0], rel=0.02)


def test_fast_trap_doubles_and_slow_trap_fades_through_ds():
    period = 4.15e-6
    fast, slow = column.trap_ds_weight([1e-9, 1.0], period)
    assert fast == pytest.approx(2.0, rel=1e-6)
    assert slow == pytest.approx(2 * period, rel=1e-3)


def test_trap_count_sums_to_the_flicker_density():
    flicker, cox_area, window = 1e-12, 10e-15, 8.0
    per_decade = column.traps_per_decade(flicker, cox_area, None, (1e-8, 1e2), window)
    taus = np.logspace(-8, 2, 2001)
    spacing = 10 / 2000
    step = column.trap_step(cox_area)
    mean_occupancy = column.mean_occupancy_variance(window)
    for freq in (1e2, 1e4):
        power = per_decade * spacing * np.sum(4 * step ** 2 * mean_occupancy * taus / (1 + (2 * np.pi * freq * taus) ** 2))
        assert power == pytest.approx(flicker / freq, rel=0.02)


def test_fermi_window_of_even_traps():
    assert column.mean_occupancy_variance(0.0) == pytest.approx(0.25)
    assert column.mean_occupancy_variance(8.0) == pytest.approx(0.96403 / 8, rel=1e-3)


# spread over columns

def spread(traps, current_sigma=0.0, seed=1, columns=2000):
    taus = np.logspace(-8, 2, 41)
    return column.column_spread(base=150e-6 ** 2, pixel_flicker=60e-6 ** 2, scaled=80e-6 ** 2, traps=traps,
                                cox_area=10e-15, oxide=8e-9, tau_range=(1e-8, 1e2), window_kt=8.0,
                                weight_taus=taus, weights=column.trap_ds_weight(taus, 4.15e-6),
                                current_sigma=current_sigma, columns=columns, seed=seed)


def test_no_traps_and_no_offsets_leave_the_base_without_its_flicker():
    noise, counts = spread(0)
    assert np.all(counts == 0)
    assert noise == pytest.approx(np.full(2000, math.sqrt(150e-6 ** 2 - 60e-6 ** 2)))


def test_spread_is_fixed_by_its_seed():
    first, _ = spread(500, 0.01, seed=7)
    second, _ = spread(500, 0.01, seed=7)
    other, _ = spread(500, 0.01, seed=8)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_spread_counts_are_poisson_and_raise_the_tail():
    noise, counts = spread(500)
    assert np.mean(counts) == pytest.approx(500, rel=0.02)
    assert np.var(counts) == pytest.approx(500, rel=0.15)
    assert column.percentile(noise, 99.9) > column.percentile(noise, 50) > math.sqrt(150e-6 ** 2 - 60e-6 ** 2)


# az switch of the drawn or the schematic amplifier

DRAWN = """.subckt otter_dsamp col out vcm az az_b range range_b vbn vbp vcasn vcasp vdda vssa
X18 inn col cap_cmim l=8.165u w=8.165u
X21 inn az out vssa sg13_hv_nmos w=1u l=0.6u
X23 inn out cap_cmim l=8.165u w=8.165u
X73 inn az_b out vdda sg13_hv_pmos w=1u l=0.5u
X5 range_node range_b inn vssa sg13_hv_nmos w=1u l=0.6u
.ends
"""


def test_az_switches_are_found_in_a_drawn_netlist():
    assert readout.az_switches(DRAWN) == {"x21", "x73"}
    assert readout.group_of("n.xamp.x21.nsg13_hv_nmos", {"x21"}) == "bench"
    assert readout.group_of("n.xamp.x5.nsg13_hv_nmos", {"x21"}) == "amp"


def test_missing_az_switch_fails():
    with pytest.raises(Exception, match="az switch"):
        readout.az_switches(DRAWN.replace(" az out", " range out").replace(" az_b out", " range out"))
    with pytest.raises(Exception, match="otter_dsamp"):
        readout.az_switches(DRAWN.replace("otter_dsamp", "otter_other"))


def test_hold_capacitors_are_read_from_the_deck(tmp_path):
    path = tmp_path / "readout_noise_op.dat"
    path.write_text(" hold_ref_c hold_sig_c\n 1.1e-12 1.09e-12\n")
    assert readout.hold_capacitances(tmp_path) == pytest.approx([1.1e-12, 1.09e-12])
    path.write_text(" hold_ref_c hold_sig_c\n 1.1e-12 1e-15\n")
    with pytest.raises(Exception, match="not near 1 pF"):
        readout.hold_capacitances(tmp_path)
    path.write_text(" hold_ref_c\n 1.1e-12\n")
    with pytest.raises(Exception, match="hold_sig_c"):
        readout.hold_capacitances(tmp_path)


# readout shares of a chain with one pole

def quiet_chain(**values):
    params = {"g_sf": 0.8, "amp_gain": 4.0, "hold_gain": 1.0, "inverse_beta": 5.0, "col_pole": 1e15,
              "amp_high_pass": 1e-9, "amp_pole": 1e15, "hold_pole": 1e15, "gate_gain": 1.2, "gate_pole": 3e4,
              "gate_r": 0.0, "az_g": 0.0, "c_f": 100e-15, "vcm_r": 0.0, "hold_c": 1e3, "hold_follower_pole": 5e6,
              "settle_time": 1.0, "bias_lines": []}
    for name in ("pixel", "sink", "amp", "hold"):
        params.update({f"{name}_white": 0.0, f"{name}_corner": 0.0, f"{name}_slope": 1.0})
    params.update(values)
    return params


def test_pixel_white_share_through_ds_and_one_pole():
    period, pole = 4.15e-6, 2e6
    shares = column.readout_shares(quiet_chain(pixel_white=1e-16, amp_pole=pole), period, 300.0)
    expected = 1e-16 * math.pi * pole * (1 - math.exp(-2 * math.pi * pole * period))
    assert shares["pixel_follower"] == pytest.approx(expected, rel=0.01)
    assert shares["pixel_flicker"] == pytest.approx(0.0, abs=1e-30)


def test_hold_shares_are_counted_once_per_follower_and_capacitor():
    shares = column.readout_shares(quiet_chain(hold_white=1e-16, hold_c=1e-12), 4.15e-6, 300.0)
    gain = 0.8 * 4.0
    assert shares["follower"] == pytest.approx(2 * 1e-16 * 5e6 * (math.pi / 2 - math.atan(1 / 5e6)) / gain ** 2,
                                               rel=0.005)
    assert shares["hold_ktc"] == pytest.approx(2 * column.ktc_variance(1e-12, 300.0) / gain ** 2, rel=1e-9)


def test_az_switch_leak_on_cf_through_ds():
    # 4kT g on C_f through |2 sin(pi f T)|^2 gives 2 kT / C_f (1 - exp(-g T / C_f))
    period, g, c_f = 4.15e-6, 2.7e-9, 100e-15
    shares = column.readout_shares(quiet_chain(az_g=g, c_f=c_f), period, 300.0)
    expected = 2 * column.ktc_variance(c_f, 300.0) * (1 - math.exp(-g * period / c_f)) / (0.8 * 4.0) ** 2
    assert shares["az_switch"] == pytest.approx(expected, rel=0.01)
