"""Python model of the column: reset noise with the feedback reduction, readout-chain noise
through the double-sampling transfer, gain error, and telegraph noise with its spread over columns.

Densities are one-sided powers (V^2/Hz or A^2/Hz) and transfers are complex, so that a share reads
as the integral of density times |transfer|^2. Every share is referred to the pixel node.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12

# telegraph traps, after the Noise chapter of the integrated-circuits course, "One trap":
# tau = tau_0 exp(x / lambda) with tau_0 = 0.1 ns and lambda = 0.08 nm.
# The step of one electron is q / (W L Cox) ("How big is one step", and 3.3.4 of chapter 3 of the
# inversion-coefficient book). "How many traps" counts N_t kT W L lambda ln 10, 2.4 per um2 and decade
# for a sky130 nfet. Here the count is taken from the follower's own fitted flicker density through
# McWhorter's sum ("Many traps"), so that the traps of a column replace its share of flicker noise
# rather than add to it.
TRAP_TAU_0 = 1e-10
TRAP_LAMBDA = 0.08e-9


class ModelError(Exception):
    pass


# kT/C

def ktc_variance(capacitance, temp_k):
    """kT/C, in V^2."""
    if capacitance <= 0 or temp_k <= 0:
        raise ModelError("kT/C needs a positive capacitance and temperature")
    return BOLTZMANN * temp_k / capacitance


# densities and transfers

def white_flicker(freq, white, corner, slope=1.0):
    """S(f) = S_white (1 + (f_corner / f)^slope), slope 1 for a plain 1/f."""
    return white * (1 + (corner / np.asarray(freq, dtype=float)) ** slope)


def white_flicker_pole(freq, white, corner, pole, slope=1.0):
    """S_white (1 + (f_corner / f)^slope) / (1 + (f / f_pole)^2), a density behind one output pole."""
    freq = np.asarray(freq, dtype=float)
    return white_flicker(freq, white, corner, slope) / (1 + (freq / pole) ** 2)


def low_pass(freq, pole):
    """1 / (1 + j f / f_pole)."""
    return 1 / (1 + 1j * np.asarray(freq, dtype=float) / pole)


def high_pass(freq, corner):
    """(j f / f_c) / (1 + j f / f_c)."""
    ratio = 1j * np.asarray(freq, dtype=float) / corner
    return ratio / (1 + ratio)


def ds_power(freq, period):
    """|2 sin(pi f T)|^2, the double-sampling transfer in power."""
    if period <= 0:
        raise ModelError("the double-sampling period must be positive")
    return 4 * np.sin(np.pi * np.asarray(freq, dtype=float) * period) ** 2


def fit_white_flicker(freq, power, low, high, slopes=(1.0,)):
    """S_white, f_corner and slope of S_white (1 + (f_corner / f)^slope), least squares in relative
    error over low to high, with the slope picked from `slopes`. Returns them and the largest misfit."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(power, dtype=float)
    if freq.shape != power.shape:
        raise ModelError("density and frequency differ in length")
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 4:
        raise ModelError(f"fewer than four points from {low:.3g} Hz to {high:.3g} Hz")
    if not np.all(np.isfinite(power[band])) or np.any(power[band] <= 0):
        raise ModelError("density is not positive and finite over the fit band")
    best = None
    for slope in slopes:
        rows = np.column_stack([1 / power[band], freq[band] ** -slope / power[band]])
        (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(np.count_nonzero(band)), rcond=None)
        if white <= 0:
            continue
        corner = max(flicker, 0.0) ** (1 / slope) / white ** (1 / slope)
        misfit = float(np.max(np.abs(white_flicker(freq[band], white, corner, slope) / power[band] - 1)))
        if best is None or misfit < best[3]:
            best = (white, corner, slope, misfit)
    if best is None:
        raise ModelError("fitted white density is not positive")
    return best


def fit_output_pole(freq, power, white, corner, slope, above):
    """Frequency above `above` where a density falls to half of its white-and-flicker fit."""
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(power, dtype=float) / white_flicker(freq, white, corner, slope)
    index = np.nonzero((freq > above) & (ratio < 0.5))[0]
    if len(index) == 0 or index[0] == 0:
        raise ModelError("density never falls to half of its fit")
    k = index[0]
    share = (math.log(ratio[k - 1]) - math.log(0.5)) / (math.log(ratio[k - 1]) - math.log(ratio[k]))
    return math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))


