"""Reader for the tables that ngspice's `wrdata` writes, shared by the scripts in meas/.

Every deck sets, before its wrdata lines:

    set wr_singlescale     $ one scale column (time or frequency) at the left
    set wr_vecnames        $ a header line that names every column

ngspice then writes a header line and one row a point, in columns 16 characters wide: the scale
('time' or 'frequency', real), then each vector once if it is real, twice (real part, imaginary
part, under the same name) if it is complex, as for every vector of .ac, .sp and .noise runs on a
complex scale.

read_table() checks what a post step must never silently accept and raises MeasError with a
sentence that says what is wrong: a missing or empty file, no header (wr_vecnames not set), columns
missing, extra or in another order than expected, a truncated or unparsable row, NaN or inf, fewer
than two rows, a scale that does not strictly increase. run_cli() turns a MeasError (or any other
failure) into a line 'Error: ...' and a non-zero exit code. For transient tables: clip() and
time_mean() over a span of ngspice's non-uniform steps, uniform_tail() for a Fourier sum or FFT over
the end of a run, crossings() for the edges of a control pin and settle_time() for the return of a
waveform into a band around its final value.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline   # scipy comes with scikit-rf


class MeasError(Exception):
    """A malformed input or a figure that cannot be measured; its text follows 'Error: '."""


def read_table(path, scale, vectors, complex_values):
    """Read one wrdata file and return (scale values, {vector name: values}).

    path: the file; scale: 'time' or 'frequency'; vectors: the vector names in the order the deck
    writes them (as ngspice names them in the header, e.g. 'v(rfout_p)', 'i(vdd)', 's_2_1');
    complex_values: True when each vector is complex (two columns), False when real (one column).
    Units are those of the simulator: s or Hz for the scale, V, A or dimensionless for the vectors.
    Names are compared case-insensitively; values come back as float or complex numpy arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"missing file {path} (did the deck's wrdata line run in this folder?)")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasError(f"{path.name} is empty")
    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasError(f"{path.name} has no header line (set wr_vecnames before wrdata)")
    per = 2 if complex_values else 1
    expected = [scale] + [name for name in vectors for _ in range(per)]
    if [h.lower() for h in header] != [e.lower() for e in expected]:
        raise MeasError(
            f"{path.name}: columns are [{' '.join(header)}], expected [{' '.join(expected)}]"
            " (a vector missing, added or in another order, or wr_singlescale not set)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasError(f"{path.name} line {number}: {len(fields)} fields, expected "
                            f"{len(expected)} (truncated or extra row)")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasError(f"{path.name} line {number}: a field is not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasError(f"{path.name} line {number}: NaN or inf in the data")
        rows.append(values)
    if len(rows) < 2:
        raise MeasError(f"{path.name} holds {len(rows)} data rows, at least 2 are needed")
    data = np.array(rows)
    axis = data[:, 0]
    steps = np.diff(axis)
    if not np.all(steps > 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise MeasError(f"{path.name}: the {scale} axis does not increase (line {bad})")
    out = {}
    for k, name in enumerate(vectors):
        if complex_values:
            out[name] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
        else:
            out[name] = data[:, 1 + k]
    return axis, out


def require_span(axis, low, high, what, file_name, rel=1e-6):
    """Fail unless axis (Hz or s) reaches from low to high (same unit), to a relative rel."""
    if axis[0] > low * (1 + rel) or axis[-1] < high * (1 - rel):
        raise MeasError(f"{file_name}: the {what} {axis[0]:.6g} to {axis[-1]:.6g} does not cover "
                        f"{low:.6g} to {high:.6g}")


def in_span(axis, low, high, rel=1e-9):
    """Boolean mask of the points of axis within [low, high], ends included to a relative rel."""
    return (axis >= low * (1 - rel)) & (axis <= high * (1 + rel))


def value_at(axis, values, x, file_name, rel=1e-9):
    """values (real or complex) at x, linear between the two neighbouring points; x in axis's unit."""
    if x < axis[0] * (1 - rel) or x > axis[-1] * (1 + rel):
        raise MeasError(f"{file_name}: {x:.6g} lies outside {axis[0]:.6g} to {axis[-1]:.6g}")
    x = min(max(x, axis[0]), axis[-1])
    if np.iscomplexobj(values):
        return complex(np.interp(x, axis, values.real) + 1j * np.interp(x, axis, values.imag))
    return float(np.interp(x, axis, values))


def clip(time, y, t0, t1):
    """The samples of y (on time, s) within [t0, t1], with y interpolated linearly at t0 and t1."""
    inside = (time > t0) & (time < t1)
    t = np.concatenate([[t0], time[inside], [t1]])
    return t, np.interp(t, time, y)


def time_mean(time, y, t0, t1):
    """Time-weighted (trapezoidal) mean of y over [t0, t1] (s), in y's unit."""
    t, v = clip(time, y, t0, t1)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t1 - t0))


