"""Fits of the model's block parameters to the transistor runs of model/char.

The op-amp fit uses only what the ports and the probed nets give: with the input at vd = 1 in AC,
the nulling resistor's current is ic = s Cc (v(zero) - v(out)), and the node equations of
doc/model.md are linear in the unknowns but for the two poles of the fold and the mirror, which are
found by a search over one frequency.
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


def mirror_pole(frequency, mirror, fold=math.inf, plateau=(1e4, 1e5), low=1e6, high=20e6):
    """Pole of the mirror path from v(mirror): m(f)/m0 = 1/((1 + j f/ff)(1 + j f/fm)), with m0 the mid-band level.

    The mirror node sees the fold node's pole ff as well as its own, so the fold's lag is divided out
    first. The level is the median over the plateau, where the mirror node is flat, and the fit runs
    from low to high, about twice OA1's unity-gain frequency. The level read straight off the plateau
    carries the two poles' own lag into fm, so that lag is divided out and the fit repeated twice.
    """
    flat = (frequency >= plateau[0]) & (frequency <= plateau[1])
    band = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(flat) < 3 or numpy.count_nonzero(band) < 3:
        raise FitError("the AC sweep does not cover the mirror fit's plateau and band")
    inverse = 0.0
    for _ in range(3):
        lifted = mirror[flat] * (1 + 1j * frequency[flat] / fold) * (1 + 1j * frequency[flat] * inverse)
        level = numpy.median(lifted.real) + 1j * numpy.median(lifted.imag)
        excess = level / (mirror[band] * (1 + 1j * frequency[band] / fold)) - 1
        # excess = j f/fm, fitted in both parts
        inverse = float(numpy.sum(frequency[band] * excess.imag) / numpy.sum(frequency[band] ** 2))
        if not inverse > 0:
            raise FitError("v(mirror) does not lag within the fit band")
    return 1 / inverse


def bias_coupling(frequency, bias, out, low=1e5, high=20e6):
    """kb and fb of v(ibias)/v(out) = kb (j f/fb)/(1 + j f/fb), the bias port seen from the output.

    The output load's gate-drain capacitance couples out onto the bias port, whose own conductance
    lets it back over fb. Fitted as v(out)/v(ibias) = 1/kb + (fb/kb)/(j f).
    """
    frequency, bias, out = numpy.asarray(frequency), numpy.asarray(bias), numpy.asarray(out)
    if not numpy.all(numpy.isfinite(bias) & (bias != 0)):
        raise FitError("v(ibias) is zero or not finite")
    band = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(band) < 5:
        raise FitError("fewer than 5 frequencies in the bias port's fit band")
    ratio = out[band] / bias[band]
    inverse, corner = least_squares([numpy.ones(numpy.count_nonzero(band)), 1 / (1j * frequency[band])], ratio)
    if not (inverse > 0 and corner > 0):
        raise FitError(f"v(ibias)/v(out) gives 1/kb = {inverse:.4g} and fb/kb = {corner:.4g}")
    return 1 / inverse, corner / inverse


def fold_drive(s, ff, fm):
    """The pair's current reaching the first node, per gm1 vd: half through the fold alone, half through the mirror too."""
    fold = 1 / (1 + s / (2 * math.pi * ff))
    return fold * (1 + 1 / (1 + s / (2 * math.pi * fm))) / 2


def first_node(rows, ff, fm):
    """gm1, g1, c1 and the relative residual of the first node's equation for the poles ff and fm."""
    drives, firsts, slopes, currents = [], [], [], []
    for s, v1, ic in rows:
        drives.append(fold_drive(s, ff, fm))
        firsts.append(v1)
        slopes.append(s * v1)
        currents.append(ic)
    columns = [numpy.concatenate(drives), numpy.concatenate(firsts), numpy.concatenate(slopes)]
    ic = numpy.concatenate(currents)
    result = least_squares(columns, -ic)
    residual = sum(x * column for x, column in zip(result, columns)) + ic
    return result, float(numpy.linalg.norm(residual / numpy.abs(ic)))


def fold_and_mirror(rows, frequency, mirror, points=61, span=100.0):
    """ff and fm that best fit the first node, fm following from v(mirror) for each trial ff.

    v(mirror) holds both poles and can't tell them apart, but the first node can: half its drive
    passes the fold alone. The trial ff runs from just above the mirror node's lumped pole to span
    times it, on a grid and then by golden section around the grid's best point. A best point at the
    top of the range means a fold pole that the data can't see, which the model takes as it is.
    """
    lumped = mirror_pole(frequency, mirror)

    def cost(log_ff):
        ff = math.exp(log_ff)
        try:
            fm = mirror_pole(frequency, mirror, ff)
        except FitError:
            return math.inf
        return first_node(rows, ff, fm)[1]

    grid = numpy.linspace(math.log(1.02 * lumped), math.log(span * lumped), points)
    costs = [cost(x) for x in grid]
    best = int(numpy.argmin(costs))
    if not math.isfinite(costs[best]):
        raise FitError("no fold pole leaves the mirror a lag of its own")
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, points - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = cost(left), cost(right)
    while high - low > 1e-6:
        if cost_left <= cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = cost(left)
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = cost(right)
    ff = math.exp((low + high) / 2)
    return ff, mirror_pole(frequency, mirror, ff)


def opamp(runs, low=1e3, high=20e6):
    """The op-amp's small-signal parameters from open-loop AC runs at vd = 1.

    runs is a list of (cload, frequency, first, zero, out, mirror, bias), one for each known load
    capacitance on out, bias being v(ibias). A load on the output node can't be told from the node's
    own capacitance, so two runs with unequal loads are what fix the admittance scale. Returns gm1,
    r1, c1, cc, rz, gm2, r2, c2, gml, kb, fb, ff and fm.
    """
    if len({run[0] for run in runs}) < 2:
        raise FitError("the op-amp fit needs runs at two unequal load capacitances")
    columns, targets, rows, biases, outs, frequencies = [[], [], [], [], []], [], [], [], [], []
    for cload, frequency, first, zero, out, mirror, bias in runs:
        band = (frequency >= low) & (frequency <= high)
        if numpy.count_nonzero(band) < 10:
            raise FitError("fewer than 10 frequencies in the fit band")
        s = 2j * math.pi * frequency[band]
        v1, vz, vo, vb = first[band], zero[band], out[band], bias[band]
        # output node: gm2 v1 + g2 vo + c2 s vo - cc s (vz - vo) + gml vb = -s cload vo
        for column, values in zip(columns, [v1, vo, s * vo, -s * (vz - vo), vb]):
            column.append(values)
        targets.append(-s * cload * vo)
        rows.append((s, v1, vz, vo))
        frequencies.append(frequency)
        biases.append(bias)
        outs.append(out)
    kb, fb = bias_coupling(numpy.concatenate(frequencies), numpy.concatenate(biases), numpy.concatenate(outs))
    gm2, g2, c2, cc, gml = least_squares([numpy.concatenate(column) for column in columns], numpy.concatenate(targets))

    # nulling resistor, then the first node with the fold and mirror poles
    ic = [s * cc * (vz - vo) for s, v1, vz, vo in rows]
    current = numpy.concatenate(ic)
    drop = numpy.concatenate([v1 - vz for s, v1, vz, vo in rows])
    rz = float(numpy.real(numpy.sum(numpy.conj(current) * drop) / numpy.sum(numpy.abs(current) ** 2)))
    first_rows = [(s, v1, current_k) for (s, v1, vz, vo), current_k in zip(rows, ic)]
    ff, fm = fold_and_mirror(first_rows, runs[0][1], runs[0][5])
    (gm1, g1, c1), _ = first_node(first_rows, ff, fm)

    values = dict(gm1=gm1, r1=1 / g1, c1=c1, cc=cc, rz=rz, gm2=gm2, r2=1 / g2, c2=c2, gml=gml, kb=kb, fb=fb,
                  ff=ff, fm=fm)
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
    drive = gm1 * fold_drive(s, values["ff"], values["fm"])
    # the load's current through the bias port, per volt on out
    wb = 2 * math.pi * values["fb"]
    yb = values["gml"] * values["kb"] * s / (s + wb)
    # [g1 + s c1 + yc, -yc; gm2 - yc, g2 + s (c2 + cload) + yc + yb] [v1; vo] = [-drive; 0]
    a11, a12 = g1 + s * c1 + yc, -yc
    a21, a22 = gm2 - yc, g2 + s * (c2 + cload) + yc + yb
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
