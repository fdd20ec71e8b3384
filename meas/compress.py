"""Input 1 dB compression point of verlna from the compress bench.

The deck holds VDD steady with EN tied to it through 1 kohm, and drives a 2.44 GHz tone in antiphase
on the EMFs emf_p, emf_n, each behind 50 ohm, at the available differential powers Pin of LEVELS,
first with hg high, then with hg low (lg, the input pad in). Each list has three low levels 3 dB
apart for the small-signal gain and a fourth below 1 dB steps through the knee:

    hg   -36, -33, -30, -23 dBm, then -16 to -3 dBm
    lg   -26, -23, -20, -13 dBm, then -7 to +6 dBm

Each level is a transient of its own from the operating point, 50 ns long, of which the last 40 ns
are written.

For each level the transducer gain is that of meas/tgain.py:

    gain_db = 10 log10(Pout,d / Pavs,d),  Pout,d = |V_od|^2 / (2 * 1000 ohm),
              Pavs,d = |E_d|^2 / (8 * 100 ohm),

with V_od (of v(rfout_p) - v(rfout_n)) and E_d (of v(emf_p) - v(emf_n)) the 2.44 GHz phasors over
the last 48 whole cycles. Pin is read from E_d and must lie within 0.01 dB of the level's nominal
value, and the deck must write no level beyond the list. The small-signal gain G0 is the mean gain of
the three lowest levels, which must agree within 0.05 dB. P1dB is the first level whose gain lies
1 dB or more below G0, interpolated linearly in dB between it and the level below, which must lie at
most 1 dB under it; no gain before it may exceed G0 + 0.5 dB.

Control lines of the bench, one file a level:

    .control
    set wr_singlescale
    set wr_vecnames
    ...
    set hg_levels = ( -36 -33 -30 -23 -16 -15 ... -3 )
    ...
    let k = 0
    foreach level_dbm $hg_levels
      let pin_dbm = $level_dbm
      ...
      tran 10p 50n 10n 24p
      set level = "$&k"
      wrdata compress_{$level}.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
      destroy all
      let k = k + 1
    end
    .endc

Files read: compress_0.txt to compress_17.txt, level k at the k-th Pin of the hg list, and with
--lg compress_lg_0.txt to compress_lg_17.txt, the same of the lg list (time, v(rfout_p),
v(rfout_n), v(emf_p), v(emf_n); each at least 19.7 ns long, the time step within it at most
1/(16 f) = 25.6 ps).
Files written: compress.csv and with --lg compress_lg.csv (pin_dbm, gain_db, pout_dbm, phase_deg),
phase_deg being the angle of V_od relative to E_d, written before P1dB is sought.
With --lg the pad's swing is read too, from pad_lg_K.txt (time, v(xdut.xmacro.pi_p), v(xdut.xmacro.pi_n),
v(xdut.xmacro.po_p), v(xdut.xmacro.po_n), v(xdut.xmacro.xpad.k_p), v(xdut.xmacro.xpad.k_n), v(xdut.xmacro.xpad.gbp_p),
v(xdut.xmacro.xpad.gbp_n), v(xdut.pw_p), v(xdut.pw_n), v(xdut.vdl)) at the first lg level at or above P1dB:

    pad_min_lg_v    = the lowest voltage on the pad's junction nodes (the bypass switches' terminals
                      pi and po, the shunt switches' drains k), below 0 V a junction to the substrate
                      conducts
    bypass_vgs_lg_v = the greatest gate voltage of an off bypass switch over the lower of its two
                      terminals, to be set against its threshold
    well_*_lg_v     = the bias of the bypass wells' junctions (meas/wells.py): well_sd_fwd_lg_v,
                      well_pw_rev_lg_v, well_dnw_rev_lg_v

Command line: python meas/compress.py RUN_DIR [--lg] [--f-hz 2.44e9]
Printed: p1db_in_dbm (dBm, available input power), gain_ss_db (G0, dB), op1db_dbm (dBm, output power
at P1dB, P1dB + G0 - 1), and with --lg the same in lg as p1db_lg_in_dbm, gain_ss_lg_db and
op1db_lg_dbm, with the pad's swing pad_level_lg_dbm (the level read), pad_min_lg_v,
bypass_vgs_lg_v and the three well_*_lg_v. The deck prints idd_ma itself.
"""

import sys
from pathlib import Path

import numpy as np

