import math
import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(BENCHES))

from model import column
from model.measure import (MeasureError, column as vector, figure, node_capacitance, pole_frequency,
                           read_table, run_dir)
from model.readout import az_switches, device_totals, estimate, read_densities, sample_times
from model.spice import environment, simulate, subcircuit

DECK = os.path.join(BENCHES, "model.sp")
TRANSISTOR_DECK = os.path.join(BENCHES, "readout_noise.sp")
VCM_SOURCE_R = 1e3
KIT_MISMATCH = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"

# telegraph traps, even in log tau and even in energy over 8 kT about the Fermi level.
# 10 ns to 100 s are traps 0.4 nm to 2 nm into the oxide (Noise chapter, "One trap"). Faster traps
# average out within the chain's bandwidth, and slower ones seldom switch between the two samples.
TRAP_TAUS = (1e-8, 1e2)
TRAP_WINDOW_KT = 8.0
COLUMNS = 4096
SEED = 1

FLICKER_SLOPES = tuple(np.round(np.arange(0.5, 1.51, 0.01), 2))

# fit bands, below the poles that shape each density
PIXEL_BAND = (1e3, 10e6)
AMP_BAND = (1e3, 1e6)
OTA_BAND = (10.0, 100e3)
HOLD_BAND = (10.0, 100e3)
BIAS_BAND = (10.0, 100e3)


def instances(netlist, cell):
    """MOS and capacitor instances of one subcircuit as (name, nodes, model, parameters)."""
    found = []
    for line in subcircuit(netlist, cell)[1:]:
        fields = line.split(";")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        plain = [field.lower() for field in fields[1:] if "=" not in field]
        found.append((fields[0].lower(), plain[:-1], plain[-1], parameters))
    return found


def amplifier_devices(netlist):
    """The az switches and the C_s and C_f units of otter_dsamp, drawn or schematic."""
    switch_names = az_switches(netlist)
    switches, c_s, c_f = [], [], []
    for name, nodes, model, _ in instances(netlist, "otter_dsamp"):
        if name in switch_names:
            switches.append((name, model))
        elif model == "cap_cmim" and set(nodes) == {"inn", "out"}:
            c_f.append(name)
        elif model == "cap_cmim" and set(nodes) == {"inn", "col"}:
            c_s.append(name)
    if not switches or not c_f or not c_s:
        raise MeasureError(f"otter_dsamp: {len(switches)} az switches, {len(c_f)} C_f and {len(c_s)} C_s units")
    return switches, c_s, c_f


def gate_area(netlist, cell, device):
    for name, _, _, parameters in instances(netlist, cell):
        if name == device:
            return spice_number(parameters["w"]) * spice_number(parameters["l"])
    raise MeasureError(f"{cell} has no {device}")


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


def write_deck(template, path, replace=None):
    """A deck from its template, with the corner's header and the netlist included after the title line."""
    with open(template) as handle:
        title, body = handle.read().split("\n", 1)
    for key, text in (replace or {}).items():
        if key not in body:
            raise MeasureError(f"{template}: no {key}")
        body = body.replace(key, text)
    with open(path, "w") as handle:
        handle.write(title + "\n")
        handle.write(f".include {environment('SIGNOFF_HEADER')}\n")
        handle.write(f".include {environment('SIGNOFF_NETLIST')}\n")
        handle.write(body)
    return path


def amplifier_readings(netlist):
    """Control lines that read the az switches' conductance and the C_s and C_f units by their netlist names."""
    switches, c_s, c_f = amplifier_devices(netlist)
    lines = [f"let az_g_{index} = @n.xamp.{name}.n{model}[gds]" for index, (name, model) in enumerate(switches)]
    lines += [f"let c_s_{index} = @c.xamp.{name}.c1[capacitance]" for index, name in enumerate(c_s)]
    lines += [f"let c_f_{index} = @c.xamp.{name}.c1[capacitance]" for index, name in enumerate(c_f)]
    lines.append("wrdata model_amp_op.dat " + " ".join(line.split()[1] for line in lines))
    return "\n".join(lines)


