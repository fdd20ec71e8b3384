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

Files read: sp_sweep.txt (must cover 0.1 to 10 GHz) and sp_band.txt (must cover 2.40 to 2.48 GHz).
Command line: python meas/sparams.py RUN_DIR [--out DIR]
With --out it writes DIR/verlna_mm.s4p (mixed-mode, ports d_in d_out c_in c_out on 100, 1000, 25,
250 ohm, written with their impedances) and DIR/verlna_sparams.png.

Mixed mode: scikit-rf's se2gmm pairs consecutive single-ended ports, (1, 2) and (3, 4), each pair
(p, n) giving a differential wave of p minus n; its result is ordered d1 d2 c1 c2, so Sdd21 is
s[:, 1, 0] and Scc21 is s[:, 3, 2]. The reference impedances are set explicitly to the project's
DM in 100, DM out 1000, CM in 25, CM out 250 ohm (tests/test_sparams.py proves both on a pad).

Printed (dB of magnitudes, K, |delta|, mu dimensionless, GHz): sdd21_db (2.44 GHz), sdd11_db (the
greatest from 2.40 to 2.48 GHz), k_dd_min, delta_dd_max, k_cc_min, delta_cc_max, mu_dd_min (over
both sweeps, 0.1 to 10 GHz), sdd22_db, scc21_db (2.44 GHz), f_peak_ghz (the greatest |Sdd21|).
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
S_NAMES = [f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
DD, CC = (0, 1), (2, 3)                    # port indices of the DD and CC two-ports after se2gmm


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


def merged(freq_a, s_a, freq_b, s_b):
    """Both sweeps on one increasing frequency axis (Hz); a point in both is kept once."""
    freq = np.concatenate([freq_a, freq_b])
    s = np.concatenate([s_a, s_b])
    order = np.argsort(freq, kind="stable")
    freq, s = freq[order], s[order]
    keep = np.concatenate([[True], np.diff(freq) > 1e-9 * freq[1:]])
    return freq[keep], s[keep]


def figures(freq_sweep, s_sweep, freq_band, s_band):
    """All printed figures (dB, dimensionless, GHz) and the merged mixed-mode network."""
    require_span(freq_sweep, *SWEEP, "frequency sweep", SWEEP_FILE)
    require_span(freq_band, *BAND, "frequency sweep", BAND_FILE)
    band = mixed_mode(single_ended_network(freq_band, s_band))
    freq, s = merged(freq_sweep, s_sweep, freq_band, s_band)
    mm = mixed_mode(single_ended_network(freq, s))
    sweep = in_span(freq, *SWEEP)
    dd, cc = two_port(mm, DD)[sweep], two_port(mm, CC)[sweep]

    def at_centre(i, j):
        return value_at(freq_band, band.s[:, i, j], F_CENTRE, BAND_FILE)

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
    }
    return out, mm


def write_touchstone(mm, out_dir):
    """Write the mixed-mode network as out_dir/verlna_mm.s4p with its port impedances; the path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    net = mm.copy()
    net.name = "verlna_mm"
    net.write_touchstone(filename="verlna_mm", dir=str(out_dir), write_z0=True)
    return out_dir / "verlna_mm.s4p"


def write_plot(mm, out_dir):
    """PNG of |Sdd21|, |Sdd11|, |Sdd22| (dB) and K, |delta| (DD and CC) against frequency (GHz)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = mm.f / 1e9
    dd, cc = two_port(mm, DD), two_port(mm, CC)
    fig, (ax1, ax2, ax3) = plt.subplots(3, 1, figsize=(7, 8), sharex=True,
                                        gridspec_kw={"height_ratios": [2, 1, 1]})
    ax1.semilogx(f, db20(mm.s[:, 1, 0]), label="Sdd21")
    ax1.semilogx(f, db20(mm.s[:, 0, 0]), label="Sdd11")
    ax1.semilogx(f, db20(mm.s[:, 1, 1]), label="Sdd22")
    ax1.semilogx(f, db20(mm.s[:, 3, 2]), "k:", lw=1, label="Scc21")
    for ax in (ax1, ax2, ax3):
        ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85")
        ax.grid(True, which="both", lw=0.3)
    ax1.set_ylabel("dB")
    ax1.legend(fontsize=8)
    ax1.set_title("verlna mixed-mode S-parameters (DM 100 / 1000 ohm)")
    # K on a symmetric log axis (linear within +-1), so a K below 0 stays visible
    ax2.semilogx(f, rollett_k(dd), label="K dd")
    ax2.semilogx(f, rollett_k(cc), "--", label="K cc")
    ax2.axhline(1.0, color="k", lw=1.0, ls=":", label="limit K > 1")
    ax2.set_yscale("symlog", linthresh=1.0)
    ax2.set_ylabel("K")
    ax2.legend(fontsize=8)
    ax3.semilogx(f, delta_mag(dd), label="|delta| dd")
    ax3.semilogx(f, delta_mag(cc), "--", label="|delta| cc")
    ax3.axhline(1.0, color="k", lw=1.0, ls=":", label="limit |delta| < 1")
    ax3.set_ylim(0, max(1.2, float(np.nanmax(delta_mag(dd))) * 1.05))
    ax3.set_ylabel("|delta|")
    ax3.set_xlabel("frequency (GHz)")
    ax3.legend(fontsize=8)
    fig.tight_layout()
    path = Path(out_dir) / "verlna_sparams.png"
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def measure(argv=None):
    """Command line: read the run folder, return the figures; write the outputs with --out."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the sp bench's run folder")
    parser.add_argument("--out", help="folder for verlna_mm.s4p and verlna_sparams.png")
    args = parser.parse_args(argv)
    run = Path(args.run_dir)
    freq_sweep, s_sweep = read_s4(run / SWEEP_FILE)
    freq_band, s_band = read_s4(run / BAND_FILE)
    out, mm = figures(freq_sweep, s_sweep, freq_band, s_band)
    if args.out:
        write_touchstone(mm, args.out)
        write_plot(mm, args.out)
    return out


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
