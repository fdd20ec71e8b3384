"""Gain settling and supply-current step of verlna at each change of hg, from the mode bench.

The deck holds VDD steady with EN tied to VDD through 1 kohm, so the run starts biased. From the
start it drives a -40 dBm (available, differential) 2.44 GHz tone in antiphase on the EMFs emf_p,
emf_n, each behind 50 ohm, and it drives hg through 1 kohm with 1 ns edges: high, low from 0.15 us,
high again from 0.75 us, to the end of the run at 1.35 us. Each period after an edge lasts 0.6 us,
so the run resolves a settling time of up to 0.5 us: the gain must be back in its band before the
last 100 ns of the period, where its final value is taken. A later return, which the run cannot tell
from a settling longer than the run, fails, and so does a period that ends unsettled.

The run must hold exactly one falling and one rising crossing of v(hg) through half its high level,
in either order. The period after an edge ends at the other edge or at the end of the run, and the
period before it starts at the other edge or at the start of the run. For each edge:

    G(t)          = 10 log10(Pout,d / Pavs,d) in windows of 24 whole cycles (9.84 ns) laid end to end
                    from hg's crossing to the end of the period after it, each stamped at its centre;
                    V_od and E_d are the 2.44 GHz phasors of each window, as in tgain.py, resampled
                    uniformly by a cubic spline (64 points a cycle)
    gain_final    = mean of G over the windows within the last 100 ns of the period after the edge;
                    every one of them must lie within 0.5 dB of it
    settle_us     = from hg's crossing to the last time G lies more than 0.5 dB from gain_final, the
                    return into the band interpolated linearly between window centres; 0 when G
                    never leaves the band; the return must come before the last 100 ns of the period
    idd_step_pct  = 100 (I_after - I_before) / I_before, with I_after and I_before the time-weighted
                    means of |Idd| over the last 100 ns of the periods after and before the edge,
                    each at least half the planned 4.7 mA

Control lines of the bench:

    .control
    set wr_singlescale
    set wr_vecnames
    op
    tran 25p 1.35u 0 25p
    wrdata mode.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n) i(vdd) v(hg)
    .endc

File read: mode.txt (time, v(rfout_p), v(rfout_n), v(emf_p), v(emf_n), i(vdd), v(hg); at least
100 ns before the first edge and 100 ns plus a window after each edge, the time step after each
edge at most 1/(16 f) = 25.6 ps).
Command line: python meas/mode.py RUN_DIR [--f-hz 2.44e9] [--idd-planned-ma 4.7]
Printed: settle_fall_us, settle_rise_us, settle_us (us, the worse of the two), idd_step_fall_pct,
idd_step_rise_pct (%, signed), idd_step_pct (%, the greater magnitude, unsigned), gain_hg_db and
gain_lg_db (dB, gain_final after the rise and after the fall), step_db (dB, their difference).
"""

import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from tgain import POINTS_PER_CYCLE, Z_DM_IN, Z_DM_OUT
from wrdata import (IDD_PLANNED, ArgParser, MeasError, add_planned_current, crossings,
                    read_table, run_cli, time_mean)

F_TONE = 2.44e9                  # Hz
WINDOW_CYCLES = 24
FINAL_SPAN = 100e-9              # s, at the end of each period
GAIN_BAND_DB = 0.5
MODE_FILE = "mode.txt"
VECTORS = ["v(rfout_p)", "v(rfout_n)", "v(emf_p)", "v(emf_n)", "i(vdd)", "v(hg)"]


def hg_edges(time, hg):
    """{'fall': t, 'rise': t} (s), hg's crossings of half its high level; exactly one of each."""
    high = float(np.max(hg))
    if high <= 0:
        raise MeasError(f"{MODE_FILE}: v(hg) never goes high")
    rises, falls = crossings(time, hg, 0.5 * high)
    if len(rises) != 1 or len(falls) != 1:
        at = ", ".join(f"{t * 1e6:.5g}" for t in sorted(rises + falls)) or "none"
        raise MeasError(f"{MODE_FILE}: edges of v(hg): {len(falls)} falling and {len(rises)} "
                        f"rising (at {at} us), exactly one of each expected")
    return {"fall": falls[0], "rise": rises[0]}


