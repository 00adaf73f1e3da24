import array
import math

import numpy as np


def read_wrdata(path):
    """Read a transient written by ngspice's wrdata with wr_singlescale and
    wr_vecnames set.

    Returns a dict from each vector name, as written in the header (time,
    v(ref), i(vdd) ...), to a float array. The first column is the scale and
    must be strictly increasing. Raises ValueError on an empty file, a header
    that is not a list of distinct names, a row with the wrong number of
    fields, a field that is not a finite number, or fewer than two rows. A
    missing file raises OSError.
    """
    with open(path, encoding="ascii") as stream:
        names = []
        for line in stream:
            names = line.split()
            if names:
                break
        if not names:
            raise ValueError(f"{path}: empty file")
        for name in names:
            if _is_number(name):
                raise ValueError(f"{path}: header field {name!r} is a number, not a vector name")
        if len(set(names)) != len(names):
            raise ValueError(f"{path}: header repeats a vector name")

        values = array.array("d")
        line_numbers = []
        for line_number, line in enumerate(stream, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise ValueError(f"{path}:{line_number}: {len(fields)} fields, header has {len(names)}")
            try:
                values.extend(map(float, fields))
            except ValueError:
                field = next(field for field in fields if not _is_number(field))
                raise ValueError(f"{path}:{line_number}: field {field!r} is not a number") from None
            line_numbers.append(line_number)

    if len(line_numbers) < 2:
        raise ValueError(f"{path}: {len(line_numbers)} data rows, need at least 2")
    table = np.frombuffer(values).reshape(-1, len(names))
    finite = np.isfinite(table)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise ValueError(f"{path}:{line_numbers[row]}: {names[column]} is {table[row, column]}, not a finite number")
    rising = np.diff(table[:, 0]) > 0
    if not rising.all():
        row = int(np.argmin(rising)) + 1
        raise ValueError(f"{path}:{line_numbers[row]}: {names[0]} is not strictly increasing")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def crossings(time, value, level, edge, band=None):
    """Times at which value crosses level, rising (edge="rise") or falling
    (edge="fall"), interpolated linearly between samples.

    band is a hysteresis width in volts, centred on level, and defaults to
    10% of the swing of value. A rising crossing counts only if value has
    been below level - band/2 since the last counted rising crossing (for
    the first one, since the start of the data), and it is timed where value
    passes level itself. Falling crossings mirror this about level. Ringing
    or solver noise near level therefore gives no extra edges, and an edge
    already under way at the start of the data is not reported.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _samples(time, value)
    if band is None:
        band = 0.1 * (value.max() - value.min())
    if not math.isfinite(band) or band < 0:
        raise ValueError(f"band must be a finite width of at least 0 V, not {band}")
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, not {level}")

    if edge == "fall":
        value = -value
        level = -level

    index = np.arange(len(value))
    last_armed = np.maximum.accumulate(np.where(value < level - band / 2, index, -1))
    candidates = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))

    # a candidate counts when the signal was armed again after the candidate
    # before it, which matches a sample-by-sample hysteresis without a loop
    armed_at = last_armed[candidates]
    counted = candidates[armed_at > np.concatenate(([-1], armed_at[:-1]))]

    before, after = counted, counted + 1
    fraction = (level - value[before]) / (value[after] - value[before])
    return time[before] + fraction * (time[after] - time[before])


def phase_errors(reference_edges, feedback_edges):
    """For each reference edge, the time of the nearest feedback edge minus
    the reference edge, in seconds (positive when feedback is late).

    Both lists must be at the same frequency. Raises ValueError when the
    pairing is ambiguous: a reference edge with no feedback edge within half
    the median reference period, or two reference edges paired with the same
    feedback edge.
    """
    reference = _edges(reference_edges, "reference_edges", 2)
    feedback = _edges(feedback_edges, "feedback_edges", 1)
    half_period = 0.5 * np.median(np.diff(reference))

    after = np.searchsorted(feedback, reference)
    before = np.clip(after - 1, 0, len(feedback) - 1)
    after = np.clip(after, 0, len(feedback) - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    use_after = np.abs(late) < np.abs(early)
    nearest = np.where(use_after, after, before)
    errors = np.where(use_after, late, early)

    unpaired = np.flatnonzero(np.abs(errors) >= half_period)
    if unpaired.size:
        at = reference[unpaired[0]]
        raise ValueError(f"reference edge at {at:.6e} s has no feedback edge within half a period")
    shared = np.flatnonzero(np.diff(nearest) == 0)
    if shared.size:
        at = reference[shared[0]]
        raise ValueError(f"reference edges at {at:.6e} s and the next share one feedback edge")
    return errors


def worst_phase_error(errors):
    """The error of largest magnitude, with its sign. On a tie between +x and
    -x the earlier one is returned."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("need a non-empty list of errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors must be finite")
    return float(errors[np.argmax(np.abs(errors))])


def spur_dbc(edges, reference_frequency):
    """Reference spur of a clock in dBc, from its rising-edge times.

    Edges covering a whole number of reference periods are kept. The line
    t_k = t_0 + k T and the sinusoid a cos(2 pi f t_k) + b sin(2 pi f t_k)
    at f = reference_frequency are fitted to them together by least squares,
    and the peak phase deviation A = 2 pi sqrt(a^2 + b^2) / T gives the
    sideband of narrowband phase modulation, 20 log10(A / 2). Raises
    ValueError on fewer than 8 edges or fewer than 4 reference periods.
    """
    edges = _edges(edges, "edges", 8)
    if not (math.isfinite(reference_frequency) and reference_frequency > 0):
        raise ValueError(f"reference_frequency must be positive, not {reference_frequency}")

    # n edges stand for n clock periods, and half an edge of slack keeps an
    # exact multiple of the reference period from rounding down
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    edges_per_reference = 1 / (period * reference_frequency)
    reference_periods = math.floor((len(edges) + 0.5) / edges_per_reference)
    if reference_periods < 4:
        raise ValueError(f"edges cover {reference_periods} reference periods, need at least 4")
    edges = edges[: round(reference_periods * edges_per_reference)]

    # the line and the sinusoid are fitted together because a line fitted
    # alone over a few reference periods takes up part of the sine term
    count = np.arange(len(edges)) - (len(edges) - 1) / 2
    offset = edges - edges[0]
    angle = 2 * np.pi * reference_frequency * offset
    design = np.column_stack((np.ones_like(count), count, np.cos(angle), np.sin(angle)))
    (_, fitted_period, cosine, sine), *_ = np.linalg.lstsq(design, offset, rcond=None)

    deviation = 2 * np.pi * math.hypot(cosine, sine) / fitted_period
    if deviation == 0:
        return -math.inf
    return 20 * math.log10(deviation / 2)


def average_power(time, current, vdd, start, stop):
    """Mean of vdd times current over [start, stop], in watts.

    current must be positive when drawn from the supply. ngspice's i(vsource)
    is negative when the source delivers power, so the caller passes
    -i(vdd). vdd is a number or an array on the same time grid. The product
    is integrated by the trapezoidal rule on the nonuniform grid, with its
    values at start and stop interpolated linearly. Raises ValueError unless
    time[0] <= start < stop <= time[-1].
    """
    time, current = _samples(time, current)
    power = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape) * current
    if not np.all(np.isfinite(power)):
        raise ValueError("vdd must be finite")
    if not stop > start:
        raise ValueError(f"window stop {stop} must be after start {start}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start} to {stop} s lies outside the data, {time[0]} to {time[-1]} s")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    energy = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return float(energy / (stop - start))


def settled_after(times, errors, bound):
    """The first time from which every |error| stays within bound.

    Returns times[k] for the smallest k with every |errors[k:]| <= bound, or
    None when the last error is outside bound.
    """
    times, errors = _samples(times, errors, minimum=1)
    if not (math.isfinite(bound) and bound >= 0):
        raise ValueError(f"bound must be finite and at least 0, not {bound}")

    outside = np.flatnonzero(np.abs(errors) > bound)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == len(errors) - 1:
        return None
    return float(times[outside[-1] + 1])


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _samples(time, value, minimum=2):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of the same length")
    if len(time) < minimum:
        raise ValueError(f"need at least {minimum} samples, got {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("samples must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, value


def _edges(edges, name, minimum):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < minimum:
        raise ValueError(f"{name} has {edges.size} edges, need at least {minimum}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} must be finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges
