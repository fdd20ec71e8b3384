"""Plot of the model bench's compression runs: the transistors' single-tone gain and the model's.

Reads, for each corner folder under a signoff run's spec/model, compress/compress.csv and
compress/compress_lg.csv (the transistors in hg and lg, written by meas/compress.py) and
icarus/compression.csv and icarus/compression_lg.csv (the model in Icarus, written by
model/tb_compression.sv), and draws the gain against available input power for each corner and
mode, hg on the left and lg on the right, the transistors as points and the model as a line, with
each P1dB marked.
Command line: python meas/plot_compression.py SPEC_MODEL_DIR --out FILE.png [--corners tt,ss_hot]
Printed for each corner: p1db_CORNER_dbm and model_p1db_CORNER_dbm (hg), p1db_lg_CORNER_dbm and
model_p1db_lg_CORNER_dbm (lg), each the available input power in dBm.
"""

import sys
from pathlib import Path

import compress
import modelbench
from wrdata import ArgParser, read_csv, run_cli

# mode: (transistor table, model table, figure tag)
FILES = {name: (Path("compress") / compress.MODES[name][2],
                Path("icarus") / modelbench.MODEL_CSV[name],
                "" if name == "hg" else f"{name}_")
         for name in modelbench.MODES}


def read_transistors(path):
    """(pin_dbm, gain_db) of the transistors' compress.csv or compress_lg.csv."""
    table = read_csv(path, compress.COLUMNS)
    return table["pin_dbm"], table["gain_db"]


def corner_curves(folder, name):
    """Transistor and model curves of one corner folder in one mode, with each P1dB (dBm)."""
    transistor_csv, model_csv, _ = FILES[name]
    t_pin, t_gain = read_transistors(Path(folder) / transistor_csv)
    m_pin, m_gain = modelbench.read_sweep(Path(folder) / model_csv)
    t_p1db = compress.compression_point({"pin_dbm": t_pin, "gain_db": t_gain})[0]
    m_p1db = compress.compression_point({"pin_dbm": m_pin, "gain_db": m_gain})[0]
    return (t_pin, t_gain, t_p1db), (m_pin, m_gain, m_p1db)


def measure(argv=None):
    """Write the PNG; return each corner's P1dB of the transistors and the model (printed)."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec_model", help="a signoff run's spec/model folder")
    parser.add_argument("--out", required=True, help="the PNG to write")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold", help="corners, comma-separated")
    args = parser.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    curves = {(c, name): corner_curves(Path(args.spec_model) / c, name)
              for c in corners for name in FILES}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(FILES), figsize=(9.6, 3.8))
    out = {}
    for ax, name in zip(axes, FILES):
        tag = FILES[name][2]
        for k, corner in enumerate(corners):
            (t_pin, t_gain, t_p1db), (m_pin, m_gain, m_p1db) = curves[corner, name]
            colour = f"C{k}"
            ax.plot(t_pin, t_gain, "o", ms=3.5, color=colour, label=f"{corner} transistors")
            keep = m_pin >= t_pin[0]
            ax.plot(m_pin[keep], m_gain[keep], "-", lw=1.2, color=colour, label=f"{corner} model")
            ax.axvline(t_p1db, color=colour, lw=0.6, ls=":")
            out[f"p1db_{tag}{corner}_dbm"] = t_p1db
            out[f"model_p1db_{tag}{corner}_dbm"] = m_p1db
        ax.set_xlabel("available input power (dBm)")
        ax.set_ylabel("transducer gain (dB)")
        ax.set_title(f"{name} (dotted: P1dB)", fontsize=10)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, ncol=2)
    fig.suptitle("single-tone compression at 2.44 GHz, extracted core", fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    plt.close(fig)
    return out


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