def readout_grid(period, low=1.0, high=1e9):
    """Log spacing up to 10 kHz, then steps of 1/(40 T) that resolve the sine of the DS transfer."""
    return np.unique(np.concatenate([np.logspace(math.log10(low), 4, 400),
                                     np.arange(1e4, high, 1 / (40 * period)), [high]]))


def integrate(freq, power):
    return float(np.trapezoid(power, freq))


# readout chain

def chain_shape(freq, params):
    """Transfer from pd to out_sig over its midband gain: column pole, amplifier high pass
    (az switch leak on C_f) and closed-loop pole, hold-stage pole."""
    return (low_pass(freq, params["col_pole"]) * high_pass(freq, params["amp_high_pass"])
            * low_pass(freq, params["amp_pole"]) * low_pass(freq, params["hold_pole"]))


def noise_gain(freq, params):
    """vcm (the OTA's input) to out: unity at dc through the az leak, 1/beta above the high pass."""
    return ((1 + (params["inverse_beta"] - 1) * high_pass(freq, params["amp_high_pass"]))
            * low_pass(freq, params["amp_pole"]) * low_pass(freq, params["hold_pole"]) * params["hold_gain"])


def readout_shares(params, period, temp_k):
    """Variance of each group of the readout chain, referred to pd, high range.

    The chain is sampled twice, so every term before the hold switches goes through |2 sin(pi f T)|^2.
    The hold followers add their noise once after sampling, and each hold capacitor its kT/C at hold_c.
    """
    freq = readout_grid(period)
    ds = ds_power(freq, period)
    shape = np.abs(chain_shape(freq, params)) ** 2
    gain = params["g_sf"] * params["amp_gain"]
    kt4 = 4 * BOLTZMANN * temp_k
    shares = {}

    # pixel follower and select, gate-referred white and flicker
    pixel = white_flicker(freq, params["pixel_white"], params["pixel_corner"], params["pixel_slope"])
    shares["pixel_follower"] = integrate(freq, pixel * shape * ds)
    shares["pixel_flicker"] = integrate(freq, (pixel - params["pixel_white"]) * shape * ds)

    # column source: its drain noise referred to pd, and its gate resistor through the gate filter
    gate = np.abs(params["gate_gain"] / params["g_sf"] * low_pass(freq, params["gate_pole"])) ** 2
    sink = white_flicker(freq, params["sink_white"], params["sink_corner"], params["sink_slope"])
    shares["sink"] = integrate(freq, sink * shape * ds)
    shares["column_source"] = shares["sink"] + integrate(freq, kt4 * params["gate_r"] * gate * shape * ds)

    # DS amplifier: input-referred OTA noise through the noise gain, and the open az switch's
    # channel noise, 4kT g at zero drain-source voltage, integrated on C_f
    to_out = np.abs(noise_gain(freq, params)) ** 2 / gain ** 2
    amp = white_flicker(freq, params["amp_white"], params["amp_corner"], params["amp_slope"])
    shares["amp"] = integrate(freq, amp * to_out * ds)
    switch = kt4 * params["az_g"] / np.abs(params["az_g"] + 2j * np.pi * freq * params["c_f"]) ** 2
    after_amp = np.abs(low_pass(freq, params["amp_pole"]) * low_pass(freq, params["hold_pole"])
                       * params["hold_gain"]) ** 2 / gain ** 2
    shares["az_switch"] = integrate(freq, switch * after_amp * ds)

    # bias lines, each through its own measured path to out_sig, taken as uncorrelated
    shares["bias"] = sum(integrate(freq, white_flicker_pole(freq, *fit) * np.abs(path(freq)) ** 2 / gain ** 2 * ds)
                         for fit, path in params["bias_lines"])

    # hold followers, once each after sampling, and kT/C of both hold capacitors
    follower = white_flicker_pole(freq, params["hold_white"], params["hold_corner"], params["hold_follower_pole"],
                                  params["hold_slope"])
    shares["follower"] = 2 * integrate(freq, follower) / gain ** 2
    shares["hold_ktc"] = 2 * ktc_variance(params["hold_c"], temp_k) / gain ** 2

    # inn's noise frozen when az opens, over the unity-feedback bandwidth of the az phase,
    # and the part still unsettled through the closed-loop pole when hold_ref opens
    frozen = amp * np.abs(low_pass(freq, params["amp_pole"] * params["inverse_beta"])) ** 2
    unsettled = math.exp(-2 * np.pi * params["amp_pole"] * params["settle_time"])
    shares["az"] = (unsettled * params["inverse_beta"] * params["hold_gain"]) ** 2 * integrate(freq, frozen) / gain ** 2

    # the vcm source resistor through the noise gain
    shares["bench"] = integrate(freq, kt4 * params["vcm_r"] * to_out * ds)
    return shares


