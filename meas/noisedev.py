"""verlna noise by device and NF spectrum"""

import re
import sys
from pathlib import Path

import numpy as np

from noisefig import noise_figure_db
from wrdata import ArgParser, MeasError, read_table, require_span, run_cli, value_at

F_CENTRE = 2.44e9                # Hz
BAND = (2.40e9, 2.48e9)          # Hz
SWEEP = (1.5e9, 3.5e9)           # Hz
SUM_TOLERANCE = 0.01             # contributions' summed power against the total output noise power
NF_AGREEMENT_DB = 0.01           # the two .noise runs at 2.44 GHz
DEVICES_FILE, SWEEP_FILE = "noise_devices.txt", "noise_sweep.txt"
INOISE, ONOISE = "inoise_spectrum", "onoise_spectrum"

# groups by instance path, first match wins
GROUPS = [
    ("pad", r"xdut\.xmacro\.xpad\."),
    ("m1", r"xdut\.xmacro\.xcore\.xm1[ab]\."),
    ("m2", r"xdut\.xmacro\.xcore\.xm2[ab]\."),
    ("lg", r"xdut\.xlg_[pn]\."),
    ("rb", r"xdut\.xmacro\.xroute\.xrb_[pn]\."),
    ("rwg", r"xdut\.rwg_[pn]$"),
    ("ls", r"xdut\.xls_[pn]\."),
    ("ld", r"xdut\.xld_[pn]\."),
    ("supply_filter", r"xdut\.xmacro\.xroute\.x(rf|cf\d)\."),
    ("bias", r"xdut\.xmacro\.(xbias|xcas)\.|xdut\.xmacro\.xcore\.x(mb|mrp|mrn|ms)\."),
    ("mixer", r"xmix\."),
]
OTHER = "other"

# bench resistors that must stay noiseless (source and loads)
NOISELESS = ("rsp", "rsn", "rlp", "rln")


def read_contributions(path):
    """Frequencies (Hz) and {vector: density (V/sqrt(Hz))} of a .noise plot from `wrdata all`."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"missing file {path} (did the deck's wrdata line run in this folder?)")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasError(f"{path.name} is empty")
    header = lines[0].split()
    if [h.lower() for h in header[:2]] != ["frequency", "frequency"]:
        raise MeasError(f"{path.name}: columns begin [{' '.join(header[:2])}], expected the scale "
                        "twice (set wr_singlescale and wr_vecnames, and write the plot with 'all')")
    names = [h.lower() for h in header[1:]]
    if len(set(names)) != len(names):
        raise MeasError(f"{path.name}: a column name repeats (garbled header)")
    for name in (INOISE, ONOISE):
        if name not in names:
            raise MeasError(f"{path.name}: no {name} column (was the deck's .noise run written?)")
    strays = [n for n in names if n != "frequency" and not n.startswith("onoise") and n != INOISE]
    if strays:
        raise MeasError(f"{path.name}: columns that are no noise density: {', '.join(strays[:3])}")
    freq, vec = read_table(path, "frequency", names, complex_values=False)
    if not np.allclose(vec.pop("frequency"), freq, rtol=1e-9, atol=0):
        raise MeasError(f"{path.name}: the two frequency columns differ")
    return freq, vec


def read_sweep(path):
    """Frequencies (Hz) and inoise (V/sqrt(Hz)) of the NF sweep, 1.5 to 3.5 GHz."""
    freq, vec = read_table(path, "frequency", [INOISE], complex_values=False)
    require_span(freq, *SWEEP, "frequency sweep", Path(path).name)
    return freq, vec[INOISE]


def device_totals(names):
    """The vectors that are a device's whole contribution, not one of its generators.

    ngspice names a generator after its device with a '.' or '_' suffix (onoise.m.X.id,
    onoise_r.X_thermal), so a name with another name as such a prefix is a generator.
    """
    known = set(names)
    devices = []
    for name in names:
        if name in (INOISE, ONOISE):
            continue
        cuts = [k for k, ch in enumerate(name) if ch in "._"]
        if not any(name[:k] in known for k in cuts):
            devices.append(name)
    return devices


def instance_path(name):
    """Instance path of a device's vector (onoise.m.xdut.xcore.xm1a.m1 gives xdut.xcore.xm1a.m1)."""
    path = re.sub(r"^onoise[._]", "", name)
    return re.sub(r"^[a-z]\.", "", path)


