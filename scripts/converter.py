#!/usr/bin/env python3
"""Whole-converter benches: trim search on the core, then one converter transient."""

import os
import re
import subprocess
import sys
from pathlib import Path

try:
    from scripts import measure
except ImportError:
    import measure

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 4.0e6
BAND = 0.01

INDUCTOR = 1e-6
DCR = 0.05
RON_PMOS = 0.32
RON_NMOS = 0.22
VOUT = 1.2
# pwm_comp, pwm_latch, deadtime and driver together stretch each on-time by about this much (first tt run)
DELAY = 17e-9

# Nodes held at the averaged operating point while ngspice finds the DC solution. Both switches are off
# there (pwm_latch reset, zc_latch set), so the inductor starts at zero current and builds up in the
# first cycle. por starts released, and the compensator's capacitors start charged.
COMMON = {
    "vout": "1.2", "fb": "1.2", "xdut.xcomp.n3": "1.2", "xdut.xcomp.inn": "0.6",
    "xdut.xpor.n2": "vdd",
    "xdut.xpwml.q": "0", "xdut.xpwml.qb": "vdd",
    "xdut.xzcl.q": "vdd", "xdut.xzcl.qb": "0",
}

# Guesses for the DC solution, from the block benches at tt. The cold corners need them to converge.
NODESET = {
    "xdut.xcore.xbias.vp": "vdd - 1.15", "xdut.xcore.xbias.vn": "0.91", "xdut.xcore.xbias.st": "0",
    "xdut.xcore.xsaw.t": "1.5", "xdut.xcore.xsaw.gd": "0.93", "xdut.xcore.xsaw.c1": "0", "xdut.xcore.xsaw.c2": "0.92",
    "xdut.xcore.xsaw.o1": "vdd", "xdut.xcore.xsaw.x1": "0", "xdut.xcore.xsaw.x2": "vdd", "xdut.clk": "0",
    "xdut.xcore.xsaw.n12": "1.25", "xdut.xcore.xsaw.n11": "1.1", "xdut.xcore.xsaw.vl": "0.48",
    "xdut.xcomp.xota.tail": "1.3", "xdut.xcomp.xota.f1": "0.26", "xdut.xcomp.xota.f2": "0.25",
    "xdut.xcomp.xota.vbn": "0.75", "xdut.xcomp.xota.vbnc": "0.97", "xdut.xcomp.xota.vbpc": "vdd - 1.35",
    "xdut.xzcd.vg": "0.73", "xdut.xzcd.v1": "0.81", "xdut.xzcd.n1": "1.2",
    "xdut.gp": "vdd", "xdut.gn": "0", "xdut.dp": "0", "xdut.dn": "0",
    "xdut.xdrv.a1": "vdd", "xdut.xdrv.a2": "0", "xdut.xdrv.b1": "vdd", "xdut.xdrv.b2": "0", "xdut.xdrv.b3": "vdd",
}

# ngspice stops now and then on a tiny timestep at a quiet moment, naming the input node. Another
# integration setting passes the same point, so a run is tried with these in turn.
ATTEMPTS = ["* the header's settings", ".option gmin=1e-10", ".option method=trap"]

BENCHES = {
    "convert": {"load": [(0, 0.1)], "stop": 12e-6},
    "load_step": {"load": [(0, 0.04), (5e-6, 0.04), (5.1e-6, 0.125)], "stop": 25e-6, "step": 5e-6},
    "light_load": {"load": [(0, 0.01)], "stop": 12e-6},
}

SETTLE_WINDOW = 2e-6
SETTLE_VOUT = 2e-3
SETTLE_VC = 10e-3


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vdd", "corner")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this through signoff") from None


def header(path, temp=None, vdd=None):
    """The corner's header, with the temperature and supply changed where asked."""
    text = Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        if count != 1:
            raise BenchError(f"{path}: expected one .temp line, found {count}")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if count != 1:
            raise BenchError(f"{path}: expected one .param vdd line, found {count}")
    return text


def run_ngspice(deck, log):
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent)
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line for line in output.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Transient op finished|"
                        r"non-existent node", line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed in {deck.name}: {bad[0] if bad else f'exit {done.returncode}'}; see {log}")
    return output