def crossings(time, y, level):
    """Times (s) at which y crosses level going up and going down, as two lists.

    Each crossing is interpolated linearly between the samples either side; y is above when >= level.
    """
    above = y >= level
    k = np.nonzero(above[1:] != above[:-1])[0] + 1
    t = time[k - 1] + (level - y[k - 1]) * (time[k] - time[k - 1]) / (y[k] - y[k - 1])
    rising = above[k]
    return [float(x) for x in t[rising]], [float(x) for x in t[~rising]]


def settle_time(time, y, final, band, t0, t1, what, file_name):
    """Last time (s) within [t0, t1) at which y lies more than band * final away from final.

    The time is that of y's return into the band, interpolated linearly; t0 when y never leaves the
    band. final must be positive. Fails when y is still outside the band at its last sample before t1.
    """
    inside = (time >= t0) & (time < t1)
    t, deviation = time[inside], np.abs(y[inside] - final)
    limit = band * final
    outside = np.nonzero(deviation > limit)[0]
    if outside.size == 0:
        return float(t0)
    k = int(outside[-1])
    if k + 1 >= len(t):
        raise MeasError(f"{file_name}: {what} has not settled within {100 * band:g} % by {t1:.3g} s")
    return float(np.interp(limit, [deviation[k + 1], deviation[k]], [t[k + 1], t[k]]))


def uniform_tail(time, v, length, samples, max_step, file_name):
    """v on `samples` uniform points over the last `length` seconds, end point excluded.

    Resampled by a cubic spline from ngspice's non-uniform steps; fails when the run is shorter than
    length or a step within it is coarser than max_step (s). Returns (grid in s, values).
    """
    t_end = time[-1]
    t_start = t_end - length
    if time[0] > t_start + 1e-15:
        raise MeasError(f"{file_name}: the run ({t_end - time[0]:.4g} s) is shorter than the "
                        f"{length:.4g} s window")
    step = np.max(np.diff(time)[time[1:] > t_start])
    if step > max_step * (1 + 1e-6):
        raise MeasError(f"{file_name}: a time step of {step:.3g} s in the last {length:.4g} s is "
                        f"coarser than {max_step:.3g} s (set the tran maximum step)")
    grid = t_start + np.arange(samples) * (length / samples)
    return grid, CubicSpline(time, v)(grid)


def read_csv(path, columns, min_rows=4):
    """{column: array} of a CSV file with exactly these header columns; garbled input fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"missing file {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [h.strip() for h in lines[0].split(",")] != list(columns):
        raise MeasError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(v) for v in line.split(",")]
        except ValueError:
            raise MeasError(f"{path} line {number}: a field is not a number") from None
        if len(row) != len(columns) or not all(math.isfinite(v) for v in row):
            raise MeasError(f"{path} line {number}: not {len(columns)} finite numbers")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasError(f"{path}: {len(rows)} rows, at least {min_rows} are needed")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(columns)}


def db20(x):
    """20 log10 |x| in dB, for a magnitude ratio (voltage or S-parameter)."""
    return 20.0 * np.log10(np.abs(x))


def print_figures(figures):
    """Print each (name, value) as 'name = value' with six significant digits."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


IDD_PLANNED = 4.7e-3             # A, the planned supply current; below half of it the bias never started


def add_planned_current(parser):
    """Add --idd-planned-ma (mA, default the planned current) to a measurement's command line."""
    parser.add_argument("--idd-planned-ma", type=float, default=IDD_PLANNED * 1e3,
                        help="planned supply current (mA); below half of it the bias never started")


class ArgParser(argparse.ArgumentParser):
    """argparse whose usage errors become a MeasError, so they too end in an 'Error:' line."""

    def error(self, message):
        raise MeasError(f"command line: {message}")


def run_cli(measure, argv=None):
    """Run measure(argv) -> {name: value}, print the figures, return the exit code.

    Any failure prints one line starting with 'Error:' (to stdout, where the figures go) and
    returns 1; nothing is printed as a figure unless all of them were measured.
    """
    try:
        figures = measure(argv)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasError(f"{name} is not finite ({value})")
    except MeasError as exc:
        print(f"Error: {exc}")
        return 1
    except Exception as exc:  # an unforeseen failure must fail the run, never pass it
        print(f"Error: {type(exc).__name__}: {exc}")
        return 1
    print_figures(figures)
    sys.stdout.flush()
    return 0


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
