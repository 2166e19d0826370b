import math

import numpy as np
import pytest

from model import loop, transient
from model.fit import fit_error, fit_rational
from scripts import model_bench
from scripts.converter import BenchError

L, C = 1e-6, 2.2e-6


def test_lc_stage_is_at_minus_90_deg_and_q_times_vin_at_resonance():
    resonance = 1 / math.sqrt(L * C)
    loss = 0.1
    value = loop.ccm_control_to_output(np.array([1j * resonance]), 3.3, L, loss, C, 0.0)[0]
    assert math.degrees(np.angle(value)) == pytest.approx(-90, abs=1e-6)
    assert abs(value) == pytest.approx(3.3 * math.sqrt(L / C) / loss, rel=1e-9)


def test_lc_stage_passes_vin_at_low_frequency_and_falls_at_40_db_a_decade():
    low = loop.ccm_control_to_output(np.array([2j * np.pi * 10]), 3.3, L, 0.1, C, 0.0)[0]
    assert abs(low) == pytest.approx(3.3, rel=1e-3)
    high = loop.ccm_control_to_output(2j * np.pi * np.array([1e6, 1e7]), 3.3, L, 0.1, C, 0.0)
    assert 20 * math.log10(abs(high[0] / high[1])) == pytest.approx(40, abs=0.2)


def test_dcm_stage_gain_and_pole():
    # 10 mA from 3.3 V to 1.2 V at 4 MHz: r_out = (1 - M) V / I, gain 2 I / D into it
    vin, vout, load, fsw = 3.3, 1.2, 0.01, 4e6
    duty = loop.dcm_duty(vin, vout, load, L, fsw)
    assert duty == pytest.approx(math.sqrt(2 * L * fsw * load * vout / (vin * (vin - vout))))
    r_out = (1 - vout / vin) * vout / load
    low = loop.dcm_control_to_output(np.array([2j * np.pi * 1e-3]), vin, vout, load, L, fsw, C, 0.0)[0]
    assert abs(low) == pytest.approx(2 * load / duty * r_out, rel=1e-6)
    corner = 1 / (2 * np.pi * r_out * C)
    at_pole = loop.dcm_control_to_output(np.array([2j * np.pi * corner]), vin, vout, load, L, fsw, C, 0.0)[0]
    assert math.degrees(np.angle(at_pole)) == pytest.approx(-45, abs=1e-6)


def test_boundary_between_dcm_and_ccm():
    boundary = loop.boundary_current(3.3, 1.2, L, 4e6)
    assert boundary == pytest.approx(2.1 * 1.2 / (2 * L * 4e6 * 3.3))
    assert loop.is_dcm(3.3, 1.2, 0.04, L, 4e6) and not loop.is_dcm(3.3, 1.2, 0.1, L, 4e6)


def test_type3_with_known_zeros_and_poles():
    integrator = 2 * np.pi * 80e3
    zeros = [2 * np.pi * 40e3, 2 * np.pi * 160e3]
    poles = [2 * np.pi * 2e6, 2 * np.pi * 3e6]
    s = 2j * np.pi * np.array([1e-3, 3e3, 400e3])
    value = loop.type3(s, 6000.0, integrator, zeros, poles)
    # DC: the amplifier's gain times the divider, inverted
    assert value[0].real == pytest.approx(-6000, rel=1e-6) and abs(value[0].imag) < 1
    # well above the low pole and below the zeros: an inverting integrator, +90 deg
    assert abs(value[1]) == pytest.approx(80e3 / 3e3, rel=0.02)
    low_pole = 80e3 / 6000
    expected = 180 - math.degrees(math.atan(3e3 / low_pole)) \
        + sum(math.degrees(math.atan(3e3 / f)) for f in (40e3, 160e3)) \
        - sum(math.degrees(math.atan(3e3 / f)) for f in (2e6, 3e6))
    assert math.degrees(np.angle(value[1])) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(95.5, abs=0.1)
    # between the zeros and the poles each zero adds close to 90 deg
    expected = 180 - math.degrees(math.atan(400e3 / low_pole)) \
        + sum(math.degrees(math.atan(400e3 / f)) for f in (40e3, 160e3)) \
        - sum(math.degrees(math.atan(400e3 / f)) for f in (2e6, 3e6))
    assert math.degrees(np.angle(value[2])) + 360 == pytest.approx(expected, abs=0.01)


