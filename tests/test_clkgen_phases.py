import os
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))
import clkgen_phases  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "lib", "clkgen_phases.py")
SUPPLY = 1.8
STOP = 18e-6
EDGE = 0.5e-9


def pwl(points, time):
    """Piecewise-linear wave through (time, value) points, held flat outside them."""
    times, values = zip(*sorted(points))
    return numpy.interp(time, times, values)


def step_points(toggles, first, edge=EDGE):
    """0/1 points of a line that starts at first and flips at each toggle time."""
    points, level = [(0.0, first)], first
    for when in toggles:
        points += [(when, level), (when + edge, 1 - level)]
        level = 1 - level
    return points


def clock_edges(duty):
    rising = numpy.arange(100e-9, STOP, 500e-9)
    return rising, rising + duty * 500e-9


def phase_lines(changes, overlap, pfet_overlap):
    """Phase lines, starting in phase 1, from the times at which each change starts.

    The incoming nfet line leads the outgoing one by overlap, and the pfet lines do the same by pfet_overlap.
    """
    into_two, into_one = changes[0::2], changes[1::2]

    def pair(lead):
        first = step_points(sorted(into_one + [when + lead for when in into_two]), 1)
        second = step_points(sorted(into_two + [when + lead for when in into_one]), 0)
        return first, second

    ph1, ph2 = pair(overlap)
    ph1b, ph2b = [[(when, 1 - value) for when, value in line] for line in pair(pfet_overlap)]
    return ph1, ph1b, ph2, ph2b


def waves(overlap=1e-9, pfet_overlap=None, latency=2e-9, extra_phase2_latency=0.0, clock_duty=0.4, both_edges=False,
          chop_rise=4.35e-6, chop_fall=14.85e-6, keep_toggling=False, held_ph1b=0.0, ramp_ph2=0.0, swapped=False,
          current=-3e-6):
    rising, falling = clock_edges(clock_duty)
    toggles = sorted(list(rising) + (list(falling) if both_edges else []))
    running = [edge for edge in toggles if chop_rise < edge < (STOP if keep_toggling else chop_fall)]
    changes = []
    for k, edge in enumerate(running):
        changes.append(edge + latency + (extra_phase2_latency if k % 2 == 0 else 0))
    if not keep_toggling and len(running) % 2 == 1:
        changes.append(chop_fall + 0.6e-9)
    start = [edge + latency for edge in toggles]

    points = [0.0, STOP, chop_rise, chop_rise + 1e-9, chop_fall, chop_fall + 1e-9] + list(numpy.arange(0, STOP, 20e-9))
    for edge in list(rising) + list(falling):
        points += [edge, edge + 1e-9]
    pfet_overlap = overlap if pfet_overlap is None else pfet_overlap
    lines = phase_lines(changes, overlap, pfet_overlap) + phase_lines(start, overlap, pfet_overlap)
    for line in lines:
        points += [when for when, _ in line]
    time = numpy.unique(numpy.array(points))
    time = time[time <= STOP]
    supply = pwl([(0, 0), (2e-6, SUPPLY)], time)

    columns = {"time": time, "v(vdd)": supply, "v(vddstart)": supply}
    clock = []
    for up, down in zip(rising, falling):
        clock += [(up, 0), (up + 1e-9, 1), (down, 1), (down + 1e-9, 0)]
    columns["v(clk)"] = SUPPLY * pwl(clock, time)
    columns["v(chop)"] = SUPPLY * pwl([(chop_rise, 0), (chop_rise + 1e-9, 1), (chop_fall, 1),
                                       (chop_fall + 1e-9, 0)], time)
    names = ["ph1", "ph1b", "ph2", "ph2b"]
    if swapped:
        names = ["ph2", "ph2b", "ph1", "ph1b"]
    for name, line in zip(names, lines[:4]):
        columns[f"v({name})"] = supply * pwl(line, time)
    for name, line in zip(["ph1", "ph1b", "ph2", "ph2b"], lines[4:]):
        columns[f"v(start_{name})"] = supply * pwl(line, time)
    if held_ph1b:
        columns["v(ph1b)"] = numpy.where(time > chop_fall + 100e-9, held_ph1b * supply, columns["v(ph1b)"])
    if ramp_ph2:
        columns["v(ph2)"] = numpy.where((time > 0.5e-6) & (time < 1.5e-6), ramp_ph2 * supply, columns["v(ph2)"])
    columns["vdd#branch"] = numpy.full_like(time, current)
    return columns


