"""Mixed-mode S-parameters, stability and band figures of verlna from the sp bench.

The deck runs two .sp sweeps over its four port sources (portnum 1 rfin_p, 2 rfin_n, z0 50 ohm;
3 rfout_p, 4 rfout_n, z0 500 ohm) and writes them into its run folder. ngspice 45 gives, for
.sp with N ports, complex vectors S_i_j = b_i / a_j (power waves, each port on its own z0; also Y_i_j,
Z_i_j), checked with a non-reciprocal deck. Control lines of the bench (copy as they stand):

    .control
    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    sp dec 50 100meg 10g
    wrdata sp_sweep.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
    sp lin 17 2.40g 2.48g
    wrdata sp_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
    .endc

Files read: sp_sweep.txt (must cover 0.1 to 10 GHz) and sp_band.txt (must cover 2.40 to 2.48 GHz),
with hg high; with --lg also sp_lg_sweep.txt and sp_lg_band.txt, the same sweeps with hg low.
Command line: python meas/sparams.py RUN_DIR [--lg] [--out DIR]
With --out it writes DIR/verlna_mm.s4p (mixed-mode, ports d_in d_out c_in c_out on 100, 1000, 25,
250 ohm, written with their impedances) and DIR/verlna_sparams.png, and with --lg
DIR/verlna_lg_mm.s4p and DIR/verlna_lg_sparams.png.

Mixed mode: scikit-rf's se2gmm pairs consecutive single-ended ports, (1, 2) and (3, 4), each pair
(p, n) giving a differential wave of p minus n; its result is ordered d1 d2 c1 c2, so Sdd21 is
s[:, 1, 0] and Scc21 is s[:, 3, 2]. The reference impedances are set explicitly to the project's
DM in 100, DM out 1000, CM in 25, CM out 250 ohm (tests/test_sparams.py proves both on a pad).

Printed (dB of magnitudes, K, |delta|, mu dimensionless, GHz): sdd21_db (2.44 GHz), sdd11_db (the
greatest from 2.40 to 2.48 GHz), k_dd_min, delta_dd_max, k_cc_min, delta_cc_max, mu_dd_min (over
both sweeps, 0.1 to 10 GHz), sdd22_db, scc21_db (2.44 GHz), f_peak_ghz (the greatest |Sdd21|),
then at 2.44 GHz sdd12_db (reverse isolation), sdc21_db (DM out from CM in, s[:, 1, 2]),
scd21_db (CM out from DM in, s[:, 3, 0]), gt_db (transducer gain between the reference
impedances, |Sdd21|^2) and ga_db (available gain from a source at the reference impedance,
|Sdd21|^2 / (1 - |Sdd22|^2)).

With --lg every figure is printed again for lg, named with _lg before its unit (sdd21_lg_db,
k_dd_lg_min, f_peak_lg_ghz), and gain_step_db = sdd21_db - sdd21_lg_db.

A balanced network converts no mode at all (a schematic run without mismatch gives exact zeros),
so sdc21_db and scd21_db are floored at -200 dB and print that floor then.
"""

import sys
from pathlib import Path

import numpy as np
import skrf as rf

from wrdata import (ArgParser, MeasError, db20, in_span, read_table, require_span, run_cli,
                    value_at)