def periods(edges, t_start, t_end, f=F_TONE):
    """{edge: (start of the period before, edge time, end of the period after)} in s."""
    first, second = sorted(edges, key=edges.get)
    t1, t2 = edges[first], edges[second]
    spans = {first: (t_start, t1, t2), second: (t1, t2, t_end)}
    window = WINDOW_CYCLES / f
    if t1 - t_start < FINAL_SPAN:
        raise MeasError(f"{MODE_FILE}: the first edge of v(hg) at {t1 * 1e6:.5g} us leaves "
                        f"{(t1 - t_start) * 1e9:.4g} ns before it, shorter than the "
                        f"{FINAL_SPAN * 1e9:g} ns mean")
    for edge, (_, t_edge, t_after) in spans.items():
        if t_after - t_edge < FINAL_SPAN + window:
            raise MeasError(f"{MODE_FILE}: the period after the {edge} of v(hg) at "
                            f"{t_edge * 1e6:.5g} us lasts {(t_after - t_edge) * 1e9:.4g} ns, "
                            f"shorter than the {FINAL_SPAN * 1e9:g} ns final span and a window")
    return spans


def resample(time, v, t0, count, step, max_step):
    """v on count uniform points from t0 (s) at step (s), by a cubic spline; fails on coarse steps."""
    t1 = t0 + count * step
    first = int(np.searchsorted(time, t0, side="right")) - 1
    last = int(np.searchsorted(time, t1, side="left"))
    if first < 0 or last >= len(time):
        raise MeasError(f"{MODE_FILE}: the run does not cover {t0:.6g} to {t1:.6g} s")
    coarsest = float(np.max(np.diff(time[first:last + 1])))
    if coarsest > max_step * (1 + 1e-6):
        raise MeasError(f"{MODE_FILE}: a time step of {coarsest:.3g} s between {t0:.4g} and "
                        f"{t1:.4g} s is coarser than {max_step:.3g} s (set the tran maximum step)")
    lo, hi = max(first - 2, 0), min(last + 3, len(time))
    grid = t0 + np.arange(count) * step
    return grid, CubicSpline(time[lo:hi], v[lo:hi])(grid)


def gain_envelope(time, v_od, e_d, t0, t1, f=F_TONE):
    """(window centres in s, transducer gain in dB) over whole 24-cycle windows from t0 to t1."""
    window = WINDOW_CYCLES / f
    windows = int(np.floor((t1 - t0) / window * (1 + 1e-9)))
    if windows < 1:
        raise MeasError(f"{MODE_FILE}: {t0:.6g} to {t1:.6g} s holds no {WINDOW_CYCLES}-cycle window")
    points = WINDOW_CYCLES * POINTS_PER_CYCLE
    count = windows * points
    step = window / points
    grid, out = resample(time, v_od, t0, count, step, 1.0 / (16 * f))
    _, src = resample(time, e_d, t0, count, step, 1.0 / (16 * f))
    kernel = np.exp(-2j * np.pi * f * grid) * (2.0 / points)
    out_phasor = np.sum((out * kernel).reshape(windows, points), axis=1)
    src_phasor = np.sum((src * kernel).reshape(windows, points), axis=1)
    if np.min(np.abs(src_phasor)) == 0:
        raise MeasError(f"{MODE_FILE}: no tone on v(emf_p) - v(emf_n) from {t0 * 1e6:.5g} us")
    if np.min(np.abs(out_phasor)) == 0:
        raise MeasError(f"{MODE_FILE}: no tone on v(rfout_p) - v(rfout_n) from {t0 * 1e6:.5g} us")
    p_out = np.abs(out_phasor) ** 2 / (2.0 * Z_DM_OUT)
    p_avs = np.abs(src_phasor) ** 2 / (8.0 * Z_DM_IN)
    gain = 10.0 * np.log10(p_out / p_avs)
    centres = t0 + (np.arange(windows) + 0.5) * window
    return centres, gain


def final_gain(centres, gain, t_end, what, f=F_TONE):
    """Mean gain (dB) of the windows within the last 100 ns before t_end; fails unless settled."""
    half = 0.5 * WINDOW_CYCLES / f
    tail = gain[centres - half >= t_end - FINAL_SPAN - 1e-15]
    final = float(np.mean(tail))
    spread = float(np.max(np.abs(tail - final)))
    if spread > GAIN_BAND_DB:
        raise MeasError(f"{MODE_FILE}: the gain after {what} has not settled: it strays {spread:.3g} "
                        f"dB from its mean over the last {FINAL_SPAN * 1e9:g} ns, more than "
                        f"{GAIN_BAND_DB:g} dB")
    return final


