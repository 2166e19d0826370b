#!/usr/bin/env python3
"""Loop model bench: block runs at the corner, then the averaged loop."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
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


def stage(s, vdd, load, fsw, r_pmos, r_nmos):
    """Control to output of the power stage at this load, in DCM below the boundary and CCM above it."""
    if loop.is_dcm(vdd, VOUT, load, converter.INDUCTOR, fsw):
        return loop.dcm_control_to_output(s, vdd, VOUT, load, converter.INDUCTOR, fsw, converter.COUT, ESR)
    duty = loop.ccm_duty(vdd, VOUT, load, r_pmos, r_nmos, converter.DCR)
    series = converter.DCR + duty * r_pmos + (1 - duty) * r_nmos
    return loop.ccm_control_to_output(s, vdd, converter.INDUCTOR, series, converter.COUT, ESR)


def model(env, trim=None):
    """Block runs at the corner, then the loop at each load; writes the Bode and temperature tables."""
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

    def compensator_at(s):
        return loop.type3(s, dc_gain, integrator, zeros, high_poles)

    modulator = loop.modulator_gain(ramp_low, ramp_high)
    frequency = np.logspace(1, math.log10(FIT_HIGH), 400)
    s = 2j * np.pi * frequency
    found = {"trim_code": code, "ramp_low_v": ramp_low, "ramp_high_v": ramp_high, "fsw_mhz": frequency_at / 1e6,
             "ron_pmos_ohm": r_pmos, "ron_nmos_ohm": r_nmos, "ota_gain_db": block["ota_gain_db"],
             "ota_gm_us": block["ota_gm_us"], "ota_rout_mohm": block["ota_rout_mohm"], "divider_ratio": divider,
             "compensator_dc_db": 20 * math.log10(dc_gain), "integrator_khz": integrator / 2e3 / math.pi,
             "fit_error_db": error_db, "fit_error_deg": error_deg}
    for index, zero in enumerate(zeros, 1):
        found[f"zero{index}_khz"] = abs(zero) / 2e3 / math.pi
    for index, pole in enumerate(high_poles, 1):
        found[f"pole{index}_khz"] = abs(pole) / 2e3 / math.pi

    margins, bode = {}, {"frequency": frequency}
    for load in LOADS:
        gain_at = loop.loop_gain(s, compensator_at(s), modulator, stage(s, vdd, load, frequency_at, r_pmos, r_nmos))
        crossing, margin = loop.crossover(frequency, gain_at)
        name = f"{round(load * 1e3)}ma"
        found[f"dcm_{name}"] = int(loop.is_dcm(vdd, VOUT, load, converter.INDUCTOR, frequency_at))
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
                                stage(noise_s, vdd, CHECK_LOAD, frequency_at, r_pmos, r_nmos))
    found["noise_estimate_uv"] = loop.output_noise(block["noise_frequency"], block["input_noise"], noise_gain,
                                                   *NOISE_BAND) * 1e6
    found["rppd_noise_share_pct"] = block["rppd_share"] * 100

    # sawtooth over temperature at the corner's process and supply
    temps = sorted(saw)
    for one in temps:
        found[f"fsw_{one:g}c_mhz".replace("-", "m")] = saw[one][0] / 1e6
    found["fsw_drift_ppm"] = loop.box_drift(temps, [saw[one][0] for one in temps]) * 1e6
    for index, edge in enumerate(("low", "high")):
        levels = [saw[one][1][index] for one in temps]
        found[f"ramp_{edge}_drift_mv"] = (max(levels) - min(levels)) * 1e3
    write_bode(Path(env["dir"]) / "bode.txt", bode)
    write_temperature(Path(env["dir"]) / "sawtooth_temperature.txt", saw)
    return found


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