from tgain import F_TONE, TRAN_FILE, Z_DM_IN, Z_DM_OUT, phasor, transducer_gain_db
import wells
from wrdata import ArgParser, MeasError, read_table, run_cli

# input levels (dBm available), as the deck's hg_levels and lg_levels
LEVELS = {"hg": (-36, -33, -30, -23, -16, -15, -14, -13, -12, -11, -10, -9, -8, -7, -6, -5, -4, -3),
          "lg": (-26, -23, -20, -13, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6)}
KNEE_STEP = 1.0                  # dB, the widest step allowed either side of P1dB
PIN_TOLERANCE = 0.01             # dB, read against nominal
SMALL_SIGNAL_LEVELS = 3
SMALL_SIGNAL_SPREAD = 0.05       # dB
COMPRESSION = 1.0                # dB
EXPANSION = 0.5                  # dB
LEVEL_FILE = "compress_{}.txt"
CSV_FILE = "compress.csv"
# mode: (levels, level file pattern, table written)
MODES = {"hg": (LEVELS["hg"], LEVEL_FILE, CSV_FILE),
         "lg": (LEVELS["lg"], "compress_lg_{}.txt", "compress_lg.csv")}
COLUMNS = ["pin_dbm", "gain_db", "pout_dbm", "phase_deg"]
VECTORS = ["v(rfout_p)", "v(rfout_n)", "v(emf_p)", "v(emf_n)"]
PAD_FILE = "pad_lg_{}.txt"
PAD_VECTORS = ["v(xdut.xmacro.pi_p)", "v(xdut.xmacro.pi_n)", "v(xdut.xmacro.po_p)", "v(xdut.xmacro.po_n)", "v(xdut.xmacro.xpad.k_p)",
               "v(xdut.xmacro.xpad.k_n)", "v(xdut.xmacro.xpad.gbp_p)", "v(xdut.xmacro.xpad.gbp_n)"] + wells.WELLS


def dbm(power):
    """Power in W as dBm."""
    return float(10.0 * np.log10(power / 1e-3))


def nominal_levels(mode="hg"):
    """Nominal Pin (dBm) of each level file of a mode, in the deck's order."""
    return np.array(MODES[mode][0], dtype=float)


def level_row(path, pin_nominal, f=F_TONE):
    """(pin_dbm, gain_db, pout_dbm, phase_deg) of one level file."""
    time, vec = read_table(path, "time", VECTORS, complex_values=False)

    # Name this level's file in tgain's messages, which name its own
    try:
        v_od = phasor(time, vec["v(rfout_p)"] - vec["v(rfout_n)"], f)
        e_d = phasor(time, vec["v(emf_p)"] - vec["v(emf_n)"], f)
        gain = transducer_gain_db(v_od, e_d)
    except MeasError as exc:
        raise MeasError(str(exc).replace(TRAN_FILE, path.name)) from None

    pin = dbm(abs(e_d) ** 2 / (8.0 * Z_DM_IN))
    if abs(pin - pin_nominal) > PIN_TOLERANCE:
        raise MeasError(f"{path.name}: the source delivers {pin:.4g} dBm, {pin_nominal:g} dBm "
                        "expected (a level written to the wrong file, or a wrong EMF)")
    pout = dbm(abs(v_od) ** 2 / (2.0 * Z_DM_OUT))
    phase = float(np.degrees(np.angle(v_od / e_d)))
    return pin, gain, pout, phase


def read_levels(run_dir, f=F_TONE, report=False, mode="hg"):
    """The table {column: array} of every level of a mode, lowest first; report prints each row."""
    if report:
        print(f"{mode}: " + " ".join(f"{name:>10}" for name in COLUMNS))
    levels = nominal_levels(mode)
    rows = []
    for k, pin_nominal in enumerate(levels):
        row = level_row(Path(run_dir) / MODES[mode][1].format(k), pin_nominal, f)
        if report:
            print("    " + " ".join(f"{value:10.4f}" for value in row))
        rows.append(row)

    # a level file past the list means the deck and the list disagree
    extra = Path(run_dir) / MODES[mode][1].format(len(levels))
    if extra.exists():
        raise MeasError(f"{extra.name}: the deck wrote more {mode} levels than the {len(levels)} "
                        "listed in compress.py")
    data = np.array(rows)
    return {name: data[:, j] for j, name in enumerate(COLUMNS)}