def saw_frequency(env, code, runs):
    """Sawtooth frequency of the core at 27 C and 3.3 V with this trim code."""
    if code in runs:
        return runs[code]
    folder = Path(env["dir"])
    body = (ROOT / "bench/sawtooth.sp").read_text().split("\n", 1)[1]
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    deck = folder / f"trim_{code}.sp"
    deck.write_text("\n".join([f"* trim search, code {code}", header(env["header"], temp=27, vdd=3.3),
                               f'.include "{env["netlist"]}"', body, f".param code={code}", ".end", ""]))
    output = run_ngspice(deck, folder / f"trim_{code}.log")
    found = re.findall(r"(?m)^fsw_mhz\s*=\s*(\S+)", output)
    if not found:
        raise BenchError(f"the trim run at code {code} printed no fsw_mhz")
    runs[code] = float(found[-1]) * 1e6
    return runs[code]


def ramp_levels(env, code):
    """Valley and peak of the ramp from the trim run at this code."""
    log = (Path(env["dir"]) / f"trim_{code}.log").read_text()
    levels = []
    for name in ("ramp_min_v", "ramp_max_v"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"the trim run at code {code} printed no {name}")
        levels.append(float(found[-1]))
    return tuple(levels)


def trim_search(env):
    """Successive approximation from the top bit: a higher code switches out capacitance and raises the frequency."""
    runs, code = {}, 0
    for bit in (4, 2, 1):
        if saw_frequency(env, code | bit, runs) < TARGET_HZ:
            code |= bit
    if code < 7 and abs(saw_frequency(env, code + 1, runs) - TARGET_HZ) < abs(saw_frequency(env, code, runs) - TARGET_HZ):
        code += 1
    return code, saw_frequency(env, code, runs)


def duty(vin, load, fsw):
    """Duty of the averaged power stage: CCM with conduction losses, or DCM where that needs less."""
    ccm = (VOUT + load * (DCR + RON_NMOS)) / (vin - load * (RON_PMOS - RON_NMOS))
    dcm = (2 * INDUCTOR * fsw * load * VOUT / (vin * (vin - VOUT))) ** 0.5
    return min(ccm, dcm)


def start_values(vdd, load, ramp):
    """vc from the duty and the ramp's measured valley and peak."""
    low, high = ramp
    vc = low + (duty(vdd, load, TARGET_HZ) - DELAY * TARGET_HZ) * (high - low)
    return COMMON | {"xdut.vc": f"{vc:.4f}", "xdut.xcomp.n2": f"{vc:.4f}"}


def converter_deck(env, name, code, ramp):
    bench = BENCHES[name]
    vdd = float(env["vdd"])
    values = {
        "B0": code & 1, "B1": code >> 1 & 1, "B2": code >> 2 & 1,
        "LOAD": " ".join(f"{time:g} {amps:g}" for time, amps in bench["load"]),
        "IC": " ".join(f"v({node})={{{value}}}" for node, value in start_values(vdd, bench["load"][0][1], ramp).items()),
        "NODESET": " ".join(f"v({node})={{{value}}}" for node, value in NODESET.items()),
        "STEP": "1n", "STOP": f"{bench['stop']:g}", "MAXSTEP": "2n",
        "WAVES": "waves.txt",
    }
    body = (ROOT / "bench/converter.sp").read_text()
    for key, value in values.items():
        body = body.replace(f"@{key}@", str(value))
    if left := re.findall(r"@\w+@", body):
        raise BenchError(f"bench/converter.sp has unfilled fields {left}")
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join([f"* {name} at {env['corner']}, {vdd:g} V", Path(env["header"]).read_text(),
                               "@ATTEMPT@", f'.include "{env["netlist"]}"', body, ".end", ""]))
    return deck


def run_converter(deck):
    template = deck.read_text()
    for number, attempt in enumerate(ATTEMPTS):
        deck.write_text(template.replace("@ATTEMPT@", attempt))
        try:
            return run_ngspice(deck, deck.with_suffix(f".{number}.log")), number
        except BenchError as error:
            if "too small" not in str(error) or number == len(ATTEMPTS) - 1:
                raise


def settle_check(time, waves, stop):
    vout = measure.settling(time, waves["v(vout)"], stop, SETTLE_WINDOW)
    vc = measure.settling(time, waves["v(xdut.vc)"], stop, SETTLE_WINDOW)
    return vout, vc


