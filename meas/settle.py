"""Start-up settling and power of verlna from the startup bench's transient.

The deck ramps VDD (source Vdd) from 0 to {vdd} in 10 us, EN tied to VDD through 1 kohm, .tran uic
from all nodes at 0, run to 40 us. ngspice's time steps are non-uniform: every mean here is a
time-weighted (trapezoidal) mean, with the waveform interpolated linearly at the window's edges.

    Ifinal         = mean of |Idd| over 35 to 40 us
    settle_err_pct = 100 max |(|Idd| - Ifinal)| / Ifinal over 12 to 40 us (12 us: 2 us after the
                     ramp), and exactly 100 when Ifinal is below half the planned 4.7 mA (a bias
                     that never started)
    power_mw       = mean of |Idd| v(vdd) over 35 to 40 us

Control lines of the bench:

    .control
    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    tran 10n 40u uic
    wrdata startup.txt i(vdd) v(vdd)
    .endc

File read: startup.txt (time, i(vdd), v(vdd); must cover 12 to 40 us).
Command line: python meas/settle.py RUN_DIR [--idd-planned-ma 4.7]
Printed: settle_err_pct (%), power_mw (mW), idd_final_ma (mA).
"""

import sys
from pathlib import Path

import numpy as np

from wrdata import (IDD_PLANNED, ArgParser, add_planned_current, clip, read_table, require_span,
                    run_cli, time_mean)

SETTLE_SPAN = (12e-6, 40e-6)     # s, where the error is judged
FINAL_SPAN = (35e-6, 40e-6)      # s, where Ifinal and the power are averaged
STARTUP_FILE = "startup.txt"


def read_supply(path):
    """Time (s), |i(vdd)| (A) and v(vdd) (V)."""
    time, vec = read_table(path, "time", ["i(vdd)", "v(vdd)"], complex_values=False)
    return time, np.abs(vec["i(vdd)"]), vec["v(vdd)"]


def final_current(time, idd):
    """Ifinal (A): the time-weighted mean of |Idd| over 35 to 40 us."""
    return time_mean(time, idd, *FINAL_SPAN)


def settle_error_pct(time, idd, i_final, i_planned=IDD_PLANNED):
    """Greatest |Idd - Ifinal| / Ifinal over 12 to 40 us in %; 100 when Ifinal < i_planned / 2."""
    if i_final < 0.5 * i_planned:
        return 100.0
    _, v = clip(time, idd, *SETTLE_SPAN)
    return float(100.0 * np.max(np.abs(v - i_final)) / i_final)


def power(time, idd, vdd):
    """Time-weighted mean of |Idd| v(vdd) over 35 to 40 us (W)."""
    return time_mean(time, idd * vdd, *FINAL_SPAN)


def figures(time, idd, vdd, i_planned=IDD_PLANNED):
    """settle_err_pct (%), power_mw (mW), idd_final_ma (mA)."""
    require_span(time, *SETTLE_SPAN, "time", STARTUP_FILE)
    i_final = final_current(time, idd)
    return {
        "settle_err_pct": settle_error_pct(time, idd, i_final, i_planned),
        "power_mw": power(time, idd, vdd) * 1e3,
        "idd_final_ma": i_final * 1e3,
    }


def measure(argv=None):
    """Command line: read RUN_DIR/startup.txt and return the figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the startup bench's run folder")
    add_planned_current(parser)
    args = parser.parse_args(argv)
    time, idd, vdd = read_supply(Path(args.run_dir) / STARTUP_FILE)
    return figures(time, idd, vdd, args.idd_planned_ma * 1e-3)


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
