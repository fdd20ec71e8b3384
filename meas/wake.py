"""Wake-up of verlna after each rise of EN, from the wake bench.

For each rising edge k of v(en) (crossing half its high level), whose high period ends at the next
falling crossing or at the end of the run:

    I_k               = time-weighted mean of |Idd| over the last 1 us of the high period
    wake_us_k         = from the rising crossing to the last time |Idd| lies more than 2 % away from
                        I_k, the return into the band interpolated linearly
    wake_peak_ratio_k = greatest |Idd| from the rising crossing to the end of the period, over I_k

The run must hold exactly two rising edges, each I_k at least half the planned 4.7 mA, |Idd| within
the band over the whole last microsecond, and I_k within 0.1 % of the mean over the microsecond
before it, so that I_k is the settled current and not a point on its approach. wake_us and
wake_peak_ratio are the worse of the two.

File read: wake.txt (time, i(vdd), v(en); must cover 0 to 24.1 us).
Command line: python meas/wake.py RUN_DIR [--idd-planned-ma 4.7]
Printed: wake_us_1, wake_peak_ratio_1, wake_us_2, wake_peak_ratio_2, wake_us (us), wake_peak_ratio.
"""

import sys
from pathlib import Path

import numpy as np

from wrdata import (IDD_PLANNED, ArgParser, MeasError, add_planned_current, clip, crossings,
                    read_table, require_span, run_cli, settle_time, time_mean)

RUN_END = 24.1e-6                # s
FINAL_SPAN = 1e-6                # s, at the end of each high period
IDD_BAND = 0.02                  # relative band around I_k
DRIFT_MAX = 0.001                # relative, I_k against the mean over the span before it
EDGES = 2
WAKE_FILE = "wake.txt"
VECTORS = ["i(vdd)", "v(en)"]


def high_periods(time, en):
    """(rising crossing, end) in s of each high period of EN, to the next fall or the run end."""
    high = float(np.max(en))
    if high <= 0:
        raise MeasError(f"{WAKE_FILE}: v(en) never goes high")
    rises, falls = crossings(time, en, 0.5 * high)
    if len(rises) != EDGES:
        at = ", ".join(f"{t * 1e6:.5g}" for t in rises) or "none"
        raise MeasError(f"{WAKE_FILE}: rising edges of v(en): {len(rises)} (at {at} us), exactly "
                        f"{EDGES} expected (an edge missing, or EN not low in between)")
    periods = []
    for t_rise in rises:
        ends = [t for t in falls if t > t_rise]
        periods.append((t_rise, ends[0] if ends else float(time[-1])))
    return periods


def final_current(time, idd, t_rise, t_end, i_planned):
    """I_k (A) over the last 1 us to t_end; fails on a shorter period, a bias not started or a
    current still drifting."""
    if t_end - t_rise <= 2 * FINAL_SPAN:
        length = (t_end - t_rise) * 1e6
        raise MeasError(f"{WAKE_FILE}: the high period from {t_rise * 1e6:.5g} us lasts "
                        f"{length:.4g} us, shorter than the {2 * FINAL_SPAN * 1e6:g} us that the "
                        "settled current and its drift are taken over")
    i_final = time_mean(time, idd, t_end - FINAL_SPAN, t_end)
    if i_final < 0.5 * i_planned:
        raise MeasError(f"{WAKE_FILE}: |Idd| settles at {i_final * 1e3:.4g} mA after the rise at "
                        f"{t_rise * 1e6:.5g} us, below half the planned {i_planned * 1e3:g} mA "
                        "(the bias never started)")
    i_before = time_mean(time, idd, t_end - 2 * FINAL_SPAN, t_end - FINAL_SPAN)
    drift = i_final / i_before - 1
    if abs(drift) > DRIFT_MAX:
        raise MeasError(f"{WAKE_FILE}: |Idd| after the rise at {t_rise * 1e6:.5g} us moves by "
                        f"{100 * drift:+.3g} % between the last two microseconds of its high "
                        f"period, more than {100 * DRIFT_MAX:g} % (the period is too short for it "
                        "to settle)")
    return i_final


def wake_time(time, idd, t_rise, t_end, i_final):
    """Time (s) from t_rise until |Idd| last leaves the 2 % band around i_final (A)."""
    what = f"|Idd| after the rise at {t_rise * 1e6:.5g} us"
    t_back = settle_time(time, idd, i_final, IDD_BAND, t_rise, t_end, what, WAKE_FILE)
    if t_back > t_end - FINAL_SPAN:
        raise MeasError(f"{WAKE_FILE}: {what} has not settled within {100 * IDD_BAND:g} % before "
                        f"the last {FINAL_SPAN * 1e6:g} us of its high period")
    return t_back - t_rise


def peak_ratio(time, idd, t_rise, t_end, i_final):
    """Greatest |Idd| from t_rise to t_end over i_final."""
    _, v = clip(time, idd, t_rise, t_end)
    return float(np.max(v) / i_final)


def figures(time, idd, en, i_planned=IDD_PLANNED):
    """wake_us_k and wake_peak_ratio_k for each edge, then the worst of each."""
    require_span(time, 0.0, RUN_END, "time", WAKE_FILE)
    out = {}
    for k, (t_rise, t_end) in enumerate(high_periods(time, en), start=1):
        i_final = final_current(time, idd, t_rise, t_end, i_planned)
        out[f"wake_us_{k}"] = wake_time(time, idd, t_rise, t_end, i_final) * 1e6
        out[f"wake_peak_ratio_{k}"] = peak_ratio(time, idd, t_rise, t_end, i_final)
    out["wake_us"] = max(out[f"wake_us_{k}"] for k in range(1, EDGES + 1))
    out["wake_peak_ratio"] = max(out[f"wake_peak_ratio_{k}"] for k in range(1, EDGES + 1))
    return out


def measure(argv=None):
    """Command line: read RUN_DIR/wake.txt and return the figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the wake bench's run folder")
    add_planned_current(parser)
    args = parser.parse_args(argv)
    time, vec = read_table(Path(args.run_dir) / WAKE_FILE, "time", VECTORS, complex_values=False)
    return figures(time, np.abs(vec["i(vdd)"]), vec["v(en)"], args.idd_planned_ma * 1e-3)


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
