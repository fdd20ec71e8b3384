"""Plot and summary of the model's Icarus sweeps (make model-sweeps) at each corner.

Reads compression.csv and compression_lg.csv (pin_dbm, pout_dbm, gain_db; hg and lg) and
blocker.csv (offset_mhz, blocker_dbm, gain_db, desense_db; hg) from each folder, named by its
corner, and draws the output power against input power in both modes and the wanted signal's
desensitization against blocker power. Printed for each corner: p1db_CORNER_dbm and
p1db_lg_CORNER_dbm (the model's input P1dB in hg and lg), pout_monotonic_CORNER and
pout_monotonic_lg_CORNER (1 when the output power never falls as the input rises, else 0),
blocker_1db_CORNER_dbm (the least blocker power over every offset that takes 1 dB off the wanted
gain, linear in dB between points) and desense_spread_CORNER_db (the greatest difference between
offsets at one blocker power).
Command line: python meas/plot_model_sweeps.py FOLDER... --out FILE.png
"""

import sys
from pathlib import Path

import numpy as np

import compress
from wrdata import ArgParser, MeasError, read_csv, run_cli

DESENSE = 1.0                    # dB
# mode: (compression table, figure tag, line style)
MODES = {"hg": ("compression.csv", "", "-"), "lg": ("compression_lg.csv", "lg_", "--")}


def blocker_1db(blocker):
    """Least blocker power (dBm) over every offset that takes 1 dB off the wanted gain."""
    levels = []
    for offset in np.unique(blocker["offset_mhz"]):
        pick = blocker["offset_mhz"] == offset
        power, desense = blocker["blocker_dbm"][pick], blocker["desense_db"][pick]
        order = np.argsort(power)
        power, desense = power[order], desense[order]
        over = np.nonzero(desense >= DESENSE)[0]
        if over.size == 0:
            raise MeasError(f"the blocker at {offset:+g} MHz never takes {DESENSE:g} dB off the gain "
                            f"up to {power[-1]:g} dBm")
        k = int(over[0])
        if k == 0:
            raise MeasError(f"the blocker at {offset:+g} MHz desensitizes by {DESENSE:g} dB already "
                            f"at its lowest power {power[0]:g} dBm")
        fraction = (DESENSE - desense[k - 1]) / (desense[k] - desense[k - 1])
        levels.append(power[k - 1] + fraction * (power[k] - power[k - 1]))
    return float(min(levels))


def desense_spread(blocker):
    """Greatest difference (dB) of desensitization between offsets at one blocker power."""
    spread = 0.0
    for power in np.unique(blocker["blocker_dbm"]):
        values = blocker["desense_db"][blocker["blocker_dbm"] == power]
        spread = max(spread, float(np.ptp(values)))
    return spread


def measure(argv=None):
    """Write the PNG and return the figures of every corner."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="sweep folders, each named by its corner")
    parser.add_argument("--out", required=True, help="the PNG to write")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8.4, 3.6))
    out = {}
    for k, folder in enumerate(Path(f) for f in args.folders):
        corner = folder.name
        colour = f"C{k}"
        for name, (csv, tag, style) in MODES.items():
            comp = read_csv(folder / csv, ["pin_dbm", "pout_dbm", "gain_db"])
            out[f"p1db_{tag}{corner}_dbm"] = compress.compression_point(comp)[0]
            out[f"pout_monotonic_{tag}{corner}"] = float(np.all(np.diff(comp["pout_dbm"]) >= 0))
            ax1.plot(comp["pin_dbm"], comp["pout_dbm"], color=colour, ls=style,
                     label=f"{corner} {name}")
            ax1.axvline(out[f"p1db_{tag}{corner}_dbm"], color=colour, lw=0.6, ls=":")
        block = read_csv(folder / "blocker.csv", ["offset_mhz", "blocker_dbm", "gain_db", "desense_db"])
        out[f"blocker_1db_{corner}_dbm"] = blocker_1db(block)
        out[f"desense_spread_{corner}_db"] = desense_spread(block)
        spread = out[f"desense_spread_{corner}_db"]
        for j, offset in enumerate(np.unique(block["offset_mhz"])):
            pick = block["offset_mhz"] == offset
            ax2.plot(block["blocker_dbm"][pick], block["desense_db"][pick], color=colour, lw=1.0,
                     label=f"{corner}, every offset (spread {spread:.2g} dB)" if j == 0 else None)
    ax1.set_xlabel("available input power (dBm)")
    ax1.set_ylabel("output power (dBm)")
    ax1.set_title("model compression, hg and lg (dotted: P1dB)")
    ax2.axhline(DESENSE, color="k", lw=0.6, ls=":")
    ax2.set_xlabel("blocker power (dBm)")
    ax2.set_ylabel("loss of wanted gain (dB)")
    ax2.set_title("desensitization in hg, wanted -60 dBm")
    for ax in (ax1, ax2):
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    plt.close(fig)
    return out


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
