"""Waveform measurements of the converter benches."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or record that can't give the figure asked of it."""


def read_waves(path, needed=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} values where {len(names)} columns are named")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    waves = {name.lower(): data[:, column] for column, name in enumerate(names)}
    if missing := [name for name in needed if name.lower() not in waves]:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    return waves


def read_raw(path):
    """Vectors of a real binary ngspice raw file, by name, as written by `write` with filetype=binary."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path}: no binary section")
    fields, names = {}, []
    lines = data[:marker].decode(errors="replace").split("\n")
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [words.split()[1] for words in lines[number + 1:] if len(words.split()) >= 3]
            break
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise WaveError(f"{path}: complex data")
    if len(names) != count:
        raise WaveError(f"{path}: {len(names)} variables named where {count} are counted")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points or points < 1:
        raise WaveError(f"{path}: {values.size} values where {count} x {points} are expected")
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{path}: a value is not finite")
    table = values.reshape(points, count)
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Interpolated times at which value crosses level, on rising or falling edges."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[starts]) / (value[starts + 1] - value[starts])
    return time[starts] + share * (time[starts + 1] - time[starts])


def frequency(time, value, level, edge="rise", start=0.0):
    """Mean frequency over the whole periods between the first and last edge after start."""
    edges = crossings(time, value, level, edge)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise WaveError(f"only {len(edges)} {edge} edges through {level:g} after {start:g} s: no frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def whole_cycles(time, value, level, start, stop, edge="rise"):
    """The window from the first to the last edge between start and stop."""
    edges = crossings(time, value, level, edge)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise WaveError(f"no whole cycle between {start:g} and {stop:g} s")
    return edges[0], edges[-1]


def average(time, value, start, stop):
    """Time average over [start, stop], with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def efficiency(time, inputs, outputs, start, stop, stored=0.0):
    """Output power over input power in percent; inputs and outputs are lists of (voltage, current into the load or out of the source).

    stored is the power that went into the filter's capacitors and inductors over the window
    (storage_rate); it is taken off the input, because in steady state it would not be drawn.
    """
    power_in = sum(average(time, volts * amps, start, stop) for volts, amps in inputs)
    power_out = sum(average(time, volts * amps, start, stop) for volts, amps in outputs)
    if power_in <= 0:
        raise WaveError(f"input power {power_in:g} W is not positive")
    if power_in - stored <= 0:
        raise WaveError(f"input power {power_in:g} W less {stored:g} W stored is not positive")
    return 100 * power_out / (power_in - stored)


def storage_rate(time, stores, start, stop):
    """Mean power into stored energy from start to stop: (C, voltage) or (L, current) pairs, read at both ends.

    Taken between two like points of the switching cycle, the ripple drops out, and what is left is
    the slow swing of the output filter that a window of a few cycles would count as loss or as gain.
    """
    if not stop > start:
        raise WaveError(f"a window from {start:g} to {stop:g} s holds no time")
    energy = 0.0
    for value, wave in stores:
        first, last = np.interp([start, stop], time, wave)
        energy += 0.5 * value * (last ** 2 - first ** 2)
    return energy / (stop - start)


def deviation(time, value, start, stop, reference):
    """Largest distance of value from reference inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise WaveError(f"no point between {start:g} and {stop:g} s")
    return float(np.max(np.abs(value[inside] - reference)))


def recovery(time, value, start, target, band):
    """Time after start at which value enters target +- band for good. The record must end inside the band."""
    after = time >= start
    outside = np.abs(value[after] - target) > band
    if outside[-1]:
        raise WaveError(f"still outside {target:g} +- {band:g} at the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[after][last + 1] - start)


def window_means(time, value, start, stop, span):
    """Means of value over consecutive windows of span from start, and the end of each window."""
    count = int((stop - start) / span + 1e-9)
    if count < 1:
        raise WaveError(f"no window of {span:g} s between {start:g} and {stop:g} s")
    ends = start + span * np.arange(1, count + 1)
    return np.array([average(time, value, end - span, end) for end in ends]), ends


def largest_fall(values):
    """Largest drop of a sequence below the highest value before it, zero for one that never falls."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise WaveError("no finite values to find a fall in")
    return float(np.max(np.maximum.accumulate(values) - values))


def reverse_peak(current):
    """Largest current against the forward direction, as a magnitude, zero if there is none."""
    return max(0.0, -float(np.min(current)))


def worst(figures, larger_is_worse=True):
    """The (name, value) that is worst among named figures."""
    if not figures:
        raise WaveError("no figure to pick a worst from")
    if any(not math.isfinite(value) for value in figures.values()):
        raise WaveError("a figure is not finite")
    pick = max if larger_is_worse else min
    name = pick(figures, key=figures.get)
    return name, figures[name]


def settling(time, value, stop, window):
    """Change of the mean between the two windows that end at stop."""
    return average(time, value, stop - window, stop) - average(time, value, stop - 2 * window, stop - window)


def time_below(time, value, level, starts, span):
    """Longest stretch that value spends below level within span after each start, one stretch an edge."""
    if len(starts) == 0:
        raise WaveError("no edge to measure a stretch after")
    longest = 0.0
    for start in starts:
        if start + span > time[-1]:
            raise WaveError(f"an edge at {start:g} s leaves less than {span:g} s of record")
        falls = crossings(time, value, level, "fall")
        falls = falls[(falls >= start) & (falls <= start + span)]
        if len(falls) == 0:
            continue
        rises = crossings(time, value, level, "rise")
        rises = rises[rises > falls[0]]
        if len(rises) == 0:
            raise WaveError(f"value stays below {level:g} to the end of the record after {falls[0]:g} s")
        longest = max(longest, float(rises[0] - falls[0]))
    return longest


def point_shares(time, states, start, stop):
    """Time points per second between start and stop, and the share of them in each named state.

    states maps a name to a boolean array over the record; every point in the window must be in exactly one.
    """
    inside = (time >= start) & (time <= stop)
    if not stop > start or inside.sum() < 2:
        raise WaveError(f"no points between {start:g} and {stop:g} s")
    if not states:
        raise WaveError("no state to share the points among")
    counts = np.zeros(inside.sum(), dtype=int)
    for flags in states.values():
        counts += flags[inside].astype(int)
    if np.any(counts != 1):
        raise WaveError(f"{int(np.sum(counts != 1))} points fall in no state or in more than one")
    shares = {name: float(flags[inside].sum()) / inside.sum() for name, flags in states.items()}
    return inside.sum() / (stop - start), shares


def ring_peak(time, value, offs, ons, delay):
    """Largest magnitude of value from delay after each off edge to the first on edge after it.

    Off edges with no on edge after them, or whose on edge comes before the delay ends, are skipped;
    none left is an error.
    """
    peak, windows = 0.0, 0
    for off in offs:
        later = ons[ons > off]
        if len(later) == 0 or later[0] <= off + delay:
            continue
        inside = (time >= off + delay) & (time <= later[0])
        if not inside.any():
            raise WaveError(f"no point between {off + delay:g} and {later[0]:g} s")
        peak = max(peak, float(np.max(np.abs(value[inside]))))
        windows += 1
    if not windows:
        raise WaveError(f"no off edge is followed by an on edge later than {delay:g} s")
    return peak
