#!/usr/bin/env python3
"""Whole-converter benches: trim search on the core, then one converter transient."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

try:
    from scripts import measure
except ImportError:
    import measure

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 4.0e6
TRIM_STEP = 1.059
BAND = 0.01

INDUCTOR = 1e-6
DCR = 0.05
COUT = 2.2e-6
RON_PMOS = 0.33
RON_NMOS = 0.24
VOUT = 1.2
# pwm_comp, pwm_latch, deadtime and driver together stretch each on-time by about this much (first tt run)
DELAY = 17e-9

# The converter runs at the header's gear integration and reltol of 1e-4. Looser tolerances and the
# trapezoidal rule stop on a comparator trip now and then (doc/design_notes.rst, converter numerics);
# a run that stops is repeated with a smaller largest step, which moves every step of the run.
# trtol = 20 took 30% fewer points with the same figures, but stopped in five of seven runs
# (doc/design_notes.rst, converter CPU time), so the default stays.
ATTEMPTS = [("", "2n"), ("", "1.7n"), ("", "1.3n")]
# The core alone trips its comparator cleanly at a tenth of that tolerance, within 0.02% of the frequency.
TRIM_OPTIONS = ".option reltol=1e-3"

# Nodes held while ngspice finds the typical operating point. Both switches are off there (pwm_latch reset,
# zc_latch set), por is released, the soft start has passed vref, pgood is up, the compensator's capacitors
# are charged and the ramp rests below its threshold with clk low, so the DC problem has one solution. A run
# that regulates moves the ramp to late in an off-time (start_ramp).
HOLD = {
    "vout": "1.2", "fb": "1.2", "xdut.xcomp.n3": "1.2", "xdut.sum": "0.6",
    "xdut.xpor.n2": "vdd", "xdut.xpor.okv": "vdd", "xdut.xpor.uv": "0",
    "xdut.xpwml.q": "0", "xdut.xpwml.qb": "vdd",
    "xdut.xzcl.q": "vdd", "xdut.xzcl.qb": "0",
    "xdut.ramp": "0.8", "xdut.clk": "0", "xdut.xcore.xsaw.x1": "0", "xdut.xcore.xsaw.o1": "vdd",
    "xdut.xcore.xbias.st": "0",
    "xdut.ss": "vdd", "xdut.skip": "0", "xdut.xpg.dly": "vdd",
}

# The held operating point converges or not on small changes since softstart and pgood joined the top cell:
# in the clean-clone CI of 1081505 it failed for load_step at tt and two mismatch samples with softstart's
# idle hold output held at 0 V, and without that hold it failed for convert at slow_hot and slow_cold. A
# start that fails is tried again with the next of these extra holds.
OP_RETRIES = [{}, {"xdut.xss.ho": "0"}]

# Guesses for the typical operating point, from the block benches at tt
NODESET = {
    "xdut.xcore.xbias.vp": "vdd - 1.15", "xdut.xcore.xbias.vn": "0.91",
    "xdut.xcore.xsaw.t": "1.5", "xdut.xcore.xsaw.gd": "0.93", "xdut.xcore.xsaw.c1": "0", "xdut.xcore.xsaw.c2": "0.92",
    "xdut.xcore.xsaw.x2": "vdd", "xdut.xcore.xsaw.n12": "1.25", "xdut.xcore.xsaw.n11": "1.1",
    "xdut.xcore.xsaw.vl": "0.48",
    "xdut.xcomp.xota.tail": "1.3", "xdut.xcomp.xota.f1": "0.19", "xdut.xcomp.xota.f2": "0.19",
    "xdut.xcomp.xota.vbn": "0.68", "xdut.xcomp.xota.vbnc": "0.86", "xdut.xcomp.xota.vbpc": "vdd - 1.35",
    "xdut.xzcd.vg": "0.67", "xdut.xzcd.v1": "0.67", "xdut.xzcd.n1": "0.98",
    "xdut.gp": "vdd", "xdut.gn": "0", "xdut.dp": "0", "xdut.dn": "0",
    "xdut.xss.por": "0", "xdut.xss.above": "vdd", "xdut.xss.skipn": "vdd",
    "xdut.xpg.fbok": "vdd", "xdut.xpg.fbokn": "0", "xdut.xpg.ssok": "vdd", "xdut.xpg.ssokn": "0",
    "xdut.xpg.condn": "0", "xdut.xpg.filtn": "0", "xdut.xpg.filt": "vdd", "xdut.xpg.pgn": "0", "pgood": "vdd",
}

# Nodes that the supplies, the reference and the trim pins set at every corner are never held. Nor are
# the inner nodes of the kit's capacitors and resistors, which follow their terminals, so that a changed
# hold on a capacitor's terminal moves its charge too.
FREE = re.compile(r"vsrc|vbus|cinr|cinl|pvin|avf|avin|pgnd|agnd|vrs|vref|s[0-2]|ftrim[0-2]|swl|ld|.*\.(dt|1)")

# The reference as the specification's bench gives it, and the load resistor where a bench has none
VREF = "{0.6 + 0}"
NO_LOAD = 1e9
VIN = "{vdd}"

# The power-up as the specification's bench gives it: VIN from 0 V to the corner's value in 10 us, vref
# static, every node discharged. avin follows VIN through 4.7 Ohm and 1 uF, about 5 us behind, so por
# releases near 16 us at tt and 21 us at the 3.0 V corners, and the 85 us run leaves room for a 60 us rise.
# The restart dips VIN to 2.0 V, so that avin falls below the lockout.
VIN_RAMP = "pwl(0 0 10u {vdd})"
VIN_DIP = "pwl(0 {vdd} 2u {vdd} 5u 2.0 10u 2.0 13u {vdd})"

# Power-up figures are read from means over this span, four periods, so that the ripple of the skipped
# cycles at a low output is not taken for a fall
POWERUP_SPAN = 1e-6
# The gates are judged from this long after por_n falls in a restart
POR_TURN_OFF = 20e-9
# The core's nodes, which the corner's operating point solves itself; the first period at slow_cold ran
# 25% long when they started from the typical solution.
CORE = re.compile(r"xdut\.xcore\..*")

BENCHES = {
    "convert": {"load": [(0, 0.1)], "stop": 4.5e-6},
    "load_step": {"load": [(0, 0.04), (3.5e-6, 0.04), (3.6e-6, 0.125)], "stop": 9.5e-6, "step": 3.5e-6},
    "light_load": {"load": [(0, 0.01)], "stop": 4e-6},
    # outside CI (runs/extra.toml): the release from 125 to 40 mA, the power-up from 0 V into 120 and 12 Ohm,
    # and the restart after a VIN dip from steady regulation into 12 Ohm.
    # The release comes 1 us later than the step, because the 125 mA start at slow_cold had not settled by
    # 3.5 us (3.55 mV in 2 us).
    "release": {"load": [(0, 0.125), (4.5e-6, 0.125), (4.6e-6, 0.04)], "stop": 16.5e-6, "step": 4.5e-6},
    "powerup_light": {"load": [(0, 0)], "stop": 85e-6, "ramped": True, "rload": 120, "vin": VIN_RAMP},
    "powerup_heavy": {"load": [(0, 0)], "stop": 85e-6, "ramped": True, "rload": 12, "vin": VIN_RAMP},
    "restart": {"load": [(0, 0)], "stop": 85e-6, "held_load": 0.1, "rload": 12, "vin": VIN_DIP},
}
POWERUPS = ("powerup_light", "powerup_heavy", "restart")

# A first short run finds the control voltage that the averaged duty misses by the modulator's delays,
# because an error in the integrator's charge decays over tens of microseconds.
PROBE = 1.5e-6
# In DCM the mean current grows with the square of the on-time, and the first run's current came out at a
# fifth of the load at 10 mA (slow_hot, slow_cold, fast_cold), too far for one correction: while the last
# cycles run in DCM this far off, a second run from the corrected vc is made and the two runs give vc.
PROBE_BAND = 0.1
# At 10 mA and fast_cold the pulses alternate between the minimum on-time and about 30 ns, not always in
# pairs, and the mean of two cycles read 7.5 mA where four gave 10.7 mA; the second start from two cycles was
# 13 mV high in vc and the run did not settle by 5.5 us.
PROBE_CYCLES = 4
RAMP_SPAN = 0.6e-6
# a cycle that spends this share of its time with the inductor current near zero is taken as DCM
DCM_CURRENT = 2e-3
DCM_IDLE = 0.1

# sw below this after a PMOS turn-off is counted as undershoot, within this span of the turn-off
SW_LOW = -0.5
FALL_SPAN = 10e-9
# the DCM ring is read from this long after the zcd's NMOS turn-off
RING_DELAY = 30e-9

# A run counts as settled when the cycle-averaged Vout moved less than SETTLE_VOUT and vc less than
# SETTLE_VC over the last SETTLE_SPAN, each average taken over SETTLE_CYCLES whole cycles (the raw ripple
# at 125 mA is 3.5 to 4.5 mV). Figures are averaged over the whole cycles of MEASURE_WINDOW.
SETTLE_SPAN = 2e-6
SETTLE_CYCLES = 2
SETTLE_VOUT = 2e-3
SETTLE_VC = 10e-3
MEASURE_WINDOW = 2e-6

# The damper's current is its rppd's body current, from mid to sw
DAMPER_CURRENT = "@n.xdut.xdamp.xrd.nr1[ibody]"
WAVES = ["v(vout)", "v(sw)", "v(fb)", "v(pvin)", "v(avin)", "v(pgnd)", "i(vipv)", "i(via)", "i(vil)", "i(vld)",
         "v(xdut.vc)", "v(xdut.gp)", "v(xdut.gn)", "v(xdut.ramp)", "v(xdut.clk)", "v(pgood)", "v(xdut.por_n)",
         "v(xdut.ss)", "v(xdut.skip)",
         "v(xdut.xdamp.mid)", "v(xdut.xdamp.x)", DAMPER_CURRENT]


class BenchError(RuntimeError):
    pass


def flat_core(netlist):
    """Whether the netlist's core is flat, as a drawn and extracted core is (xsaw.x1 there is xsaw_x1)."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt core\b.*?^\.ends", text)
    if not found:
        raise BenchError(f"{netlist} has no core subcircuit")
    return bool(re.search(r"\bx(saw|bias)_\w", found.group(0)))


