#!/usr/bin/env python3
"""Loop model bench: block runs at the corner, then the averaged loop."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop, transient  # noqa: E402
from model.fit import fit_error, fit_rational  # noqa: E402
from scripts import converter, measure  # noqa: E402
from scripts.converter import BenchError  # noqa: E402

VOUT = 1.2
LOADS = [0.01, 0.04, 0.1, 0.125]
CHECK_LOAD = 0.1
TEMPERATURES = [-40, 0, 27, 65, 105]
ESR = 0.01

# The fit stops at half the switching frequency, where the averaged model ends. Two zeros and three
# poles (the amplifier's low pole and the network's two high ones) leave under 0.3 dB and 1 deg there.
FIT_HIGH = 2e6
FIT_DB = 1.0
FIT_DEG = 5.0
NOISE_BAND = (10, 2e6)

# The NMOS lets go after the zcd trips at 15 to 20 mA forward and 8 to 10 ns later, near +6 mA (zcd bench),
# so the inductor current stops short of the clock up to this much above the lossless boundary.
ZCD_LET_GO = 6e-3

# load step and release of the averaged converter, each with its loads before and after
STEPS = {"step": (0.04, 0.125), "release": (0.125, 0.04)}
STEP_AT = 6e-6
STEP_RISE = 100e-9
STEP_SPAN = 20e-6
SETTLE_AFTER = 6e-6
# droop puts its current into the integrating capacitor while fb is below its 3 us copy by its trip and below
# 1.182 V, and overshoot takes its own out while fb is above its copy by its trip and above 1.212 V. The currents
# are the cells' at tt, and the trips those that droop_trip and overshoot_trip measure at tt on a ramp of fb,
# delays included (8.3 and 11.0 mV, against the 4.5 mV of the dividers alone); not runs at the corner.
DROOP = transient.Droop(current=0.31e-6, step=8.3e-3, copy_time=3e-6, gate=1.182,
                        release_current=0.52e-6, release_step=11.0e-3, release_gate=1.212)


def run_deck(env, name, body, params=None):
    folder = Path(env["dir"])
    deck = folder / f"{name}.sp"
    lines = [f"* {name} at {env['corner']}", Path(env["header"]).read_text(), f'.include "{env["netlist"]}"']
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    lines.append(body.split("\n", 1)[1])
    deck.write_text("\n".join(lines))
    return converter.run_ngspice(deck, folder / f"{name}.log")


def switches(env):
    output = run_deck(env, "model_switches", (ROOT / "bench/model_switches.sp").read_text())
    source = "the switch run"
    return converter.printed(output, "ron_pmos_ohm", source), converter.printed(output, "ron_nmos_ohm", source)


def compensator(env, vcset):
    """Operating point, AC response from fb to vc, ota_fc's gain and the noise of the compensator."""
    folder = Path(env["dir"])
    body = (ROOT / "bench/model_compensator.sp").read_text()
    body = re.sub(r"(?m)^\.param vcset=.*$", "", body)
    output = run_deck(env, "model_compensator", body, {"vcset": f"{vcset:.4f}"})
    source = "the compensator run"
    found = {name: converter.printed(output, name, source)
             for name in ("fb_v", "inn_v", "vref_v", "vc_v", "ota_gain_db", "ota_gm_us", "ota_rout_mohm")}
    response = read_columns(folder / "compensator_ac.txt", 3)
    found["frequency"] = response[:, 0]
    found["response"] = response[:, 1] + 1j * response[:, 2]
    injection = read_columns(folder / "injection_ac.txt", 3)
    found["injection_frequency"] = injection[:, 0]
    found["injection"] = injection[:, 1] + 1j * injection[:, 2]
    noise = read_columns(folder / "compensator_noise.txt", 4)
    found["noise_frequency"] = noise[:, 0]
    found["input_noise"] = noise[:, 1]
    found["rppd_share"] = rppd_share(output)
    return found


def read_columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name} cannot be read: {error}") from None
    if table.shape[1] != count or len(table) < 10 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds {table.shape} values, not {count} finite columns of 10 rows or more")
    return table


def rppd_share(output):
    """Share of the compensator's output noise power that comes from the rppd resistors (r3_cmc devices)."""
    total = re.findall(r"(?m)^onoise_total = (\S+)$", output)
    resistors = re.findall(r"(?m)^onoise_total_n\.\S+\.nr1 = (\S+)$", output)
    if len(total) != 1 or not resistors:
        raise BenchError("the noise run printed no total or no rppd contribution")
    return sum(float(one) ** 2 for one in resistors) / float(total[0]) ** 2


