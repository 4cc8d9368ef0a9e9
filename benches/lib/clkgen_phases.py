#!/usr/bin/env python3
"""Figures of the clkgen bench from the waveforms that benches/clkgen.sp writes.

Every level is a fraction of the final supply, and edges are timed at half of it. At each phase
change the nfet overlap runs from the incoming nfet line's rise to the outgoing one's fall, and the
pfet overlap from the incoming pfet line's fall to the outgoing one's rise. The change's overlap is
the smaller of the two, so a gap reads as zero or less.
"""

import os
import sys

import numpy

COLUMNS = ["time", "v(vdd)", "v(clk)", "v(chop)", "v(ph1)", "v(ph1b)", "v(ph2)", "v(ph2b)", "vdd#branch",
           "v(vddstart)", "v(start_ph1)", "v(start_ph1b)", "v(start_ph2)", "v(start_ph2b)"]

# an edge further than this from its phase change counts as missing
MATCH_WINDOW = 50e-9
# a phase change must follow a rising clk edge by less than this
CLOCK_LATENCY = 20e-9
# the outputs are judged this long after chop falls
HOLD_SETTLE = 50e-9
OVERLAP_LIMIT_NS = 5
DUTY_TOLERANCE_PCT = 0.5
FREQUENCY_TOLERANCE = 1e-3


class MeasureError(Exception):
    pass