def stress(waves):
    pvin, sw, gp, gn, pgnd = (waves[f"v({node})"] for node in ("pvin", "sw", "xdut.gp", "xdut.gn", "pgnd"))
    vds = {"pmos": float(max(pvin - sw)), "nmos": float(max(sw - pgnd)), "supply": float(max(pvin - pgnd))}
    vgs = {"pmos": float(max(pvin - gp)), "nmos": float(max(gn - pgnd))}
    vgd = {"pmos": float(max(abs(gp - sw))), "nmos": float(max(abs(gn - sw)))}
    return {"vds_max_v": measure.worst(vds)[1], "vgs_max_v": measure.worst(vgs)[1], "vgd_max_v": measure.worst(vgd)[1]}


def figures(name, waves, vdd):
    time = waves["time"]
    bench = BENCHES[name]
    stop = bench["stop"]
    found = {}

    def settled(at):
        vout, vc = settle_check(time, waves, at)
        found.setdefault("settle_vout_mv", []).append(vout * 1e3)
        found.setdefault("settle_vc_mv", []).append(vc * 1e3)
        if abs(vout) > SETTLE_VOUT or abs(vc) > SETTLE_VC:
            raise BenchError(f"not settled before {at * 1e6:g} us: Vout moved {vout * 1e3:.2f} mV and vc {vc * 1e3:.1f} mV"
                             f" in {SETTLE_WINDOW * 1e6:g} us")

    # cycles start where the PMOS gate falls; sw rings through mid-supply in DCM
    gate = waves["v(xdut.gp)"]

    def cycles(first, last):
        return measure.whole_cycles(time, gate, vdd / 2, first, last, "fall")

    if name == "convert" or name == "light_load":
        settled(stop)
        start, end = cycles(stop - SETTLE_WINDOW, stop)
        found["vout_v"] = measure.average(time, waves["v(vout)"], start, end)
        found["fsw_mhz"] = measure.frequency(time, gate, vdd / 2, "fall", stop - SETTLE_WINDOW) / 1e6
        found["vc_v"] = measure.average(time, waves["v(xdut.vc)"], start, end)
        if name == "convert":
            inputs = [(waves["v(pvin)"], waves["i(vipv)"]), (waves["v(avin)"], waves["i(via)"])]
            found["efficiency_pct"] = measure.efficiency(time, inputs, [(waves["v(vout)"], waves["i(vld)"])], start, end)
            found["ictl_ma"] = measure.average(time, waves["i(via)"], start, end) * 1e3
            found["idrive_ma"] = measure.average(time, waves["i(vipv)"], start, end) * 1e3
        else:
            window = (time >= start) & (time <= end)
            found["reverse_ma"] = measure.reverse_peak(waves["i(vil)"][window]) * 1e3
        found |= stress(waves)
    elif name == "load_step":
        step = bench["step"]
        settled(step)
        start, end = cycles(step - SETTLE_WINDOW, step)
        before = measure.average(time, waves["v(vout)"], start, end)
        found["vout_40ma_v"] = before
        settled(stop)
        start, end = cycles(stop - SETTLE_WINDOW, stop)
        after = measure.average(time, waves["v(vout)"], start, end)
        found["vout_125ma_v"] = after
        found["step_dev_mv"] = measure.deviation(time, waves["v(vout)"], step, stop, before) * 1e3
        found["step_recovery_us"] = measure.recovery(time, waves["v(vout)"], step, after, BAND * after) * 1e6
    return found


def main(name):
    if name not in BENCHES:
        raise BenchError(f"no converter bench {name!r}: one of {', '.join(BENCHES)}")
    env = environment()
    code, fsw = trim_search(env)
    deck = converter_deck(env, name, code, ramp_levels(env, code))
    before = os.times()
    _, attempt = run_converter(deck)
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    waves = measure.read_waves(Path(env["dir"]) / "waves.txt")
    found = figures(name, waves, float(env["vdd"]))
    print(f"trim_code = {code}")
    print(f"trim_fsw_mhz = {fsw / 1e6:.4f}")
    print(f"cpu_seconds = {seconds:.1f}")
    print(f"attempt = {attempt}")
    for key, value in found.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{key} = {one:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (BenchError, measure.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
