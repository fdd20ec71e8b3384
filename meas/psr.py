"""Supply rejection of verlna from the psr bench's two .ac runs.

(a) DM drive, 2.40 to 2.48 GHz: the source EMFs emf_p and emf_n, in antiphase, drive the inputs
through 50 ohm each; VDD has no AC. The gain is normalised by the EMF read from the file, never an
assumed 1 V: with e_d = v(emf_p) - v(emf_n) and v_od = v(rfout_p) - v(rfout_n),
    Sdd21 = 2 v_od / e_d * sqrt(100 / 1000),   adm = the least |Sdd21| in the band.
(b) VDD drive, 1 MHz to 3 GHz log (the EN source rides VDD), the EMFs without AC:
    aps_dm = the greatest |v_od| / |v(vdd)|,  aps_cm = the greatest |(v(rfout_p) + v(rfout_n))/2| / |v(vdd)|.
PSR = 20 log10(adm / aps_dm). For information, the gain referred to the input pins,
|v_od / (v(rfin_p) - v(rfin_n))| (least in band), over aps_dm gives psr_pin_db.

Control lines of the bench (source names as in the bench: Vemfp, Vemfn the EMFs, Vdd the supply):

    .control
    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    alter @vemfp[acmag] = 0.5
    alter @vemfn[acmag] = 0.5
    alter @vemfn[acphase] = 180
    alter @vdd[acmag] = 0
    ac lin 17 2.40g 2.48g
    wrdata psr_dm.txt v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) v(emf_p) v(emf_n)
    alter @vemfp[acmag] = 0
    alter @vemfn[acmag] = 0
    alter @vdd[acmag] = 1
    ac dec 100 1meg 3g
    wrdata psr_vdd.txt v(rfout_p) v(rfout_n) v(vdd)
    .endc

The deck then moves hg low and repeats both runs in lg (psr_lg_dm.txt, psr_lg_vdd.txt).

Files read: psr_dm.txt (must cover 2.40 to 2.48 GHz), psr_vdd.txt (must cover 1 MHz to 3 GHz), and
with --lg psr_lg_dm.txt and psr_lg_vdd.txt.
Command line: python meas/psr.py RUN_DIR [--lg]
Printed (dB of magnitude ratios, Hz): psr_db, adm_db, aps_dm_max_db, aps_cm_max_db, f_worst_hz (the
frequency of aps_dm), psr_pin_db, and with --lg the same in lg, named with _lg before the unit
(psr_lg_db, f_worst_lg_hz).
"""

import sys
from pathlib import Path

import numpy as np

from wrdata import ArgParser, MeasError, db20, in_span, read_table, require_span, run_cli

BAND = (2.40e9, 2.48e9)          # Hz
VDD_SWEEP = (1e6, 3e9)           # Hz
Z_DM_IN, Z_DM_OUT = 100.0, 1000.0  # ohm, mixed-mode reference impedances
DM_FILE, VDD_FILE = "psr_dm.txt", "psr_vdd.txt"
LG_FILES = ("psr_lg_dm.txt", "psr_lg_vdd.txt")
DM_VECTORS = ["v(rfout_p)", "v(rfout_n)", "v(rfin_p)", "v(rfin_n)", "v(emf_p)", "v(emf_n)"]
VDD_VECTORS = ["v(rfout_p)", "v(rfout_n)", "v(vdd)"]


def sdd21(vec):
    """Sdd21 (complex, dimensionless) = 2 v_od / e_d sqrt(100/1000), from a DM-drive run."""
    e_d = vec["v(emf_p)"] - vec["v(emf_n)"]
    if np.any(np.abs(e_d) == 0):
        raise MeasError(f"{DM_FILE}: the differential EMF v(emf_p) - v(emf_n) is zero")
    v_od = vec["v(rfout_p)"] - vec["v(rfout_n)"]
    return 2.0 * v_od / e_d * np.sqrt(Z_DM_IN / Z_DM_OUT)


def pin_gain(vec):
    """v_od / v_id (complex, V/V), the DM gain from the input pins."""
    v_id = vec["v(rfin_p)"] - vec["v(rfin_n)"]
    if np.any(np.abs(v_id) == 0):
        raise MeasError(f"{DM_FILE}: the differential input v(rfin_p) - v(rfin_n) is zero")
    return (vec["v(rfout_p)"] - vec["v(rfout_n)"]) / v_id


def supply_gains(vec):
    """(aps_dm, aps_cm) per frequency (V/V): |v_od| / |v(vdd)| and |v_oc| / |v(vdd)|."""
    vdd = np.abs(vec["v(vdd)"])
    if np.any(vdd == 0):
        raise MeasError(f"{VDD_FILE}: v(vdd) has no AC drive")
    v_od = vec["v(rfout_p)"] - vec["v(rfout_n)"]
    v_oc = 0.5 * (vec["v(rfout_p)"] + vec["v(rfout_n)"])
    return np.abs(v_od) / vdd, np.abs(v_oc) / vdd


def figures(f_dm, dm, f_vdd, vdd, files=(DM_FILE, VDD_FILE)):
    """psr_db, adm_db, aps_dm_max_db, aps_cm_max_db, psr_pin_db (dB) and f_worst_hz (Hz)."""
    require_span(f_dm, *BAND, "frequency sweep", files[0])
    require_span(f_vdd, *VDD_SWEEP, "frequency sweep", files[1])
    band = in_span(f_dm, *BAND)
    adm = np.min(np.abs(sdd21(dm))[band])
    adm_pin = np.min(np.abs(pin_gain(dm))[band])
    sweep = in_span(f_vdd, *VDD_SWEEP)
    aps_dm, aps_cm = supply_gains(vdd)
    aps_dm, aps_cm, f_vdd = aps_dm[sweep], aps_cm[sweep], f_vdd[sweep]
    worst = int(np.argmax(aps_dm))
    if aps_dm[worst] == 0:
        raise MeasError(f"{files[1]}: no differential output at any frequency (|v_od| = 0)")
    return {
        "psr_db": float(db20(adm / aps_dm[worst])),
        "adm_db": float(db20(adm)),
        "aps_dm_max_db": float(db20(aps_dm[worst])),
        "aps_cm_max_db": float(db20(np.max(aps_cm))),
        "f_worst_hz": float(f_vdd[worst]),
        "psr_pin_db": float(db20(adm_pin / aps_dm[worst])),
    }


def read_run(run, files=(DM_FILE, VDD_FILE)):
    """(f_dm, dm, f_vdd, vdd): both .ac runs of one run folder, frequencies in Hz."""
    f_dm, dm = read_table(run / files[0], "frequency", DM_VECTORS, complex_values=True)
    f_vdd, vdd = read_table(run / files[1], "frequency", VDD_VECTORS, complex_values=True)
    return f_dm, dm, f_vdd, vdd


def lg_name(name):
    """A figure's name in lg: _lg before its unit (psr_db -> psr_lg_db)."""
    base, unit = name.rsplit("_", 1)
    return f"{base}_lg_{unit}"


def measure(argv=None):
    """Command line: read RUN_DIR/psr_dm.txt and RUN_DIR/psr_vdd.txt and return the figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the psr bench's run folder")
    parser.add_argument("--lg", action="store_true", help="also the lg runs (psr_lg_*.txt)")
    args = parser.parse_args(argv)
    out = figures(*read_run(Path(args.run_dir)))
    if args.lg:
        lg = figures(*read_run(Path(args.run_dir), LG_FILES), files=LG_FILES)
        out.update({lg_name(name): value for name, value in lg.items()})
    return out


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