def core_nodes(text, flat):
    """Node paths into the core written as the netlist names them."""
    return re.sub(r"\bxcore\.(xsaw|xbias)\.", r"xcore.\1_", text) if flat else text


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vdd", "temp", "corner")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this through signoff") from None


def header(path, temp=None, vdd=None, typical=False):
    """The corner's header, with the temperature and supply changed where asked, or with typical models."""
    text = Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        if count != 1:
            raise BenchError(f"{path}: expected one .temp line, found {count}")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if count != 1:
            raise BenchError(f"{path}: expected one .param vdd line, found {count}")
    if typical:
        sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ",
                    "DIO": "dio_tt"}
        for library, section in sections.items():
            text, count = re.subn(rf"(?m)^(\.lib \S*corner{library}\.lib) \S+$", rf"\1 {section}", text)
            if count != 1:
                raise BenchError(f"{path}: expected one .lib line of corner{library}.lib, found {count}")
    return text


def run_ngspice(deck, log):
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent)
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line for line in output.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Transient op|"
                        r"non-existent node|(?<![a-z])-?nan\b", line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed in {deck.name}: {bad[0] if bad else f'exit {done.returncode}'}; see {log}")
    return output


def printed(output, name, source):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if not found:
        raise BenchError(f"{source} printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{source} printed {name} = {found[-1]!r}, not a number") from None


