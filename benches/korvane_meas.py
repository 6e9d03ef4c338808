"""Measurement code for the Korvane channel benches.

Korvane is the pickoff preamplifier and I/Q demodulator channel of a SKY130 MEMS gyroscope.
This module turns the waveforms that the benches write with ngspice's ``wrdata`` into the
channel's figures, and carries the trim search. It uses numpy only.

Conventions (doc/conventions.md)
---------------------------------
* The sensor's motional current on ``inp`` is ``i = A sin(w t)``: time zero is its rising zero
  crossing. Rate is in phase with the drive reference, quadrature 90 deg behind it.
* ``t_ref0`` is an instant at which the drive reference has phase 0 (its rising zero crossing).
  With rate alone it is 0; with quadrature alone the reference leads the current by 90 deg and
  ``t_ref0 = -1/(4 f0)`` (benches/sensor.inc). The I and Q clocks lag the reference by 1.5 and
  91.5 deg; each is +1 while high.
* The ADC takes 16 samples a cycle on a grid lagging the reference by 12.75 deg + k x 22.5 deg,
  so that every clock edge lies midway between two samples.
* Chopping: the clocks are inverted on alternate groups of four whole cycles. Every I and Q
  figure is half the difference of the two polarities' means: (mean A - mean B) / 2.
* Gains: a sine of amplitude A demodulated in phase averages to (2/pi) A continuously and to
  A / (8 sin(pi/16)) = 0.6407 A (0.65% more) over the 16 samples; both have the same zero.
* Phase error = -atan2(I, Q) in degrees with quadrature alone. I > 0 means too little lag; the
  trim code then goes up (more Cf, more lag): I decreases as the code rises. Between the two
  codes around the sign change the smaller |I| wins, the lower code on a tie.

Every function checks its input: a missing, empty, NaN or garbled input raises ValueError and
never turns into a zero.
"""

import math
import numbers

import numpy as np

#: Lag of the I clock behind the drive reference (deg); the Q clock lags 90 deg more.
CLOCK_LAG_DEG = 1.5
#: Lag of the ADC sample grid behind the drive reference (deg), modulo 360/ADC_PER_CYCLE.
ADC_LAG_DEG = 12.75
#: And a fixed delay after each of those instants (s): the demodulators' nominal closed-loop
#: delay (tt, 27 C), so that the samples' zero of I is the continuous one (doc/interface.md).
#: The same figure is benches/gen_clocks.py's ADC_DELAY_NS and the model's ADC_DELAY_S.
ADC_DELAY_S = 70e-9
#: ADC samples per cycle of f0.
ADC_PER_CYCLE = 16
#: Cycles of each clock polarity in one chopped measurement.
CHOP_CYCLES = 4
#: The benches' first chopping boundary (cycles after t = 0): on the Q clock's rising edge,
#: reference phase 91.5 deg (benches/gen_clocks.py SETTLE, doc/interface.md).
CHOP_SETTLE = 91.5 / 360.0
#: Highest Cf code (4-bit array).
CODE_MAX = 15

#: Least Cf code for each pad capacitance (pF -> code), in 1 pF steps: the least code whose TIA
#: loop margin, over that code and every code above it (the trim may pick any), is at least
#: 52 deg (the specification's 50, and 2 deg for what the sweep leaves out), at tt, slow and fast
#: with 30 mismatch samples each and at the eight crossed corners, on the extracted op-amp and
#: TIA (`make floor`, scripts/floor_table.py; doc/cf_array.md records the table). The least
#: margin is always at fast, 10 pF: 52.2 deg at code 3.
FLOOR_TABLE = {2: 0, 3: 0, 4: 1, 5: 1, 6: 2, 7: 2, 8: 3, 9: 3, 10: 3}

# Fitting needs at least this many samples per cycle (largest step <= period / this).
_MIN_STEPS_PER_CYCLE = 32
# Tolerance (in sample periods, cycles or pF) for instants and values that come out of
# floating-point arithmetic exactly on a boundary.
_EDGE_TOL = 1e-9


class TrimError(RuntimeError):
    """A trim search that did not finish within its bound (count of measurements)."""