def test_fit_recovers_a_type3_network():
    frequency = np.logspace(1, math.log10(2e6), 220)
    zeros = [2 * np.pi * 45e3, 2 * np.pi * 170e3]
    poles = [2 * np.pi * 1.9e6, 2 * np.pi * 2.4e6]
    response = loop.type3(2j * np.pi * frequency, 6000.0, 2 * np.pi * 85e3, zeros, poles)
    gain, found_zeros, found_poles = fit_rational(frequency, response, zeros=2, poles=3)
    assert gain == pytest.approx(-6000, rel=1e-4)
    assert [abs(z) for z in found_zeros] == pytest.approx(zeros, rel=1e-3)
    assert [abs(p) for p in found_poles] == pytest.approx([2 * np.pi * 85e3 / 6000, *poles], rel=1e-3)
    error_db, error_deg = fit_error(frequency, response, gain, found_zeros, found_poles, 2e6)
    assert error_db < 1e-3 and error_deg < 1e-2


def test_fit_refuses_too_few_points_and_bad_values():
    with pytest.raises(loop.ModelError, match="do not fit"):
        fit_rational(np.array([1.0, 2.0]), np.array([1 + 0j, 1 + 0j]), 2, 3)
    frequency = np.logspace(1, 6, 40)
    response = np.ones(40, dtype=complex)
    response[5] = np.nan
    with pytest.raises(loop.ModelError, match="nonfinite"):
        fit_rational(frequency, response, 2, 3)


def test_integrator_loop_crosses_at_its_unity_frequency_with_90_deg():
    frequency = np.logspace(3, 7, 400)
    gain = 2 * np.pi * 100e3 / (2j * np.pi * frequency)
    crossing, margin = loop.crossover(frequency, gain)
    assert crossing == pytest.approx(100e3, rel=1e-3)
    assert margin == pytest.approx(90, abs=1e-6)


def test_two_pole_loop_margin():
    # T = wc^2 / (s (s + wc)): crosses at 0.786 wc with 51.8 deg
    wc = 2 * np.pi * 50e3
    frequency = np.logspace(2, 7, 2000)
    s = 2j * np.pi * frequency
    crossing, margin = loop.crossover(frequency, wc ** 2 / (s * (s + wc)))
    assert crossing == pytest.approx(0.786 * 50e3, rel=2e-3)
    assert margin == pytest.approx(51.83, abs=0.05)


def test_loop_that_never_crosses_or_starts_below_one_fails():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(loop.ModelError, match="stays above"):
        loop.crossover(frequency, np.full(50, 10 + 0j))
    with pytest.raises(loop.ModelError, match="below 1"):
        loop.crossover(frequency, np.full(50, 0.5 + 0j))


@pytest.mark.parametrize("margins", [{0.01: 52.0, 0.1: 47.0}, {0.1: 47.0, 0.01: 52.0}])
def test_worst_load_in_both_orders(margins):
    assert loop.worst(margins) == (0.1, 47.0)


def test_worst_of_nothing_fails():
    with pytest.raises(loop.ModelError):
        loop.worst({})


def test_dc_output_doubles_the_reference_and_the_offset():
    assert loop.dc_output(0.6, 1e-3, 0.5) == pytest.approx(1.202)
    with pytest.raises(loop.ModelError):
        loop.dc_output(0.6, 0.0, 1.5)


def test_modulator_gain_and_a_flat_ramp():
    assert loop.modulator_gain(0.6, 1.6) == pytest.approx(1.0)
    with pytest.raises(loop.ModelError):
        loop.modulator_gain(1.6, 0.6)


def test_noise_inside_a_wide_loop_is_the_input_noise():
    frequency = np.linspace(10, 1e6, 1000)
    noise = np.full(1000, 10e-9)
    total = loop.output_noise(frequency, noise, np.full(1000, 1e6 + 0j), 10, 1e6)
    assert total == pytest.approx(10e-9 * math.sqrt(1e6 - 10), rel=1e-5)
    # where the loop gain is small, the input noise reaches the output scaled by it
    small = loop.output_noise(frequency, noise, np.full(1000, 1e-3 + 0j), 10, 1e6)
    assert small == pytest.approx(1e-3 / (1 + 1e-3) * total, rel=1e-6)


def test_box_drift():
    # 4.1 and 3.9 MHz over 145 C about 4.0 MHz at 27 C: 0.2 / 4.0 / 145
    assert loop.box_drift([-40, 27, 105], [4.1e6, 4.0e6, 3.9e6]) == pytest.approx(0.2 / 4.0 / 145)
    with pytest.raises(loop.ModelError, match="27 C"):
        loop.box_drift([-40, 105], [4.1e6, 3.9e6])


def test_garbled_block_table_fails(tmp_path):
    path = tmp_path / "compensator_ac.txt"
    path.write_text("1.0 2.0 three\n" * 20)
    with pytest.raises(BenchError, match="cannot be read"):
        model_bench.read_columns(path, 3)
    path.write_text("1.0 2.0\n" * 20)
    with pytest.raises(BenchError, match="not 3"):
        model_bench.read_columns(path, 3)
    with pytest.raises(BenchError, match="cannot be read"):
        model_bench.read_columns(tmp_path / "missing.txt", 3)


