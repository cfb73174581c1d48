"""The transistor estimate of the readout-chain noise from the readout_noise deck's results, and the
helpers that read its per-device densities, which the readout_noise and model benches share."""

import os
import re

import numpy as np

from model import measure

CLOCK_PERIOD = 50e-9
SEQUENCER = "rtl/otter_seq.sv"


def read_densities(path):
    """Per-device noise densities written by wrdata all.

    The kit's rppd model names its noise sources with blanks, so measure.read_table
    cannot split this header; every vector name here starts with one of a few prefixes.
    """
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    with open(path) as handle:
        tokens = handle.readline().split()
        lines = handle.read().split("\n")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines if line.strip()])
    except ValueError:
        raise measure.MeasureError(f"{path}: not a number in the data") from None
    if data.ndim != 2 or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: garbled or no data")
    names = []
    for token in tokens:
        if names and not token.startswith(("onoise_", "inoise_", "frequency")):
            names[-1] += " " + token
        else:
            names.append(token)
    if len(names) != data.shape[1]:
        raise measure.MeasureError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: nan or inf in data")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    for name in ("frequency", "onoise_spectrum"):
        if name not in table:
            raise measure.MeasureError(f"{path}: no column {name}")
    return table


def device_totals(table):
    """One density per device; its parts carry the device's name plus a suffix."""
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if " " in name or any(name != other and name.startswith(other + "_") for other in names):
            continue
        totals[name[len("onoise_"):]] = table[name]
    return totals