def group_of(path):
    for group, pattern in GROUPS:
        if re.match(pattern, path):
            return group
    return OTHER


def figures(freq, vec, sweep_freq, sweep_inoise):
    """Shares (%) by group at 2.44 GHz, the sum check, and the NF figures (dB, GHz)."""
    require_span(freq, *BAND, "frequency sweep", DEVICES_FILE)

    # powers at 2.44 GHz
    def power(name):
        return value_at(freq, vec[name] ** 2, F_CENTRE, DEVICES_FILE)

    total = power(ONOISE)
    if total <= 0:
        raise MeasError(f"{DEVICES_FILE}: no output noise at 2.44 GHz")
    devices = device_totals(list(vec))

    # reject noise from the bench's own resistors
    noisy = [instance_path(d) for d in devices if instance_path(d) in NOISELESS and power(d) > 0]
    if noisy:
        raise MeasError(f"{DEVICES_FILE}: bench resistor {', '.join(noisy)} makes noise "
                        "(noisy=0 missing): the source's noise belongs to the NF formula only")

    # sum by group
    shares = {group: 0.0 for group, _ in GROUPS}
    shares[OTHER] = 0.0
    found = {group: 0 for group in shares}
    for device in devices:
        group = group_of(instance_path(device))
        shares[group] += power(device)
        found[group] += 1
    empty = [group for group, _ in GROUPS if found[group] == 0]
    if empty:
        raise MeasError(f"{DEVICES_FILE}: no device in group {', '.join(empty)} (run the bench on "
                        "the schematic, signoff sim --schematic: the extraction renames the core's "
                        "transistors)")

    # check the sum
    summed = sum(shares.values())
    error = summed / total - 1.0
    if abs(error) > SUM_TOLERANCE:
        raise MeasError(f"{DEVICES_FILE}: the {len(devices)} contributions add up to "
                        f"{100 * (1 + error):.2f} % of the output noise power, not 100 % within "
                        f"{100 * SUM_TOLERANCE:g} %")

    # NF at 2.44 GHz from both runs
    nf_db = float(noise_figure_db(value_at(freq, vec[INOISE], F_CENTRE, DEVICES_FILE)))
    nf_sweep = noise_figure_db(sweep_inoise)
    nf_sweep_db = float(noise_figure_db(value_at(sweep_freq, sweep_inoise, F_CENTRE, SWEEP_FILE)))
    if abs(nf_sweep_db - nf_db) > NF_AGREEMENT_DB:
        raise MeasError(f"NF at 2.44 GHz is {nf_db:.4f} dB in {DEVICES_FILE} and "
                        f"{nf_sweep_db:.4f} dB in {SWEEP_FILE}")
    best = int(np.argmin(nf_sweep))
    out = {
        "nf_db": nf_db,
        "nf_min_db": float(nf_sweep[best]),
        "f_nf_min_ghz": float(sweep_freq[best] / 1e9),
        "onoise_nv": float(np.sqrt(total) * 1e9),
        "sum_error_pct": float(100 * error),
    }
    for group, value in shares.items():
        out[f"share_{group}_pct"] = float(100 * value / total)
    return out


def measure(argv=None):
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the noise_devices bench's run folder")
    args = parser.parse_args(argv)
    run = Path(args.run_dir)
    freq, vec = read_contributions(run / DEVICES_FILE)
    sweep_freq, sweep_inoise = read_sweep(run / SWEEP_FILE)
    return figures(freq, vec, sweep_freq, sweep_inoise)


def main(argv=None):
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