def sawtooth_over_temperature(env, code):
    vdd = float(env["vdd"])
    return {temp: converter.sawtooth(env, code, temp, vdd) for temp in TEMPERATURES}


def mode_boundary(vdd, fsw):
    """Load below which the NMOS lets go before the clock: the lossless boundary plus the zcd's let-go current."""
    return loop.boundary_current(vdd, VOUT, converter.INDUCTOR, fsw) + ZCD_LET_GO


def stage(s, vdd, load, fsw, r_pmos, r_nmos, dcm):
    """Control to output of the power stage at this load, in the mode given."""
    if dcm:
        return loop.dcm_control_to_output(s, vdd, VOUT, load, converter.INDUCTOR, fsw, converter.COUT, ESR)
    duty = loop.ccm_duty(vdd, VOUT, CHECK_LOAD if load < CHECK_LOAD else load, r_pmos, r_nmos, converter.DCR)
    series = converter.DCR + duty * r_pmos + (1 - duty) * r_nmos
    return loop.ccm_control_to_output(s, vdd, converter.INDUCTOR, series, converter.COUT, ESR)


def blocks(env, trim=None):
    """Block runs at the corner: sawtooth over temperature, switches and the compensator with its fit."""
    vdd, temp = float(env["vdd"]), float(env["temp"])
    code, _, _ = trim or converter.trim_search(env)
    saw = sawtooth_over_temperature(env, code)
    if temp not in saw:
        raise BenchError(f"the corner's {temp:g} C is not one of the sawtooth runs' temperatures")
    frequency_at, (ramp_low, ramp_high) = saw[temp]
    r_pmos, r_nmos = switches(env)

    # the compensator at the control voltage of the check load
    duty = loop.ccm_duty(vdd, VOUT, CHECK_LOAD, r_pmos, r_nmos, converter.DCR)
    block = compensator(env, ramp_low + duty * (ramp_high - ramp_low))
    gain, zeros, poles = fit_rational(*band(block["frequency"], block["response"]), zeros=2, poles=3)
    error_db, error_deg = fit_error(block["frequency"], block["response"], gain, zeros, poles, FIT_HIGH)
    if error_db > FIT_DB or error_deg > FIT_DEG:
        raise BenchError(f"the compensator's fit misses by {error_db:.2f} dB and {error_deg:.1f} deg up to "
                         f"{FIT_HIGH:g} Hz: not a type-III response")
    divider = block["inn_v"] / block["fb_v"]
    dc_gain = 10 ** (block["ota_gain_db"] / 20) * divider
    low_pole, high_poles = poles[0], poles[1:]
    if abs(low_pole.imag) > 1e-6 * abs(low_pole) or low_pole.real <= 0:
        raise BenchError(f"the compensator's lowest pole {low_pole / 2 / math.pi:.4g} Hz is not a real left-half-plane pole")
    integrator = abs(low_pole) * abs(gain)

    # vc over droop's current into the integrating capacitor
    # Fitted in units of its lowest-frequency value, because in ohms the powers of s leave the solver's range.
    # A zero and three poles leave under 0.1 dB and 1 deg up to 2 MHz.
    scale = abs(block["injection"][0])
    gain_i, zeros_i, poles_i = fit_rational(*band(block["injection_frequency"], block["injection"] / scale),
                                            zeros=1, poles=3)
    injection = (gain_i * scale, zeros_i, poles_i)
    injection_db, injection_deg = fit_error(block["injection_frequency"], block["injection"], *injection, FIT_HIGH)
    if injection_db > FIT_DB or injection_deg > FIT_DEG:
        raise BenchError(f"the fit of vc over the integrator's current misses by {injection_db:.2f} dB and "
                         f"{injection_deg:.1f} deg up to {FIT_HIGH:g} Hz")
    return {"code": code, "saw": saw, "fsw": frequency_at, "ramp": (ramp_low, ramp_high), "r_pmos": r_pmos,
            "r_nmos": r_nmos, "block": block, "divider": divider, "dc_gain": dc_gain, "integrator": integrator,
            "zeros": zeros, "high_poles": high_poles, "fit_error": (error_db, error_deg), "injection": injection,
            "injection_error": (injection_db, injection_deg)}


