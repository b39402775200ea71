# ============================================================================
# waveform.py : waveform reading, clocked sampling and spectra
# ============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array} plus 'time'.

    wrdata writes a time column before every vector; all of them must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, not {2 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: the time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {"time": time, **{name: data[:, 2 * index + 1] for index, name in enumerate(names)}}


def crossings(time, value, level, edge):
    """Times where value crosses level on a rising or falling edge, interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if edge == "rise" else index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def clock_edges(time, clock, edge, name="the clock"):
    """Edges of a logic signal at half its swing; fails on one that never toggles."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < 0.5:
        raise MeasureError(f"{name} swings only {high - low:.3f} V")
    return crossings(time, clock, (low + high) / 2, edge)


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if at.size == 0:
        raise MeasureError("no sampling instants")
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(at, time, value)


def end_of_phase1(time, clock, lead=10e-9):
    """Instants just before each falling clock edge, where the output is held."""
    return clock_edges(time, clock, "fall") - lead


def last(samples, count):
    samples = np.asarray(samples, dtype=float)
    if samples.size < count:
        raise MeasureError(f"the record holds {samples.size} samples, fewer than the {count} needed")
    return samples[-count:]


def tone(samples, cycles):
    """Complex amplitude of a tone of a whole number of cycles in the record."""
    samples = np.asarray(samples, dtype=float)
    n = samples.size
    if not 0 < cycles < n / 2 or cycles != int(cycles):
        raise MeasureError(f"{cycles} cycles is no bin of a {n}-sample record")
    return 2 * np.fft.rfft(samples)[int(cycles)] / n


def tones_fit(samples, frequencies):
    """Complex amplitudes of tones at known frequencies (cycles a sample), by least squares.

    The fit also takes a constant, so no whole period of the lowest tone is needed.
    """
    samples = np.asarray(samples, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if samples.size < 2 * frequencies.size + 1:
        raise MeasureError(f"{samples.size} samples cannot fit {frequencies.size} tones")
    if np.any(frequencies <= 0) or np.any(frequencies >= 0.5):
        raise MeasureError("a tone lies at zero or at or above half the sample rate")
    n = np.arange(samples.size)
    phase = 2 * math.pi * np.outer(n, frequencies)
    basis = np.column_stack([np.ones(samples.size), np.cos(phase), np.sin(phase)])
    if np.linalg.cond(basis) > 20:
        raise MeasureError("the tones cannot be told apart in this many samples")
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    count = frequencies.size
    return solution[1:1 + count] - 1j * solution[1 + count:]


def thd_db(samples, cycles, harmonics=range(2, 10)):
    """Harmonic distortion of a coherent tone, folding harmonics above Nyquist."""
    samples = np.asarray(samples, dtype=float)
    n = samples.size
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / n
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("the record holds no fundamental")
    power = 0.0
    for order in harmonics:
        index = (order * cycles) % n
        index = min(index, n - index)
        if index in (0, cycles) or (n % 2 == 0 and index == n // 2):
            raise MeasureError(f"harmonic {order} lands on bin {index}, which cannot be separated")
        power += spectrum[index] ** 2
    return 10 * math.log10(power / fundamental ** 2)


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def report(name, measure, record, errors=()):
    """Measure one record of the run folder, print its figures; 1 on any failure."""
    try:
        figures = measure(run_folder() / record)
    except (MeasureError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        figure(key, value)
    return 0