def sawtooth(env, code, temp=27, vdd=3.3):
    """Frequency and ramp levels of the core with this trim code, by default at 27 C and 3.3 V."""
    folder = Path(env["dir"])
    body = (ROOT / "bench/trim.sp").read_text().split("\n", 1)[1]
    body = core_nodes(body, flat_core(env["netlist"]))
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    tag = f"trim_{code}" if (temp, vdd) == (27, 3.3) else f"sawtooth_{code}_{temp:g}c_{float(vdd):g}v"
    deck = folder / f"{tag}.sp"
    deck.write_text("\n".join([f"* sawtooth at code {code}, {temp:g} C, {float(vdd):g} V",
                               header(env["header"], temp=temp, vdd=vdd), TRIM_OPTIONS,
                               f'.include "{env["netlist"]}"', body, f".param code={code}", ".end", ""]))
    output = run_ngspice(deck, folder / f"{tag}.log")
    source = f"the sawtooth run at code {code}, {temp:g} C and {float(vdd):g} V"
    return (printed(output, "fsw_mhz", source) * 1e6,
            (printed(output, "ramp_min_v", source), printed(output, "ramp_max_v", source)))


def saw_run(env, code, runs):
    """The trim search's run at this code, once each."""
    if code not in runs:
        runs[code] = sawtooth(env, code)
    return runs[code]


def nearest_code(frequency, code):
    """The code whose frequency lies nearest the target, from one frequency and the geometric step."""
    step = math.log(TARGET_HZ / frequency) / math.log(TRIM_STEP)
    return min(7, max(0, code + round(step)))


def trim_search(env, run=saw_run):
    """One run at the middle code, one at the code computed from it, and one at that code's neighbour
    on the side of the target, because the steps are not exactly geometric."""
    runs = {}
    code = nearest_code(run(env, 4, runs)[0], 4)
    neighbour = code + (1 if run(env, code, runs)[0] < TARGET_HZ else -1)
    if 0 <= neighbour <= 7 and abs(run(env, neighbour, runs)[0] - TARGET_HZ) < abs(runs[code][0] - TARGET_HZ):
        code = neighbour
    return code, runs[code][0], runs[code][1]


def duty(vin, load, fsw):
    """Duty of the averaged power stage: CCM with conduction losses, or DCM where that needs less."""
    ccm = (VOUT + load * (DCR + RON_NMOS)) / (vin - load * (RON_PMOS - RON_NMOS))
    dcm = (2 * INDUCTOR * fsw * load * VOUT / (vin * (vin - VOUT))) ** 0.5
    return min(ccm, dcm)


def control_voltage(vdd, load, ramp):
    """vc from the duty and the ramp's measured valley and peak."""
    low, high = ramp
    return low + (duty(vdd, load, TARGET_HZ) - DELAY * TARGET_HZ) * (high - low)


def circuit(code, load, bench=None):
    bench = bench or {}
    body = f'.include "{ROOT / "cells/bodrail.spice"}"\n' + (ROOT / "bench/converter.sp").read_text()
    values = {"B0": code & 1, "B1": code >> 1 & 1, "B2": code >> 2 & 1,
              "LOAD": " ".join(f"{time:g} {amps:g}" for time, amps in load),
              "VREF": bench.get("vref", VREF), "RLOAD": f"{bench.get('rload', NO_LOAD):g}", "VIN": bench.get("vin", VIN)}
    for key, value in values.items():
        body = body.replace(f"@{key}@", str(value))
    return body


def fill(body, holds):
    body = body.replace("@IC@", " ".join(f"v({node})={{{value}}}" for node, value in holds.items()))
    if left := re.findall(r"@\w+@", body):
        raise BenchError(f"bench/converter.sp has unfilled fields {left}")
    return body


