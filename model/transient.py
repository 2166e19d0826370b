"""Large-signal averaged converter in time: the load step and the release, through DCM and CCM alike."""

import math
from dataclasses import dataclass

import numpy as np

from model.loop import ModelError


@dataclass
class Stage:
    vin: float
    inductance: float
    dcr: float
    capacitance: float
    esr: float
    r_pmos: float
    r_nmos: float
    fsw: float


@dataclass
class Modulator:
    ramp_low: float
    ramp_high: float
    # on-time added by the comparator, latch and drivers
    delay: float
    max_duty: float = 0.95

    def duty(self, vc, fsw):
        share = (vc - self.ramp_low) / (self.ramp_high - self.ramp_low) + self.delay * fsw
        return min(self.max_duty, max(0.0, share))

    def control(self, duty, fsw):
        return self.ramp_low + (duty - self.delay * fsw) * (self.ramp_high - self.ramp_low)


@dataclass
class Droop:
    """droop's trip against fb's slow copy, gated below a level of fb, and its current into the integrator.

    release_* describe the counterpart that takes charge out while fb stands above its copy; a current of
    zero leaves it out.
    """
    current: float
    step: float
    copy_time: float
    gate: float
    release_current: float = 0.0
    release_step: float = 0.0
    release_gate: float = math.inf


def state_space(gain, zeros, poles):
    """Controllable canonical form of gain * prod(1 + s/z) / prod(1 + s/p), strictly proper."""
    if len(zeros) >= len(poles):
        raise ModelError(f"{len(zeros)} zeros and {len(poles)} poles do not make a strictly proper response")
    numerator = np.array([gain], dtype=complex)
    for zero in zeros:
        numerator = np.polymul(numerator, [1 / zero, 1])
    denominator = np.array([1.0], dtype=complex)
    for pole in poles:
        denominator = np.polymul(denominator, [1 / pole, 1])
    if np.max(np.abs(numerator.imag)) > 1e-9 * np.max(np.abs(numerator)) or \
            np.max(np.abs(denominator.imag)) > 1e-9 * np.max(np.abs(denominator)):
        raise ModelError("the zeros and poles do not come in conjugate pairs")
    numerator, denominator = numerator.real / denominator.real[0], denominator.real / denominator.real[0]
    order = len(denominator) - 1
    numerator = np.concatenate([np.zeros(order - len(numerator)), numerator])
    a = np.zeros((order, order))
    a[:-1, 1:] = np.eye(order - 1)
    a[-1] = -denominator[:0:-1]
    b = np.zeros(order)
    b[-1] = 1.0
    c = numerator[::-1]
    return a, b, c


def inductor_voltage(stage, duty, current, vout):
    """Mean inductor voltage over a cycle, with the off-interval ending where the current reaches zero.

    Over the on-time the inductor sees vin - vout and over the off-time -vout. In DCM the current rises
    to a peak of (vin - vout) d T / L and falls to zero within the cycle, so its mean current gives the
    off-time: d + d2 = 2 L fsw i / ((vin - vout) d). A longer off-time than 1 - d means CCM.
    """
    drop = current * (stage.dcr + stage.r_pmos)
    rise = stage.vin - vout - drop
    if duty <= 0:
        off = 1.0 if current > 0 else 0.0
    else:
        off = 2 * stage.inductance * stage.fsw * current / (duty * max(rise, 1e-3)) - duty
    off = min(1 - duty, max(0.0, off))
    fall = vout + current * (stage.dcr + stage.r_nmos)
    return duty * rise - off * fall, off < 1 - duty - 1e-9


def steady_duty(stage, load, vout):
    """Duty at which the mean inductor voltage is zero with the load's current, by bisection.

    The mean voltage rises with the duty in both modes, from below zero at no duty to above it at full duty.
    """
    low, high = 0.0, 1.0
    if not inductor_voltage(stage, low, load, vout)[0] < 0 < inductor_voltage(stage, high, load, vout)[0]:
        raise ModelError(f"no duty holds {load:g} A at {vout:g} V from {stage.vin:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        if inductor_voltage(stage, middle, load, vout)[0] < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def simulate(stage, modulator, compensator, injection, droop, load, stop, vout, step=2e-9):
    """Vout, the inductor current, vc and the droop state against time, from steady state at load(0).

    compensator is the (a, b, c) of vc over fb and injection that of vc over a current into the
    integrating node; both act on the departures from the starting point. droop adds or takes its current
    while tripped.
    """
    a_c, b_c, c_c = compensator
    a_i, b_i, c_i = injection
    duty = steady_duty(stage, load(0.0), vout)
    vc_start = modulator.control(duty, stage.fsw)
    count = int(round(stop / step))
    columns = {name: np.empty(count + 1) for name in ("time", "vout", "il", "vc", "droop_ua", "dcm")}
    state = {"il": load(0.0), "vcap": vout, "x": np.zeros(len(b_c)), "y": np.zeros(len(b_i)), "copy": vout}

    def derivatives(time, il, vcap, x, y, copy):
        out = vcap + stage.esr * (il - load(time))
        vc = vc_start + c_c @ x + c_i @ y
        on = modulator.duty(vc, stage.fsw)
        volts, dcm = inductor_voltage(stage, on, il, out)
        if il <= 0 and volts < 0:
            volts = 0.0
        current = 0.0
        if out < copy - droop.step and out < droop.gate:
            current = droop.current
        elif out > copy + droop.release_step and out > droop.release_gate:
            current = -droop.release_current
        return (volts / stage.inductance, (il - load(time)) / stage.capacitance,
                a_c @ x + b_c * (out - vout), a_i @ y + b_i * current, (out - copy) / droop.copy_time,
                out, vc, current, dcm)

    for index in range(count + 1):
        time = index * step
        il, vcap, x, y, copy = state["il"], state["vcap"], state["x"], state["y"], state["copy"]
        k1 = derivatives(time, il, vcap, x, y, copy)
        columns["time"][index], columns["vout"][index], columns["il"][index] = time, k1[5], il
        columns["vc"][index], columns["droop_ua"][index], columns["dcm"][index] = k1[6], k1[7] * 1e6, k1[8]
        if index == count:
            break
        half = step / 2
        k2 = derivatives(time + half, il + half * k1[0], vcap + half * k1[1], x + half * k1[2], y + half * k1[3],
                         copy + half * k1[4])
        k3 = derivatives(time + half, il + half * k2[0], vcap + half * k2[1], x + half * k2[2], y + half * k2[3],
                         copy + half * k2[4])
        k4 = derivatives(time + step, il + step * k3[0], vcap + step * k3[1], x + step * k3[2], y + step * k3[3],
                         copy + step * k3[4])
        state = {key: value + step / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i])
                 for i, (key, value) in enumerate(state.items())}
        state["il"] = max(0.0, state["il"])
    if not np.all(np.isfinite(columns["vout"])):
        raise ModelError("the averaged run diverged")
    return columns


def ramp_load(points):
    """Piecewise-linear load from (time, amperes) pairs."""
    times, values = zip(*points)

    def load(time):
        return float(np.interp(time, times, values))
    return load