def model(env, trim=None, modes=None):
    """Block runs at the corner, then the loop at each load; writes the Bode, temperature and step tables.

    modes maps a load to the mode that a transistor run showed there (True for DCM); the other loads take
    the mode from the boundary.
    """
    return loop_figures(env, blocks(env, trim), modes)


def loop_figures(env, parts, modes=None):
    vdd = float(env["vdd"])
    modes = modes or {}
    code, saw, frequency_at = parts["code"], parts["saw"], parts["fsw"]
    (ramp_low, ramp_high), r_pmos, r_nmos = parts["ramp"], parts["r_pmos"], parts["r_nmos"]
    block, divider, dc_gain, integrator = parts["block"], parts["divider"], parts["dc_gain"], parts["integrator"]
    zeros, high_poles = parts["zeros"], parts["high_poles"]

    def compensator_at(s):
        return loop.type3(s, dc_gain, integrator, zeros, high_poles)

    modulator = loop.modulator_gain(ramp_low, ramp_high)
    frequency = np.logspace(1, math.log10(FIT_HIGH), 400)
    s = 2j * np.pi * frequency
    found = {"trim_code": code, "ramp_low_v": ramp_low, "ramp_high_v": ramp_high, "fsw_mhz": frequency_at / 1e6,
             "ron_pmos_ohm": r_pmos, "ron_nmos_ohm": r_nmos, "ota_gain_db": block["ota_gain_db"],
             "ota_gm_us": block["ota_gm_us"], "ota_rout_mohm": block["ota_rout_mohm"], "divider_ratio": divider,
             "compensator_dc_db": 20 * math.log10(dc_gain), "integrator_khz": integrator / 2e3 / math.pi,
             "fit_error_db": parts["fit_error"][0], "fit_error_deg": parts["fit_error"][1],
             "injection_fit_error_db": parts["injection_error"][0]}
    for index, zero in enumerate(zeros, 1):
        found[f"zero{index}_khz"] = abs(zero) / 2e3 / math.pi
    for index, pole in enumerate(high_poles, 1):
        found[f"pole{index}_khz"] = abs(pole) / 2e3 / math.pi

    # each load in the mode that the transistors run, or else in the mode of the boundary
    boundary = mode_boundary(vdd, frequency_at)
    found["mode_boundary_ma"] = boundary * 1e3
    in_dcm = {load: modes.get(load, load < boundary) for load in LOADS}
    margins, bode = {}, {"frequency": frequency}
    for load in LOADS:
        dcm = in_dcm[load]
        gain_at = loop.loop_gain(s, compensator_at(s), modulator, stage(s, vdd, load, frequency_at, r_pmos, r_nmos, dcm))
        crossing, margin = loop.crossover(frequency, gain_at)
        name = f"{round(load * 1e3)}ma"
        found[f"dcm_{name}"] = int(dcm)
        found[f"dcm_{name}_from_run"] = int(load in modes)
        found[f"crossover_{name}_khz"] = crossing / 1e3
        found[f"phase_margin_{name}_deg"] = margin
        margins[load] = margin
        bode[name] = gain_at
    worst_load, found["phase_margin_deg"] = loop.worst(margins)
    found["worst_load_ma"] = worst_load * 1e3

    # DC output at the check load
    found["ota_input_mv"] = (block["inn_v"] - block["vref_v"]) * 1e3
    found["vout_v"] = loop.dc_output(block["vref_v"], block["inn_v"] - block["vref_v"], divider)
    found["dc_error_mv"] = (found["vout_v"] - VOUT) * 1e3

    # noise estimate through the loop at the check load
    noise_s = 2j * np.pi * block["noise_frequency"]
    noise_gain = loop.loop_gain(noise_s, compensator_at(noise_s), modulator,
                                stage(noise_s, vdd, CHECK_LOAD, frequency_at, r_pmos, r_nmos, in_dcm[CHECK_LOAD]))
    found["noise_estimate_uv"] = loop.output_noise(block["noise_frequency"], block["input_noise"], noise_gain,
                                                   *NOISE_BAND) * 1e6
    found["rppd_noise_share_pct"] = block["rppd_share"] * 100

    # load step and release of the averaged converter
    runs = {}
    for kind, (first, last) in STEPS.items():
        runs[kind] = step_run(parts, vdd, first, last)
        found |= step_figures(kind, runs[kind])

    # sawtooth over temperature at the corner's process and supply
    temps = sorted(saw)
    for one in temps:
        found[f"fsw_{one:g}c_mhz".replace("-", "m")] = saw[one][0] / 1e6
    found["fsw_drift_ppm"] = loop.box_drift(temps, [saw[one][0] for one in temps]) * 1e6
    for index, edge in enumerate(("low", "high")):
        levels = [saw[one][1][index] for one in temps]
        found[f"ramp_{edge}_drift_mv"] = (max(levels) - min(levels)) * 1e3
    folder = Path(env["dir"])
    write_bode(folder / "bode.txt", bode)
    write_temperature(folder / "sawtooth_temperature.txt", saw)
    write_steps(folder / "model_steps.txt", runs)
    return found