def operating_point(env, name, code, ramp):
    """Every node voltage of the typical corner at 27 C and 3.3 V, with the averaged start held."""
    bench = BENCHES[name]
    folder = Path(env["dir"])
    vc = control_voltage(3.3, bench.get("held_load", bench["load"][0][1]), ramp)
    flat = flat_core(env["netlist"])
    holds = {core_nodes(node, flat): value for node, value in HOLD.items()}
    holds |= {"xdut.vc": f"{vc:.4f}", "xdut.boost": f"{vc:.4f}"}
    # the end of an off-time, as the run starts it (start_values)
    holds["xdut.ramp"] = f"{start_ramp(ramp, vc):.4f}"
    nodeset = " ".join(f"v({core_nodes(node, flat)})={{{value}}}" for node, value in NODESET.items())
    deck = folder / f"{name}_op.sp"
    for attempt, extra in enumerate(OP_RETRIES):
        deck.write_text("\n".join([
            f"* {name}, typical operating point", header(env["header"], temp=27, vdd=3.3, typical=True),
            f'.include "{env["netlist"]}"', fill(circuit(code, bench["load"], bench), holds | extra),
            f".nodeset {nodeset}", ".control", "save all", "tran 1p 2p", "set filetype=binary",
            "write operating_point.raw", ".endc", ".end", ""]))
        try:
            run_ngspice(deck, folder / f"{name}_op.{attempt}.log")
            break
        except BenchError:
            if attempt == len(OP_RETRIES) - 1:
                raise
    start = {}
    for node, values in measure.read_raw(folder / "operating_point.raw").items():
        found = re.fullmatch(r"v\((.*)\)", node)
        if found and "#" not in node and not FREE.fullmatch(found.group(1)):
            start[found.group(1)] = f"{values[0]:.6g}"
    # the core's bias settles to the corner in the transient's operating point; its loops stay held
    loops = {core_nodes(node, flat) for node in HOLD}
    return {node: value for node, value in start.items() if node in loops or not CORE.fullmatch(node)}


def start_ramp(ramp, vc):
    """The ramp halfway between vc and its peak, late in an off-time.

    The runs first started at the clock edge that begins a PMOS pulse, with pwm_latch set and the ramp at
    its valley, while pwm_comp's inner nodes came from an operating point with the ramp at 0.8 V, above
    a 10 or 40 mA vc of 0.75 to 0.79 V. The comparator, still in reset, cut the first pulses to 0.1 to
    24 ns, the output lost 4 to 6 mV at 40 mA, and the DCM loop took longer than the run to make it up.
    """
    return (vc + ramp[1]) / 2


def start_values(held, ramp, vc, vout):
    """The typical operating point carried to the corner, late in an off-time.

    Both switches are off, the inductor is empty, pwm_latch is reset and pwm_comp holds reset with the
    ramp above vc, as in steady DCM just before a clock edge, so the first pulse is a whole one.
    """
    return held | {
        "vout": f"{vout:.5f}", "fb": f"{vout:.5f}", "xdut.xcomp.n3": f"{vout:.5f}",
        "xdut.vc": f"{vc:.5f}", "xdut.boost": f"{vc:.5f}", "xdut.ramp": f"{start_ramp(ramp, vc):.4f}",
    }