def settle_time(centres, gain, final, t_edge, t_end, what):
    """Time (s) from t_edge until the gain (dB) last lies more than 0.5 dB from final.

    Fails when the gain comes back into the band only within the last 100 ns before t_end, the span
    of final: the run then cannot resolve the settling.
    """
    deviation = np.abs(gain - final)
    outside = np.nonzero(~(deviation <= GAIN_BAND_DB))[0]
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    t_back = float(np.interp(GAIN_BAND_DB, [deviation[k + 1], deviation[k]],
                             [centres[k + 1], centres[k]]))
    if t_back >= t_end - FINAL_SPAN:
        raise MeasError(f"{MODE_FILE}: the gain after {what} has not settled before the last "
                        f"{FINAL_SPAN * 1e9:g} ns of its period (back within {GAIN_BAND_DB:g} dB at "
                        f"{(t_back - t_edge) * 1e6:.4g} us): the run resolves settling up to "
                        f"{(t_end - FINAL_SPAN - t_edge) * 1e6:.4g} us")
    return t_back - t_edge


def mean_current(time, idd, t_end, what, i_planned):
    """Time-weighted mean of |Idd| (A) over the last 100 ns before t_end; fails below half plan."""
    current = time_mean(time, idd, t_end - FINAL_SPAN, t_end)
    if current < 0.5 * i_planned:
        raise MeasError(f"{MODE_FILE}: |Idd| {what} is {current * 1e3:.4g} mA, below half the "
                        f"planned {i_planned * 1e3:g} mA (the bias never started)")
    return current


def current_step_pct(i_before, i_after):
    """100 (i_after - i_before) / i_before, in %."""
    return 100.0 * (i_after - i_before) / i_before


def figures(time, vec, f=F_TONE, i_planned=IDD_PLANNED):
    """The per-edge settling times, current steps and final gains, then the worse of each."""
    v_od = vec["v(rfout_p)"] - vec["v(rfout_n)"]
    e_d = vec["v(emf_p)"] - vec["v(emf_n)"]
    idd = np.abs(vec["i(vdd)"])
    edges = hg_edges(time, vec["v(hg)"])
    out, gains = {}, {}
    for edge, (t_before, t_edge, t_after) in periods(edges, time[0], time[-1], f).items():
        what = f"the {edge} of v(hg) at {t_edge * 1e6:.5g} us"
        centres, gain = gain_envelope(time, v_od, e_d, t_edge, t_after, f)
        gains[edge] = final_gain(centres, gain, t_after, what, f)
        out[f"settle_{edge}_us"] = settle_time(centres, gain, gains[edge], t_edge, t_after, what) * 1e6
        i_before = mean_current(time, idd, t_edge, f"before {what}", i_planned)
        i_after = mean_current(time, idd, t_after, f"after {what}", i_planned)
        out[f"idd_step_{edge}_pct"] = current_step_pct(i_before, i_after)
    return {
        "settle_fall_us": out["settle_fall_us"],
        "settle_rise_us": out["settle_rise_us"],
        "settle_us": max(out["settle_fall_us"], out["settle_rise_us"]),
        "idd_step_fall_pct": out["idd_step_fall_pct"],
        "idd_step_rise_pct": out["idd_step_rise_pct"],
        "idd_step_pct": max(abs(out["idd_step_fall_pct"]), abs(out["idd_step_rise_pct"])),
        "gain_hg_db": gains["rise"],
        "gain_lg_db": gains["fall"],
        "step_db": gains["rise"] - gains["fall"],
    }


def measure_dir(run_dir, f=F_TONE, i_planned=IDD_PLANNED):
    """Read RUN_DIR/mode.txt and return the figures."""
    time, vec = read_table(Path(run_dir) / MODE_FILE, "time", VECTORS, complex_values=False)
    return figures(time, vec, f, i_planned)


def measure(argv=None):
    """Command line: read RUN_DIR/mode.txt and return the figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the mode bench's run folder")
    parser.add_argument("--f-hz", type=float, default=F_TONE, help="tone frequency (Hz)")
    add_planned_current(parser)
    args = parser.parse_args(argv)
    return measure_dir(args.run_dir, args.f_hz, args.idd_planned_ma * 1e-3)


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
