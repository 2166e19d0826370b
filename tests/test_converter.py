import math
from pathlib import Path

import numpy as np
import pytest

from scripts import converter

CASES = Path(__file__).parent / "cases"
RAMP = (0.5, 1.5)


def search_with(frequencies):
    asked = []

    def fake(env, code, runs):
        asked.append(code)
        runs[code] = (frequencies[code], RAMP)
        return runs[code]

    return converter.trim_search({}, fake), asked


@pytest.mark.parametrize("scale, expected", [
    # 5.9% steps, nominal at code 4
    (1.00, 4),
    # a slow die: 4.0 MHz lies between codes 6 and 7, nearer 7
    (0.855, 7),
    # a fast die lands on code 0
    (1.25, 0),
    # a die a step and a half fast
    (1.059 ** 1.4, 3),
])
def test_trim_search_finds_the_nearest_code(scale, expected):
    frequencies = [scale * 4.0e6 * 1.059 ** (code - 4) for code in range(8)]
    (code, fsw, ramp), asked = search_with(frequencies)
    nearest = min(range(8), key=lambda one: abs(frequencies[one] - 4.0e6))
    assert code == nearest == expected
    assert fsw == frequencies[code] and ramp == RAMP
    assert len(set(asked)) <= 3


@pytest.mark.parametrize("low, high, expected", [
    (3.95e6, 4.10e6, 3),
    (3.91e6, 4.02e6, 4),
])
def test_trim_search_compares_neighbours_in_both_orders(low, high, expected):
    # steps smaller than the nominal one make the computed code land one off
    frequencies = [3.3e6, 3.5e6, 3.7e6, low, high, 4.1e6, 4.2e6, 4.3e6]
    (code, _, _), _ = search_with(frequencies)
    assert code == expected


