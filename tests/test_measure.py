from pathlib import Path

import numpy as np
import pytest

from scripts import measure

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def sawtooth():
    return measure.read_waves(CASES / "sawtooth_4mhz.txt", ["v(ramp)"])


# frequency

def test_sawtooth_frequency_is_4mhz(sawtooth):
    fsw = measure.frequency(sawtooth["time"], sawtooth["v(ramp)"], 1.0, "rise")
    assert fsw == pytest.approx(4.0e6, rel=1e-3)


def test_reset_edges_give_the_same_frequency(sawtooth):
    fsw = measure.frequency(sawtooth["time"], sawtooth["v(ramp)"], 1.4, "fall")
    assert fsw == pytest.approx(4.0e6, rel=1e-3)


def test_rising_and_falling_edges_are_told_apart(sawtooth):
    rise = measure.crossings(sawtooth["time"], sawtooth["v(ramp)"], 1.0, "rise")
    fall = measure.crossings(sawtooth["time"], sawtooth["v(ramp)"], 1.0, "fall")
    # 120 ns into the ramp it rises through 1.0 V, and 245 ns in the reset takes it down
    assert rise[0] == pytest.approx(120e-9, abs=1e-10)
    assert fall[0] == pytest.approx(245e-9, abs=1e-10)


def test_too_few_edges_give_no_frequency(sawtooth):
    with pytest.raises(measure.WaveError, match="edges"):
        measure.frequency(sawtooth["time"], sawtooth["v(ramp)"], 2.0, "rise")


# efficiency

def test_square_wave_efficiency():
    waves = measure.read_waves(CASES / "square_efficiency.txt", ["v(pvin)", "i(vin)", "v(vout)", "i(load)"])
    time = waves["time"]
    start, stop = 0.0, 2.5e-6
    value = measure.efficiency(time, [(waves["v(pvin)"], waves["i(vin)"])], [(waves["v(vout)"], waves["i(load)"])], start, stop)
    # 0.12 W out of 3.3 V x 0.1 A x 0.4
    assert value == pytest.approx(100 * 0.12 / 0.132, rel=2e-3)


def test_efficiency_needs_input_power():
    time = np.linspace(0, 1e-6, 11)
    zero = np.zeros_like(time)
    with pytest.raises(measure.WaveError, match="input power"):
        measure.efficiency(time, [(zero, zero)], [(zero + 1.2, zero + 0.1)], 0, 1e-6)


def test_efficiency_takes_the_stored_power_off_the_input():
    # 1 W in and 0.8 W out, while 0.1 W charges the filter: 0.8 / 0.9
    time = np.linspace(0, 1e-6, 11)
    one = np.ones_like(time)
    value = measure.efficiency(time, [(one, one)], [(one, one * 0.8)], 0, 1e-6, stored=0.1)
    assert value == pytest.approx(100 * 0.8 / 0.9)
    assert measure.efficiency(time, [(one, one)], [(one, one * 0.8)], 0, 1e-6, stored=-0.1) == pytest.approx(100 * 0.8 / 1.1)
    with pytest.raises(measure.WaveError, match="stored"):
        measure.efficiency(time, [(one, one)], [(one, one * 0.8)], 0, 1e-6, stored=1.0)


def test_storage_rate_of_a_charging_capacitor_and_a_falling_inductor_current():
    # 2.2 uF from 1.2 to 1.201 V and 1 uH from 0.1 to 0.098 A over 2 us
    time = np.linspace(0, 2e-6, 21)
    volts = np.linspace(1.2, 1.201, 21)
    amps = np.linspace(0.1, 0.098, 21)
    expected = (0.5 * 2.2e-6 * (1.201 ** 2 - 1.2 ** 2) + 0.5 * 1e-6 * (0.098 ** 2 - 0.1 ** 2)) / 2e-6
    assert measure.storage_rate(time, [(2.2e-6, volts), (1e-6, amps)], 0, 2e-6) == pytest.approx(expected)
    assert measure.storage_rate(time, [(2.2e-6, volts[::-1])], 0, 2e-6) < 0


def test_storage_rate_needs_a_window():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.WaveError, match="no time"):
        measure.storage_rate(time, [(1e-6, time)], 1e-6, 1e-6)