def write(folder, columns):
    path = os.path.join(folder, "clkgen_phases.txt")
    rows = numpy.column_stack([columns[name] for name in clkgen_phases.COLUMNS])
    numpy.savetxt(path, rows, header=" ".join(clkgen_phases.COLUMNS), comments=" ")
    return path


def run_script(folder):
    done = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return done.returncode, done.stdout, values


def test_clean_phases_give_the_known_figures(tmp_path):
    write(tmp_path, waves())
    code, output, values = run_script(tmp_path)
    assert code == 0 and "Error" not in output, output
    assert values["overlap_min_ns"] == pytest.approx(1.0, abs=1e-3)
    assert values["overlap_max_ns"] == pytest.approx(1.0, abs=1e-3)
    # phase 1 lasts half a period and one overlap
    assert values["duty_pct"] == pytest.approx(50.1, abs=1e-3)
    assert values["fchop_mhz"] == pytest.approx(1.0, abs=1e-4)
    assert values["held_ph1"] == 1 and values["powerup_ph1"] == 1 and values["start_valid"] == 1
    # from chop's crossing, 0.5 ns into its edge, to ph1's, 0.25 ns into its own
    assert values["return_ns"] == pytest.approx(0.35, abs=1e-3)
    assert values["edge_max_ns"] == pytest.approx(0.4, abs=1e-3)
    assert values["i_avg_ua"] == pytest.approx(3.0, rel=1e-6)


def test_the_pfet_lines_set_the_overlap_when_shorter(tmp_path):
    write(tmp_path, waves(overlap=1.6e-9, pfet_overlap=1e-9))
    code, output, values = run_script(tmp_path)
    assert code == 0, output
    assert values["overlap_nfet_min_ns"] == pytest.approx(1.6, abs=1e-3)
    assert values["overlap_min_ns"] == pytest.approx(1.0, abs=1e-3)


def test_a_gap_is_a_negative_overlap_and_an_error(tmp_path):
    write(tmp_path, waves(overlap=-0.3e-9))
    code, output, values = run_script(tmp_path)
    assert code != 0 and "Error: clkgen: the overlap" in output
    assert values["overlap_min_ns"] == pytest.approx(-0.3, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    (dict(both_edges=True), "42 phase changes for 21 rising clk edges"),
    (dict(latency=200e-9 + 2e-9), "follows no rising clk edge"),
])
def test_a_divider_on_the_wrong_edges_fails(tmp_path, case, message):
    # the second case toggles 2 ns after clk's falling edges, 200 ns after its rising ones
    write(tmp_path, waves(**case))
    code, output, _ = run_script(tmp_path)
    assert code != 0 and message in output, output


def test_an_uneven_phase_fails_the_duty(tmp_path):
    # phase 2 starting 6 ns late shortens it by 6 ns and lengthens phase 1 by as much
    write(tmp_path, waves(extra_phase2_latency=6e-9))
    code, output, values = run_script(tmp_path)
    assert values["duty_pct"] == pytest.approx(50.7, abs=1e-3)
    assert code != 0 and "of the chop period" in output


@pytest.mark.parametrize("case, message", [
    (dict(keep_toggling=True), "6 phase changes after chop fell"),
    (dict(held_ph1b=0.3), "phase 1 was not held with clk running after chop fell"),
    (dict(swapped=True), "chop fell in phase 1"),
    (dict(ramp_ph2=0.3), "phase 1 was not held from the supply ramp on"),
])
def test_phase_1_not_held_fails(tmp_path, case, message):
    write(tmp_path, waves(**case))
    code, output, _ = run_script(tmp_path)
    assert code != 0 and message in output, output


def test_a_missing_or_garbled_record_fails(tmp_path):
    code, output, _ = run_script(tmp_path)
    assert code != 0 and "Error: clkgen:" in output
    path = write(tmp_path, waves())
    text = open(path).read().split("\n")
    text[500] = text[500].replace("e", "x", 1)
    open(path, "w").write("\n".join(text))
    code, output, _ = run_script(tmp_path)
    assert code != 0 and "Error: clkgen:" in output