READOUT_GROUPS = ("pixel_follower", "column_source", "amp", "az_switch", "bias", "follower", "hold_ktc", "az", "bench")


def readout_total(shares):
    return sum(shares[group] for group in READOUT_GROUPS)


# gain

def closed_loop_gain(cap_ratio, parasitic_ratio, a0):
    """G = (Cs/Cf) / (1 + (1 + Cs/Cf + Cp/Cf) / A0)."""
    if a0 <= 0:
        raise ModelError("open-loop gain must be positive")
    return cap_ratio / (1 + (1 + cap_ratio + parasitic_ratio) / a0)


# reset noise

def flat_impedance(freq, r_out, c_rd, r_z, r_buf):
    """rd to ground: the OTA's output resistance, C_rd, and R_z in series with the rdref buffer's
    output resistance R_buf. It is flat at R_out || (R_z + R_buf) up to the rd pole, set by C_rd."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 1 / (1 / r_out + s * c_rd + 1 / (r_z + r_buf))


def reset_loop_gain(freq, gm, g_sf, col_pole, z_rd):
    """L = gm Z_rd G_sf through the column pole."""
    return gm * z_rd * g_sf * low_pass(freq, col_pole)


def reset_node_power(freq, g_end, c_node, loop, temp_k, error_power=0.0, rd_power=0.0):
    """Density of pd at the end of the taper.

    The reset channel's noise current 4kT g_end (zero drain-source voltage) charges C_node, and the loop
    answers through g_end: v_pd = i_n / (j w C + g_end (1 + L)). A noise voltage at the follower's gate
    (error_power, referred to pd) is followed by pd as g_end L / (j w C + g_end (1 + L)), and a noise
    voltage at rd (rd_power) reaches pd as g_end / (j w C + g_end (1 + L)).
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    denominator = np.abs(s * c_node + g_end * (1 + loop)) ** 2
    channel = 4 * BOLTZMANN * temp_k * g_end / denominator
    error = error_power * np.abs(g_end * loop) ** 2 / denominator
    drain = rd_power * g_end ** 2 / denominator
    return channel, error, drain


def reset_grid(low=1.0, high=1e12, per_decade=200):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def reset_noise_ratio(params, temp_k, g_end=None, parts=False):
    """Feedback-reset noise at pd over kT/C of the node, integrated from 1 Hz to 1 THz.

    rd is loaded by the flat network of flat_impedance, so that from dc to the rd pole the loop gain is
    A = gm (R_z + R_buf) G_sf, the OTA's output resistance lying far above R_z + R_buf. The loop is taken
    as linear at the final taper bias with the reset channel at zero drain-source voltage, and the sources
    at the loop's input (follower, column source, OTA, vref_rst) and at rdref (R_z, rdref buffer) as
    uncorrelated.
    """
    freq = reset_grid()
    g_end = params["g_end"] if g_end is None else g_end
    z_rd = flat_impedance(freq, params["ota_r_out"], params["c_rd"], params["r_z"], params["r_buf"])
    loop = reset_loop_gain(freq, params["ota_gm"], params["g_sf"], params["col_pole"], z_rd)

    # gate-side sources: follower and column source, and the OTA input and vref_rst through the follower gain
    error = (white_flicker(freq, params["pixel_white"], params["pixel_corner"], params["pixel_slope"])
             + white_flicker(freq, params["sink_white"], params["sink_corner"], params["sink_slope"])
             + (white_flicker(freq, params["ota_white"], params["ota_corner"], params["ota_slope"])
                + white_flicker(freq, params["vref_white"], params["vref_corner"], params["vref_slope"])) / params["g_sf"] ** 2)

    # R_z's own noise and the rdref buffer's output noise lie in series with R_z + R_buf,
    # and reach rd divided between that branch and the rest of rd's load
    branch = params["r_z"] + params["r_buf"]
    rdref = white_flicker(freq, params["rdref_white"], params["rdref_corner"], params["rdref_slope"])
    drain = (4 * BOLTZMANN * temp_k * params["r_z"] + rdref) * np.abs(z_rd / branch) ** 2

    channel, from_gate, from_drain = reset_node_power(freq, g_end, params["c_node"], loop, temp_k, error, drain)
    hard = ktc_variance(params["c_node"], temp_k)
    terms = {name: integrate(freq, power) for name, power in
             (("channel", channel), ("gate", from_gate), ("drain", from_drain))}
    ratio = math.sqrt(sum(terms.values()) / hard)
    if parts:
        return ratio, {name: math.sqrt(value / hard) for name, value in terms.items()}
    return ratio