def test_whole_cycles_start_and_end_on_rising_edges(sawtooth):
    start, stop = measure.whole_cycles(sawtooth["time"], sawtooth["v(ramp)"], 1.0, 0.0, 2.5e-6)
    assert start == pytest.approx(120e-9, abs=1e-10)
    assert stop == pytest.approx(120e-9 + 9 * 250e-9, abs=1e-10)


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert measure.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_average_outside_the_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.WaveError, match="outside"):
        measure.average(time, time, 0.5, 1.5)


# load step

def test_undershoot_and_recovery():
    time = np.linspace(0, 30e-6, 30001)
    vout = np.where(time < 10e-6, 1.2, 1.19 - 0.04 * np.exp(-(time - 10e-6) / 2e-6))
    assert measure.deviation(time, vout, 10e-6, 30e-6, 1.2) * 1e3 == pytest.approx(50, abs=0.1)
    # 1.19 - 0.04 exp(-t / 2 us) enters 1.19 +- 0.012 at t = 2 us x ln(0.04 / 0.012)
    assert measure.recovery(time, vout, 10e-6, 1.19, 0.012) == pytest.approx(2e-6 * np.log(0.04 / 0.012), rel=1e-3)


def test_overshoot_counts_as_deviation():
    time = np.linspace(0, 1, 101)
    vout = 1.2 + 0.03 * np.sin(np.pi * time)
    assert measure.deviation(time, vout, 0, 1, 1.2) == pytest.approx(0.03, rel=1e-3)


def test_no_recovery_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.WaveError, match="still outside"):
        measure.recovery(time, 1.0 + time, 0.0, 1.0, 0.1)


# worst-case picks

def test_reverse_peak_is_a_magnitude():
    assert measure.reverse_peak(np.array([0.05, -0.012, 0.02])) == pytest.approx(0.012)
    assert measure.reverse_peak(np.array([0.05, 0.001])) == 0.0


@pytest.mark.parametrize("figures, expected", [
    ({"pmos": 3.9, "nmos": 3.6}, ("pmos", 3.9)),
    ({"nmos": 3.6, "pmos": 3.9}, ("pmos", 3.9)),
])
def test_worst_picks_the_largest_in_either_order(figures, expected):
    assert measure.worst(figures) == expected


@pytest.mark.parametrize("figures, expected", [
    ({"slow": 4.1, "fast": 2.2}, ("fast", 2.2)),
    ({"fast": 2.2, "slow": 4.1}, ("fast", 2.2)),
])
def test_worst_picks_the_smallest_in_either_order(figures, expected):
    assert measure.worst(figures, larger_is_worse=False) == expected


def test_worst_refuses_nan():
    with pytest.raises(measure.WaveError, match="finite"):
        measure.worst({"a": 1.0, "b": float("nan")})


# broken input

@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "not a number"),
    ("truncated.txt", "values where"),
    ("absent.txt", "no such waveform file"),
])
def test_broken_records_fail(name, message):
    with pytest.raises(measure.WaveError, match=message):
        measure.read_waves(CASES / name)


def test_missing_column_fails():
    with pytest.raises(measure.WaveError, match="no column v\\(sw\\)"):
        measure.read_waves(CASES / "sawtooth_4mhz.txt", ["v(sw)"])


def test_whole_cycles_on_falling_edges(sawtooth):
    start, stop = measure.whole_cycles(sawtooth["time"], sawtooth["v(ramp)"], 1.0, 0.0, 2.5e-6, "fall")
    assert start == pytest.approx(245e-9, abs=1e-10)
    assert stop == pytest.approx(245e-9 + 9 * 250e-9, abs=1e-10)


# raw files

def test_raw_file_gives_its_vectors():
    vectors = measure.read_raw(CASES / "operating_point.raw")
    assert list(vectors) == ["time", "v(vout)", "v(xdut.vc)", "i(vil)"]
    assert vectors["v(xdut.vc)"][0] == 0.85 and vectors["i(vil)"][1] == 0.11


@pytest.mark.parametrize("name, message", [
    ("short.raw", "values where"),
    ("garbled.txt", "no binary section"),
    ("absent.raw", "no such raw file"),
])
def test_broken_raw_files_fail(name, message):
    with pytest.raises(measure.WaveError, match=message):
        measure.read_raw(CASES / name)


# undershoot after an edge, points by state, ring peak

