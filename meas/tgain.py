"""Transducer gain and wake-up time of verlna from the tran bench.

The deck holds VDD steady, raises EN at 50 ns (1 ns edge, through 1 kohm), and from 1.25 us drives
a -40 dBm (available, differential) 2.44 GHz tone in antiphase on the EMFs emf_p, emf_n, each behind
50 ohm; it runs to about 1.3 us.

    gain_db = 10 log10(Pout,d / Pavs,d),  Pout,d = |V_od|^2 / (2 * 1000 ohm),
              Pavs,d = |E_d|^2 / (8 * 100 ohm),
with V_od (of v(rfout_p) - v(rfout_n)) and E_d (of v(emf_p) - v(emf_n)) the 2.44 GHz phasors, each a
Fourier sum over the greatest whole number of cycles in the last 20 ns (48 cycles, 19.67 ns),
resampled uniformly by a cubic spline (64 points a cycle) from ngspice's non-uniform steps.
    wake_us = from EN crossing half its final level (rising) to the last time |Idd| lies more
              than 2 % away from its time-weighted mean over 1.15 to 1.25 us (before the tone),
              the return into the 2 % band interpolated linearly.

Control lines of the bench:

    .control
    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    tran 5p 1.3u 0 10p
    wrdata tran.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n) i(vdd) v(en)
    .endc

File read: tran.txt (time, v(rfout_p), v(rfout_n), v(emf_p), v(emf_n), i(vdd), v(en); must cover
0 to 1.27 us, the time step within the last 20 ns at most 1/(16 f) = 25.6 ps).
Command line: python meas/tgain.py RUN_DIR [--f-hz 2.44e9]
Printed: gain_db (dB), wake_us (us).
"""

import sys
from pathlib import Path

import numpy as np

from wrdata import (ArgParser, MeasError, crossings, read_table, require_span, run_cli,
                    settle_time, time_mean, uniform_tail)

F_TONE = 2.44e9                  # Hz
FOURIER_SPAN = 20e-9             # s, at the end of the run
POINTS_PER_CYCLE = 64
IDD_REF_SPAN = (1.15e-6, 1.25e-6)  # s, steady supply current before the tone
IDD_BAND = 0.02                  # relative band around that mean
Z_DM_IN, Z_DM_OUT = 100.0, 1000.0  # ohm
TRAN_FILE = "tran.txt"
VECTORS = ["v(rfout_p)", "v(rfout_n)", "v(emf_p)", "v(emf_n)", "i(vdd)", "v(en)"]


def phasor(time, v, f, span=FOURIER_SPAN):
    """Complex amplitude (peak, in v's unit) at f (Hz) over the last whole cycles within span (s)."""
    cycles = int(np.floor(f * span * (1 + 1e-9)))
    if cycles < 1:
        raise MeasError(f"{span:.3g} s holds no whole cycle of {f:.6g} Hz")
    n = cycles * POINTS_PER_CYCLE
    grid, y = uniform_tail(time, v, cycles / f, n, 1.0 / (16 * f), TRAN_FILE)
    return 2.0 / n * np.sum(y * np.exp(-2j * np.pi * f * grid))


def transducer_gain_db(v_od, e_d):
    """10 log10((|V_od|^2 / (2 * 1000)) / (|E_d|^2 / (8 * 100))) in dB; phasors in V (peak)."""
    if abs(e_d) == 0:
        raise MeasError(f"{TRAN_FILE}: no tone on v(emf_p) - v(emf_n)")
    p_out = abs(v_od) ** 2 / (2.0 * Z_DM_OUT)
    p_avs = abs(e_d) ** 2 / (8.0 * Z_DM_IN)
    return float(10.0 * np.log10(p_out / p_avs))


def en_rise_time(time, en):
    """Time (s) of EN's first rising crossing of half its final level."""
    half = 0.5 * en[-1]
    rises, _ = crossings(time, en, half)
    if en[-1] <= 0 or en[0] >= half or not rises:
        raise MeasError(f"{TRAN_FILE}: v(en) does not rise from low to a positive final level")
    return rises[0]


def wake_time(time, idd, t_en):
    """Time (s) from t_en until |Idd| (A) last leaves the 2 % band around its 1.15-1.25 us mean."""
    mean = time_mean(time, idd, *IDD_REF_SPAN)
    if mean <= 0:
        raise MeasError(f"{TRAN_FILE}: no supply current before the tone")
    return settle_time(time, idd, mean, IDD_BAND, t_en, IDD_REF_SPAN[1], "|Idd|", TRAN_FILE) - t_en


def figures(time, vec, f=F_TONE):
    """gain_db (dB) and wake_us (us)."""
    require_span(time, 0.0, IDD_REF_SPAN[1] + FOURIER_SPAN, "time", TRAN_FILE)
    v_od = phasor(time, vec["v(rfout_p)"] - vec["v(rfout_n)"], f)
    e_d = phasor(time, vec["v(emf_p)"] - vec["v(emf_n)"], f)
    t_en = en_rise_time(time, vec["v(en)"])
    return {
        "gain_db": transducer_gain_db(v_od, e_d),
        "wake_us": wake_time(time, np.abs(vec["i(vdd)"]), t_en) * 1e6,
    }


def measure(argv=None):
    """Command line: read RUN_DIR/tran.txt and return the figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the tran bench's run folder")
    parser.add_argument("--f-hz", type=float, default=F_TONE, help="tone frequency (Hz)")
    args = parser.parse_args(argv)
    time, vec = read_table(Path(args.run_dir) / TRAN_FILE, "time", VECTORS, complex_values=False)
    return figures(time, vec, args.f_hz)


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
