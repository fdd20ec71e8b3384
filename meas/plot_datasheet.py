"""verlna datasheet plots"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import noisedev
from noisefig import noise_figure_db
from wrdata import ArgParser, MeasError, in_span, run_cli, value_at

ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = ROOT / "signoff" / "verlna.limits.toml"
BAND = (2.40e9, 2.48e9)          # Hz
F_CENTRE = 2.44e9                # Hz
CSV_COLUMNS = ("row", "where", "value", "unit")

# rows drawn against corner, with their panel titles
ROWS = [
    ("sdd21", "Sdd21 at 2.44 GHz"),
    ("nf", "NF at 2.44 GHz"),
    ("sdd11", "worst Sdd11, 2.40 to 2.48 GHz"),
    ("psr", "PSR, worst mismatch sample"),
    ("power", "supply power"),
]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_limits(path):
    """Corner names in order and {row name: spec table} of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"missing file {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise MeasError(f"{path.name} is no valid TOML: {exc}") from None
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise MeasError(f"{path.name} names no corners")
    specs = {spec.get("name"): spec for spec in limits.get("spec", [])}
    for row, _ in ROWS:
        spec = specs.get(row)
        if spec is None:
            raise MeasError(f"{path.name} has no row {row}")
        if ("min" in spec) == ("max" in spec):
            raise MeasError(f"{path.name}: row {row} needs exactly one of min and max")
    return corners, specs


def limit_of(spec):
    """(limit, True when the limit is a minimum)."""
    return (float(spec["min"]), True) if "min" in spec else (float(spec["max"]), False)


