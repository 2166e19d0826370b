"""Averaged small-signal model of the bodrail loop: power stage, modulator and type-III compensator."""

import math

import numpy as np


class ModelError(ValueError):
    pass


# operating point of the power stage

def ccm_duty(vin, vout, load, r_pmos, r_nmos, dcr):
    """Duty that holds vout at the load current, with the conduction losses."""
    return (vout + load * (dcr + r_nmos)) / (vin - load * (r_pmos - r_nmos))


def dcm_duty(vin, vout, load, inductance, fsw):
    """Duty of the lossless buck in DCM: the mean inductor current is d^2 (vin - vout) vin / (2 L fsw vout)."""
    return math.sqrt(2 * inductance * fsw * load * vout / (vin * (vin - vout)))


def boundary_current(vin, vout, inductance, fsw):
    """Load below which the inductor current reaches zero in each period."""
    return (vin - vout) * vout / (2 * inductance * fsw * vin)


def is_dcm(vin, vout, load, inductance, fsw):
    return load < boundary_current(vin, vout, inductance, fsw)


# control to output

def capacitor_impedance(s, capacitance, esr):
    return esr + 1 / (s * capacitance)


def ccm_control_to_output(s, vin, inductance, r_series, capacitance, esr):
    """vout/d in CCM with a current-source load: vin into the L-C divider, r_series the mean loss resistance."""
    zc = capacitor_impedance(s, capacitance, esr)
    return vin * zc / (s * inductance + r_series + zc)


def dcm_control_to_output(s, vin, vout, load, inductance, fsw, capacitance, esr):
    """vout/d in DCM with a current-source load.

    The switch network delivers i2 = d^2 (vin - vout) vin / (2 L fsw vout) into the output, so it is a current
    source of 2 i2 / d per unit duty with an output resistance of (1 - M) vout / i2, M = vout / vin
    ("Fundamentals of Power Electronics", section 11.3, the DCM averaged switch model). The second pole of that
    model lies above the switching frequency and is left out.
    """
    duty = dcm_duty(vin, vout, load, inductance, fsw)
    ratio = vout / vin
    r_out = (1 - ratio) * vout / load
    zc = capacitor_impedance(s, capacitance, esr)
    return (2 * load / duty) / (1 / r_out + 1 / zc)


def modulator_gain(ramp_low, ramp_high):
    """Duty per volt of vc: the ramp's swing is one whole period."""
    swing = ramp_high - ramp_low
    if not swing > 0:
        raise ModelError(f"a ramp from {ramp_low} to {ramp_high} V gives no modulator gain")
    return 1 / swing


# type-III compensator

def rational(s, gain, zeros, poles):
    """gain * prod(1 + s/z) / prod(1 + s/p), with z and p as angular frequencies (left-half plane positive)."""
    value = np.full(np.shape(s), gain, dtype=complex)
    for zero in zeros:
        value = value * (1 + s / zero)
    for pole in poles:
        value = value / (1 + s / pole)
    return value


def type3(s, dc_gain, integrator, zeros, poles):
    """Inverting type-III network around an amplifier of finite gain.

    With an ideal amplifier the network integrates at unity gain at `integrator` rad/s. The amplifier's own gain
    times the divider ratio (dc_gain) limits the integrator to a pole at integrator / dc_gain.
    """
    low_pole = integrator / dc_gain
    return -rational(s, dc_gain, zeros, [low_pole, *poles])


# loop

def loop_gain(s, compensator, modulator, control_to_output):
    """T = -Gc Fm Gvd: the compensator inverts, so T is positive at low frequency."""
    return -compensator * modulator * control_to_output


def crossover(frequency, gain):
    """Frequency where |T| first falls through 1, and the phase margin there in degrees."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise ModelError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1 from the start")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise ModelError(f"the loop gain stays above 1 up to {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    log_f = math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower]))
    at = math.exp(log_f)
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    return at, 180 + phase_at


def worst(margins):
    """The load with the least phase margin, from {load: margin}."""
    if not margins:
        raise ModelError("no phase margin to pick from")
    load = min(margins, key=lambda key: margins[key])
    return load, margins[load]


# DC output

def dc_output(vref, input_difference, divider_ratio):
    """Vout that balances the error OTA: its inverting input sits input_difference above vref.

    The difference is the amplifier's offset plus vc over its gain.
    """
    if not 0 < divider_ratio < 1:
        raise ModelError(f"divider ratio {divider_ratio} is not between 0 and 1")
    return (vref + input_difference) / divider_ratio


# noise

def output_noise(frequency, input_noise, gain, low, high):
    """RMS output noise from the compensator's noise referred to fb, through the closed loop T / (1 + T).

    This is an estimate: ngspice has no periodic noise analysis, so the switching stages add nothing here.
    """
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 2:
        raise ModelError(f"fewer than two noise points between {low:g} and {high:g} Hz")
    density = np.abs(input_noise[band] * gain[band] / (1 + gain[band])) ** 2
    return math.sqrt(np.trapezoid(density, frequency[band]))


# sawtooth over temperature

def box_drift(temperatures, values, reference_temperature=27):
    """Spread over the temperature range, per degree, relative to the value at the reference temperature."""
    if reference_temperature not in temperatures:
        raise ModelError(f"no value at {reference_temperature} C to refer the drift to")
    reference = values[temperatures.index(reference_temperature)]
    span = max(temperatures) - min(temperatures)
    if span <= 0 or reference == 0:
        raise ModelError("a drift needs two temperatures and a nonzero reference")
    return (max(values) - min(values)) / abs(reference) / span