def scalars(path):
    table = read_table(path)
    values = {}
    for name, data in table.items():
        if len(data) != 1:
            raise MeasureError(f"{path}: {name} has {len(data)} values, expected one")
        values[name.split(".", 1)[-1]] = float(np.real(data[0]))
    return values


def transfer(folder, name, numerator, denominator=None):
    table = read_table(os.path.join(folder, name))
    freq = np.real(vector(table, "frequency"))
    response = vector(table, numerator)
    if denominator:
        response = response / vector(table, denominator)
    return freq, np.asarray(response, dtype=complex)


def at_low(freq, response, upper=100.0):
    """Mean magnitude from the first point to upper."""
    return float(np.mean(np.abs(response[freq <= upper])))


def dc_pole(freq, response):
    """Where a low pass falls 3 dB below its lowest-frequency value."""
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB below its dc value")
    k = below[0]
    level = math.log(magnitude[0] / math.sqrt(2))
    share = (math.log(magnitude[k - 1]) - level) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))


def high_pass_corner(freq, response):
    """Where a band pass first rises to 3 dB below its peak."""
    magnitude = np.abs(response)
    level = np.max(magnitude) / math.sqrt(2)
    above = np.nonzero(magnitude >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError("response has no rising edge below its peak")
    k = above[0]
    share = (math.log(level) - math.log(magnitude[k - 1])) / (math.log(magnitude[k]) - math.log(magnitude[k - 1]))
    return math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))


def interpolated(freq, response):
    """A measured transfer as a function of frequency, interpolated in log frequency."""
    log_freq = np.log(freq)

    def at(grid):
        log_grid = np.log(grid)
        return np.interp(log_grid, log_freq, response.real) + 1j * np.interp(log_grid, log_freq, response.imag)
    return at


def device_power(folder, name, prefixes, exclude=()):
    """Summed power density at the noise output of the devices whose names start with a prefix."""
    table = read_densities(os.path.join(folder, name))
    totals = device_totals(table)
    chosen = [device for device in totals if device.startswith(prefixes) and device not in exclude]
    if not chosen:
        raise MeasureError(f"{name}: no device under {', '.join(prefixes)}")
    return table["frequency"], sum(totals[device] ** 2 for device in chosen)


def line_power(folder, name):
    table = read_table(os.path.join(folder, name))
    return np.real(vector(table, "frequency")), np.abs(vector(table, "onoise_spectrum")) ** 2


def fitted(label, freq, power, band, params, key, limit=0.3):
    white, corner, slope, misfit = column.fit_white_flicker(freq, power, *band, slopes=FLICKER_SLOPES)
    if misfit > limit:
        raise MeasureError(f"{label}: white and flicker fit misses by {100 * misfit:.0f}% over its band")
    params[f"{key}_white"] = white
    params[f"{key}_corner"] = corner
    params[f"{key}_slope"] = slope
    params[f"{key}_misfit"] = misfit


def kit_vt_mismatch():
    path = os.path.expandvars(KIT_MISMATCH)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        match = re.search(r"sg13g2_hv_nmos_delvto_mm\s*=\s*([0-9.e+-]+)", handle.read())
    if not match:
        raise MeasureError(f"{path}: no sg13g2_hv_nmos_delvto_mm")
    return float(match.group(1))