def dips(widths, starts, step=0.01e-9, stop=300e-9):
    """-1 V dips of the given widths, each 2 ns after its start, on a 0 V line."""
    time = np.arange(0, stop, step)
    value = 0 * time
    for start, width in zip(starts, widths):
        value[(time >= start + 2e-9) & (time < start + 2e-9 + width)] = -1.0
    return time, value


@pytest.mark.parametrize("widths", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_time_below_takes_the_longest_dip_in_both_orders(widths):
    time, value = dips(widths, [50e-9, 150e-9])
    below = measure.time_below(time, value, -0.5, np.array([50e-9, 150e-9]), 10e-9)
    assert below == pytest.approx(3e-9, abs=0.05e-9)


def test_time_below_ignores_a_dip_outside_the_span():
    time, value = dips([1e-9, 3e-9], [50e-9, 150e-9])
    assert measure.time_below(time, value, -0.5, np.array([50e-9]), 10e-9) == pytest.approx(1e-9, abs=0.05e-9)
    assert measure.time_below(time, value, -0.5, np.array([100e-9]), 10e-9) == 0.0


def test_time_below_without_edges_or_return_fails():
    time, value = dips([1e-9], [50e-9])
    with pytest.raises(measure.WaveError, match="no edge"):
        measure.time_below(time, value, -0.5, np.array([]), 10e-9)
    value[time > 52e-9] = -1.0
    with pytest.raises(measure.WaveError, match="stays below"):
        measure.time_below(time, value, -0.5, np.array([50e-9]), 10e-9)


def test_point_shares_count_points_not_time():
    # 10 points in the first 100 ns, 30 points in the next 100 ns
    time = np.concatenate((np.linspace(0, 99e-9, 10), np.linspace(100e-9, 199e-9, 30)))
    first = time < 100e-9
    rate, shares = measure.point_shares(time, {"pmos": first, "off": ~first}, 0, 199e-9)
    assert rate == pytest.approx(40 / 199e-9)
    assert shares == {"pmos": pytest.approx(0.25), "off": pytest.approx(0.75)}


def test_point_shares_need_one_state_a_point():
    time = np.linspace(0, 1e-6, 100)
    flags = time < 0.5e-6
    with pytest.raises(measure.WaveError, match="more than one"):
        measure.point_shares(time, {"a": flags, "b": flags | (time > 0.4e-6)}, 0, 1e-6)
    with pytest.raises(measure.WaveError, match="no points"):
        measure.point_shares(time, {"a": flags}, 2e-6, 3e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_peak_starts_after_the_delay(sign):
    time = np.arange(0, 250e-9, 0.05e-9)
    # a decay from 1.5 V at 20 ns with 10 ns, read from 30 ns later
    ring = np.where(time > 20e-9, sign * 1.5 * np.exp(-(time - 20e-9) / 10e-9), 0)
    peak = measure.ring_peak(time, ring, np.array([20e-9]), np.array([5e-9, 240e-9]), 30e-9)
    assert peak == pytest.approx(1.5 * np.exp(-3), rel=1e-3)


def test_ring_peak_without_a_window_fails():
    time = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(measure.WaveError, match="no off edge"):
        measure.ring_peak(time, 0 * time, np.array([20e-9]), np.array([40e-9]), 30e-9)


def test_window_means_of_a_ramp_are_its_midpoints():
    time = np.linspace(0, 4e-6, 4001)
    means, ends = measure.window_means(time, 2e5 * time, 0.0, 4e-6, 1e-6)
    assert ends == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6])
    assert means == pytest.approx([0.1, 0.3, 0.5, 0.7], abs=1e-6)


def test_window_means_need_one_whole_window():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.WaveError, match="no window"):
        measure.window_means(time, time, 0.0, 0.5e-6, 1e-6)


@pytest.mark.parametrize("values, fall", [([0.1, 0.5, 0.3, 0.6], 0.2), ([0.6, 0.3, 0.5, 0.1], 0.5),
                                          ([0.1, 0.2, 0.3], 0.0)])
def test_largest_fall_is_taken_from_the_highest_before(values, fall):
    assert measure.largest_fall(values) == pytest.approx(fall)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_largest_fall_of_nothing_fails(values):
    with pytest.raises(measure.WaveError, match="no finite values"):
        measure.largest_fall(values)