def read_waves(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
        rows = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if header != COLUMNS:
        raise MeasureError(f"{path}: columns {header}, expected {COLUMNS}")
    if rows.shape[0] < 100 or rows.shape[1] != len(COLUMNS):
        raise MeasureError(f"{path}: expected {len(COLUMNS)} columns and 100 rows or more, found {rows.shape}")
    if not numpy.all(numpy.isfinite(rows)) or not numpy.all(numpy.diff(rows[:, 0]) > 0):
        raise MeasureError(f"{path}: a value is not finite, or time does not rise")
    return {name: rows[:, k] for k, name in enumerate(COLUMNS)}


def crossings(time, wave, level, rising, start=0.0, stop=numpy.inf):
    """Interpolated times at which wave passes level in one direction, between start and stop."""
    above = wave > level
    k = numpy.nonzero(above[1:] != above[:-1])[0]
    k = k[above[k + 1] == rising]
    found = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
    return found[(found > start) & (found < stop)]


def nearest(times, target, what):
    if len(times) == 0 or numpy.min(numpy.abs(times - target)) > MATCH_WINDOW:
        raise MeasureError(f"the phase change at {target * 1e6:.4f} us has no {what} edge within "
                           f"{MATCH_WINDOW * 1e9:.0f} ns")
    return times[numpy.argmin(numpy.abs(times - target))]


def phase_changes(time, lines, level, start, stop):
    """Every phase change between start and stop, as (time, incoming phase, nfet overlap, pfet overlap)."""
    edges = {}
    for line in ("ph1", "ph1b", "ph2", "ph2b"):
        for rising in (True, False):
            edges[line, rising] = crossings(time, lines[line], level, rising, start, stop)
    changes = []
    for incoming, outgoing in ((1, 2), (2, 1)):
        for on in edges[f"ph{incoming}", True]:
            nfet_off = nearest(edges[f"ph{outgoing}", False], on, f"ph{outgoing} falling")
            pfet_on = nearest(edges[f"ph{incoming}b", False], on, f"ph{incoming}b falling")
            pfet_off = nearest(edges[f"ph{outgoing}b", True], on, f"ph{outgoing}b rising")
            changes.append((on, incoming, nfet_off - on, pfet_off - pfet_on))
    changes.sort()

    # each line must cross exactly once a change, in the right direction
    for incoming in (1, 2):
        count = sum(1 for change in changes if change[1] == incoming)
        outgoing = 3 - incoming
        for line, rising in ((f"ph{incoming}", True), (f"ph{outgoing}", False),
                             (f"ph{incoming}b", False), (f"ph{outgoing}b", True)):
            if len(edges[line, rising]) != count:
                raise MeasureError(f"{line} has {len(edges[line, rising])} {'rising' if rising else 'falling'} "
                                   f"edges between {start * 1e6:.3f} and {stop * 1e6:.3f} us "
                                   f"for {count} changes into phase {incoming}")
    for before, after in zip(changes, changes[1:]):
        if before[1] == after[1]:
            raise MeasureError(f"two changes into phase {after[1]} follow each other at {after[0] * 1e6:.4f} us")
    return changes


def follow_clock(changes, clock_edges, start, stop):
    """Checks that the changes between start and stop are exactly one a rising clk edge."""
    inside = [change[0] for change in changes if start < change[0] < stop]
    expected = clock_edges[(clock_edges > start) & (clock_edges < stop - CLOCK_LATENCY)]
    if len(inside) != len(expected):
        raise MeasureError(f"{len(inside)} phase changes for {len(expected)} rising clk edges between "
                           f"{start * 1e6:.3f} and {stop * 1e6:.3f} us")
    for when in inside:
        lag = when - clock_edges[clock_edges < when]
        if len(lag) == 0 or lag.min() > CLOCK_LATENCY:
            raise MeasureError(f"the phase change at {when * 1e6:.4f} us follows no rising clk edge "
                               f"within {CLOCK_LATENCY * 1e9:.0f} ns")


def holds_phase(waves, prefix, phase, start, stop):
    """True when one phase is fully on and the other fully off at every point between start and stop."""
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    supply = waves["v(vddstart)" if prefix else "v(vdd)"][inside]
    other = 3 - phase
    high = [waves[f"v({prefix}ph{phase})"], waves[f"v({prefix}ph{other}b)"]]
    low = [waves[f"v({prefix}ph{other})"], waves[f"v({prefix}ph{phase}b)"]]
    return (all(numpy.all(wave[inside] > 0.9 * supply) for wave in high)
            and all(numpy.all(wave[inside] < 0.1 * supply) for wave in low))


def edge_times(time, wave, supply, start, stop):
    """10 to 90% times of every edge of wave between start and stop."""
    times = []
    for rising in (True, False):
        first, last = (0.1, 0.9) if rising else (0.9, 0.1)
        begins = crossings(time, wave, first * supply, rising, start, stop)
        ends = crossings(time, wave, last * supply, rising, start, stop)
        for middle in crossings(time, wave, 0.5 * supply, rising, start, stop):
            before = begins[begins < middle]
            after = ends[ends > middle]
            if len(before) == 0 or len(after) == 0:
                raise MeasureError(f"an edge at {middle * 1e6:.4f} us does not reach 10% and 90% of the supply")
            times.append(after[0] - before[-1])
    return times


def figures(waves):
    time = waves["time"]
    supply = waves["v(vdd)"][-1]
    level = supply / 2
    errors = []
    results = {}

    chop_rises = crossings(time, waves["v(chop)"], level, True)
    chop_falls = crossings(time, waves["v(chop)"], level, False)
    if len(chop_rises) != 1 or len(chop_falls) != 1 or not chop_rises[0] < chop_falls[0]:
        raise MeasureError(f"chop must rise once and then fall once, found {len(chop_rises)} rising "
                           f"and {len(chop_falls)} falling edges")
    chop_rise, chop_fall = chop_rises[0], chop_falls[0]
    ramp_end = time[numpy.argmax(waves["v(vdd)"] >= 0.99 * supply)]
    clock_edges = crossings(time, waves["v(clk)"], level, True)
    if len(clock_edges) < 4:
        raise MeasureError("clk has fewer than four rising edges")
    clock_period = numpy.mean(numpy.diff(clock_edges))

    # the copy that chop runs
    lines = {line: waves[f"v({line})"] for line in ("ph1", "ph1b", "ph2", "ph2b")}
    changes = phase_changes(time, lines, level, chop_rise, time[-1])
    follow_clock(changes, clock_edges, chop_rise, chop_fall)
    if not waves["v(ph2)"][numpy.searchsorted(time, chop_fall) - 1] > level:
        raise MeasureError("chop fell in phase 1, so the return from phase 2 was not exercised")
    returns = [change for change in changes if change[0] > chop_fall]
    if len(returns) != 1 or returns[0][1] != 1:
        raise MeasureError(f"{len(returns)} phase changes after chop fell, expected one into phase 1")
    results["return_ns"] = (returns[0][0] - chop_fall) * 1e9

    # the copy that runs from power-up with chop high
    start_lines = {line: waves[f"v(start_{line})"] for line in ("ph1", "ph1b", "ph2", "ph2b")}
    start_changes = phase_changes(time, start_lines, level, ramp_end, time[-1])
    follow_clock(start_changes, clock_edges, ramp_end, time[-1])
    first_start = start_changes[0][0] if start_changes else time[-1]
    start_valid = any(holds_phase(waves, "start_", phase, ramp_end, first_start - MATCH_WINDOW) for phase in (1, 2))
    if not start_valid:
        errors.append("with chop high from power-up the phases were not complementary after the supply ramp")
    results["start_valid"] = int(start_valid)

    nfet = [change[2] * 1e9 for change in changes + start_changes]
    pfet = [change[3] * 1e9 for change in changes + start_changes]
    overlap = numpy.minimum(nfet, pfet)
    for change, value in zip(changes + start_changes, overlap):
        if not 0 < value < OVERLAP_LIMIT_NS:
            errors.append(f"the overlap at {change[0] * 1e6:.4f} us is {value:.3f} ns")
    results["overlap_min_ns"] = overlap.min()
    results["overlap_max_ns"] = overlap.max()
    results["overlap_nfet_min_ns"] = min(nfet)
    results["overlap_pfet_min_ns"] = min(pfet)
    results["changes"] = len(overlap)

    # duty and frequency over whole chop periods, from ph1's crossings
    rises = crossings(time, waves["v(ph1)"], level, True, chop_rise, chop_fall)
    falls = crossings(time, waves["v(ph1)"], level, False, chop_rise, time[-1])
    if len(rises) < 3:
        raise MeasureError(f"ph1 rose {len(rises)} times while chop was high, fewer than three")
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1]]
    periods = numpy.diff(rises)
    results["duty_pct"] = 100 * sum(highs) / sum(periods)
    results["fchop_mhz"] = 1e-6 / numpy.mean(periods)
    if abs(results["duty_pct"] - 50) > DUTY_TOLERANCE_PCT:
        errors.append(f"phase 1 lasts {results['duty_pct']:.3f}% of the chop period")
    if abs(numpy.mean(periods) / (2 * clock_period) - 1) > FREQUENCY_TOLERANCE:
        errors.append(f"the chop period is {numpy.mean(periods) / clock_period:.4f} clk periods, not 2")

    # supply current over the same whole periods
    inside = (time >= rises[0]) & (time <= rises[-1])
    current = -numpy.trapezoid(waves["vdd#branch"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    results["i_avg_ua"] = current * 1e6

    results["edge_max_ns"] = 1e9 * max(max(edge_times(time, waves[f"v({line})"], supply, chop_rise, time[-1]))
                                       for line in ("ph1", "ph1b", "ph2", "ph2b"))

    # phase 1 from the supply ramp on, and again once chop falls, with clk running
    for start, stop in ((ramp_end, chop_rise), (chop_fall + HOLD_SETTLE, time[-1])):
        if numpy.count_nonzero((clock_edges > start) & (clock_edges < stop)) < 2:
            raise MeasureError(f"clk has fewer than two rising edges between {start * 1e6:.3f} and "
                               f"{stop * 1e6:.3f} us, so a hold there proves nothing")
    ramp = time <= chop_rise
    powerup = (holds_phase(waves, "", 1, ramp_end, chop_rise)
               and numpy.all(waves["v(ph2)"][ramp] < 0.1 * supply))
    held = holds_phase(waves, "", 1, chop_fall + HOLD_SETTLE, time[-1])
    results["powerup_ph1"] = int(powerup)
    results["held_ph1"] = int(held)
    if not powerup:
        errors.append("phase 1 was not held from the supply ramp on while chop was low")
    if not held:
        errors.append("phase 1 was not held with clk running after chop fell")
    return results, errors


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("usage: SIGNOFF_DIR=FOLDER clkgen_phases.py")
    try:
        results, errors = figures(read_waves(os.path.join(folder, "clkgen_phases.txt")))
    except MeasureError as error:
        print(f"Error: clkgen: {error}")
        sys.exit(1)
    for name in ("overlap_min_ns", "overlap_max_ns", "overlap_nfet_min_ns", "overlap_pfet_min_ns", "duty_pct",
                 "fchop_mhz", "held_ph1", "powerup_ph1", "start_valid", "return_ns", "edge_max_ns", "i_avg_ua",
                 "changes"):
        value = results[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for error in errors:
        print(f"Error: clkgen: {error}")
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