def compression_point(table):
    """(P1dB in dBm, G0 in dB) of a table from read_levels."""
    pin, gain = np.asarray(table["pin_dbm"], float), np.asarray(table["gain_db"], float)

    # small-signal gain
    lowest = gain[:SMALL_SIGNAL_LEVELS]
    spread = float(np.max(lowest) - np.min(lowest))
    if spread > SMALL_SIGNAL_SPREAD:
        raise MeasError(f"the {SMALL_SIGNAL_LEVELS} lowest levels' gains spread over {spread:.3g} dB, "
                        f"more than {SMALL_SIGNAL_SPREAD:g} dB (already compressing, or a noisy run)")
    g0 = float(np.mean(lowest))

    # first level 1 dB down
    target = g0 - COMPRESSION
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasError(f"the gain never falls {COMPRESSION:g} dB below {g0:.4g} dB up to "
                        f"{pin[-1]:.3g} dBm (least {np.min(gain):.4g} dB)")
    k = int(below[0])

    # no expansion before it
    peak = int(np.argmax(gain[:k]))
    if gain[peak] > g0 + EXPANSION:
        raise MeasError(f"the gain expands to {gain[peak]:.4g} dB at {pin[peak]:.3g} dBm, more than "
                        f"{EXPANSION:g} dB above {g0:.4g} dB, before it compresses")

    # interpolate in dB, between levels of the knee's steps
    if pin[k] - pin[k - 1] > KNEE_STEP + 2 * PIN_TOLERANCE:
        raise MeasError(f"the gain falls {COMPRESSION:g} dB between {pin[k - 1]:.3g} and {pin[k]:.3g} "
                        f"dBm, levels more than {KNEE_STEP:g} dB apart (the knee lies outside the "
                        "level list's 1 dB steps)")
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(pin[k - 1] + fraction * (pin[k] - pin[k - 1])), g0


def measure_dir(run_dir, f=F_TONE, mode="hg"):
    """(table, P1dB in dBm, G0 in dB) of one mode of a compress run folder, for other scripts."""
    table = read_levels(run_dir, f, mode=mode)
    p1db, g0 = compression_point(table)
    return table, p1db, g0


def pad_swing(run_dir, p1db):
    """(level in dBm, pad_min_lg_v, bypass_vgs_lg_v, {well_*_lg_v}) at the first lg level at or
    above p1db."""
    levels = nominal_levels("lg")
    at = np.nonzero(levels >= p1db - 1e-9)[0]
    if at.size == 0:
        raise MeasError(f"no lg level at or above P1dB {p1db:.4g} dBm")
    k = int(at[0])
    _, vec = read_table(Path(run_dir) / PAD_FILE.format(k), "time", PAD_VECTORS,
                        complex_values=False)
    lowest = min(float(np.min(vec[name])) for name in PAD_VECTORS[:6])
    vgs = max(float(np.max(vec[f"v(xdut.xmacro.xpad.gbp_{h})"]
                           - np.minimum(vec[f"v(xdut.xmacro.pi_{h})"], vec[f"v(xdut.xmacro.po_{h})"])))
              for h in "pn")
    return float(levels[k]), lowest, vgs, wells.junction_bias(vec, PAD_FILE.format(k), "lg")


def write_csv(path, table):
    """Write the table as comma-separated values with a header line."""
    data = np.column_stack([table[name] for name in COLUMNS])
    np.savetxt(path, data, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6f")


def measure(argv=None):
    """Command line: read RUN_DIR's level files, write compress.csv, return the figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the compress bench's run folder")
    parser.add_argument("--lg", action="store_true", help="also the lg sweep (compress_lg_*.txt)")
    parser.add_argument("--f-hz", type=float, default=F_TONE, help="tone frequency (Hz)")
    args = parser.parse_args(argv)
    out = {}
    for mode in ("hg", "lg") if args.lg else ("hg",):
        table = read_levels(args.run_dir, args.f_hz, report=True, mode=mode)
        write_csv(Path(args.run_dir) / MODES[mode][2], table)
        p1db, g0 = compression_point(table)
        tag = "" if mode == "hg" else "_lg"
        out.update({
            f"p1db{tag}_in_dbm": p1db,
            f"gain_ss{tag}_db": g0,
            f"op1db{tag}_dbm": p1db + g0 - COMPRESSION,
        })
    if args.lg:
        level, lowest, vgs, bias = pad_swing(args.run_dir, out["p1db_lg_in_dbm"])
        out.update({"pad_level_lg_dbm": level, "pad_min_lg_v": lowest, "bypass_vgs_lg_v": vgs})
        out.update(bias)
    return out


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
