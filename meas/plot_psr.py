"""Plot of the psr bench's mismatch samples at one corner: supply-to-output gain against frequency.

Reads every <corner>_sample_N/psr_vdd.txt and psr_dm.txt under a signoff run's spec/psr folder
with meas/psr.py's reader, and draws |v_od| / |v(vdd)| (differential) of each sample, the
common-mode gain of the worst sample, and the level that the least in-band Sdd21 of that sample
less 30 dB (the psr row's limit) allows. The worst sample is the one of least psr_db.
Command line: python meas/plot_psr.py SPEC_PSR_DIR CORNER --out FILE.png
"""

import sys
from pathlib import Path

import numpy as np

import psr
from wrdata import ArgParser, MeasError, db20, run_cli

PSR_LIMIT_DB = 30.0   # the psr row of signoff/verlna.limits.toml


def load_sample(run):
    """(f_vdd, aps_dm, aps_cm, figures) of one sample's run folder."""
    f_dm, dm, f_vdd, vdd = psr.read_run(run)
    aps_dm, aps_cm = psr.supply_gains(vdd)
    return f_vdd, aps_dm, aps_cm, psr.figures(f_dm, dm, f_vdd, vdd)


def measure(argv=None):
    """Write the PNG; return the worst sample's figures (printed) and its name."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("psr_dir", help="a signoff run's spec/psr folder")
    parser.add_argument("corner", help="corner name, e.g. tt")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    runs = sorted(Path(args.psr_dir).glob(f"{args.corner}_sample_*"),
                  key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasError(f"no {args.corner}_sample_* folders under {args.psr_dir}")
    samples = [(run.name, *load_sample(run)) for run in runs]
    worst = min(samples, key=lambda s: s[4]["psr_db"])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for name, f, aps_dm, _, _ in samples:
        if name != worst[0]:
            ax.semilogx(f / 1e9, db20(aps_dm), color="0.7", lw=0.7)
    name, f, aps_dm, aps_cm, fig_w = worst
    ax.semilogx(f / 1e9, db20(aps_dm), color="C3", lw=1.5,
                label=f"VDD to differential out, worst ({name.replace('_', ' ')})")
    ax.semilogx(f / 1e9, db20(aps_cm), color="C0", lw=1.0, ls="--",
                label="VDD to common-mode out (same sample)")
    ax.axhline(fig_w["adm_db"] - PSR_LIMIT_DB, color="k", lw=1.0, ls=":",
               label=f"least in-band Sdd21 - {PSR_LIMIT_DB:.0f} dB (psr limit)")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB (V/V)")
    ax.set_title(f"verlna supply rejection, {len(samples)} mismatch samples at {args.corner}: "
                 f"worst PSR {fig_w['psr_db']:.1f} dB", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    plt.close(fig)
    return {"psr_db": fig_w["psr_db"], "adm_db": fig_w["adm_db"],
            "aps_dm_max_db": fig_w["aps_dm_max_db"], "samples": float(len(samples))}


def main(argv=None):
    """Exit code 0 with the worst sample's figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