def transient(env, name, tag, code, load, holds, stop):
    """One converter transient from the held start; returns its waveforms and the attempt that ran."""
    folder = Path(env["dir"])
    deck = folder / f"{tag}.sp"
    waves = f"{tag}_waves.txt"
    for attempt, (options, maxstep) in enumerate(ATTEMPTS):
        deck.write_text("\n".join([
            f"* {name} at {env['corner']}, {float(env['vdd']):g} V", Path(env["header"]).read_text(), options,
            f'.include "{env["netlist"]}"', fill(circuit(code, load, BENCHES[name]), holds),
            ".control", f"save {' '.join(WAVES)}", f"tran 1n {stop:g} 0 {maxstep}", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=8", f"wrdata {waves} {' '.join(WAVES)}", ".endc", ".end", ""]))
        try:
            run_ngspice(deck, folder / f"{tag}.{attempt}.log")
            return measure.read_waves(folder / waves, WAVES), attempt
        except BenchError as error:
            if "Timestep too small" not in str(error) or attempt == len(ATTEMPTS) - 1:
                raise


def corrected_control(cycles, load, vin, slope):
    """vc that gives the load current in steady state, from the last cycles of a first run.

    Each cycle is (on_time, vc, mean inductor current, idle share, inductor current change). In DCM the
    current starts from zero each cycle and its mean grows with the square of the on-time; in CCM
    the on-time that leaves the inductor current unchanged over a cycle holds it steady, and the
    conduction losses of a different current are made up in proportion.
    """
    if not cycles:
        raise BenchError("no whole cycle to correct the start from")
    estimates = []
    for on_time, vc, current, idle, change in cycles:
        if on_time <= 0 or current <= 0:
            raise BenchError(f"a cycle with on-time {on_time:g} s and current {current:g} A gives no start")
        if idle > DCM_IDLE:
            needed = on_time * math.sqrt(load / current)
        else:
            resistance = DCR + RON_PMOS + RON_NMOS
            needed = on_time - INDUCTOR * change / vin + (load - current) * resistance / (vin * TARGET_HZ)
        estimates.append(vc + (needed - on_time) * slope)
    return sum(estimates) / len(estimates)


def cycle_table(waves, vdd):
    """(on-time, mean vc, mean inductor current, share of the cycle spent idle, inductor current change) of each
    whole cycle."""
    time, gate, current = waves["time"], waves["v(xdut.gp)"], waves["i(vil)"]
    falls = measure.crossings(time, gate, vdd / 2, "fall")
    rises = measure.crossings(time, gate, vdd / 2, "rise")
    table = []
    for start, end in zip(falls[:-1], falls[1:]):
        off = rises[(rises > start) & (rises < end)]
        idle = measure.average(time, (np.abs(current) < DCM_CURRENT).astype(float), start, end)
        table.append((off[0] - start, measure.average(time, waves["v(xdut.vc)"], start, end),
                      measure.average(time, current, start, end), idle,
                      float(np.interp(end, time, current) - np.interp(start, time, current))))
    return table


def corner_ramp(waves, span=RAMP_SPAN):
    """Valley and peak of the ramp over the last cycles of a run."""
    time, ramp = waves["time"], waves["v(xdut.ramp)"]
    late = time >= time[-1] - span
    if time[-1] - time[0] < span or late.sum() < 10:
        raise BenchError(f"a run of {time[-1] - time[0]:g} s gives no ramp levels over {span:g} s")
    return float(ramp[late].min()), float(ramp[late].max())


def settled_start(env, name, code, ramp, held):
    """vc and the ramp levels at the corner, from the last cycles of one or two short first runs.

    The trim run gives the ramp at 27 C and 3.3 V. Started from that valley at slow_cold, the first
    period stretched to 314 ns and the first on-time to 179 ns, and convert had not settled after 4.5 us.
    Returns vc, the ramp levels and the number of first runs made.
    """
    bench = BENCHES[name]
    vdd = float(env["vdd"])
    load = bench["load"][0][1]
    first = probe(env, name, code, held, ramp, control_voltage(vdd, load, ramp), 1)
    slope = (first["levels"][1] - first["levels"][0]) * TARGET_HZ
    vc = corrected_control(first["last"], load, vdd, slope)
    if not needs_another(first["last"], load):
        return vc, first["levels"], 1
    second = probe(env, name, code, held, first["levels"], vc, 2)
    return secant_control(first["point"], second["point"], load), second["levels"], 2


def probe(env, name, code, held, ramp, vc, count):
    """One short first run: its ramp levels, its last cycles and their mean (vc, inductor current)."""
    vdd = float(env["vdd"])
    load = BENCHES[name]["load"][0][1]
    waves, _ = transient(env, name, f"{name}_probe{count}", code, [(0, load)], start_values(held, ramp, vc, VOUT), PROBE)
    table = cycle_table(waves, vdd)
    if len(table) < 4:
        raise BenchError(f"first run {count} of {name} shows {len(table)} whole cycles in {PROBE * 1e6:g} us")
    last = table[-PROBE_CYCLES:]
    point = (sum(cycle[1] for cycle in last) / len(last), sum(cycle[2] for cycle in last) / len(last))
    return {"levels": corner_ramp(waves), "last": last, "point": point}


def needs_another(cycles, load):
    """Whether the last cycles ran in DCM with their mean current further from the load than PROBE_BAND."""
    dcm = all(idle > DCM_IDLE for _, _, _, idle, _ in cycles)
    current = sum(mean for _, _, mean, _, _ in cycles) / len(cycles)
    return dcm and abs(current - load) > PROBE_BAND * load


def secant_control(first, second, load):
    """vc for the load from the (vc, mean current) of two DCM runs, with the root of the current linear in vc.

    In DCM the current goes with the square of the on-time, and the on-time with vc less the ramp's valley
    and the modulator's delay. From one run the square law alone took 2 mA to 16 to 19 mA against 10 mA
    at slow_hot, slow_cold and fast_cold, because the delay does not scale; two runs give both constants.
    """
    (vc1, current1), (vc2, current2) = first, second
    if min(current1, current2, load) <= 0:
        raise BenchError(f"first runs at {current1:g} and {current2:g} A give no start for {load:g} A")
    root1, root2 = math.sqrt(current1), math.sqrt(current2)
    if abs(root2 - root1) < 1e-3 * math.sqrt(load):
        raise BenchError(f"first runs at {current1:g} and {current2:g} A are too close to give a start")
    return vc1 + (math.sqrt(load) - root1) * (vc2 - vc1) / (root2 - root1)


def settle_change(time, value, at, edges=None):
    """Change of the cycle-averaged value over SETTLE_SPAN up to at.

    The mean over the last SETTLE_CYCLES whole cycles before at (edges, where the cycles start), less the
    same mean SETTLE_SPAN earlier. Without edges, as for the averaged model, the means are taken over
    SETTLE_CYCLES periods of TARGET_HZ.
    """
    def mean(end):
        if edges is None:
            return measure.average(time, value, end - SETTLE_CYCLES / TARGET_HZ, end)
        inside = edges[edges <= end]
        if len(inside) < SETTLE_CYCLES + 1 or inside[-SETTLE_CYCLES - 1] < time[0]:
            raise BenchError(f"fewer than {SETTLE_CYCLES} whole cycles before {end:g} s to average")
        return measure.average(time, value, inside[-SETTLE_CYCLES - 1], inside[-1])
    return mean(at) - mean(at - SETTLE_SPAN)


def settle_check(time, waves, stop, edges):
    return settle_change(time, waves["v(vout)"], stop, edges), settle_change(time, waves["v(xdut.vc)"], stop, edges)


def stress(waves, start, end):
    """Largest voltages on the power switches, the damper's series PMOS and the final drivers between start and
    end, and the part of each above VIN at that instant (the excursion of sw or a gate outside the rails)."""
    time = waves["time"]
    window = (time >= start) & (time <= end)
    pvin, sw, gp, gn, pgnd, mid, top = (waves[f"v({node})"][window] for node in
                                        ("pvin", "sw", "xdut.gp", "xdut.gn", "pgnd", "xdut.xdamp.mid", "xdut.xdamp.x"))
    vin = pvin - pgnd
    across = {
        "vds": {"pmos": pvin - sw, "nmos": sw - pgnd, "damper": np.abs(top - mid)},
        "vgs": {"pmos": pvin - gp, "nmos": gn - pgnd},
        "vgd": {"pmos": np.abs(gp - sw), "nmos": np.abs(gn - sw)},
        "driver": {"gp_high": pvin - gp, "gp_low": gp - pgnd, "gn_high": pvin - gn, "gn_low": gn - pgnd},
    }
    found = {"vin_max_v": float(np.max(vin))}
    for kind, devices in across.items():
        found[f"{kind}_max_v"] = measure.worst({name: float(np.max(volts)) for name, volts in devices.items()})[1]
        found[f"{kind}_over_vin_v"] = max(0.0, measure.worst({name: float(np.max(volts - vin))
                                                               for name, volts in devices.items()})[1])
    found["sw_min_v"] = float(np.min(sw - pgnd))
    found["sw_max_v"] = float(np.max(sw - pgnd))
    return found


def switch_states(waves):
    """Each time point's state: PMOS on, NMOS on, both off just after the PMOS turn-off, or both off otherwise."""
    time = waves["time"]
    mid = (waves["v(pvin)"] - waves["v(pgnd)"]) / 2
    pmos = waves["v(xdut.gp)"] - waves["v(pgnd)"] < mid
    nmos = (waves["v(xdut.gn)"] - waves["v(pgnd)"] > mid) & ~pmos
    turn_offs = measure.crossings(time, waves["v(xdut.gp)"] - waves["v(pgnd)"] - mid, 0.0, "rise")
    after = np.zeros_like(pmos)
    for edge in turn_offs:
        after |= (time >= edge) & (time < edge + FALL_SPAN)
    falling = after & ~pmos & ~nmos
    return {"pmos": pmos, "nmos": nmos, "falling": falling, "off": ~pmos & ~nmos & ~falling}


def edge_figures(waves, start, end, vdd):
    """Time points per microsecond and their shares by switch state, and the longest undershoot of sw
    below SW_LOW after a PMOS turn-off, over the whole cycles from start to end."""
    time = waves["time"]
    rate, shares = measure.point_shares(time, switch_states(waves), start, end)
    found = {"points_per_us": rate * 1e-6}
    found |= {f"points_{name}_pct": share * 100 for name, share in shares.items()}
    turn_offs = measure.crossings(time, waves["v(xdut.gp)"], vdd / 2, "rise")
    turn_offs = turn_offs[(turn_offs >= start) & (turn_offs <= end - FALL_SPAN)]
    found["sw_low_ns"] = measure.time_below(time, waves["v(sw)"] - waves["v(pgnd)"], SW_LOW, turn_offs,
                                            FALL_SPAN) * 1e9
    return found


def skipped_share(waves, start, end, vdd):
    """Share of the clock's falling edges between start and end at which skip was high, so that pwm_latch
    was not set."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(xdut.clk)"], vdd / 2, "fall")
    edges = edges[(edges >= start) & (edges <= end)]
    if len(edges) == 0:
        raise BenchError(f"no clock edge between {start:g} and {end:g} s")
    return float(np.mean(np.interp(edges, time, waves["v(xdut.skip)"]) > vdd / 2))


def dcm_share(waves, start, end, vdd):
    """Share of the PMOS turn-ons between start and end that the NMOS let go of more than FALL_SPAN before,
    because the zcd turned it off; in CCM it turns off only at the clock, a dead time ahead of the PMOS."""
    time = waves["time"]
    ons = measure.crossings(time, waves["v(xdut.gp)"], vdd / 2, "fall")
    offs = measure.crossings(time, waves["v(xdut.gn)"], vdd / 2, "fall")
    ons = ons[(ons >= start) & (ons <= end)]
    gaps = []
    for edge in ons:
        before = offs[offs < edge]
        if len(before):
            gaps.append(edge - before[-1] > FALL_SPAN)
    if not gaps:
        raise BenchError(f"no PMOS turn-on after an NMOS turn-off between {start:g} and {end:g} s")
    return sum(gaps) / len(gaps)


def ring_figures(waves, start, end, vdd, fsw):
    """Peak of sw about Vout from RING_DELAY after each NMOS turn-off to the next clock, and the damper's
    loss in its switch and resistor (its gate drive is part of the controller's supply current)."""
    time = waves["time"]
    offs = measure.crossings(time, waves["v(xdut.gn)"], vdd / 2, "fall")
    clocks = measure.crossings(time, waves["v(xdut.clk)"], vdd / 2, "rise")
    offs = offs[(offs >= start) & (offs <= end)]
    loss = measure.average(time, -(waves["v(sw)"] - waves["v(fb)"]) * waves[DAMPER_CURRENT.lower()], start, end)
    return {"ring_peak_v": measure.ring_peak(time, waves["v(sw)"] - waves["v(vout)"], offs, clocks, RING_DELAY),
            "damper_loss_mw": loss * 1e3, "damper_loss_pj": loss / fsw * 1e12}


def figures(name, waves, vdd):
    time = waves["time"]
    bench = BENCHES[name]
    stop = bench["stop"]
    found = {}

    # cycles start where the PMOS gate falls; sw rings through mid-supply in DCM
    gate = waves["v(xdut.gp)"]
    edges = measure.crossings(time, gate, vdd / 2, "fall")

    def settled(at, judged=True):
        """The settle check before at; judged=False only records it, for a row to judge."""
        vout, vc = settle_check(time, waves, at, edges)
        found.setdefault("settle_vout_mv", []).append(vout * 1e3)
        found.setdefault("settle_vc_mv", []).append(vc * 1e3)
        if judged and (abs(vout) > SETTLE_VOUT or abs(vc) > SETTLE_VC):
            raise BenchError(f"not settled before {at * 1e6:g} us: Vout moved {vout * 1e3:.2f} mV and vc {vc * 1e3:.1f} mV"
                             f" in {SETTLE_SPAN * 1e6:g} us")

    def cycles(first, last):
        return measure.whole_cycles(time, gate, vdd / 2, first, last, "fall")

    if name == "convert" or name == "light_load":
        settled(stop)
        start, end = cycles(stop - MEASURE_WINDOW, stop)
        found["vout_v"] = measure.average(time, waves["v(vout)"], start, end)
        found["fsw_mhz"] = measure.frequency(time, gate, vdd / 2, "fall", stop - MEASURE_WINDOW) / 1e6
        found["vc_v"] = measure.average(time, waves["v(xdut.vc)"], start, end)
        if name == "convert":
            inputs = [(waves["v(pvin)"], waves["i(vipv)"]), (waves["v(avin)"], waves["i(via)"])]
            # In an earlier run at tt the inductor's mean current rose from 97.8 to 100.2 mA across the window
            # as the output filter still swung, and the plain ratio read 93.39% where the cycles gave 92.4%.
            stored = measure.storage_rate(time, [(COUT, waves["v(vout)"]), (INDUCTOR, waves["i(vil)"])], start, end)
            found["efficiency_pct"] = measure.efficiency(time, inputs, [(waves["v(vout)"], waves["i(vld)"])], start, end,
                                                         stored)
            found["stored_mw"] = stored * 1e3
            found["ictl_ma"] = measure.average(time, waves["i(via)"], start, end) * 1e3
            found["idrive_ma"] = measure.average(time, waves["i(vipv)"], start, end) * 1e3
        else:
            window = (time >= start) & (time <= end)
            found["reverse_ma"] = measure.reverse_peak(waves["i(vil)"][window]) * 1e3
            found |= ring_figures(waves, start, end, vdd, found["fsw_mhz"] * 1e6)
        found["dcm_cycles_pct"] = dcm_share(waves, start, end, vdd) * 100
        found["skipped_cycles_pct"] = skipped_share(waves, start, end, vdd) * 100
        found |= stress(waves, start, end) | edge_figures(waves, start, end, vdd)
    elif name in ("load_step", "release"):
        step = bench["step"]
        first, last = ("40ma", "125ma") if name == "load_step" else ("125ma", "40ma")
        kind = "step" if name == "load_step" else "release"
        settled(step)
        start, end = cycles(step - MEASURE_WINDOW, step)
        before = measure.average(time, waves["v(vout)"], start, end)
        found[f"vout_{first}_v"] = before
        # the step_settle and release rows judge the end, so a run still moving gives its figures
        settled(stop, judged=False)
        start, end = cycles(stop - MEASURE_WINDOW, stop)
        after = measure.average(time, waves["v(vout)"], start, end)
        found[f"vout_{last}_v"] = after
        found[f"{kind}_settle_mv"] = abs(found["settle_vout_mv"][-1])
        found[f"{kind}_settle_vc_mv"] = abs(found["settle_vc_mv"][-1])
        found[f"{kind}_settle_at_us"] = (stop - step) * 1e6
        found[f"{kind}_dev_mv"] = measure.deviation(time, waves["v(vout)"], step, stop, before) * 1e3
        found[f"{kind}_recovery_us"] = measure.recovery(time, waves["v(vout)"], step, after, BAND * after) * 1e6
        if name == "release":
            found["vout_peak_v"] = float(np.max(waves["v(vout)"][time >= step]))
    elif name in POWERUPS:
        found |= powerup_figures(waves, bench)
        settled(stop, judged=False)
        start, end = cycles(stop - MEASURE_WINDOW, stop)
        found["vout_v"] = measure.average(time, waves["v(vout)"], start, end)
        found["powerup_settle_mv"] = abs(found["settle_vout_mv"][-1])
        found |= stress(waves, found["release_us"] * 1e-6, time[-1])
    return found


def powerup_figures(waves, bench):
    """Release, switches before it, rise, monotonic rise, peaks and pgood of a power-up or restart.

    The release is por_n's last rise through half of avin. The power gates must stay off until then, from the
    start of a power-up or from por_n's fall in a restart. The rise and its falls are read on means over
    POWERUP_SPAN from the release on.
    """
    time, vout, avin = waves["time"], waves["v(vout)"], waves["v(avin)"]
    releases = measure.crossings(time, waves["v(xdut.por_n)"] - avin / 2, 0.0, "rise")
    if len(releases) == 0:
        raise BenchError("por_n never rose: no release")
    release = float(releases[-1])
    held = time < release
    if not bench.get("ramped"):
        falls = measure.crossings(time, waves["v(xdut.por_n)"] - avin / 2, 0.0, "fall")
        falls = falls[falls < release]
        if len(falls) == 0:
            raise BenchError("por_n never fell before its release: no restart")
        # a PMOS pulse under way when por_n falls ends within a few ns (3.1 ns at tt)
        held &= time >= falls[-1] + POR_TURN_OFF
    found = {"release_us": release * 1e6,
             "gate_before_release_v": max(float(np.max((waves["v(pvin)"] - waves["v(xdut.gp)"])[held])),
                                          float(np.max((waves["v(xdut.gn)"] - waves["v(pgnd)"])[held])))}
    load = VOUT / bench["rload"]
    after = time >= release
    found["vout_peak_v"] = float(np.max(vout[after]))
    found["il_peak_a"] = float(np.max(waves["i(vil)"][after]))
    found["il_over_load_ma"] = (found["il_peak_a"] - load) * 1e3
    means, ends = measure.window_means(time, vout, release, time[-1], POWERUP_SPAN)
    found["vout_fall_mv"] = measure.largest_fall(means) * 1e3
    up = np.nonzero(means >= VOUT * (1 - BAND))[0]
    if len(up) == 0:
        raise BenchError(f"Vout never reached {VOUT * (1 - BAND):g} V after the release")
    found["rise_us"] = (ends[up[0]] - release) * 1e6
    pgood = measure.crossings(time, waves["v(pgood)"] - avin / 2, 0.0, "rise")
    pgood = pgood[pgood > release]
    if len(pgood) == 0:
        raise BenchError("pgood never rose after the release")
    found["pgood_us"] = float(pgood[0]) * 1e6
    found["pgood_after_release_us"] = (pgood[0] - release) * 1e6
    found["pgood_vout_v"] = float(np.interp(pgood[0], ends, means))
    return found


def run(name, env, load=None, trim=None, since=None):
    """Trim search, start and one converter run; returns its figures, the run's own figures first.

    load, in amperes, replaces the bench's load from the start (the efficiency sweep outside CI), trim
    is a trim search already made on this corner, and since the os.times() from which the CPU is counted.
    """
    if name not in BENCHES:
        raise BenchError(f"no converter bench {name!r}: one of {', '.join(BENCHES)}")
    bench = BENCHES[name]
    if load is not None:
        if len(bench["load"]) != 1 or name in POWERUPS or not 0 < load <= 0.2:
            raise BenchError(f"{name} takes no load of {load!r} A: a steady bench and 0 to 0.2 A")
        # every step below reads the bench from BENCHES, and this process runs one bench only
        bench = BENCHES[name] = bench | {"load": [(0, load)]}
    before = since or os.times()
    code, fsw, ramp = trim or trim_search(env)
    if bench.get("ramped"):
        # VIN starts at 0 V, so the operating point is every node at 0 V
        vc, probes, held, start = 0.0, 0, {}, {"vout": "0"}
    elif name == "restart":
        # regulating before the dip; the start needs no first run, because the dip takes por down
        held = operating_point(env, name, code, ramp)
        vc, probes = control_voltage(float(env["vdd"]), bench["held_load"], ramp), 0
        start = start_values(held, ramp, vc, VOUT)
    else:
        held = operating_point(env, name, code, ramp)
        vc, levels, probes = settled_start(env, name, code, ramp, held)
        start = start_values(held, levels, vc, VOUT)
    waves, attempt = transient(env, name, name, code, bench["load"], start, bench["stop"])
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    found = {"trim_code": code, "trim_fsw_mhz": fsw / 1e6, "held_nodes": len(held), "start_vc_v": vc,
             "start_ramp_v": float(start.get("xdut.ramp", ramp[0])), "first_runs": probes, "cpu_seconds": seconds,
             "attempt": attempt}
    return found | figures(name, waves, float(env["vdd"]))


def report(found):
    for key, value in found.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{key} = {one:.6g}")


def checked_convert(env):
    """The model's block runs at the corner, then the convert run from the same trim search, then the model's loop
    in the mode that the run shows at 100 mA, and the model's Vout error."""
    sys.path.insert(0, str(ROOT))
    from scripts import model_bench

    before = os.times()
    trim = trim_search(env)
    parts = model_bench.blocks(env, trim)
    found = run("convert", env, trim=trim, since=before)
    dcm = found["dcm_cycles_pct"] > 50
    model = model_bench.loop_figures(env, parts, {BENCHES["convert"]["load"][0][1]: dcm})
    return found | {"model_vout_v": model["vout_v"], "model_error_mv": abs(model["vout_v"] - found["vout_v"]) * 1e3,
                    "model_dcm_100ma": model["dcm_100ma"],
                    "model_phase_margin_100ma_deg": model["phase_margin_100ma_deg"]}


def main(name, load=None):
    if name == "convert" and load is None:
        found = checked_convert(environment())
    else:
        found = run(name, environment() if name in BENCHES else {}, load)
    report(found)


if __name__ == "__main__":
    try:
        arguments = sys.argv[1:]
        load = None
        if len(arguments) == 3 and arguments[1] == "--load":
            load = float(arguments[2])
        elif len(arguments) != 1:
            raise BenchError("usage: converter.py BENCH [--load AMPERES]")
        main(arguments[0], load)
    except (BenchError, measure.WaveError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