def az_switches(netlist):
    """Instance names of the az switch in otter_dsamp, drawn or schematic: the MOS devices
    between inn and out whose gate is az or az_b."""
    joined = re.sub(r"\n\+", " ", netlist)
    match = re.search(r"^\.subckt\s+otter_dsamp\s.*?^\.ends\b", joined, re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError("no subcircuit otter_dsamp in the netlist")
    names = set()
    for line in match.group(0).splitlines()[1:]:
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and "mos" in fields[5].lower():
            if fields[2].lower() in ("az", "az_b") and {fields[1].lower(), fields[3].lower()} == {"inn", "out"}:
                names.add(fields[0].lower())
    if not names:
        raise measure.MeasureError("no az switch between inn and out in otter_dsamp")
    return names


def group_of(device, switches=()):
    parts = device.split(".")
    if len(parts) < 3:
        return "bench"
    instance = parts[1]

    # the open az switch carries the bench's 100 pA edge current, so its noise is the bench's
    if instance == "xamp" and parts[2] in switches:
        return "bench"
    if instance == "xhold":
        return "hold_switch" if parts[2].startswith("xs") else "follower"
    return {"xpixel": "pixel_follower", "xcolsrc": "column_source", "xamp": "amp", "xbias": "bias"}.get(instance, "bench")


def sample_times():
    """hold_ref to hold_sig, and az to hold_ref, in a 5 us row from the sequencer's own edges."""
    edges = measure.localparams(SEQUENCER, ("AzOpen", "RefOpen", "SigOpen"))
    sample_interval = (edges["SigOpen"] - edges["RefOpen"]) * CLOCK_PERIOD
    settle_time = (edges["RefOpen"] - edges["AzOpen"]) * CLOCK_PERIOD
    if sample_interval <= 0 or settle_time <= 0:
        raise measure.MeasureError(f"{SEQUENCER}: az, hold_ref and hold_sig do not open in that order")
    return sample_interval, settle_time


def hold_capacitances(folder):
    """The two hold capacitors as the deck's operating point reads them, in F."""
    table = measure.read_table(os.path.join(folder, "readout_noise_op.dat"))
    values = []
    for name in ("hold_ref_c", "hold_sig_c"):
        data = measure.column(table, name)
        if len(data) != 1:
            raise measure.MeasureError(f"readout_noise_op.dat: {name} has {len(data)} values, expected one")
        value = float(np.real(data[0]))
        if not 0.5e-12 < value < 2e-12:
            raise measure.MeasureError(f"{name} reads {value:.3g} F, not near 1 pF")
        values.append(value)
    return values


def estimate(folder, temp_c, netlist):
    """Readout-chain noise from the deck's results in folder, as figures by name (uV referred to pd)."""
    switches = az_switches(netlist)
    table = read_densities(os.path.join(folder, "readout_noise_density.dat"))
    freq = table["frequency"]
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("noise frequencies do not rise")
    totals = device_totals(table)

    # the device densities must add up to the output density, which also catches
    # a negative contribution hidden in a magnitude
    power = sum(density ** 2 for density in totals.values())
    if np.max(np.abs(power / table["onoise_spectrum"] ** 2 - 1)) > 0.01:
        raise measure.MeasureError("device densities do not add up to the output density")

    gain_table = measure.read_table(os.path.join(folder, "readout_noise_gain.dat"))
    pd = measure.column(gain_table, "v(pd)")
    gain = float(np.max(np.abs(measure.column(gain_table, "v(out_sig)") / pd)))
    gain_out = float(np.max(np.abs(measure.column(gain_table, "v(out)") / pd)))
    if not 2 < gain < 5 or not 2 < gain_out < 5:
        raise measure.MeasureError(f"gain from pd to out_sig is {gain:.3g} and to out {gain_out:.3g}, not near 3.3")

    sample_interval, settle_time = sample_times()

    # log spacing below 10 kHz, then steps of 1/(40 T) to resolve the sine
    grid = np.unique(np.concatenate([
        np.logspace(np.log10(freq[0]), 4, 400),
        np.arange(1e4, freq[-1], 1 / (40 * sample_interval))]))
    weight = measure.ds_transfer(grid, sample_interval)

    # every term is integrated from 1 Hz to 1 GHz, and top_decade_pct gives the share of the total in the last decade
    top = grid >= freq[-1] / 10

    def on_grid(density):
        log_power = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density ** 2, 1e-300)))
        return np.sqrt(np.exp(log_power))

    # the chain is sampled twice, through the double-sampling transfer, while each hold
    # follower adds its own noise once after sampling (only out_sig's is simulated)
    variance, variance_top = {}, 0.0
    for device, density in totals.items():
        group = group_of(device, switches)
        if device == "rpd" or group == "hold_switch":
            continue
        if group == "follower":
            density = np.sqrt(2) * on_grid(density)
        else:
            density = on_grid(density) * weight
        variance[group] = variance.get(group, 0.0) + measure.noise_rms(grid, density) ** 2
        variance_top += measure.noise_rms(grid[top], density[top]) ** 2
    for group in ("pixel_follower", "column_source", "amp", "bias", "follower"):
        if group not in variance:
            raise measure.MeasureError(f"no device of group {group} in the noise summary")

    # inn's noise in the az phase is frozen when az opens. It reaches out_sig in full and out_ref only as far
    # as the amplifier settles before hold_ref opens, so the rest stays in the read. It is scaled by the noise
    # gain seen from vcm, an upper bound because out moves with inn at low frequencies, and added as uncorrelated.
    # Above 1 GHz inn's voltage noise is the gate resistance and induced gate noise of the input pair and tail,
    # which the switch does not freeze, so it is integrated over the same band as the other terms.
    az_table = measure.read_table(os.path.join(folder, "readout_noise_az.dat"))
    az_freq = measure.column(az_table, "frequency")
    if not np.array_equal(az_freq, freq):
        raise measure.MeasureError("the az-phase noise run differs in frequency")
    az_density = measure.column(az_table, "onoise_spectrum")
    frozen = measure.noise_rms(az_freq, az_density)
    vcm_table = measure.read_table(os.path.join(folder, "readout_noise_vcm.dat"))
    vcm_freq = np.real(measure.column(vcm_table, "frequency"))
    from_vcm = measure.column(vcm_table, "v(out)") / measure.column(vcm_table, "v(vcm)")
    noise_gain = float(np.max(np.abs(from_vcm)))
    if not 3 < noise_gain < 10:
        raise measure.MeasureError(f"noise gain from vcm to out is {noise_gain:.3g}, not near 5")
    settle_tau = 1 / (2 * np.pi * measure.pole_frequency(vcm_freq, from_vcm))
    unsettled = np.exp(-settle_time / settle_tau)
    az_step = unsettled * noise_gain * gain / gain_out
    variance["az"] = (az_step * frozen) ** 2
    az_top = az_freq >= freq[-1] / 10
    variance_top += (az_step * measure.noise_rms(az_freq[az_top], az_density[az_top])) ** 2

    # the hold switches' share is replaced by kT/C on each hold capacitor, at its capacitance at this corner
    hold_c = hold_capacitances(folder)
    variance["hold_ktc"] = sum(measure.ktc_rms(capacitance, temp_c) ** 2 for capacitance in hold_c)

    figures = {}
    for group in ("pixel_follower", "column_source", "amp", "bias", "follower", "hold_ktc", "az", "bench"):
        figures[f"{group}_uv"] = 1e6 * np.sqrt(variance.get(group, 0.0)) / gain
    figures["gain_pd"] = gain
    figures["hold_c_pf"] = 1e12 * sum(hold_c) / len(hold_c)
    figures["az_settle_tau_ns"] = 1e9 * settle_tau
    figures["az_unsettled_pct"] = 100 * unsettled
    total = sum(variance.values())
    figures["top_decade_pct"] = 100 * variance_top / total
    figures["pixel_uv"] = 1e6 * np.sqrt(total) / gain
    return figures