Z0_SE = (50.0, 50.0, 500.0, 500.0)         # ohm: rfin_p, rfin_n, rfout_p, rfout_n
Z0_MM = (100.0, 1000.0, 25.0, 250.0)       # ohm: DM in, DM out, CM in, CM out (se2gmm's order)
F_CENTRE = 2.44e9                          # Hz
BAND = (2.40e9, 2.48e9)                    # Hz
SWEEP = (0.1e9, 10e9)                      # Hz
SWEEP_FILE, BAND_FILE = "sp_sweep.txt", "sp_band.txt"
LG_SWEEP_FILE, LG_BAND_FILE = "sp_lg_sweep.txt", "sp_lg_band.txt"
S_NAMES = [f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
DD, CC = (0, 1), (2, 3)                    # port indices of the DD and CC two-ports after se2gmm
CONVERSION_FLOOR_DB = -200.0               # dB, what an exact zero of Sdc21 or Scd21 prints


def read_s4(path):
    """Frequencies (Hz) and the 4 x 4 single-ended S-matrix (f x 4 x 4) of one wrdata file."""
    freq, vec = read_table(path, "frequency", S_NAMES, complex_values=True)
    s = np.stack([vec[name] for name in S_NAMES], axis=1).reshape(len(freq), 4, 4)
    return freq, s


def single_ended_network(freq, s):
    """skrf Network of the 4-port on z0 = (50, 50, 500, 500) ohm; freq in Hz."""
    return rf.Network(frequency=rf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0_SE,
                      s_def="power", name="verlna")


def mixed_mode(net):
    """Mixed-mode copy of a single-ended 4-port: ports d_in, d_out, c_in, c_out on Z0_MM ohm."""
    mm = net.copy()
    mm.se2gmm(p=2, z0_mm=np.array(Z0_MM))
    return mm


def two_port(mm, ports):
    """The two-port (ports = (input, output)) of a mixed-mode network, e.g. DD or CC."""
    return mm.subnetwork(list(ports))


def rollett_k(two):
    """Rollett stability factor K (dimensionless, per frequency), from scikit-rf."""
    return two.stability


def delta_mag(two):
    """|delta| = |S11 S22 - S12 S21| (dimensionless, per frequency); scikit-rf has no property."""
    s = two.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def mu_factor(two):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - delta S11*| + |S12 S21|), dimensionless.

    scikit-rf 2.3 has no mu; mu > 1 alone means unconditional stability.
    """
    s = two.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return (1 - np.abs(s[:, 0, 0]) ** 2) / (
        np.abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0]))


def available_gain(s21, s22):
    """G_A = |S21|^2 / (1 - |S22|^2) of a two-port driven from its reference impedance (ratio)."""
    reflected = 1.0 - abs(s22) ** 2
    if reflected <= 0:
        raise MeasError(f"|Sdd22| = {abs(s22):.4g} at 2.44 GHz: no available gain (|S22| >= 1)")
    return abs(s21) ** 2 / reflected


def floored_db20(x, floor_db=CONVERSION_FLOOR_DB):
    """20 log10 |x| in dB, but never below floor_db (an exact zero prints the floor)."""
    return float(db20(max(abs(x), 10.0 ** (floor_db / 20.0))))


def merged(freq_a, s_a, freq_b, s_b):
    """Both sweeps on one increasing frequency axis (Hz); a point in both is kept once."""
    freq = np.concatenate([freq_a, freq_b])
    s = np.concatenate([s_a, s_b])
    order = np.argsort(freq, kind="stable")
    freq, s = freq[order], s[order]
    keep = np.concatenate([[True], np.diff(freq) > 1e-9 * freq[1:]])
    return freq[keep], s[keep]


def figures(freq_sweep, s_sweep, freq_band, s_band, files=(SWEEP_FILE, BAND_FILE)):
    """All printed figures (dB, dimensionless, GHz) and the merged mixed-mode network."""
    require_span(freq_sweep, *SWEEP, "frequency sweep", files[0])
    require_span(freq_band, *BAND, "frequency sweep", files[1])
    band = mixed_mode(single_ended_network(freq_band, s_band))
    freq, s = merged(freq_sweep, s_sweep, freq_band, s_band)
    mm = mixed_mode(single_ended_network(freq, s))
    sweep = in_span(freq, *SWEEP)
    dd, cc = two_port(mm, DD)[sweep], two_port(mm, CC)[sweep]

    def at_centre(i, j):
        return value_at(freq_band, band.s[:, i, j], F_CENTRE, files[1])

    k_dd, k_cc = rollett_k(dd), rollett_k(cc)
    if not (np.all(np.isfinite(k_dd)) and np.all(np.isfinite(k_cc))):
        raise MeasError("K is infinite at some frequency (no transmission: |S21 S12| = 0)")
    sdd21 = np.abs(mm.s[sweep, 1, 0])
    out = {
        "sdd21_db": float(db20(at_centre(1, 0))),
        "sdd11_db": float(np.max(db20(mm.s[in_span(freq, *BAND), 0, 0]))),
        "k_dd_min": float(np.min(k_dd)),
        "delta_dd_max": float(np.max(delta_mag(dd))),
        "k_cc_min": float(np.min(k_cc)),
        "delta_cc_max": float(np.max(delta_mag(cc))),
        "mu_dd_min": float(np.min(mu_factor(dd))),
        "sdd22_db": float(db20(at_centre(1, 1))),
        "scc21_db": float(db20(at_centre(3, 2))),
        "f_peak_ghz": float(freq[sweep][np.argmax(sdd21)] / 1e9),
        "sdd12_db": float(db20(at_centre(0, 1))),
        "sdc21_db": floored_db20(at_centre(1, 2)),
        "scd21_db": floored_db20(at_centre(3, 0)),
        "gt_db": float(db20(at_centre(1, 0))),
        "ga_db": float(10.0 * np.log10(available_gain(at_centre(1, 0), at_centre(1, 1)))),
    }
    return out, mm


def lg_name(name):
    """A figure's name in lg: _lg before its unit (sdd21_db -> sdd21_lg_db)."""
    base, unit = name.rsplit("_", 1)
    return f"{base}_lg_{unit}"