def block_parameters(folder, netlist, temp_k):
    op = scalars(os.path.join(folder, "model_op.dat"))
    amp_op = scalars(os.path.join(folder, "model_amp_op.dat"))
    if not (abs(op["pd_v"] - 1.75) < 0.01 and abs(op["pd_loop_v"] - 1.75) < 0.1 and 2.0 < op["rst_loop_v"] < op["vdd_v"]):
        raise MeasureError(f"operating point off: pd {op['pd_v']:.3f} V, pd_loop {op['pd_loop_v']:.3f} V, "
                           f"rst_loop {op['rst_loop_v']:.3f} V")
    params = {}

    # pixel follower and column
    freq, follower = transfer(folder, "model_pixel_ac.dat", "v(col)", "v(pd)")
    params["g_sf"] = at_low(freq, follower, 1e3)
    params["col_pole"] = pole_frequency(freq, follower)
    noise_freq, pixel = device_power(folder, "model_pixel_noise.dat", ("n.xpixel.",))
    referred = np.abs(np.interp(noise_freq, freq, np.abs(follower))) ** 2
    fitted("pixel follower", noise_freq, pixel / referred, PIXEL_BAND, params, "pixel")
    _, sink = device_power(folder, "model_pixel_noise.dat", ("n.xcolsrc.xsink.",))
    fitted("column source", noise_freq, sink / referred, PIXEL_BAND, params, "sink")
    gate_freq, gate = transfer(folder, "model_gate_ac.dat", "v(col)")
    params["gate_gain"] = abs(gate[0])
    params["gate_pole"] = dc_pole(gate_freq, gate)
    params["gate_r"] = op["filter_r"]

    # DS amplifier and hold stage
    amp_freq, amp = transfer(folder, "model_amp_ac.dat", "v(out_sig)")
    _, amp_out = transfer(folder, "model_amp_ac.dat", "v(out)")
    _, open_loop = transfer(folder, "model_amp_ac.dat", "v(out)", "v(xamp.inn)")
    _, hold = transfer(folder, "model_amp_ac.dat", "v(out_sig)", "v(out)")
    params["amp_gain"] = float(np.max(np.abs(amp)))
    params["amp_high_pass"] = high_pass_corner(amp_freq, amp_out)
    params["amp_pole"] = pole_frequency(amp_freq, amp_out)
    params["hold_gain"] = at_low(amp_freq, hold, 1e3)
    params["hold_pole"] = dc_pole(amp_freq, hold)
    vcm_freq, from_vcm = transfer(folder, "model_vcm_ac.dat", "v(out_sig)", "v(vcm)")
    params["inverse_beta"] = float(np.max(np.abs(from_vcm))) / params["hold_gain"]

    switches, _, _ = amplifier_devices(netlist)
    exclude = {f"n.xamp.{name}.n{model}" for name, model in switches}
    noise_freq, amp_power = device_power(folder, "model_amp_noise.dat", ("n.xamp.",), exclude)
    gain_vcm = np.interp(noise_freq, vcm_freq, np.abs(from_vcm))
    fitted("amplifier", noise_freq, amp_power / gain_vcm ** 2, AMP_BAND, params, "amp")
    params["az_g"] = sum(value for name, value in amp_op.items() if name.startswith("az_g_"))
    params["c_f"] = sum(value for name, value in amp_op.items() if name.startswith("c_f_"))
    c_s = sum(value for name, value in amp_op.items() if name.startswith("c_s_"))
    params["vcm_r"] = VCM_SOURCE_R

    # gain from the capacitor ratio and the OTA's loop gain, the feedback factor read at midband
    midband = int(np.argmax(np.abs(amp_out)))
    a_mid = abs(open_loop[midband])
    noise_gain_mid = abs(from_vcm[midband]) / abs(hold[midband])
    inverse_beta = noise_gain_mid / (1 - noise_gain_mid / a_mid)
    params["cap_ratio"] = c_s / params["c_f"]
    params["parasitic_ratio"] = inverse_beta - 1 - params["cap_ratio"]
    params["a0"] = at_low(amp_freq, open_loop, 10.0)

    _, follower_power = device_power(folder, "model_amp_noise.dat", ("n.xhold.xfs.", "n.xhold.xls."))
    fitted("hold follower", noise_freq, follower_power, HOLD_BAND, params, "hold")
    params["hold_follower_pole"] = column.fit_output_pole(noise_freq, follower_power, params["hold_white"],
                                                          params["hold_corner"], params["hold_slope"], HOLD_BAND[1])
    params["hold_c"] = op["hold_c"]

    # bias lines: vbn through the column source's gate filter and the fold sinks, vbp through the tail and hold loads
    vbn_freq, vbn_power = line_power(folder, "model_vbn_noise.dat")
    vbp_freq, vbp_power = line_power(folder, "model_vbp_noise.dat")
    vbn_fit, vbp_fit = {}, {}
    fitted("vbn", vbn_freq, vbn_power, BIAS_BAND, vbn_fit, "line")
    fitted("vbp", vbp_freq, vbp_power, BIAS_BAND, vbp_fit, "line")
    _, vbn_amp = transfer(folder, "model_vbn_ac.dat", "v(out_sig)")
    _, vbp_path = transfer(folder, "model_vbp_ac.dat", "v(out_sig)")
    vbn_in_amp = interpolated(amp_freq, vbn_amp)
    gate_sign = np.sign(np.real(gate[0]))
    after_column = {**params, "col_pole": np.inf}

    # both vbn paths carry the same noise, so they add as transfers; the amplifier inverts
    def vbn_path(grid):
        through_column = (gate_sign * params["gate_gain"] * column.low_pass(grid, params["gate_pole"])
                          * -params["amp_gain"] * column.chain_shape(grid, after_column))
        return through_column + vbn_in_amp(grid)
    for fit, freq, power in ((vbn_fit, vbn_freq, vbn_power), (vbp_fit, vbp_freq, vbp_power)):
        fit["line_pole"] = column.fit_output_pole(freq, power, fit["line_white"], fit["line_corner"],
                                                  fit["line_slope"], BIAS_BAND[1])
    line = ("line_white", "line_corner", "line_pole", "line_slope")
    params["bias_lines"] = [(tuple(vbn_fit[key] for key in line), vbn_path),
                            (tuple(vbp_fit[key] for key in line), interpolated(amp_freq, vbp_path))]
    for name, fit in (("vbn", vbn_fit), ("vbp", vbp_fit)):
        for key in ("white", "corner", "slope", "pole", "misfit"):
            params[f"{name}_{key}"] = fit[f"line_{key}"]

    # reset loop at the final taper bias
    params["g_end"] = op["g_end"]
    params["ota_gm"] = op["ota_gm"]
    params["ota_r_out"] = 1 / op["ota_gout"]
    params["r_z"] = op["r_z"]

    # R_buf as the rdref buffer's output impedance at 1 kHz, read with 1 A into rdref as in the reset_loop
    # bench; the R_z branch in parallel reads it a few percent low, under 0.1% of R_z + R_buf
    table = read_table(os.path.join(folder, "model_rdref_ac.dat"))
    params["r_buf"] = float(np.interp(1e3, np.real(table["frequency"]), np.abs(vector(table, "v(rdref)"))))
    table = read_table(os.path.join(folder, "model_pd_loop_ac.dat"))
    params["c_node"] = node_capacitance(np.real(table["frequency"]), vector(table, "v(pd_loop)"), 100e6)
    table = read_table(os.path.join(folder, "model_rd_loop_ac.dat"))
    params["c_rd"] = node_capacitance(np.real(table["frequency"]), vector(table, "v(rd_loop)"), 100e6)
    ota_freq, ota_power = device_power(folder, "model_ota_noise.dat", ("n.xota.",), {"n.xota.xrz.nr1"})
    gain_freq, ota_gain = transfer(folder, "model_ota_ac.dat", "v(rd_loop)")
    referred = np.interp(ota_freq, gain_freq, np.abs(ota_gain)) ** 2
    fitted("reset OTA", ota_freq, ota_power / referred, OTA_BAND, params, "ota")
    vref_freq, vref_power = line_power(folder, "model_vref_noise.dat")
    fitted("vref_rst", vref_freq, vref_power, OTA_BAND, params, "vref")

    # the rdref buffer's output noise: what the bias block's devices put on rdref. The reset loop's
    # own devices reach rdref only back through R_z and are counted where they are.
    rdref_freq, rdref_power = device_power(folder, "model_rdref_noise.dat", ("n.xbias.",))
    fitted("rdref", rdref_freq, rdref_power, OTA_BAND, params, "rdref")

    # telegraph traps and offsets of the pixel follower
    params["cox_area"] = op["follower_cox"]
    params["follower_area"] = gate_area(netlist, "otter_pixel", "xfollow")
    params["oxide"] = column.EPSILON_OX * params["follower_area"] / params["cox_area"]

    # column current offset from the sink's threshold mismatch, with the kit's Pelgrom coefficient
    sink_area = gate_area(netlist, "otter_colsrc", "xsink")
    params["current_sigma"] = kit_vt_mismatch() / math.sqrt(sink_area * 1e12) * op["sink_gm"] / op["follower_id"]
    return params