# --------------------------------------------------------------------------- input checks

def _scalar(name, value):
    """Return value as a finite float, or raise ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _scalar(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be > 0, got {value!r}")
    return value


def _count(name, value, least=1):
    """Return value as an int >= least (bools and non-integral numbers are refused)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    value = int(value)
    if value < least:
        raise ValueError(f"{name} must be >= {least}, got {value}")
    return value


def _array(name, values):
    """Return a 1-D float array with at least one element and only finite values."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        arr = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from exc
    if arr.ndim != 1 or arr.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array, got shape {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return arr


def _waveform(t, y):
    """Check a waveform: same length, at least two points, time strictly increasing."""
    t = _array("t", t)
    y = _array("y", y)
    if t.size != y.size:
        raise ValueError(f"t and y differ in length ({t.size} and {y.size})")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not np.all(np.diff(t) > 0.0):
        raise ValueError("t must be strictly increasing")
    return t, y


# ------------------------------------------------------------------------------- reading

def read_wrdata(path, names):
    """Read an ngspice ``wrdata`` file of real vectors.

    Two layouts are accepted, told apart by the column count:

    * pairs (ngspice's default): ``x y1 x y2 ...``, one scale column before each vector
      (``2 * len(names)`` columns); every scale column must equal the first.
    * single scale (``set wr_singlescale``): ``x y1 y2 ...`` (``1 + len(names)`` columns).

    An optional first line of names (``set wr_vecnames``) is checked against ``names``
    (case-insensitive). Trailing blank lines are ignored; any other blank line, a line that
    does not parse, a wrong column count, NaN or infinity, fewer than two rows or a scale that
    is not strictly increasing raises ValueError, and so does a missing or empty file.
    Complex vectors (three columns each) are not supported.

    Returns ``(x, data)``: the scale as an array and a dict mapping each name to its array.
    """
    if isinstance(names, str) or names is None:
        raise ValueError("names must be a sequence of vector names")
    names = list(names)
    if not names or not all(isinstance(n, str) and n.strip() for n in names):
        raise ValueError(f"names must be non-empty strings, got {names!r}")
    n = len(names)
    try:
        with open(path, "r", encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"cannot read wrdata file {path}: {exc}") from exc

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"wrdata file {path} is empty")

    first = lines[0].split()
    try:
        [float(tok) for tok in first]
        header = None
    except ValueError:
        header = first
        lines = lines[1:]
    if not lines:
        raise ValueError(f"wrdata file {path} has a header and no data")

    ncol = len(lines[0].split())
    if ncol == 2 * n:
        layout = "pairs"
    elif ncol == n + 1:
        layout = "single"
    else:
        raise ValueError(
            f"{path}: {ncol} columns for {n} vectors (expected {2 * n} or {n + 1})")

    if header is not None:
        got = [h.lower() for h in header]
        if len(got) != ncol:
            raise ValueError(f"{path}: header has {len(got)} names for {ncol} columns")
        if layout == "pairs":
            ys, scales = got[1::2], got[0::2]
        else:
            ys, scales = got[1:], got[:1]
        if len(set(scales)) != 1:
            raise ValueError(f"{path}: scale columns named differently: {scales}")
        if ys != [name.lower() for name in names]:
            raise ValueError(f"{path}: header names {ys} are not {names}")

    rows = np.empty((len(lines), ncol))
    for k, line in enumerate(lines):
        toks = line.split()
        if len(toks) != ncol:
            raise ValueError(f"{path}: line {k + 1} has {len(toks)} columns, expected {ncol}")
        try:
            rows[k] = [float(tok) for tok in toks]
        except ValueError as exc:
            raise ValueError(f"{path}: line {k + 1} does not parse: {line!r}") from exc
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: NaN or infinite values")
    if rows.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two rows")

    x = rows[:, 0].copy()
    if layout == "pairs":
        for j in range(2, ncol, 2):
            if not np.array_equal(rows[:, j], x):
                raise ValueError(f"{path}: scale column {j + 1} differs from the first")
        cols = [rows[:, 2 * j + 1].copy() for j in range(n)]
    else:
        cols = [rows[:, j + 1].copy() for j in range(n)]
        if n >= 2 and any(np.array_equal(col, x) for col in cols):
            raise ValueError(
                f"{path}: a vector equals the scale column: a pairs file read with the "
                f"wrong number of names?")
    if not np.all(np.diff(x) > 0.0):
        raise ValueError(f"{path}: the scale is not strictly increasing")
    return x, dict(zip(names, cols))


def read_op_raw(path):
    """Read the node voltages of an operating point from an ngspice ASCII raw file.

    The file is what ``set filetype=ascii`` then ``op`` then ``write FILE`` gives: a header with
    ``No. Variables: N`` and ``No. Points: 1``, a ``Variables:`` list of ``index name type``
    lines, and a ``Values:`` list of N numbers (the first after the point index 0).
    Returns a dict mapping each voltage's node name (``v(x)`` -> ``x``, lower case) to its
    value. A missing or empty file, a point count other than 1, a variable count that differs
    from the list, a value that does not parse or is not finite, or no voltage at all raises
    ValueError.
    """
    try:
        with open(path, "r", encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"cannot read raw file {path}: {exc}") from exc
    head = {}
    k = 0
    while k < len(lines) and lines[k].strip() != "Variables:":
        key, sep, value = lines[k].partition(":")
        if sep:
            head[key.strip()] = value.strip()
        k += 1
    try:
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
    except (KeyError, ValueError) as exc:
        raise ValueError(f"{path}: no variable or point count in the header") from exc
    if npts != 1:
        raise ValueError(f"{path}: {npts} points, an operating point has 1")
    if k + 1 + nvar + 1 > len(lines) or lines[k + 1 + nvar].strip() != "Values:":
        raise ValueError(f"{path}: the variable list does not hold {nvar} entries")
    names, kinds = [], []
    for j, line in enumerate(lines[k + 1:k + 1 + nvar]):
        toks = line.split()
        if len(toks) != 3 or toks[0] != str(j):
            raise ValueError(f"{path}: variable line {j} does not parse: {line!r}")
        names.append(toks[1].lower())
        kinds.append(toks[2])
    toks = " ".join(lines[k + 2 + nvar:]).split()
    if len(toks) != nvar + 1 or toks[0] != "0":
        raise ValueError(f"{path}: {len(toks) - 1} values for {nvar} variables")
    try:
        values = [float(tok) for tok in toks[1:]]
    except ValueError as exc:
        raise ValueError(f"{path}: a value does not parse") from exc
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"{path}: NaN or infinite values")
    out = {}
    for name, kind, value in zip(names, kinds, values):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            out[name[2:-1]] = value
    if not out:
        raise ValueError(f"{path}: no node voltage")
    return out


def tc_sets_attached(voltages, sets, floor_v=0.05, idle_v=1e-6):
    """Which of two name sets of the same nets is the simulated circuit's.

    The benches restore the kit resistor's TC on a drawn cell's inner nets under both of their
    names (flat in the extraction, hierarchical in the schematic); the set whose nets do not
    exist sits on nodes of its own, held at 0 V (benches/rrestore.inc, korvane_rtc). ``sets``
    maps a label to a list of node names; ``voltages`` is an operating point (read_op_raw).
    Exactly one set must have every node present and at least ``floor_v`` from 0 V, and every
    node of the others must be absent or within ``idle_v`` of 0 V; anything else raises
    ValueError. Returns the label of the attached set."""
    live, idle = [], []
    for label, nodes in sets.items():
        if not nodes:
            raise ValueError(f"set {label} names no node")
        got = [voltages.get(n) for n in nodes]
        if all(v is not None and abs(v) >= floor_v for v in got):
            live.append(label)
        elif all(v is None or abs(v) <= idle_v for v in got):
            idle.append(label)
        else:
            raise ValueError(f"set {label} is partly attached: {dict(zip(nodes, got))}")
    if len(live) != 1 or len(idle) != len(sets) - 1:
        raise ValueError(f"expected one attached set, got {live or 'none'}")
    return live[0]


def nodeset_lines(voltages, skip=(), per_line=6):
    """Write node voltages as ``.nodeset`` lines (continued with ``+``), leaving out every node
    whose name starts with one of the prefixes in ``skip`` and every node of a device's inside
    (a name holding ``#``). Raises ValueError on an empty result."""
    nodes = sorted(n for n in voltages
                   if "#" not in n and not any(n.startswith(p) for p in skip))
    if not nodes:
        raise ValueError("no node left for .nodeset")
    items = [f"v({n})={voltages[n]:.9g}" for n in nodes]
    lines = []
    for k in range(0, len(items), per_line):
        lines.append((".nodeset " if k == 0 else "+ ") + " ".join(items[k:k + per_line]))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------ windows, fits

def cycle_window(t0, f0, ncyc):
    """Return ``(t0, t0 + ncyc / f0)``: ncyc whole cycles of f0 starting at t0."""
    t0 = _scalar("t0", t0)
    f0 = _positive("f0", f0)
    ncyc = _count("ncyc", ncyc)
    return t0, t0 + ncyc / f0


def _window(t, y, t_start, t_stop):
    """Samples of (t, y) within [t_start, t_stop], with the ends linearly interpolated.

    The window must lie inside the record; an end that misses the record by floating-point
    noise only (1e-9 of the window) is clamped to it.
    """
    t, y = _waveform(t, y)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    span = t_stop - t_start
    if span <= 0.0:
        raise ValueError(f"empty window [{t_start}, {t_stop}]")
    tol = _EDGE_TOL * span
    if t_start < t[0] - tol or t_stop > t[-1] + tol:
        raise ValueError(
            f"window [{t_start:.9g}, {t_stop:.9g}] is outside the record "
            f"[{t[0]:.9g}, {t[-1]:.9g}]")
    t_start = max(t_start, t[0])
    t_stop = min(t_stop, t[-1])
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    yw = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return tw, yw


def _trapezoid_weights(tw):
    dt = np.diff(tw)
    w = np.zeros_like(tw)
    w[:-1] += dt / 2.0
    w[1:] += dt / 2.0
    return w


def mean_over(t, y, t_start, t_stop):
    """Time-weighted mean of y over [t_start, t_stop] (trapezoids; steps may be non-uniform)."""
    tw, yw = _window(t, y, t_start, t_stop)
    return float(np.sum(_trapezoid_weights(tw) * yw) / (tw[-1] - tw[0]))


def fit_phase(t, y, f0, t_start, ncyc):
    """Least-squares fit of ``c + a sin(u) + b cos(u)``, ``u = 2 pi f0 (t - t_start)``.

    The fit runs over ncyc whole cycles from t_start, weighting each sample by its trapezoid
    share of the time axis, so non-uniform steps count by the time they cover. The largest
    step in the window must be at most 1/32 of a period.

    Returns ``(amplitude, phase_deg)`` with ``y ~ c + amplitude * sin(u + phase)``: a positive
    phase means y leads sin(2 pi f0 (t - t_start)).
    """
    f0 = _positive("f0", f0)
    t_start, t_stop = cycle_window(t_start, f0, ncyc)
    tw, yw = _window(t, y, t_start, t_stop)
    if np.max(np.diff(tw)) > 1.0 / (f0 * _MIN_STEPS_PER_CYCLE):
        raise ValueError(
            f"time steps up to {np.max(np.diff(tw)):.3g} s are too coarse to fit at "
            f"{f0:.6g} Hz (at most 1/{_MIN_STEPS_PER_CYCLE} of a period)")
    u = 2.0 * math.pi * f0 * (tw - t_start)
    basis = np.vstack((np.ones_like(u), np.sin(u), np.cos(u)))
    w = _trapezoid_weights(tw)
    gram = (basis * w) @ basis.T
    rhs = (basis * w) @ yw
    _, a, b = np.linalg.solve(gram, rhs)
    return float(math.hypot(a, b)), float(math.degrees(math.atan2(b, a)))


def chopped_mean(t, y, f0, t_a, t_b, ncyc):
    """Continuous chopped mean of a demodulator output.

    Means over ncyc whole cycles starting at t_a (clock polarity A) and at t_b (polarity B);
    the two windows must not overlap, and each must lie within one polarity.
    Returns ``(mean_a, mean_b, (mean_a - mean_b) / 2)``.
    """
    f0 = _positive("f0", f0)
    a0, a1 = cycle_window(t_a, f0, ncyc)
    b0, b1 = cycle_window(t_b, f0, ncyc)
    _no_overlap(a0, a1, b0, b1)
    mean_a = mean_over(t, y, a0, a1)
    mean_b = mean_over(t, y, b0, b1)
    return mean_a, mean_b, (mean_a - mean_b) / 2.0


def _no_overlap(a0, a1, b0, b1):
    tol = _EDGE_TOL * (a1 - a0)
    if a0 < b1 - tol and b0 < a1 - tol:
        raise ValueError(
            f"the polarity windows [{a0:.9g}, {a1:.9g}] and [{b0:.9g}, {b1:.9g}] overlap")


def chop_windows(period, settle=CHOP_SETTLE, ncyc=CHOP_CYCLES):
    """The benches' chopping windows: polarity A for ncyc cycles after a settle (in cycles),
    polarity B for the ncyc cycles after it (benches/gen_clocks.py). Returns (f0, t_a, t_b, ncyc)."""
    period = _positive("period", period)
    settle = _scalar("settle", settle)
    if settle < 0.0:
        raise ValueError(f"settle must not be negative, got {settle}")
    ncyc = _count("ncyc", ncyc)
    t_a = settle * period
    return 1.0 / period, t_a, t_a + ncyc * period, ncyc


def check_near(name, y, centre, span):
    """Refuse a waveform that leaves centre +- span (a false operating point, a railed output)."""
    y = _array(name, y)
    worst = float(np.max(np.abs(y - centre)))
    if worst > span:
        raise ValueError(f"{name} leaves {centre} +- {span} (by {worst:.3g}): a false operating "
                         f"point or a railed output")
    return worst


# --------------------------------------------------------------------------- ADC samples

def adc_sample_times(f0, t_ref0, t_start, ncyc, lag_deg=ADC_LAG_DEG, per_cycle=ADC_PER_CYCLE,
                     delay_s=ADC_DELAY_S):
    """Instants of the ADC samples: ncyc * per_cycle of them from the first at or after t_start.

    The grid is ``t_ref0 + (lag_deg / 360 + k / per_cycle) / f0 + delay_s`` for integer k: it
    lags the drive reference (phase 0 at t_ref0) by lag_deg + k x 360/per_cycle deg, then the
    fixed delay delay_s.
    """
    f0 = _positive("f0", f0)
    t_ref0 = _scalar("t_ref0", t_ref0)
    t_start = _scalar("t_start", t_start)
    ncyc = _count("ncyc", ncyc)
    lag_deg = _scalar("lag_deg", lag_deg)
    per_cycle = _count("per_cycle", per_cycle, least=2)
    delay_s = _scalar("delay_s", delay_s)
    step = 1.0 / (f0 * per_cycle)
    grid0 = t_ref0 + lag_deg / 360.0 / f0 + delay_s
    k0 = math.ceil((t_start - grid0) / step - _EDGE_TOL)
    return grid0 + (k0 + np.arange(ncyc * per_cycle)) * step


def adc_sample_mean(t, y, times):
    """Mean of y at the given instants (linear interpolation between the record's points).

    Every instant must lie within the record; none is extrapolated.
    """
    t, y = _waveform(t, y)
    times = _array("times", times)
    if np.min(times) < t[0] or np.max(times) > t[-1]:
        raise ValueError(
            f"sample instants [{np.min(times):.9g}, {np.max(times):.9g}] fall outside the "
            f"record [{t[0]:.9g}, {t[-1]:.9g}]")
    return float(np.mean(np.interp(times, t, y)))


def chopped_adc_mean(t, y, f0, t_ref0, t_a, t_b, ncyc,
                     lag_deg=ADC_LAG_DEG, per_cycle=ADC_PER_CYCLE, delay_s=ADC_DELAY_S):
    """Chopped mean of a demodulator output from the ADC samples.

    Polarity A is sampled from the first grid instant at or after t_a, polarity B from the
    first at or after t_b, ncyc whole cycles each (see adc_sample_times); the two sample
    blocks must not overlap. Benches put the polarity changes between sample instants: a
    sample that falls on one mixes the two polarities (a grid at 12.75 deg never meets a
    change made at a multiple of 90 deg of the reference).
    Returns ``(mean_a, mean_b, (mean_a - mean_b) / 2)``.
    """
    s_a, s_b = chopped_adc_samples(t, y, f0, t_ref0, t_a, t_b, ncyc, lag_deg, per_cycle, delay_s)
    mean_a, mean_b = float(np.mean(s_a)), float(np.mean(s_b))
    return mean_a, mean_b, (mean_a - mean_b) / 2.0


#: The ADC's code of a sample: (v - vcm) / ADC_LSB_V rounded, saturated to 16 bits two's
#: complement (the trim logic's sample input, doc/interface.md).
ADC_LSB_V = 20e-6
ADC_CODE_MIN, ADC_CODE_MAX = -32768, 32767


def adc_codes(values, vcm=0.35, lsb=ADC_LSB_V):
    """ADC codes of sampled voltages: round((v - vcm) / lsb), saturated to 16 bits."""
    values = _array("values", values)
    vcm = _scalar("vcm", vcm)
    lsb = _positive("lsb", lsb)
    codes = np.rint((values - vcm) / lsb)
    return [int(c) for c in np.clip(codes, ADC_CODE_MIN, ADC_CODE_MAX)]


def chopped_adc_samples(t, y, f0, t_ref0, t_a, t_b, ncyc,
                        lag_deg=ADC_LAG_DEG, per_cycle=ADC_PER_CYCLE, delay_s=ADC_DELAY_S):
    """The ADC samples themselves of the two polarities (as chopped_adc_mean takes them).

    Returns ``(samples_a, samples_b)``, each ncyc * per_cycle values in time order.
    """
    times_a = adc_sample_times(f0, t_ref0, t_a, ncyc, lag_deg, per_cycle, delay_s)
    times_b = adc_sample_times(f0, t_ref0, t_b, ncyc, lag_deg, per_cycle, delay_s)
    step = 1.0 / (_positive("f0", f0) * per_cycle)
    _no_overlap(times_a[0], times_a[-1] + step, times_b[0], times_b[-1] + step)
    t, y = _waveform(t, y)
    for times in (times_a, times_b):
        if times[0] < t[0] or times[-1] > t[-1]:
            raise ValueError(
                f"sample instants [{times[0]:.9g}, {times[-1]:.9g}] fall outside the "
                f"record [{t[0]:.9g}, {t[-1]:.9g}]")
    return np.interp(times_a, t, y), np.interp(times_b, t, y)


def phase_error_deg(i, q):
    """Phase error in degrees from chopped I and Q with quadrature alone: -atan2(I, Q).

    Positive means too much lag (I < 0). I = Q = 0 has no phase and raises ValueError.
    """
    i = _scalar("i", i)
    q = _scalar("q", q)
    if i == 0.0 and q == 0.0:
        raise ValueError("I and Q are both zero: no phase")
    return -math.degrees(math.atan2(i, q))


# ---------------------------------------------------------------------------------- trim

def floor_code(cpad_pf, table=None):
    """Least Cf code for a pad capacitance cpad_pf (pF), from a table pF -> code.

    A Cpad between two table points takes the next table point up (the larger pad's floor).
    A Cpad outside the table's range (2 to 10 pF for FLOOR_TABLE) raises ValueError.
    ``table`` defaults to FLOOR_TABLE.
    """
    if table is None:
        table = FLOOR_TABLE
    if not isinstance(table, dict) or not table:
        raise ValueError("the floor table must be a non-empty dict pF -> code")
    points = sorted(_scalar("table key", k) for k in table)
    codes = {}
    for key, code in table.items():
        code = _count(f"table code at {key} pF", code, least=0)
        if code > CODE_MAX:
            raise ValueError(f"table code {code} at {key} pF is above {CODE_MAX}")
        codes[float(key)] = code
    cpad_pf = _scalar("cpad_pf", cpad_pf)
    if cpad_pf < points[0] - _EDGE_TOL or cpad_pf > points[-1] + _EDGE_TOL:
        raise ValueError(
            f"Cpad {cpad_pf} pF is outside the table's {points[0]:g} to {points[-1]:g} pF")
    for p in points:
        if p >= cpad_pf - _EDGE_TOL:
            return codes[p]
    raise AssertionError("unreachable")  # pragma: no cover


def _code_range(lo, hi):
    lo = _count("lo", lo, least=0)
    hi = _count("hi", hi, least=0)
    if not lo <= hi <= CODE_MAX:
        raise ValueError(f"need 0 <= lo <= hi <= {CODE_MAX}, got lo={lo} hi={hi}")
    return lo, hi


class _Measured:
    """Measure each code once, check the value, and bound the count of measurements."""

    def __init__(self, measure, limit):
        if not callable(measure):
            raise ValueError("measure must be callable: code -> chopped I")
        self.measure = measure
        self.limit = limit
        self.values = {}

    def __call__(self, code):
        if code not in self.values:
            if len(self.values) >= self.limit:
                raise TrimError(f"more than {self.limit} measurements")
            self.values[code] = _scalar(f"I at code {code}", self.measure(code))
        return self.values[code]


def _better(m, low, high):
    """The better of two neighbouring codes by |I|; on a tie the lower code."""
    return high if abs(m(high)) < abs(m(low)) else low


def trim_search(measure, lo, hi=CODE_MAX):
    """Production trim: binary search on the sign of chopped I over lo..hi, then the better
    neighbour by |I|.

    ``measure(code)`` returns the chopped I at that code (from the ADC samples), which falls
    as the code rises. The search finds the lowest code c with I(c) <= 0 and returns the
    better of c - 1 and c by |I| (the lower on a tie); lo if I(lo) <= 0 already, hi if I
    stays > 0. Each code is measured at most once, ceil(log2(n + 1)) + 2 codes at most.

    Returns ``(code, measurements)`` with measurements a dict code -> I.
    """
    lo, hi = _code_range(lo, hi)
    n = hi - lo + 1
    m = _Measured(measure, math.ceil(math.log2(n + 1)) + 2)
    a, b = lo, hi + 1          # the first code with I <= 0 lies in [a, b]; b = hi + 1: none
    while a < b:
        mid = (a + b) // 2
        if m(mid) <= 0.0:
            b = mid
        else:
            a = mid + 1
    if a > hi:
        code = hi
    elif a == lo:
        code = lo
    else:
        code = _better(m, a - 1, a)
    return code, dict(m.values)


def trim_local(measure, start, lo, hi=CODE_MAX, max_steps=6):
    """Bench trim: start at a predicted code and step toward the sign change of I.

    Measures ``start``, then steps one code at a time up (while I > 0) or down (while the
    code below has I <= 0), at most max_steps measurements after the first, and picks the
    better code around the sign change as trim_search does (the same answer for a monotonic
    I). Raises TrimError when the sign change is not reached within max_steps.

    Returns ``(code, measurements)`` with measurements a dict code -> I.
    """
    lo, hi = _code_range(lo, hi)
    start = _count("start", start, least=0)
    if not lo <= start <= hi:
        raise ValueError(f"start code {start} is outside {lo}..{hi}")
    max_steps = _count("max_steps", max_steps, least=0)
    m = _Measured(measure, max_steps + 1)
    c = start
    try:
        if m(c) > 0.0:
            while m(c) > 0.0:          # too little lag: more code
                if c == hi:
                    return hi, dict(m.values)
                c += 1
            return _better(m, c - 1, c), dict(m.values)
        while c > lo:                  # I(c) <= 0: look below for I > 0
            if m(c - 1) > 0.0:
                return _better(m, c - 1, c), dict(m.values)
            c -= 1
        return lo, dict(m.values)
    except TrimError as exc:
        raise TrimError(
            f"no sign change of I within {max_steps} steps of code {start}: "
            f"{dict(m.values)}") from exc
