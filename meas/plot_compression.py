"""Plot of the model bench's compression runs: the transistors' single-tone gain and the model's.

Reads, for each corner folder under a signoff run's spec/model, compress/compress.csv (the
transistors, written by meas/compress.py) and icarus/compression.csv (the model in Icarus, written
by model/tb_compression.sv), and draws the gain against available input power for each corner, the
transistors as points and the model as a line, with each P1dB marked.
Command line: python meas/plot_compression.py SPEC_MODEL_DIR --out FILE.png [--corners tt,ss_hot]
"""

import sys
from pathlib import Path

import compress
import modelbench
from wrdata import ArgParser, read_csv, run_cli

TRANSISTOR_CSV = Path("compress") / compress.CSV_FILE
MODEL_CSV = Path("icarus") / "compression.csv"


def read_transistors(path):
    """(pin_dbm, gain_db) of the transistors' compress.csv."""
    table = read_csv(path, compress.COLUMNS)
    return table["pin_dbm"], table["gain_db"]


def corner_curves(folder):
    """Transistor and model curves of one corner folder, with each P1dB (dBm)."""
    t_pin, t_gain = read_transistors(Path(folder) / TRANSISTOR_CSV)
    m_pin, m_gain = modelbench.read_sweep(Path(folder) / MODEL_CSV)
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
    curves = {c: corner_curves(Path(args.spec_model) / c) for c in corners}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    out = {}
    for k, (corner, ((t_pin, t_gain, t_p1db), (m_pin, m_gain, m_p1db))) in enumerate(curves.items()):
        colour = f"C{k}"
        ax.plot(t_pin, t_gain, "o", ms=3.5, color=colour, label=f"{corner} transistors")
        keep = m_pin >= t_pin[0]
        ax.plot(m_pin[keep], m_gain[keep], "-", lw=1.2, color=colour, label=f"{corner} model")
        ax.axvline(t_p1db, color=colour, lw=0.6, ls=":")
        out[f"p1db_{corner}_dbm"] = t_p1db
        out[f"model_p1db_{corner}_dbm"] = m_p1db
    ax.set_xlabel("available input power (dBm)")
    ax.set_ylabel("transducer gain (dB)")
    ax.set_title("single-tone compression at 2.44 GHz, extracted core (dotted: P1dB)", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    plt.close(fig)
    return out


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