def test_noise_run_without_rppd_lines_fails():
    with pytest.raises(BenchError, match="rppd"):
        model_bench.rppd_share("onoise_total = 1e-3\nonoise_total_r.xcomp.xc1.r1 = 1e-4\n")


def test_rppd_share_adds_powers():
    output = "onoise_total = 5e-3\nonoise_total_n.xcomp.xr2.nr1 = 3e-3\nonoise_total_n.xcomp.xr3.nr1 = 0e-3\n"
    assert model_bench.rppd_share(output) == pytest.approx(9 / 25)


def test_unknown_model_bench_fails():
    with pytest.raises(BenchError, match="no model bench"):
        model_bench.main("nobench")


# averaged converter in time

STAGE = transient.Stage(vin=3.3, inductance=1e-6, dcr=0.05, capacitance=2.2e-6, esr=0.01, r_pmos=0.33, r_nmos=0.24,
                        fsw=4e6)


def test_state_space_of_a_first_order_response():
    a, b, c = transient.state_space(5.0, [], [2 * np.pi * 1e3])
    # DC gain -c A^-1 b and the pole at -A
    assert float(-c @ np.linalg.solve(a, b)) == pytest.approx(5.0)
    assert np.linalg.eigvals(a)[0].real == pytest.approx(-2 * np.pi * 1e3)


def test_state_space_needs_more_poles_than_zeros():
    with pytest.raises(loop.ModelError, match="strictly proper"):
        transient.state_space(1.0, [1e3], [1e4])


def test_steady_duty_in_ccm_and_dcm():
    # CCM: the duty with the conduction losses
    duty = transient.steady_duty(STAGE, 0.125, 1.2)
    assert duty == pytest.approx((1.2 + 0.125 * (0.05 + 0.24)) / (3.3 - 0.125 * (0.33 - 0.24)), rel=1e-6)
    # DCM without losses: the square-root law
    lossless = transient.Stage(3.3, 1e-6, 0.0, 2.2e-6, 0.0, 0.0, 0.0, 4e6)
    assert transient.steady_duty(lossless, 0.01, 1.2) == pytest.approx(loop.dcm_duty(3.3, 1.2, 0.01, 1e-6, 4e6), rel=1e-6)
    assert not transient.inductor_voltage(STAGE, duty, 0.125, 1.2)[1]
    assert transient.inductor_voltage(lossless, 0.1, 0.01, 1.2)[1]


def test_steady_duty_beyond_the_supply_fails():
    with pytest.raises(loop.ModelError, match="no duty"):
        transient.steady_duty(STAGE, 0.1, 3.4)


def averaged(first, last, droop=None):
    """The averaged converter under a type-III network (integrator 116 kHz, zeros 55 and 200 kHz, poles at
    2.5 MHz), through a load change at 5 us."""
    modulator = transient.Modulator(0.6, 1.55, 17e-9)
    khz = 2e3 * np.pi
    compensator = transient.state_space(-6900.0, [55 * khz, 200 * khz], [116 * khz / 6900, 2500 * khz, 2500 * khz])
    injection = transient.state_space(1e9, [], [2 * np.pi * 20])
    droop = droop or transient.Droop(current=0.0, step=4.5e-3, copy_time=3e-6, gate=1.182)
    load = transient.ramp_load([(0, first), (5e-6, first), (5.1e-6, last)])
    return transient.simulate(STAGE, modulator, compensator, injection, droop, load, 20e-6, 1.2, step=4e-9)


def test_averaged_converter_holds_its_start_and_dips_on_a_step():
    run = averaged(0.04, 0.125)
    before = run["time"] < 5e-6
    assert np.ptp(run["vout"][before]) < 1e-5
    assert run["dcm"][before].all() and not run["dcm"][-1]
    # a step dips, the integrator brings Vout back and the inductor carries the new load
    assert run["vout"].min() < 1.19
    assert run["vout"][-1] == pytest.approx(1.2, abs=2e-3)
    assert run["il"][-1] == pytest.approx(0.125, rel=0.02)


def test_averaged_release_overshoots_and_droop_charge_lowers_it():
    plain = averaged(0.125, 0.04)
    assert plain["vout"].max() > 1.205
    # a current taken out of the integrator above the copy cuts the peak
    counter = transient.Droop(current=0.0, step=4.5e-3, copy_time=3e-6, gate=1.182, release_current=0.5e-6,
                              release_step=4.5e-3, release_gate=1.205)
    damped = averaged(0.125, 0.04, counter)
    assert damped["vout"].max() < plain["vout"].max() - 1e-3
    assert damped["droop_ua"].min() == pytest.approx(-0.5)
