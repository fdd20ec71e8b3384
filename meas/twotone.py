"""Input third-order intercept of verlna from the iip3 bench's two-tone transient.

The deck drives the differential source (100 ohm, EMF split +-0.5 behind 50 ohm to each input) with
two tones f1 = 2.40 GHz and f2 = 2.44 GHz of equal available power Pin each (default -30 dBm), from
t = 0, and runs long enough that the last 50 ns are steady. 50 ns holds 120 periods of f1, 122 of
f2 and 2 of their 40 MHz spacing, so a rectangular-window FFT over it is coherent: every tone and
IM3 product (2 f1 - f2 = 2.36 GHz, 2 f2 - f1 = 2.48 GHz) falls on a bin. The non-uniform ngspice
time points are resampled onto a uniform grid by a cubic spline; the deck's maximum step must be at
most 1/(16 (2 f2 - f1)) (25 ps) in that window, which is checked. ngspice's default reltol (1e-3)
puts the -40 dBc products of a known cubic 0.05 dB low; reltol 1e-4 makes it 0.002 dB
(tests/cases/cubic_twotone.cir). Lines of the bench:

    .option reltol=1e-4
    .control
    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    tran 2p 80n 0 5p
    wrdata twotone.txt v(rfout_p) v(rfout_n)
    .endc

File read: twotone.txt (time, v(rfout_p), v(rfout_n); at least 50 ns long), and with --lg-pin-dbm
twotone_lg.txt, the same run with hg low at that level a tone.
Command line: python meas/twotone.py RUN_DIR [--pin-dbm -30] [--lg-pin-dbm -20] [--f1-hz 2.40e9]
[--f2-hz 2.44e9]

IIP3 of each product from the output tones (the output's impedance cancels in the ratios):
    IIP3_low  = Pin + (P(f1) - P(2 f1 - f2)) / 2,   IIP3_high = Pin + (P(f2) - P(2 f2 - f1)) / 2.
Printed: iip3_dbm (dBm, the worse, i.e. lower, of the two) and im3_dbc (dBc, the IM3 product of that
side relative to its neighbouring fundamental, negative: a level, not a magnitude), and with
--lg-pin-dbm iip3_lg_dbm and im3_lg_dbc.
"""

import sys
from pathlib import Path

import numpy as np

from wrdata import ArgParser, MeasError, read_table, run_cli, uniform_tail

WINDOW = 50e-9                  # s, the coherent FFT window at the end of the run
SAMPLES = 10000                 # points in the window (5 ps apart)
TWOTONE_FILE = "twotone.txt"
TWOTONE_LG_FILE = "twotone_lg.txt"


def read_output(path):
    """Time (s) and the differential output v(rfout_p) - v(rfout_n) (V)."""
    time, vec = read_table(path, "time", ["v(rfout_p)", "v(rfout_n)"], complex_values=False)
    return time, vec["v(rfout_p)"] - vec["v(rfout_n)"]


def tone_amplitudes(v, window, freqs):
    """Peak amplitude (V) of each frequency in freqs (Hz), each a whole number of periods in window."""
    spectrum = np.fft.rfft(v) * 2.0 / len(v)
    out = []
    for f in freqs:
        cycles = f * window
        k = int(round(cycles))
        if abs(cycles - k) > 1e-6 or k <= 0 or k >= len(spectrum):
            raise MeasError(f"{f:.6g} Hz is not a whole number of periods in {window:.4g} s "
                            f"({cycles:.6g}): the FFT would not be coherent")
        out.append(abs(spectrum[k]))
    return np.array(out)


def iip3_dbm(pin_dbm, fund, im3):
    """IIP3 (dBm) from Pin (dBm, each tone) and the output amplitudes of a fundamental and its IM3."""
    return pin_dbm + 10.0 * np.log10(fund / im3)      # (20 log10 (fund / im3)) / 2


def figures(time, vod, pin_dbm, f1, f2):
    """iip3_dbm (the worse side, dBm) and im3_dbc (that side's IM3 level, dBc)."""
    if not 0 < f1 < f2:
        raise MeasError("the tones must satisfy 0 < f1 < f2")
    _, v = uniform_tail(time, vod, WINDOW, SAMPLES, 1.0 / (16 * (2 * f2 - f1)), TWOTONE_FILE)
    a_f1, a_f2, a_low, a_high = tone_amplitudes(v, WINDOW, [f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    if min(a_f1, a_f2) <= 0 or min(a_low, a_high) <= 0:
        raise MeasError("a fundamental or an IM3 product is zero: no output or no distortion")
    sides = [(iip3_dbm(pin_dbm, a_f1, a_low), 20 * np.log10(a_low / a_f1)),
             (iip3_dbm(pin_dbm, a_f2, a_high), 20 * np.log10(a_high / a_f2))]
    worst = min(sides)
    return {"iip3_dbm": float(worst[0]), "im3_dbc": float(worst[1])}


def measure(argv=None):
    """Command line: read RUN_DIR/twotone.txt and return the figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the iip3 bench's run folder")
    parser.add_argument("--pin-dbm", type=float, default=-30.0,
                        help="available power of each tone from the 100 ohm source (dBm)")
    parser.add_argument("--lg-pin-dbm", type=float,
                        help="with it, also twotone_lg.txt, run in lg at this level a tone (dBm)")
    parser.add_argument("--f1-hz", type=float, default=2.40e9, help="lower tone (Hz)")
    parser.add_argument("--f2-hz", type=float, default=2.44e9, help="upper tone (Hz)")
    args = parser.parse_args(argv)
    time, vod = read_output(Path(args.run_dir) / TWOTONE_FILE)
    out = figures(time, vod, args.pin_dbm, args.f1_hz, args.f2_hz)
    if args.lg_pin_dbm is not None:
        time, vod = read_output(Path(args.run_dir) / TWOTONE_LG_FILE)
        lg = figures(time, vod, args.lg_pin_dbm, args.f1_hz, args.f2_hz)
        out.update({"iip3_lg_dbm": lg["iip3_dbm"], "im3_lg_dbc": lg["im3_dbc"]})
    return out


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