def read_values(path, corners, specs):
    """{row: {corner: [values of its runs]}} of a signoff values.csv, for the rows drawn.

    Every corner that a row names (all of them unless it lists its own) must be there, once, or
    with exactly its number of samples.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"missing file {path} (a signoff run's spec/values.csv)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in CSV_COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise MeasError(f"{path.name}: no column {', '.join(missing)} (header "
                            f"{','.join(reader.fieldnames or [])})")
        entries = list(reader)
    wanted = {row for row, _ in ROWS}
    found = {row: {} for row in wanted}
    for number, entry in enumerate(entries, start=2):
        row = entry["row"]
        if row not in wanted:
            continue
        spec = specs[row]
        match = re.fullmatch(r"(\S+)(?: sample (\d+))?", (entry["where"] or "").strip())
        if not match or match.group(1) not in corners:
            raise MeasError(f"{path.name} line {number}: '{entry['where']}' is no corner of the "
                            "limits file")
        corner, sample = match.group(1), match.group(2)
        if (sample is None) != ("samples" not in spec):
            raise MeasError(f"{path.name} line {number}: row {row} at '{entry['where']}', "
                            f"expected {'a sample' if sample is None else 'no sample'}")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise MeasError(f"{path.name} line {number}: value '{entry['value']}' is not a "
                            "number") from None
        if not math.isfinite(value):
            raise MeasError(f"{path.name} line {number}: value {value} is not finite")
        if "unit" in spec and entry["unit"] != spec["unit"]:
            raise MeasError(f"{path.name} line {number}: row {row} in '{entry['unit']}', the "
                            f"limits file says '{spec['unit']}'")
        found[row].setdefault(corner, []).append(value)

    # check every corner's count
    for row, _ in ROWS:
        spec = specs[row]
        expected = int(spec.get("samples", 1))
        for corner in spec.get("corners", corners):
            count = len(found[row].get(corner, []))
            if count != expected:
                raise MeasError(f"{path.name}: row {row} has {count} values at {corner}, "
                                f"expected {expected}")
    return found


def worst(values, is_min):
    return min(values) if is_min else max(values)


def unit_suffix(spec):
    unit = spec.get("unit", "")
    return "_" + re.sub(r"[^a-z0-9]", "", unit.lower()) if unit else ""


def plot_rows(args):
    """Panels of the main rows against corner, each with its limit; the worst of each row."""
    corners, specs = read_limits(args.limits)
    found = read_values(args.values, corners, specs)
    plt = pyplot()
    fig, axes = plt.subplots(2, 3, figsize=(9.6, 5.6))
    out = {}
    for ax, (row, title) in zip(axes.flat, ROWS):
        spec = specs[row]
        limit, is_min = limit_of(spec)
        names = [c for c in corners if c in found[row]]
        per_corner = [worst(found[row][c], is_min) for c in names]
        x = np.arange(len(names))

        # spread of the samples, then the worst of each corner
        for k, corner in enumerate(names):
            if len(found[row][corner]) > 1:
                ax.plot(np.full(len(found[row][corner]), k), found[row][corner], "_",
                        color="0.6", ms=8, label="each sample" if k == 0 else None)
        ax.plot(x, per_corner, "o-", color="C0", ms=5, lw=1)
        ax.axhline(limit, color="C3", ls="--", lw=1.2,
                   label=f"limit {'>=' if is_min else '<='} {limit:g} {spec.get('unit', '')}")

        # shade the failing side
        low, high = ax.get_ylim()
        span = max(high, limit) - min(low, limit)
        bottom, top = min(low, limit) - 0.08 * span, max(high, limit) + 0.08 * span
        ax.axhspan(bottom if is_min else limit, limit if is_min else top, color="C3", alpha=0.08)
        ax.set_ylim(bottom, top)
        ax.set_xticks(x, names, fontsize=8)
        ax.set_xlim(-0.5, max(len(names) - 0.5, 0.5))
        ax.set_title(title, fontsize=9)
        ax.set_ylabel(spec.get("unit", ""), fontsize=8)
        ax.tick_params(axis="y", labelsize=8)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, loc="best")
        out[f"{row}_worst{unit_suffix(spec)}"] = float(worst(per_corner, is_min))
    axes.flat[-1].set_axis_off()
    fig.suptitle("verlna rows against corner", fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    plt.close(fig)
    return out


def plot_nf(args):
    """NF from 1.5 to 3.5 GHz of one or more noise_devices runs, the band shaded."""
    _, specs = read_limits(args.limits)
    limit, _ = limit_of(specs["nf"])
    labels = [Path(run).resolve().name for run in args.run_dirs]
    if len(set(labels)) != len(labels):
        raise MeasError(f"two runs share a folder name ({', '.join(labels)}): the legend needs "
                        "one name a run")
    curves = []
    for run, label in zip(args.run_dirs, labels):
        freq, inoise = noisedev.read_sweep(Path(run) / noisedev.SWEEP_FILE)
        curves.append((label, freq, noise_figure_db(inoise)))

    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", label="band 2.40 to 2.48 GHz")
    out = {}
    for k, (label, freq, nf) in enumerate(curves):
        at_centre = value_at(freq, nf, F_CENTRE, noisedev.SWEEP_FILE)
        ax.plot(freq / 1e9, nf, color=f"C{k}", lw=1.4,
                label=f"{label}: {at_centre:.2f} dB at 2.44 GHz")
        ax.plot([F_CENTRE / 1e9], [at_centre], "o", color=f"C{k}", ms=4)
        out[f"nf_db_{label}"] = float(at_centre)
        out[f"nf_band_max_db_{label}"] = float(np.max(nf[in_span(freq, *BAND)]))
    ax.plot([F_CENTRE / 1e9], [limit], "v", color="C3", ms=7,
            label=f"limit {limit:g} dB at 2.44 GHz")
    ax.set_xlim(noisedev.SWEEP[0] / 1e9, noisedev.SWEEP[1] / 1e9)
    ax.set_ylim(0, max(limit + 1.0, max(float(np.max(nf)) for _, _, nf in curves) + 0.5))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("NF (dB)")
    ax.set_title("verlna NF from .noise, 100 ohm differential source at 290 K", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    plt.close(fig)
    return out


def measure(argv=None):
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", default=str(LIMITS_FILE), help="the locked limits file")
    commands = parser.add_subparsers(dest="command", required=True)
    nf = commands.add_parser("nf", help="NF against frequency from noise_devices runs")
    nf.add_argument("run_dirs", nargs="+", help="noise_devices run folders (named by corner)")
    nf.add_argument("--out", required=True, help="PNG file to write")
    rows = commands.add_parser("rows", help="the main rows against corner from values.csv")
    rows.add_argument("values", help="a signoff run's spec/values.csv")
    rows.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    print(f"plot_datasheet: {args.command} to {args.out}", file=sys.stderr)
    return plot_nf(args) if args.command == "nf" else plot_rows(args)


def main(argv=None):
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
