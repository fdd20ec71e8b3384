"""Noise figure of verlna from the noise bench's .noise run.

The deck drives the inputs from ONE voltage source Vin whose EMF is the differential source EMF:
bench-side controlled sources split it into +0.5 Vin and -0.5 Vin, each behind a 50 ohm resistor
with noisy=0 to rfin_p and rfin_n; the output loads are noiseless too. ngspice's inoise_spectrum is
then the circuit's own noise referred to that EMF (V/sqrt(Hz)), without the source's, and

    NF = 10 log10(1 + inoise^2 / (4 k T0 Rs)),  T0 = 290 K, Rs = 100 ohm (the differential source).

Control lines of the bench (the spectra are in the first of the two plots that .noise makes):

    .control
    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    noise v(rfout_p, rfout_n) vin lin 17 2.40g 2.48g
    setplot noise1
    wrdata noise.txt inoise_spectrum
    .endc

(noise1 is the plot's name when the deck runs one .noise; KLU must stay off for .noise.) The deck
then moves hg low and writes the same spectrum in lg from the second .noise run's plot, noise3.
Files read: noise.txt, and with --lg noise_lg.txt, each of which must cover 2.40 to 2.48 GHz.
Command line: python meas/noisefig.py RUN_DIR [--lg]
Printed (dB): nf_db (2.44 GHz), nf_band_max_db (the greatest from 2.40 to 2.48 GHz), and with --lg
nf_lg_db, nf_band_max_lg_db.
"""

import sys
from pathlib import Path

import numpy as np

from wrdata import ArgParser, in_span, read_table, require_span, run_cli, value_at

K_BOLTZMANN = 1.380649e-23     # J/K
T0 = 290.0                     # K, the noise figure's standard source temperature
RS_DIFF = 100.0                # ohm, differential source resistance
F_CENTRE = 2.44e9              # Hz
BAND = (2.40e9, 2.48e9)        # Hz
NOISE_FILE = "noise.txt"
NOISE_LG_FILE = "noise_lg.txt"


def read_inoise(path):
    """Frequencies (Hz) and the input-referred noise density inoise (V/sqrt(Hz), real)."""
    freq, vec = read_table(path, "frequency", ["inoise_spectrum"], complex_values=False)
    return freq, vec["inoise_spectrum"]     # .noise spectra are real: one column


def noise_figure_db(inoise, rs=RS_DIFF, t0=T0):
    """NF (dB) from the input-referred noise inoise (V/sqrt(Hz)) of a source rs (ohm) at t0 (K)."""
    return 10.0 * np.log10(1.0 + inoise ** 2 / (4.0 * K_BOLTZMANN * t0 * rs))


def figures(freq, inoise, file_name=NOISE_FILE):
    """nf_db at 2.44 GHz and nf_band_max_db over 2.40 to 2.48 GHz, both in dB."""
    require_span(freq, *BAND, "frequency sweep", file_name)
    nf = noise_figure_db(inoise)
    return {
        "nf_db": float(noise_figure_db(value_at(freq, inoise, F_CENTRE, file_name))),
        "nf_band_max_db": float(np.max(nf[in_span(freq, *BAND)])),
    }


def measure(argv=None):
    """Command line: read RUN_DIR/noise.txt and return the figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the noise bench's run folder")
    parser.add_argument("--lg", action="store_true", help="also NF in lg (noise_lg.txt)")
    args = parser.parse_args(argv)
    out = figures(*read_inoise(Path(args.run_dir) / NOISE_FILE))
    if args.lg:
        lg = figures(*read_inoise(Path(args.run_dir) / NOISE_LG_FILE), NOISE_LG_FILE)
        out.update({"nf_lg_db": lg["nf_db"], "nf_band_max_lg_db": lg["nf_band_max_db"]})
    return out


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