def test_header_needs_its_temperature(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=1\n.param vdd=3.0\n")
    with pytest.raises(converter.BenchError, match="temp"):
        converter.header(path, temp=27, vdd=3.3)


def test_header_takes_the_trim_conditions(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=1\n.temp -40\n.param vdd=3.6\n")
    text = converter.header(path, temp=27, vdd=3.3)
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text and "-40" not in text


def test_header_takes_typical_models(tmp_path):
    path = tmp_path / "header.spice"
    libraries = {"MOSlv": "mos_ss_mismatch", "MOShv": "mos_ss_mismatch", "RES": "res_wcs", "CAP": "cap_wcs",
                 "HBT": "hbt_wcs", "DIO": "dio_ss"}
    path.write_text("".join(f".lib /kit/corner{name}.lib {section}\n" for name, section in libraries.items())
                    + ".temp 105\n.param vdd=3.0\n")
    text = converter.header(path, temp=27, vdd=3.3, typical=True)
    assert "cornerMOShv.lib mos_tt\n" in text and "cornerRES.lib res_typ\n" in text and "cornerDIO.lib dio_tt\n" in text
    assert "ss" not in text and "wcs" not in text


def test_header_without_a_library_fails_for_typical_models(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib /kit/cornerMOShv.lib mos_ff\n.temp 27\n.param vdd=3.3\n")
    with pytest.raises(converter.BenchError, match="cornerMOSlv"):
        converter.header(path, typical=True)


def test_flat_core_names(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt core avin agnd\nX0 xsaw_x1 xbias_vp avin avin sg13_hv_pmos w=1u l=1u\n.ends core\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt core avin agnd\nxsaw avin agnd sawtooth\n.ends core\n")
    assert converter.flat_core(flat) and not converter.flat_core(nested)
    text = "v(xdut.xcore.xsaw.x1)=0 v(xdut.xcore.xbias.st)=0 v(xdut.xcomp.inn)=0.6"
    assert converter.core_nodes(text, True) == "v(xdut.xcore.xsaw_x1)=0 v(xdut.xcore.xbias_st)=0 v(xdut.xcomp.inn)=0.6"
    assert converter.core_nodes(text, False) == text


def test_netlist_without_a_core_fails(tmp_path):
    path = tmp_path / "blocks.spice"
    path.write_text(".subckt por avin agnd\n.ends por\n")
    with pytest.raises(converter.BenchError, match="no core"):
        converter.flat_core(path)


# start of the converter runs

SLOPE = 1.0 / 240e-9


def test_dcm_start_scales_the_on_time_with_the_square_root_of_the_current():
    # a cycle at a quarter of the load needs twice its on-time
    cycles = [(50e-9, 0.70, 0.01, 0.6, 0.0)]
    vc = converter.corrected_control(cycles, 0.04, 3.3, SLOPE)
    assert vc == pytest.approx(0.70 + 50e-9 * SLOPE)


def test_ccm_start_holds_the_inductor_current():
    # the current rose 10 mA over the cycle, so the on-time was 1 uH x 10 mA / 3.3 V too long
    cycles = [(100e-9, 0.84, 0.1, 0.0, 0.01)]
    vc = converter.corrected_control(cycles, 0.1, 3.3, SLOPE)
    assert vc == pytest.approx(0.84 - 1e-6 * 0.01 / 3.3 * SLOPE)


def test_start_with_a_falling_current_raises_vc():
    cycles = [(100e-9, 0.84, 0.1, 0.0, -0.01)]
    assert converter.corrected_control(cycles, 0.1, 3.3, SLOPE) > 0.84


def test_start_without_cycles_fails():
    with pytest.raises(converter.BenchError, match="no whole cycle"):
        converter.corrected_control([], 0.1, 3.3, SLOPE)


def test_start_without_current_fails():
    with pytest.raises(converter.BenchError, match="gives no start"):
        converter.corrected_control([(50e-9, 0.7, 0.0, 0.9, 0.0)], 0.04, 3.3, SLOPE)


def test_start_ramp_lies_between_vc_and_the_peak():
    # ramp from 0.6 to 1.5 V and vc at 0.8 V: 1.15 V, above vc so that pwm_comp holds reset
    assert converter.start_ramp((0.6, 1.5), 0.8) == pytest.approx(1.15)
    start = converter.start_values({"xdut.xpwml.q": "0"}, (0.6, 1.5), 0.8, 1.2)
    assert float(start["xdut.ramp"]) == pytest.approx(1.15) and start["xdut.xpwml.q"] == "0"


def test_second_first_run_only_for_dcm_far_from_the_load():
    # DCM at a third of the 10 mA load, DCM within 5% of it, and CCM 30% off
    assert converter.needs_another([(30e-9, 0.66, 0.0033, 0.7, 0.0), (30e-9, 0.66, 0.0034, 0.7, 0.0)], 0.01)
    assert not converter.needs_another([(50e-9, 0.68, 0.0095, 0.5, 0.0), (50e-9, 0.68, 0.0096, 0.5, 0.0)], 0.01)
    assert not converter.needs_another([(100e-9, 0.84, 0.07, 0.0, 0.01), (100e-9, 0.84, 0.07, 0.0, 0.01)], 0.1)


def test_second_first_run_when_either_cycle_reads_the_mean_far():
    # the mean of the two cycles decides, whichever of them comes first
    near, far = (50e-9, 0.68, 0.0099, 0.5, 0.0), (40e-9, 0.66, 0.0075, 0.6, 0.0)
    assert converter.needs_another([near, far], 0.01) and converter.needs_another([far, near], 0.01)
    assert not converter.needs_another([near, (50e-9, 0.68, 0.0093, 0.5, 0.0)], 0.01)


def test_secant_start_solves_the_square_law_with_an_offset():
    # current = 2 A/V2 x (vc - 0.6 V)^2: runs at 0.63 V (1.8 mA) and 0.7 V (20 mA) give 10 mA at 0.6707 V
    def current(vc):
        return 2.0 * (vc - 0.6) ** 2
    first, second = (0.63, current(0.63)), (0.7, current(0.7))
    expected = 0.6 + math.sqrt(0.01 / 2.0)
    assert converter.secant_control(first, second, 0.01) == pytest.approx(expected, abs=1e-9)
    assert converter.secant_control(second, first, 0.01) == pytest.approx(expected, abs=1e-9)


def test_secant_start_without_current_or_spread_fails():
    with pytest.raises(converter.BenchError, match="give no start"):
        converter.secant_control((0.63, 0.0), (0.7, 0.02), 0.01)
    with pytest.raises(converter.BenchError, match="too close"):
        converter.secant_control((0.63, 0.01), (0.7, 0.01), 0.01)


def pulses(on_times, period=250e-9, step=0.5e-9):
    time = np.arange(0, period * len(on_times) + step, step)
    phase = np.mod(time, period)
    index = np.minimum((time // period).astype(int), len(on_times) - 1)
    gate = np.where(phase < np.array(on_times)[index], 0.0, 3.3)
    gate[0] = 3.3
    # DCM current: up for the on-time, down for as long again, then zero
    up = np.array(on_times)[index]
    current = np.where(phase < up, phase / up, np.clip(2 - phase / up, 0, None)) * 0.1
    return {"time": time, "v(xdut.gp)": gate, "v(xdut.vc)": 0.7 + 0 * time, "i(vil)": current}


def test_cycle_table_reads_on_times_and_idle_shares():
    table = converter.cycle_table(pulses([40e-9, 50e-9, 60e-9, 60e-9]), 3.3)
    assert len(table) == 4
    assert table[0][0] == pytest.approx(40e-9, abs=1e-9) and table[1][0] == pytest.approx(50e-9, abs=1e-9)
    on_time, vc, current, idle, change = table[2]
    assert on_time == pytest.approx(60e-9, abs=1e-9)
    assert vc == pytest.approx(0.7)
    # a triangle of 0.1 A over 120 ns of the 250 ns period
    assert current == pytest.approx(0.1 * 60e-9 / 250e-9, rel=0.02)
    assert idle == pytest.approx(1 - 2 * 60e-9 * 0.98 / 250e-9, abs=0.03)
    assert change == pytest.approx(0, abs=1e-3)


def test_a_gate_held_on_gives_no_cycle():
    waves = pulses([50e-9, 50e-9])
    waves["v(xdut.gp)"][:] = 0.0
    assert converter.cycle_table(waves, 3.3) == []


def test_unknown_bench_fails():
    with pytest.raises(converter.BenchError, match="no converter bench"):
        converter.main("nobench")


def test_outside_signoff_fails(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(converter.BenchError, match="not set"):
        converter.main("convert")


def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nx1 a 0 nosuchcell\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(converter.BenchError, match="ngspice failed"):
        converter.run_ngspice(deck, tmp_path / "broken.log")


def step_waves(stop, step, before, after, kick, tau=0.4e-6):
    """Gate pulses at 4 MHz and a Vout that jumps by kick at the step and settles from there to after."""
    period, sample = 250e-9, 1e-9
    time = np.arange(0, stop + sample / 2, sample)
    gate = np.where(np.mod(time, period) < 60e-9, 0.0, 3.3)
    gate[0] = 3.3
    late = time >= step
    vout = np.where(late, after + (before + kick - after) * np.exp(-(time - step) / tau), before)
    flat = 0 * time
    waves = {"time": time, "v(xdut.gp)": gate, "v(xdut.vc)": 0.8 + flat, "v(vout)": vout,
             "i(vil)": np.where(late, 0.04, 0.125) + flat}
    for node, level in (("pvin", 3.3), ("sw", 1.2), ("pgnd", 0.0), ("xdut.gn", 0.0), ("xdut.xdamp.mid", 1.2),
                        ("xdut.xdamp.x", 3.3)):
        waves[f"v({node})"] = level + flat
    return waves


def test_release_figures_name_the_loads_in_their_order():
    stop, step = converter.BENCHES["release"]["stop"], converter.BENCHES["release"]["step"]
    found = converter.figures("release", step_waves(stop, step, 1.200, 1.204, 0.020), 3.3)
    assert found["vout_125ma_v"] == pytest.approx(1.200, abs=1e-4)
    assert found["vout_40ma_v"] == pytest.approx(1.204, abs=1e-4)
    assert found["release_dev_mv"] == pytest.approx(20, abs=0.2)
    assert found["vout_peak_v"] == pytest.approx(1.220, abs=2e-4)
    # 0.4 us time constant from 16 mV above the final value into a 12 mV band
    assert found["release_recovery_us"] == pytest.approx(0.4 * np.log(16 / 12.04), abs=0.01)
    assert "step_dev_mv" not in found


def test_load_step_figures_take_the_dip():
    stop, step = converter.BENCHES["load_step"]["stop"], converter.BENCHES["load_step"]["step"]
    found = converter.figures("load_step", step_waves(stop, step, 1.201, 1.199, -0.030), 3.3)
    assert found["vout_40ma_v"] == pytest.approx(1.201, abs=1e-4)
    assert found["vout_125ma_v"] == pytest.approx(1.199, abs=1e-4)
    assert found["step_dev_mv"] == pytest.approx(30, abs=0.2)


def test_release_still_moving_at_the_end_gives_its_settle_for_the_row():
    stop, step = converter.BENCHES["release"]["stop"], converter.BENCHES["release"]["step"]
    waves = step_waves(stop, step, 1.200, 1.204, 0.060, tau=8e-6)
    found = converter.figures("release", waves, 3.3)
    # 56 mV decaying with 8 us: the 2-cycle means 2 us apart differ by 56 (e^-10/8 - e^-12/8) mV
    late = 56 * (np.exp(-(stop - step - 0.25e-6) / 8e-6) - np.exp(-(stop - step - 2.25e-6) / 8e-6))
    assert found["release_settle_mv"] == pytest.approx(abs(late), rel=0.05)
    assert found["release_settle_mv"] > 2
    assert found["release_settle_vc_mv"] == pytest.approx(0, abs=1e-9)


def test_load_step_not_settled_before_the_step_fails():
    stop, step = converter.BENCHES["load_step"]["stop"], converter.BENCHES["load_step"]["step"]
    waves = step_waves(stop, step, 1.201, 1.199, -0.030)
    waves["v(vout)"] = waves["v(vout)"] + np.where(waves["time"] < step, 2e3 * waves["time"], 2e3 * step)
    with pytest.raises(converter.BenchError, match=f"not settled before {step * 1e6:g} us"):
        converter.figures("load_step", waves, 3.3)


def powerup_waves(stop=converter.BENCHES["powerup_heavy"]["stop"], release=10e-6, pgood=55e-6, dip=None):
    """A power-up into 12 Ohm: por_n up at release, Vout ramped from 0 V at release to 1.2 V 40 us later,
    pgood up at pgood, the inductor peaking at 0.26 A at 20 us and the PMOS gate 0.3 V below pvin at 5 us.
    dip, a (start, end) pair, takes 50 mV off Vout between them."""
    waves = step_waves(stop, 0.0, 1.2, 1.2, 0.0)
    time = waves["time"]
    waves["v(vout)"] = np.clip((time - release) / 40e-6, 0.0, 1.0) * 1.2
    if dip:
        waves["v(vout)"] = waves["v(vout)"] - np.where((time >= dip[0]) & (time < dip[1]), 0.05, 0.0)
    waves["v(avin)"] = 3.3 + 0 * time
    waves["v(xdut.por_n)"] = np.where(time >= release, 3.3, 0.0)
    waves["v(pgood)"] = np.where(time >= pgood, 3.3, 0.0)
    waves["i(vil)"] = np.where(np.abs(time - 20e-6) < 1e-9, 0.26, 0.1)
    waves["v(xdut.gp)"] = np.where(time < release, 3.3, waves["v(xdut.gp)"])
    waves["v(xdut.gp)"][np.abs(time - 5e-6) < 1e-9] = 3.0
    return waves


def test_powerup_figures_read_release_rise_and_pgood():
    found = converter.figures("powerup_heavy", powerup_waves(), 3.3)
    assert found["release_us"] == pytest.approx(10, abs=0.01)
    assert found["gate_before_release_v"] == pytest.approx(0.3, abs=1e-3)
    assert found["il_peak_a"] == pytest.approx(0.26, abs=1e-4)
    assert found["il_over_load_ma"] == pytest.approx(160, abs=0.1)
    # the first 1 us mean at or above 1.188 V ends 41 us after the release
    assert found["rise_us"] == pytest.approx(41, abs=0.01)
    assert found["vout_fall_mv"] == pytest.approx(0, abs=1e-3)
    assert found["pgood_us"] == pytest.approx(55, abs=0.01)
    assert found["pgood_after_release_us"] == pytest.approx(45, abs=0.01)
    assert found["pgood_vout_v"] == pytest.approx(1.2, abs=1e-3)
    assert found["vout_v"] == pytest.approx(1.2, abs=1e-4)


def test_powerup_fall_is_the_drop_below_the_highest_mean():
    # a 50 mV dip for 2 us on a 30 mV/us ramp leaves one mean 20 mV under the one before it
    found = converter.figures("powerup_heavy", powerup_waves(dip=(30e-6, 32e-6)), 3.3)
    assert found["vout_fall_mv"] == pytest.approx(20, abs=0.5)


def test_restart_judges_the_gates_from_the_fall_of_por_n():
    waves = powerup_waves(stop=converter.BENCHES["restart"]["stop"], release=12e-6)
    time = waves["time"]
    waves["v(xdut.por_n)"] = np.where((time >= 4e-6) & (time < 12e-6), 0.0, 3.3)
    # regulating before the dip, the PMOS is on until 10 ns after por_n falls; only the 0.3 V at 5 us counts
    waves["v(xdut.gp)"] = np.where(time < 4.01e-6, 0.0, waves["v(xdut.gp)"])
    waves["v(pgood)"] = np.where((time >= 4e-6) & (time < 55e-6), 0.0, 3.3)
    found = converter.figures("restart", waves, 3.3)
    assert found["release_us"] == pytest.approx(12, abs=0.01)
    assert found["gate_before_release_v"] == pytest.approx(0.3, abs=1e-3)
    assert found["pgood_us"] == pytest.approx(55, abs=0.01)


@pytest.mark.parametrize("node, match", [("v(xdut.por_n)", "no release"), ("v(pgood)", "pgood never rose")])
def test_powerup_without_release_or_pgood_fails(node, match):
    waves = powerup_waves()
    waves[node] = 0 * waves["time"]
    with pytest.raises(converter.BenchError, match=match):
        converter.figures("powerup_light", waves, 3.3)


def test_restart_without_a_fall_of_por_n_fails():
    waves = powerup_waves(stop=converter.BENCHES["restart"]["stop"])
    with pytest.raises(converter.BenchError, match="no restart"):
        converter.figures("restart", waves, 3.3)


def test_powerup_decks_carry_the_vin_ramp_and_the_load_resistor():
    ramped = converter.circuit(4, [(0, 0)], converter.BENCHES["powerup_light"])
    plain = converter.circuit(4, [(0, 0.1)], converter.BENCHES["convert"])
    assert f"vin vsrc 0 {converter.VIN_RAMP}" in ramped and "rload ld 0 120\n" in ramped
    assert "vvr vrs 0 {0.6 + 0}" in ramped
    assert "vin vsrc 0 {vdd}" in plain and "rload ld 0 1e+09\n" in plain


def test_corner_ramp_takes_the_last_cycles():
    time = np.arange(0, 1.5e-6, 1e-9)
    ramp = np.where(time < 0.5e-6, 0.5, 0.6) + np.mod(time, 250e-9) / 250e-9 * np.where(time < 0.5e-6, 1.0, 0.95)
    valley, peak = converter.corner_ramp({"time": time, "v(xdut.ramp)": ramp})
    assert valley == pytest.approx(0.6, abs=1e-3) and peak == pytest.approx(1.55, abs=5e-3)


def test_corner_ramp_of_a_short_run_fails():
    time = np.arange(0, 0.3e-6, 1e-9)
    with pytest.raises(converter.BenchError, match="no ramp levels"):
        converter.corner_ramp({"time": time, "v(xdut.ramp)": 0 * time})


@pytest.mark.parametrize("name, load", [("load_step", 0.05), ("powerup_light", 0.05), ("convert", 0.0), ("convert", 0.5)])
def test_load_override_only_for_a_steady_bench(name, load):
    with pytest.raises(converter.BenchError, match="takes no load"):
        converter.run(name, {}, load)


def switching_waves(undershoot=-1.0, width=2e-9, period=250e-9, cycles=4, step=0.05e-9):
    """PMOS on for 60 ns from each period's start, NMOS on from 3 ns after its turn-off until 200 ns,
    sw at undershoot for width after the PMOS turn-off."""
    time = np.arange(0, period * cycles, step)
    phase = np.mod(time, period)
    pmos = phase < 60e-9
    nmos = (phase >= 63e-9) & (phase < 200e-9)
    sw = np.where(pmos, 3.3, np.where((phase >= 60e-9) & (phase < 60e-9 + width), undershoot, 0.0))
    flat = 0 * time
    return {"time": time, "v(xdut.gp)": np.where(pmos, 0.0, 3.3), "v(xdut.gn)": np.where(nmos, 3.3, 0.0),
            "v(sw)": sw, "v(pvin)": 3.3 + flat, "v(pgnd)": flat, "v(xdut.xdamp.mid)": sw, "v(xdut.xdamp.x)": 3.3 + flat}


def test_stress_separates_the_excursion_from_vin():
    found = converter.stress(switching_waves(undershoot=-1.0), 0, 1e-6)
    # the damper's PMOS sees the same 4.3 V, between mid following sw and its top at avin
    assert found["vds_max_v"] == pytest.approx(4.3)
    assert found["vds_over_vin_v"] == pytest.approx(1.0)
    assert found["vgs_over_vin_v"] == 0.0
    assert found["vgd_max_v"] == pytest.approx(4.3)
    assert found["sw_min_v"] == pytest.approx(-1.0)
    assert found["vin_max_v"] == pytest.approx(3.3)


def test_edge_figures_take_the_undershoot_and_the_point_shares():
    found = converter.edge_figures(switching_waves(width=1.2e-9), 250e-9, 750e-9, 3.3)
    assert found["sw_low_ns"] == pytest.approx(1.2, abs=0.06)
    # even time steps: 60 ns of 250 PMOS, 137 NMOS, 3 after the turn-off, the rest off
    assert found["points_pmos_pct"] == pytest.approx(24, abs=0.5)
    assert found["points_nmos_pct"] == pytest.approx(54.8, abs=0.5)
    assert found["points_falling_pct"] == pytest.approx(1.2, abs=0.2)
    assert found["points_per_us"] == pytest.approx(20000, rel=1e-3)


def test_settle_change_over_two_microseconds_of_cycle_averages():
    # Vout rising at 1 mV/us under a 4 mV ripple that whole cycles cancel
    period = 250e-9
    time = np.arange(0, 6e-6, 1e-9)
    ripple = 2e-3 * np.sin(2 * np.pi * time / period)
    edges = np.arange(0, 6e-6, period)
    change = converter.settle_change(time, 1.2 + 1e3 * time + ripple, 5e-6, edges)
    assert change == pytest.approx(2e-3, rel=0.01)
    falling = converter.settle_change(time, 1.2 - 1e3 * time + ripple, 5e-6, edges)
    assert falling == pytest.approx(-2e-3, rel=0.01)
    # without edges, as for the model: two periods at 4 MHz
    assert converter.settle_change(time, 1.2 + time * 1.0, 5e-6) == pytest.approx(2e-6, rel=1e-3)


def test_settle_change_needs_whole_cycles_in_the_record():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(converter.BenchError, match="whole cycles"):
        converter.settle_change(time, 0 * time, 2.2e-6, np.array([0.1e-6, 2.1e-6]))


def mode_waves(gap):
    """4 MHz gate pulses with the NMOS gate falling gap ahead of each PMOS turn-on."""
    time = np.arange(0, 2e-6, 0.5e-9)
    phase = np.mod(time, 250e-9)
    gp = np.where(phase < 100e-9, 0.0, 3.3)
    gn = np.where((phase > 102e-9) & (phase < 250e-9 - gap), 3.3, 0.0)
    return {"time": time, "v(xdut.gp)": gp, "v(xdut.gn)": gn}


@pytest.mark.parametrize("gaps, expected", [((2e-9, 40e-9), (0.0, 1.0)), ((40e-9, 2e-9), (1.0, 0.0))])
def test_dcm_share_tells_the_zcd_turn_off_from_the_dead_time(gaps, expected):
    for gap, share in zip(gaps, expected):
        assert converter.dcm_share(mode_waves(gap), 0.3e-6, 1.9e-6, 3.3) == share


def test_dcm_share_without_a_turn_on_fails():
    waves = mode_waves(2e-9)
    waves["v(xdut.gp)"] = 3.3 + 0 * waves["time"]
    with pytest.raises(converter.BenchError, match="no PMOS turn-on"):
        converter.dcm_share(waves, 0.3e-6, 1.9e-6, 3.3)


def clocked_waves(skips):
    """A 4 MHz clock, high for the first 10 ns of each period, and skip high through the periods listed."""
    time = np.arange(0, 1e-6, 0.5e-9)
    phase = np.mod(time, 250e-9)
    period = (time // 250e-9).astype(int)
    return {"time": time, "v(xdut.clk)": np.where(phase < 10e-9, 3.3, 0.0),
            "v(xdut.skip)": np.where(np.isin(period, skips), 3.3, 0.0)}


@pytest.mark.parametrize("skips, share", [([], 0.0), ([1], 0.25), ([0, 2, 3], 0.75)])
def test_skipped_share_counts_the_clock_edges_under_skip(skips, share):
    assert converter.skipped_share(clocked_waves(skips), 0.0, 1e-6, 3.3) == pytest.approx(share)


def test_skipped_share_without_a_clock_edge_fails():
    waves = clocked_waves([])
    waves["v(xdut.clk)"] = 0 * waves["time"]
    with pytest.raises(converter.BenchError, match="no clock edge"):
        converter.skipped_share(waves, 0.0, 1e-6, 3.3)
