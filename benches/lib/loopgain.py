#!/usr/bin/env python3
"""Phase margins of the loops that benches/loop.sp opens with Tian probes.

At each break the probe's voltage source runs from the driving side L to the loaded side R
(v(R) - v(L) = V), and its current source drives node R from ground. The voltage run gives
Tv = -v(L)/v(R). The current run gives the current leaving the driving side, iL = -i(vprobe),
and Ti = -iL/(iL + 1). The return ratio is T = (Tv Ti - 1)/(Tv + Ti + 2), which is positive
at DC for negative feedback, so PM = 180 + phase(T) at the first unity crossing, with the
phase followed continuously from DC.
"""

import math
import os
import sys

import numpy


class MeasureError(Exception):
    pass


def read_columns(path, vectors):
    """Frequencies and complex vectors from an ngspice wrdata file of `vectors` complex columns."""
    try:
        rows = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 3 * vectors:
        raise MeasureError(f"{path}: expected {3 * vectors} columns and two rows or more, found {rows.shape}")
    frequency = rows[:, 0]
    if not numpy.all(numpy.diff(frequency) > 0) or not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path}: frequencies do not rise, or a value is not finite")
    return frequency, [rows[:, 3 * k + 1] + 1j * rows[:, 3 * k + 2] for k in range(vectors)]


def return_ratio(v_loaded, v_driving, i_probe):
    """Tian's return ratio from the voltage run's two node voltages and the current run's probe current."""
    voltage_ratio = -v_driving / v_loaded
    i_driving = -i_probe
    current_ratio = -i_driving / (i_driving + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, ratio):
    """(phase margin in degrees, unity-gain frequency in Hz) of a return ratio."""
    magnitude = numpy.abs(ratio)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))
    if abs(phase[0]) > 30:
        raise MeasureError(f"the loop's phase at {frequency[0]:g} Hz is {phase[0]:.0f} deg, not near 0: "
                           "positive feedback or a reversed probe")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, below unity")
    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below unity in the swept range")
    k = below[0]
    # interpolate on log frequency and log magnitude
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + crossing_phase, math.exp(log_f)


def loop_figures(folder, name):
    frequency, (v_loaded, v_driving) = read_columns(os.path.join(folder, f"loop_{name}_v.txt"), 2)
    frequency_i, (i_probe,) = read_columns(os.path.join(folder, f"loop_{name}_i.txt"), 1)
    if len(frequency_i) != len(frequency) or not numpy.allclose(frequency, frequency_i):
        raise MeasureError(f"the two runs of loop {name} have different frequencies")
    return phase_margin(frequency, return_ratio(v_loaded, v_driving, i_probe))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    arguments = sys.argv[1:]
    single = arguments[:1] == ["--single"]
    names = arguments[1:] if single else arguments
    if not folder or not names or (single and len(names) != 1):
        sys.exit("usage: SIGNOFF_DIR=FOLDER loopgain.py LOOP [LOOP ...] | --single LOOP")
    failed = False
    for name in names:
        try:
            margin, unity = loop_figures(folder, name)
        except MeasureError as error:
            print(f"Error: loop {name}: {error}")
            failed = True
            continue
        label = "" if single else f"_{name}"
        print(f"pm{label}_deg = {margin:.2f}")
        print(f"ugf{label}_mhz = {unity / 1e6:.4f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
