import math

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_table(path, required=()):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two rows of data")

    names = [name.lower() for name in lines[0]]
    width = len(names)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    table = {name: data[:, column] for column, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise MeasurementError(f"{path} lacks the columns {', '.join(missing)}")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: the first column does not rise")
    return table


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if direction < 0:
        values = -values
    found = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    result = []
    for index in found:
        span = values[index + 1] - values[index]
        share = -values[index] / span if span else 0.0
        result.append(time[index] + share * (time[index + 1] - time[index]))
    return result


def value_at(time, values, instant):
    time = np.asarray(time, dtype=float)
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"{instant:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(instant, time, values))


def mean_between(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise MeasurementError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def require_finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    return value


def read_values(path, names):
    """Read 'name = value' lines, as ngspice's print writes them, and return the named values."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip().lower()] = float(value.split()[0])
        except (ValueError, IndexError) as error:
            raise MeasurementError(f"{path}: cannot read '{line.strip()}'") from error
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return {name: require_finite(name, values[name.lower()]) for name in names}
