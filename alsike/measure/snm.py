"""Static noise margin and write margin of a bitcell from its butterfly sweeps."""

from pathlib import Path

import numpy as np

MIN_POINTS = 10


def load_sweep(path):
    """Read an ngspice wrdata file of two columns, and return them as two arrays.

    Lines that start with # ahead of the data, such as the line that names
    the script that made a committed sweep, are skipped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: sweep file not found") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or (not rows and line.startswith("#")):
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}, line {number}: expected two columns, found {len(words)}: {line.strip()[:60]!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number: {line.strip()[:60]!r}") from None
        if not all(np.isfinite(row)):
            raise ValueError(f"{path}, line {number}: not a finite number: {line.strip()[:60]!r}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def _curve(name, sweep, response):
    sweep = np.asarray(sweep, dtype=float)
    response = np.asarray(response, dtype=float)
    if sweep.ndim != 1 or response.ndim != 1:
        raise ValueError(f"{name}: sweep and response must be one-dimensional")
    if len(sweep) != len(response):
        raise ValueError(f"{name}: sweep has {len(sweep)} points but response has {len(response)}")
    if len(sweep) < MIN_POINTS:
        raise ValueError(f"{name}: {len(sweep)} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise ValueError(f"{name}: contains NaN or infinite values")
    if np.any(np.diff(sweep) <= 0):
        raise ValueError(f"{name}: sweep axis is not strictly increasing")
    return sweep, response


def _offsets(name, sweep, offset, direction):
    # A line of slope +1 must cross the curve once, so the offset along the
    # curve has to be strictly monotone. An inverter VTC always is, since its
    # slope never reaches +1.
    wrong = np.flatnonzero(direction * np.diff(offset) <= 0)
    if len(wrong):
        trend = "fall" if direction < 0 else "rise"
        raise ValueError(f"{name}: QB - Q must {trend} along the whole sweep for each diagonal line to cross it once, "
                         f"and does not near sweep = {sweep[wrong[0]]:.4g} V")
    return offset


def largest_square(q, qb_of_q, qb, q_of_qb):
    """Sides of the largest squares in the upper-left and lower-right lobes, in volts.

    Curve A is QB = fA(Q) with Q swept, curve B is Q = fB(QB) with QB swept. A
    lobe that has closed gives zero or a negative side.
    """
    q, qb_of_q = _curve("curve A", q, qb_of_q)
    qb, q_of_qb = _curve("curve B", qb, q_of_qb)

    # offsets c of the lines y = x + c through each curve point
    offset_a = _offsets("curve A", q, qb_of_q - q, -1)
    offset_b = _offsets("curve B", qb, qb - q_of_qb, +1)

    low = max(offset_a[-1], offset_b[0])
    high = min(offset_a[0], offset_b[-1])
    if not low < 0 < high:
        raise ValueError(f"the curves overlap only for line offsets {low:.4g} to {high:.4g} V, which does not span the diagonal")

    # s(c) is piecewise linear between the breakpoints of both curves, so its
    # extremes lie on those breakpoints or at c = 0
    offsets = np.concatenate([offset_a, offset_b, [low, 0.0, high]])
    offsets = np.unique(offsets[(offsets >= low) & (offsets <= high)])
    x_a = np.interp(offsets, offset_a[::-1], q[::-1])
    x_b = np.interp(offsets, offset_b, qb) - offsets
    side = x_a - x_b

    upper = float(side[offsets >= 0].max())
    lower = float((-side[offsets <= 0]).max())
    return upper, lower


def read_snm(q, qb_of_q, qb, q_of_qb):
    """The smaller lobe of the butterfly, in volts."""
    return min(largest_square(q, qb_of_q, qb, q_of_qb))


def trip_point(q, qb_of_q):
    """The input voltage at which inverter A's VTC crosses QB = Q."""
    q, qb_of_q = _curve("curve A", q, qb_of_q)
    offset = _offsets("curve A", q, qb_of_q - q, -1)
    if not offset[-1] <= 0 <= offset[0]:
        raise ValueError(f"curve A never crosses QB = Q between Q = {q[0]:.4g} and {q[-1]:.4g} V")
    return float(np.interp(0.0, offset[::-1], q[::-1]))


def write_margin(q_after_write, trip):
    """Q after a write of 1 less the trip point of inverter A, in volts."""
    if not (np.isfinite(q_after_write) and np.isfinite(trip)):
        raise ValueError(f"write margin of non-finite values: q = {q_after_write}, trip = {trip}")
    return float(q_after_write) - float(trip)