def main():
    folder = run_dir()
    temp_c = float(environment("SIGNOFF_TEMP"))
    temp_k = temp_c + 273.15
    with open(environment("SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()

    # block runs
    deck = write_deck(DECK, os.path.join(folder, "model_run.sp"), {"@AMPLIFIER_READINGS@": amplifier_readings(netlist)})
    simulate(folder, deck)

    # the transistor estimate, same deck and post-processing as the readout_noise bench
    transistor_folder = os.path.join(folder, "transistor")
    os.makedirs(transistor_folder, exist_ok=True)
    simulate(transistor_folder, write_deck(TRANSISTOR_DECK, os.path.join(transistor_folder, "readout_noise_run.sp")))
    transistor = estimate(transistor_folder, temp_c, netlist)

    params = block_parameters(folder, netlist, temp_k)
    period, params["settle_time"] = sample_times()

    # readout chain
    shares = column.readout_shares(params, period, temp_k)
    total = column.readout_total(shares)
    model_uv = 1e6 * math.sqrt(total)
    transistor_uv = transistor["pixel_uv"]

    # reset noise, and its sweep over the end conductance
    reset_ratio, reset_parts = column.reset_noise_ratio(params, temp_k, parts=True)
    sweep = sorted(set(params["g_end"] * np.logspace(-1, 1, 41)) | {params["g_end"]})
    with open(os.path.join(folder, "model_reset_sweep.dat"), "w") as handle:
        handle.write(" g_end_ns ratio design\n")
        for g_end in sweep:
            ratio = column.reset_noise_ratio(params, temp_k, g_end=g_end)
            handle.write(f" {1e9 * g_end:.6e} {ratio:.6e} {int(g_end == params['g_end'])}\n")

    # gain
    amp_gain = column.closed_loop_gain(params["cap_ratio"], params["parasitic_ratio"], params["a0"])
    gain = amp_gain * params["hold_gain"]

    # telegraph noise of the follower's traps and the spread over columns
    reference = 1 / (2 * period)
    flicker = params["pixel_white"] * (params["pixel_corner"] / reference) ** params["pixel_slope"] * reference
    per_decade = column.traps_per_decade(flicker, params["cox_area"], params["oxide"], TRAP_TAUS, TRAP_WINDOW_KT)
    traps = per_decade * math.log10(TRAP_TAUS[1] / TRAP_TAUS[0])
    freq = column.readout_grid(period)
    shape = np.abs(column.chain_shape(freq, params)) ** 2
    weight_taus = np.logspace(math.log10(TRAP_TAUS[0]), math.log10(TRAP_TAUS[1]), 101)
    weights = column.trap_ds_weight(weight_taus, period, freq, shape)
    scaled = shares["pixel_follower"] - shares["pixel_flicker"] + shares["sink"]
    noise, counts = column.column_spread(total, shares["pixel_flicker"], scaled, traps, params["cox_area"],
                                         params["oxide"], TRAP_TAUS, TRAP_WINDOW_KT, weight_taus, weights,
                                         params["current_sigma"], COLUMNS, SEED)
    with open(os.path.join(folder, "model_columns.dat"), "w") as handle:
        handle.write(" column noise_uv traps\n")
        for index, (value, count) in enumerate(zip(noise, counts)):
            handle.write(f" {index} {1e6 * value:.6e} {count}\n")
    step = column.trap_step(params["cox_area"])

    print("method: model shares from white and flicker densities and poles fitted to block runs, integrated "
          "through |2 sin(pi f T)|^2 from 1 Hz to 1 GHz; transistor figure from the readout_noise deck and "
          "post-processing at the same corner; both .noise estimates at fixed bias")
    figure("noise_error_pct", 100 * abs(model_uv - transistor_uv) / transistor_uv)
    figure("column_noise_p999_uv", 1e6 * column.percentile(noise, 99.9))
    figure("model_uv", model_uv)
    figure("transistor_uv", transistor_uv)
    for group in column.READOUT_GROUPS:
        figure(f"model_{group}_uv", 1e6 * math.sqrt(shares[group]))
    for name in ("pixel_follower", "column_source", "amp", "bias", "follower", "hold_ktc", "az", "bench"):
        figure(f"transistor_{name}_uv", transistor[f"{name}_uv"])
    figure("reset_ratio", reset_ratio)
    for name, value in reset_parts.items():
        figure(f"reset_{name}_ratio", value)
    figure("gain_high", gain)
    figure("gain_error_pct", 100 * (gain / 4 - 1))
    figure("column_noise_median_uv", 1e6 * column.percentile(noise, 50))
    figure("traps_per_column", traps)
    figure("traps_per_um2_decade_kt", per_decade / (1e12 * params["follower_area"]) / TRAP_WINDOW_KT)
    figure("trap_step_uv", 1e6 * step)
    print_parameters(params)
    figure("settle_time_ns", 1e9 * params["settle_time"])
    figure("sample_interval_us", 1e6 * period)


def print_parameters(params):
    """Fitted parameters: densities in nV/rtHz, poles in kHz."""
    for name in ("pixel", "sink", "amp", "hold", "vbn", "vbp", "ota", "vref", "rdref"):
        figure(f"{name}_white_nv", 1e9 * math.sqrt(params[f"{name}_white"]))
        figure(f"{name}_corner_khz", 1e-3 * params[f"{name}_corner"])
        figure(f"{name}_slope", params[f"{name}_slope"])
        figure(f"{name}_misfit_pct", 100 * params[f"{name}_misfit"])
    for name in ("col_pole", "gate_pole", "amp_high_pass", "amp_pole", "hold_pole", "hold_follower_pole",
                 "vbn_pole", "vbp_pole"):
        figure(f"{name}_khz", 1e-3 * params[name])
    for name in ("g_sf", "gate_gain", "amp_gain", "hold_gain", "inverse_beta", "cap_ratio", "parasitic_ratio"):
        figure(name, params[name])
    figure("a0_db", 20 * math.log10(params["a0"]))
    figure("gate_r_mohm", 1e-6 * params["gate_r"])
    figure("az_g_ns", 1e9 * params["az_g"])
    figure("c_f_ff", 1e15 * params["c_f"])
    figure("hold_c_pf", 1e12 * params["hold_c"])
    figure("g_end_ns", 1e9 * params["g_end"])
    figure("ota_gm_us", 1e6 * params["ota_gm"])
    figure("ota_r_out_mohm", 1e-6 * params["ota_r_out"])
    figure("r_z_kohm", 1e-3 * params["r_z"])
    figure("r_buf_kohm", 1e-3 * params["r_buf"])
    figure("c_rd_pf", 1e12 * params["c_rd"])
    figure("c_node_ff", 1e15 * params["c_node"])
    figure("follower_cox_ff", 1e15 * params["cox_area"])
    figure("oxide_nm", 1e9 * params["oxide"])
    figure("current_sigma_pct", 100 * params["current_sigma"])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, column.ModelError, OSError) as error:
        sys.exit(f"model: {error}")
