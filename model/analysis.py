#!/usr/bin/env python3
"""Figures of the behavioural model's records: the bandwidth of a step record and the THD of a sine.

A record is the file that model/hb_model_tb.sv writes: one line "time_s vout_minus_ref" a sample,
evenly spaced, the time counted from the start of the record.

bandwidth() treats a step record as the step response sampled every T. Its differences are the
impulse response of the sampled channel, h[n] = y[n] - y[n-1] with y[-1] the output before the step,
so H(f) = sum h[n] exp(-j 2 pi f n T) / amplitude. The DC gain is H(0), and the -3 dB frequency is
where |H| first falls to |H(0)|/sqrt(2), found on a log grid and refined by bisection.

thd() takes a record of a whole number of periods of f0, removes the mean and reads the amplitudes
of f0 and of its harmonics 2..10 from the DFT, rectangular window: a coherent record puts each of
them in one bin.
"""

import math
import sys

import numpy


class AnalysisError(Exception):
    pass


def read_record(path):
    """(time, y) of a record file, as numpy arrays; raises AnalysisError on anything but a clean record."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise AnalysisError(f"{path}: cannot read the record: {error}") from None
    time, value = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise AnalysisError(f"{path}:{number}: expected 'time value', found {line!r}")
        try:
            t, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise AnalysisError(f"{path}:{number}: not a number: {line!r}") from None
        if not (math.isfinite(t) and math.isfinite(y)):
            raise AnalysisError(f"{path}:{number}: not finite: {line!r}")
        time.append(t)
        value.append(y)
    if len(time) < 2:
        raise AnalysisError(f"{path}: {len(time)} samples, a record needs two or more")
    time = numpy.array(time)
    value = numpy.array(value)
    if not numpy.all(numpy.diff(time) > 0):
        number = int(numpy.nonzero(numpy.diff(time) <= 0)[0][0]) + 2
        raise AnalysisError(f"{path}:{number}: the time does not increase")
    return time, value


def sample_step(time):
    """The record's sampling step; raises unless the samples are evenly spaced."""
    steps = numpy.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > 1e-6 * step:
        raise AnalysisError("the record's samples are not evenly spaced")
    return step


def response(h, step, amplitude, frequency):
    """H(f) of the impulse response h at the frequencies given."""
    n = numpy.arange(len(h))
    frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
    result = numpy.empty(len(frequency), dtype=complex)
    # a few frequencies at a time, so that long records stay small in memory
    for first in range(0, len(frequency), 64):
        part = frequency[first:first + 64]
        result[first:first + 64] = numpy.exp(-2j * math.pi * numpy.outer(part, n) * step) @ h / amplitude
    return result


def bandwidth(time, y, amplitude, before=0.0):
    """(dc_gain, f3db_hz) of a step record of a step from 0 to amplitude at the record's start.

    before is the output before the step. Raises AnalysisError when the record has not settled (its
    last 10% still moves by more than 1e-4 of its final value) or when |H| does not fall 3 dB below
    a quarter of the Nyquist frequency.
    """
    time = numpy.asarray(time, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if len(time) != len(y) or len(y) < 20:
        raise AnalysisError(f"a step record needs 20 samples or more and one time a sample, found {len(time)} and {len(y)}")
    if amplitude == 0:
        raise AnalysisError("the step's amplitude is zero")
    step = sample_step(time)
    final = y[-1]
    tail = y[len(y) - max(2, len(y) // 10):]
    if final == 0 or numpy.max(numpy.abs(tail - final)) > 1e-4 * abs(final):
        raise AnalysisError(f"the step record has not settled: its last 10% moves by {numpy.max(numpy.abs(tail - final)):.3g} "
                            f"against a final value of {final:.6g}")
    h = numpy.diff(y, prepend=before)
    dc_gain = float(numpy.real(response(h, step, amplitude, 0.0)[0]))
    target = abs(dc_gain) / math.sqrt(2)
    ceiling = 1 / (2 * step) / 4
    floor = ceiling * 1e-6
    grid = numpy.geomspace(floor, ceiling, 727)
    crossing = None
    # up the grid a few points at a time, to the first point 3 dB down
    for first in range(0, len(grid), 32):
        magnitude = numpy.abs(response(h, step, amplitude, grid[first:first + 32]))
        if first == 0 and magnitude[0] < target:
            raise AnalysisError(f"|H| is already 3 dB down at {floor:.3g} Hz, the bottom of the search")
        below = numpy.nonzero(magnitude < target)[0]
        if len(below):
            crossing = first + below[0]
            break
    if crossing is None:
        raise AnalysisError(f"|H| does not fall 3 dB below a quarter of the Nyquist frequency, {ceiling:.4g} Hz")
    low, high = grid[crossing - 1], grid[crossing]
    while high - low > 1e-10 * high:
        middle = math.sqrt(low * high)
        if abs(response(h, step, amplitude, middle)[0]) < target:
            high = middle
        else:
            low = middle
    return dc_gain, math.sqrt(low * high)


def thd(time, y, f0, harmonics=range(2, 11)):
    """(thd_dbc, [(k, frequency, dBc), ...]) of a record of a whole number of periods of f0.

    Raises AnalysisError when the record is not a whole number of periods within 1e-6 of a period,
    or when the highest harmonic does not lie below the Nyquist frequency.
    """
    time = numpy.asarray(time, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if len(time) != len(y) or len(y) < 4:
        raise AnalysisError(f"a sine record needs 4 samples or more and one time a sample, found {len(time)} and {len(y)}")
    if f0 <= 0:
        raise AnalysisError(f"the fundamental {f0} Hz is not positive")
    harmonics = list(harmonics)
    step = sample_step(time)
    periods = len(y) * step * f0
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6:
        raise AnalysisError(f"the record holds {periods:.9g} periods of {f0:g} Hz, not a whole number")
    nyquist = 1 / (2 * step)
    if max(harmonics) * f0 >= nyquist:
        raise AnalysisError(f"harmonic {max(harmonics)} of {f0:g} Hz does not lie below the Nyquist frequency, {nyquist:.4g} Hz")
    spectrum = numpy.abs(numpy.fft.rfft(y - numpy.mean(y)))
    fundamental = spectrum[whole]
    if fundamental == 0:
        raise AnalysisError(f"the record has no component at {f0:g} Hz")
    rows = []
    power = 0.0
    for k in harmonics:
        ratio = spectrum[k * whole] / fundamental
        power += ratio ** 2
        rows.append((k, k * f0, 20 * math.log10(ratio) if ratio > 0 else -math.inf))
    return (10 * math.log10(power) if power > 0 else -math.inf), rows


def main():
    arguments = sys.argv[1:]
    try:
        if len(arguments) == 3 and arguments[0] == "bandwidth":
            dc_gain, f3db = bandwidth(*read_record(arguments[1]), float(arguments[2]))
            print(f"dc_gain = {dc_gain:.6f}")
            print(f"f3db_khz = {f3db / 1e3:.4f}")
        elif len(arguments) == 3 and arguments[0] == "thd":
            total, rows = thd(*read_record(arguments[1]), float(arguments[2]))
            for k, frequency, level in rows:
                print(f"h{k} = {level:.2f} dBc at {frequency:g} Hz")
            print(f"thd_dbc = {total:.2f}")
        else:
            sys.exit("usage: analysis.py bandwidth RECORD AMPLITUDE | thd RECORD F0")
    except AnalysisError as error:
        print(f"Error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
