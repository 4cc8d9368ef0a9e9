"""Fits of the model's block parameters to the transistor runs of model/char.

The op-amp fit uses only what the ports and the probed nets give: with the input at vd = 1 in AC,
the nulling resistor's current is ic = s Cc (v(zero) - v(out)), and the node equations of
doc/model.md are linear in the unknowns.
"""

import math

import numpy


class FitError(Exception):
    pass


def read_columns(path, columns):
    """The numeric columns of an ngspice wrdata file, as an array (rows, columns)."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error}") from None
    if not rows:
        raise FitError(f"{path}: empty")
    widths = sorted({len(row) for row in rows})
    if widths != [columns]:
        raise FitError(f"{path}: expected {columns} columns, found {' and '.join(str(width) for width in widths)}")
    try:
        data = numpy.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise FitError(f"{path}: a line that is not numbers") from None
    if not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path}: a value that is not finite")
    return data


def complex_vectors(path, count):
    """Frequency and count complex vectors from an AC wrdata file (frequency, real, imaginary per vector)."""
    data = read_columns(path, 3 * count)
    frequency = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return frequency, vectors


def least_squares(columns, target):
    """Real unknowns of sum(x_k column_k) = target, complex columns weighted row by row."""
    weight = 1 / numpy.maximum(numpy.abs(target), 1e-30)
    matrix = numpy.stack([column * weight for column in columns], axis=1)
    rhs = target * weight
    stacked = numpy.concatenate([matrix.real, matrix.imag])
    result, *_ = numpy.linalg.lstsq(stacked, numpy.concatenate([rhs.real, rhs.imag]), rcond=None)
    return result


def mirror_pole(frequency, mirror, plateau=(1e4, 1e5), low=1e6, high=20e6):
    """Pole of the mirror path from v(mirror): m(f)/m0 = 1/(1 + j f/fm), with m0 the mid-band level.

    The level is the median over the plateau, where the mirror node is flat, and the fit runs from
    low to high, about twice OA1's unity-gain frequency, above which the folding nodes' poles add
    their own phase.
    """
    flat = (frequency >= plateau[0]) & (frequency <= plateau[1])
    band = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(flat) < 3 or numpy.count_nonzero(band) < 3:
        raise FitError("the AC sweep does not cover the mirror fit's plateau and band")
    level = numpy.median(mirror[flat].real) + 1j * numpy.median(mirror[flat].imag)
    excess = level / mirror[band] - 1
    # excess = j f/fm, fitted in both parts
    inverse = float(numpy.sum(frequency[band] * excess.imag) / numpy.sum(frequency[band] ** 2))
    if not inverse > 0:
        raise FitError("v(mirror) does not lag within the fit band")
    return 1 / inverse


def opamp(runs, low=1e3, high=20e6):
    """gm1, r1, c1, cc, rz, gm2, r2, c2, fm of the op-amp from open-loop AC runs at vd = 1.

    runs is a list of (cload, frequency, first, zero, out, mirror), one for each known load
    capacitance on out. A load on the output node can't be told from the node's own capacitance,
    so two runs with unequal loads are what fix the admittance scale.
    """
    if len({run[0] for run in runs}) < 2:
        raise FitError("the op-amp fit needs runs at two unequal load capacitances")
    fm = mirror_pole(runs[0][1], runs[0][5])
    columns, targets, rows = [[], [], [], []], [], []
    for cload, frequency, first, zero, out, mirror in runs:
        band = (frequency >= low) & (frequency <= high)
        if numpy.count_nonzero(band) < 10:
            raise FitError("fewer than 10 frequencies in the fit band")
        s = 2j * math.pi * frequency[band]
        v1, vz, vo = first[band], zero[band], out[band]
        # output node: gm2 v1 + g2 vo + c2 s vo - cc s (vz - vo) = -s cload vo
        for column, values in zip(columns, [v1, vo, s * vo, -s * (vz - vo)]):
            column.append(values)
        targets.append(-s * cload * vo)
        rows.append((s, v1, vz, vo))
    gm2, g2, c2, cc = least_squares([numpy.concatenate(column) for column in columns], numpy.concatenate(targets))

    # nulling resistor and first node over the same runs
    currents, drops, drives, firsts, slopes = [], [], [], [], []
    for s, v1, vz, vo in rows:
        ic = s * cc * (vz - vo)
        currents.append(ic)
        drops.append(v1 - vz)
        # first node: (gm1/2)(1 + 1/(1 + s/wm)) + g1 v1 + c1 s v1 = -ic
        drives.append((1 + 1 / (1 + s / (2 * math.pi * fm))) / 2)
        firsts.append(v1)
        slopes.append(s * v1)
    ic = numpy.concatenate(currents)
    rz = float(numpy.real(numpy.sum(numpy.conj(ic) * numpy.concatenate(drops)) / numpy.sum(numpy.abs(ic) ** 2)))
    gm1, g1, c1 = least_squares([numpy.concatenate(drives), numpy.concatenate(firsts), numpy.concatenate(slopes)], -ic)

    values = dict(gm1=gm1, r1=1 / g1, c1=c1, cc=cc, rz=rz, gm2=gm2, r2=1 / g2, c2=c2, fm=fm)
    for name, value in values.items():
        if not value > 0:
            raise FitError(f"fitted {name} = {value:.4g} is not positive")
    return values


def input_capacitance(frequency, current, low=1e5, high=2e6):
    """Differential input capacitance from the current of the source that drives vd = 1 AC.

    Over the band the pair's gate capacitance dominates, and each source sees it as Cin between
    the inputs: i = j w Cin vd. The source's current is read as a magnitude, since ngspice counts
    it into the source's positive terminal.
    """
    band = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(band) < 3:
        raise FitError("the AC sweep does not cover the input capacitance band")
    capacitance = numpy.abs(current[band].imag) / (2 * math.pi * frequency[band])
    if not numpy.all(capacitance > 0):
        raise FitError("the input current has no capacitive part")
    return float(numpy.median(capacitance))


def opamp_gain(values, frequency, cload):
    """Open-loop vo/vd of the fitted equations, for checking a fit against its run."""
    s = 2j * math.pi * numpy.asarray(frequency)
    gm1, g1, c1 = values["gm1"], 1 / values["r1"], values["c1"]
    gm2, g2, c2 = values["gm2"], 1 / values["r2"], values["c2"]
    yc = 1 / (values["rz"] + 1 / (s * values["cc"]))
    drive = gm1 * (1 + 1 / (1 + s / (2 * math.pi * values["fm"]))) / 2
    # [g1 + s c1 + yc, -yc; gm2 - yc, g2 + s (c2 + cload) + yc] [v1; vo] = [-drive; 0]
    a11, a12 = g1 + s * c1 + yc, -yc
    a21, a22 = gm2 - yc, g2 + s * (c2 + cload) + yc
    return -drive * (-a21) / (a11 * a22 - a12 * a21)


def noise(frequency, density, low=10.0, high=100e3):
    """enw and fc of en^2 = enw^2 (1 + fc/f), fitted to an input noise density in V/rtHz."""
    band = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(band) < 5:
        raise FitError("fewer than 5 noise points in the fit band")
    power = density[band] ** 2
    # relative error on each point: en^2/en_meas^2 = a/p + b/(f p)
    matrix = numpy.stack([1 / power, 1 / (frequency[band] * power)], axis=1)
    (white, flicker), *_ = numpy.linalg.lstsq(matrix, numpy.ones(len(power)), rcond=None)
    if not (white > 0 and flicker >= 0):
        raise FitError(f"noise fit gives en_w^2 = {white:.3g} and en_w^2 fc = {flicker:.3g}")
    return math.sqrt(white), flicker / white


def lead_capacitor(frequency, tap, runit):
    """Lead capacitor Cl and the tap's own capacitance Ct from v(t8l)/v(v1) with ref and out grounded.

    t8l: (v1 - t8l)(1/(8 Ru) + s Cl) = t8l (1/(56 Ru) + s Ct), with v1 = 1.
    """
    s = 2j * math.pi * frequency
    r = tap
    clead, ctap = least_squares([s * (1 - r), -s * r], r / (56 * runit) - (1 - r) / (8 * runit))
    if not clead > 0:
        raise FitError(f"fitted lead capacitance {clead:.3g} is not positive")
    return clead, ctap


def curve(first, out, r2, rth, vth, points=81):
    """The output stage's open-circuit curve F(first), from out against first under a Thevenin load.

    With the stage as F behind R2, (F - out)/R2 = (out - vth)/rth, where vth may follow out point by
    point. The points are resampled evenly in out and then sorted by first. first must move one way
    only along out.
    """
    vth = numpy.broadcast_to(numpy.asarray(vth, dtype=float), out.shape)
    order = numpy.argsort(out)
    out, first, vth = out[order], first[order], vth[order]
    grid = numpy.linspace(out[0], out[-1], points)
    first_grid = numpy.interp(grid, out, first)
    # checked before sorting by first, which would hide a fold
    steps = numpy.diff(first_grid)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise FitError("the output stage's curve is not monotonic in first")
    open_circuit = grid + r2 * (grid - numpy.interp(grid, out, vth)) / rth
    order = numpy.argsort(first_grid)
    return first_grid[order], open_circuit[order]