# telegraph noise

def trap_step(cox_area, depth=0.0, oxide=None):
    """Threshold step of one trapped electron, q / (W L Cox) (1 - x_T / t_ox)."""
    if cox_area <= 0:
        raise ModelError("gate capacitance must be positive")
    step = CHARGE / cox_area
    if oxide:
        step = step * (1 - np.asarray(depth) / oxide)
    return step


def trap_depth(tau):
    """x_T from tau = tau_0 exp(x_T / lambda)."""
    return TRAP_LAMBDA * np.log(np.asarray(tau, dtype=float) / TRAP_TAU_0)


def lorentzian(freq, step, tau, occupancy):
    """One trap: 4 step^2 p (1 - p) tau / (1 + (2 pi f tau)^2), whose integral is step^2 p (1 - p)."""
    freq = np.asarray(freq, dtype=float)
    return 4 * step ** 2 * occupancy * (1 - occupancy) * tau / (1 + (2 * np.pi * freq * tau) ** 2)


def trap_ds_weight(taus, period, freq=None, shape=None):
    """Variance of a unit telegraph signal (step 1, p (1 - p) = 1) after the DS transfer and the chain.

    Without a chain it is 2 (1 - exp(-T / tau)), since the read is x(t) - x(t - T).
    """
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    if freq is None:
        return 2 * (1 - np.exp(-period / taus))
    weight = ds_power(freq, period) * shape
    return np.array([integrate(freq, lorentzian(freq, 1.0, tau, 0.5) * 4 * weight) for tau in taus])


def mean_occupancy_variance(window_kt):
    """Mean of p (1 - p) for traps spread evenly over +-window_kt / 2 around the Fermi level."""
    energy = np.linspace(-window_kt / 2, window_kt / 2, 2001)
    occupancy = 1 / (1 + np.exp(energy))
    return float(np.mean(occupancy * (1 - occupancy)))


def traps_per_decade(flicker, cox_area, oxide, tau_range, window_kt):
    """Traps per decade of tau whose McWhorter sum gives a gate-referred flicker S(f) = flicker / f.

    One decade of n traps with steps s sums to n s^2 <p (1 - p)> / (ln 10 f) (Noise chapter, "Many traps").
    """
    taus = np.logspace(math.log10(tau_range[0]), math.log10(tau_range[1]), 201)
    mean_step_power = float(np.mean(trap_step(cox_area, trap_depth(taus), oxide) ** 2))
    return flicker * math.log(10) / (mean_step_power * mean_occupancy_variance(window_kt))


def column_spread(base, pixel_flicker, scaled, traps, cox_area, oxide, tau_range, window_kt,
                  weight_taus, weights, current_sigma, columns=4096, seed=1):
    """Per-column readout noise, referred to pd, over `columns` drawn columns.

    Each column's follower flicker is the telegraph sum of its own traps: a Poisson count with mean
    `traps`, time constants even in log tau, energies even over the window around the Fermi level.
    A column-current offset scales the shares in `scaled`, which go as 1 / I.
    """
    rng = np.random.default_rng(seed)
    counts = rng.poisson(traps, columns)
    current = 1 + current_sigma * rng.standard_normal(columns)
    log_low, log_high = math.log10(tau_range[0]), math.log10(tau_range[1])
    log_weight_taus = np.log10(weight_taus)
    noise = np.empty(columns)
    for column in range(columns):
        taus = 10 ** rng.uniform(log_low, log_high, counts[column])
        energy = rng.uniform(-window_kt / 2, window_kt / 2, counts[column])
        occupancy = 1 / (1 + np.exp(energy))
        steps = trap_step(cox_area, trap_depth(taus), oxide)
        weight = np.interp(np.log10(taus), log_weight_taus, weights)
        telegraph = float(np.sum(steps ** 2 * occupancy * (1 - occupancy) * weight))
        noise[column] = math.sqrt(base - pixel_flicker + scaled * (1 / current[column] - 1) + telegraph)
    return noise, counts


def percentile(values, share):
    return float(np.percentile(values, share))