def step_run(parts, vdd, first, last):
    """The averaged converter through a load change from first to last at STEP_AT, in STEP_RISE."""
    stage_ = transient.Stage(vdd, converter.INDUCTOR, converter.DCR, converter.COUT, ESR, parts["r_pmos"],
                             parts["r_nmos"], parts["fsw"])
    modulator = transient.Modulator(*parts["ramp"], converter.DELAY)
    compensator = transient.state_space(-parts["dc_gain"], parts["zeros"],
                                        [parts["integrator"] / parts["dc_gain"], *parts["high_poles"]])
    injection = transient.state_space(*parts["injection"])
    load = transient.ramp_load([(0, first), (STEP_AT, first), (STEP_AT + STEP_RISE, last)])
    return transient.simulate(stage_, modulator, compensator, injection, DROOP, load, STEP_AT + STEP_SPAN, VOUT)


def step_figures(kind, run):
    """Deviation, recovery into 1%, the settle check at SETTLE_AFTER and the peaks, as the converter bench
    takes them from its transistor run."""
    time, vout = run["time"], run["vout"]
    after = measure.average(time, vout, time[-1] - converter.MEASURE_WINDOW, time[-1])
    before = measure.average(time, vout, STEP_AT - converter.MEASURE_WINDOW, STEP_AT)
    return {f"model_{kind}_dev_mv": measure.deviation(time, vout, STEP_AT, time[-1], before) * 1e3,
            f"model_{kind}_recovery_us": measure.recovery(time, vout, STEP_AT, after, converter.BAND * after) * 1e6,
            f"model_{kind}_settle_mv": converter.settle_change(time, vout, STEP_AT + SETTLE_AFTER) * 1e3,
            f"model_{kind}_peak_v": float(np.max(vout[time >= STEP_AT])),
            f"model_{kind}_low_v": float(np.min(vout[time >= STEP_AT])),
            f"model_{kind}_dcm_before": int(run["dcm"][time < STEP_AT][-1]),
            f"model_{kind}_dcm_after": int(run["dcm"][-1])}


def write_steps(path, runs):
    names = list(runs)
    time = runs[names[0]]["time"]
    columns = [time * 1e6] + [runs[name][key] for name in names for key in ("vout", "il", "vc")]
    header = "time_us " + " ".join(f"{name}_vout_v {name}_il_a {name}_vc_v" for name in names)
    np.savetxt(path, np.column_stack(columns)[::10], header=header, fmt="%.7g")


def band(frequency, response):
    inside = frequency <= FIT_HIGH
    return frequency[inside], response[inside]


def write_bode(path, bode):
    names = [key for key in bode if key != "frequency"]
    columns = [bode["frequency"]]
    for name in names:
        columns += [20 * np.log10(np.abs(bode[name])), np.degrees(np.unwrap(np.angle(bode[name])))]
    header = "frequency_hz " + " ".join(f"{name}_db {name}_deg" for name in names)
    np.savetxt(path, np.column_stack(columns), header=header, fmt="%.6g")


def write_temperature(path, saw):
    rows = [(temp, fsw / 1e6, low, high) for temp, (fsw, (low, high)) in sorted(saw.items())]
    np.savetxt(path, rows, header="temp_c fsw_mhz ramp_low_v ramp_high_v", fmt="%.6g")


def main(name):
    if name != "model":
        raise BenchError(f"no model bench {name!r}: the convert bench runs the model with its converter run")
    found = model(converter.environment())
    print("# model figures are of the averaged loop; noise_estimate_uv is an estimate from .noise (no periodic noise)")
    converter.report(found)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "")
    except (BenchError, loop.ModelError, measure.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