def write_touchstone(mm, out_dir, stem="verlna_mm"):
    """Write the mixed-mode network as out_dir/STEM.s4p with its port impedances; the path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    net = mm.copy()
    net.name = stem
    net.write_touchstone(filename=stem, dir=str(out_dir), write_z0=True)
    return out_dir / f"{stem}.s4p"


def write_plot(mm, out_dir, mode="hg"):
    """PNG of the main mixed-mode terms (dB) and K, |delta| (DD and CC) against frequency (GHz)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = mm.f / 1e9
    dd, cc = two_port(mm, DD), two_port(mm, CC)
    fig, (ax1, ax2, ax3) = plt.subplots(3, 1, figsize=(8.6, 8), sharex=True,
                                        gridspec_kw={"height_ratios": [2.2, 1, 1]})

    # transmission and match
    floor = 10.0 ** (CONVERSION_FLOOR_DB / 20.0)
    terms = [((1, 0), "Sdd21 (gain)", "C0", "-"),
             ((0, 0), "Sdd11 (input match)", "C1", "-"),
             ((1, 1), "Sdd22 (output match)", "C2", "-"),
             ((0, 1), "Sdd12 (isolation)", "C4", "-"),
             ((3, 2), "Scc21 (CM gain)", "k", ":"),
             ((1, 2), "Sdc21 (CM in to DM out)", "C3", "--")]
    lowest = 0.0
    for (i, j), label, color, style in terms:
        trace = db20(np.maximum(np.abs(mm.s[:, i, j]), floor))
        lowest = min(lowest, float(np.min(trace)))
        ax1.semilogx(f, trace, color=color, ls=style, lw=1.2, label=label)
    ax1.set_ylim(max(lowest, -80.0) - 5.0, None)
    for ax in (ax1, ax2, ax3):
        ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85")
        ax.grid(True, which="both", lw=0.3)
    ax1.set_ylabel("dB")
    ax1.set_title(f"verlna mixed-mode S-parameters in {mode} (DM 100 / 1000 ohm, CM 25 / 250 ohm)",
                  fontsize=10)

    # K on a symmetric log axis (linear within +-1), so a K below 0 stays visible
    ax2.semilogx(f, rollett_k(dd), label="K dd")
    ax2.semilogx(f, rollett_k(cc), "--", label="K cc")
    ax2.axhline(1.0, color="k", lw=1.0, ls=":", label="limit K > 1")
    ax2.set_yscale("symlog", linthresh=1.0)
    ax2.set_ylabel("K")

    # |delta|
    ax3.semilogx(f, delta_mag(dd), label="|delta| dd")
    ax3.semilogx(f, delta_mag(cc), "--", label="|delta| cc")
    ax3.axhline(1.0, color="k", lw=1.0, ls=":", label="limit |delta| < 1")
    ax3.set_ylim(0, max(1.2, float(np.nanmax(delta_mag(dd))) * 1.05))
    ax3.set_ylabel("|delta|")
    ax3.set_xlabel("frequency (GHz)")
    for ax in (ax1, ax2, ax3):
        ax.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()

    # Save at 90 dpi and with a 256-colour palette to keep the PNG under 80 kB.
    path = Path(out_dir) / ("verlna_sparams.png" if mode == "hg" else f"verlna_{mode}_sparams.png")
    fig.savefig(path, dpi=90)
    plt.close(fig)
    _quantize_png(path)
    return path


def _quantize_png(path, colors=256):
    """Rewrite a PNG with an adaptive palette of `colors` entries (Pillow comes with matplotlib)."""
    from PIL import Image

    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=colors)
    small.save(path, optimize=True)


def measure(argv=None):
    """Command line: read the run folder, return the figures; write the outputs with --out."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the sp bench's run folder")
    parser.add_argument("--lg", action="store_true", help="also the lg sweeps (sp_lg_*.txt)")
    parser.add_argument("--out", help="folder for the Touchstone files and plots")
    args = parser.parse_args(argv)
    run = Path(args.run_dir)
    out, mm = figures(*read_s4(run / SWEEP_FILE), *read_s4(run / BAND_FILE))
    if args.lg:
        files = (LG_SWEEP_FILE, LG_BAND_FILE)
        lg, mm_lg = figures(*read_s4(run / files[0]), *read_s4(run / files[1]), files=files)
        out.update({lg_name(name): value for name, value in lg.items()})
        out["gain_step_db"] = out["sdd21_db"] - out["sdd21_lg_db"]
    if args.out:
        write_touchstone(mm, args.out)
        write_plot(mm, args.out)
        if args.lg:
            write_touchstone(mm_lg, args.out, "verlna_lg_mm")
            write_plot(mm_lg, args.out, "lg")
    return out


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
