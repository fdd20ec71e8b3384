"""Model bench of verlna: the model's parameters from transistor runs at one corner, then the model.

signoff runs this once a corner as the command of the model bench. Each step below is a plain
ngspice deck of benches/, assembled with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the
listed cells, the drawn core extracted) in its own folder of RUN_DIR. The decks are independent and
run two at a time, each ngspice single-threaded, the longest first: compress alone outlasts mode and
all the others together, so a third worker would not shorten the corner. Any failed run fails the
bench once the runs under way have ended. The sp, ac, noise and compress decks measure hg and then
lg:

    sp        benches/sp.sp         Sdd21 of the transistors at 2.44 GHz (meas/sparams.py)
    ac        benches/model_ac.sp   a1 = Sdd21 from .ac; k_dd from Sdd21 at VDD - 50 mV and + 50 mV
    mm_N      benches/model_mm.sp   v_od / v(vdd) in hg with mismatch, seeds 1 to the psr row's samples
    noise     benches/noise.sp      NF at 2.44 GHz from .noise (meas/noisefig.py)
    wake      benches/wake.sp       wake_us, wake_peak_ratio (meas/wake.py); IDD and IOFF; the
                                    pad wells' junction bias (meas/wells.py)
    mode      benches/mode.sp       the gain's settling and the supply step at each edge of hg
                                    (meas/mode.py)
    compress  benches/compress.sp   the single-tone 1 dB compression point, and in lg the pad's
                                    swing at it (meas/compress.py)
    desense_low, desense_high       benches/model_desense.sp, once compress and ac have ended: a
                                    -60 dBm tone at 2.44 GHz beside one blocker at 2.14 or 2.94 GHz,
                                    3 dB below the blocker's own 1 dB point (meas/desense.py)

The ac deck also sweeps 1.94 to 2.94 GHz in each mode, and meas/selectivity.py fits the input network
G_in (hg and lg) and the output network G_out from it, each a complex biquad at FS_HZ = 2 GHz
(SEL_FS_HZ and the HIN_*, HIN_LG_* and HOUT_* coefficients).

    a1      = Sdd21 at 2.44 GHz = 2 v_od / e_d sqrt(100 / 1000) (complex), a1_lg the same in lg
    k_dd    = (|a1(VDD + 50 mV)| - |a1(VDD - 50 mV)|) / (|a1(VDD)| (V_high - V_low))    (1/V)
    h_ps    = v_od / v(vdd) at 2.44 GHz of the mismatch run of greatest magnitude (complex, V/V);
              zero, or equal magnitudes in every run (no mismatch drawn), fails
    c3, c5  = the gain g(p) = 1 - c3 p - c5 p^2 (p = |x|^2, W available) through the transistors' 1 dB
              point, g(P1dB) = 10^(-1/20), with c5 >= 0 fitted by least squares to their gain, in
              amplitude against the lowest level's, at every hg level up to P1dB (1/W, 1/W^2)
    c3_lg   = (1 - 10^(-1/20)) / P1dB in lg = 0.109 / P1dB (1/W): in lg the cubic alone, as no
              blocker is run in lg
    MODE_FALL_US, MODE_RISE_US = settle_fall_us, settle_rise_us of the mode run: from the edge of
              hg into lg, and back into hg, until the gain stays within 0.5 dB of its final value
    IOFF    = mean |Idd| from 10 to 45 ns of the wake run, EN low from the start
    IDD     = mean |Idd| over the last 1 us of the wake run's first high period, 12 us long

k_dd and h_ps belong to the supply path and are taken in hg only. h_ps_nominal_lg_db, the nominal
supply path in lg, is printed beside h_ps_nominal_db for comparison. The model's supply current does
not depend on the mode, and mode_idd_step_pct (idd_step_pct of the mode run) is printed beside it.

The wake, mode and compress decks run only here, so the rows on them read this bench's figures:
wake_us, wake_peak_ratio, mode_settle_us (settle_us of the mode run), mode_idd_step_pct and
p1db_lg_in_dbm. The lg P1dB comes with the pad's swing at the first lg level at or above it, as
compress.py prints it (pad_level_lg_dbm, pad_min_lg_v, bypass_vgs_lg_v, and the bias of the bypass
wells' junctions well_sd_fwd_lg_v, well_pw_rev_lg_v, well_dnw_rev_lg_v). The same three over the
whole wake run are well_sd_fwd_wake_v, well_pw_rev_wake_v and well_dnw_rev_wake_v.

The parameters go into RUN_DIR/verlna_params.svh. The model then runs in Icarus (model/
tb_compression.sv, -40 to 0 dBm in hg, -30 to +15 dBm in lg) and is compared with the transistors:

    sdd21_err_db    = |model gain at -40 dBm in hg - transistor Sdd21 at 2.44 GHz|   (the model row)
    model_lg_err_db = |model gain at -30 dBm in lg - transistor Sdd21 in lg at 2.44 GHz|
    p1db_err_db     = model P1dB - transistor P1dB, p1db_lg_err_db the same in lg; over 1 dB either
                      way fails
    beyond_*        = the gain of both in hg at the transistors' first level 3 dB or more above P1dB
    desense_NAME_db = 20 log10 |a1| - the transistors' gain at 2.44 GHz beside blocker NAME;
                      model_desense_NAME_db the same of the model (model/tb_blocker.sv, one point)
    model_desense_err_db = the larger |model_desense_NAME_db - desense_NAME_db| of the two blockers

Command line: python meas/modelbench.py RUN_DIR (with signoff's environment)
Printed: sdd21_err_db, model_sdd21_db, sdd21_db, model_lg_err_db, model_lg_db, sdd21_lg_db, a1_db,
a1_phase_deg, a1_lg_db, a1_lg_phase_deg, k_dd, h_ps_db, h_ps_phase_deg, h_ps_seed, h_ps_nominal_db,
h_ps_nominal_lg_db, c3, c5, c3_lg, p1db_in_dbm, model_p1db_in_dbm, p1db_err_db, p1db_lg_in_dbm,
model_p1db_lg_in_dbm, p1db_lg_err_db, pad_level_lg_dbm, pad_min_lg_v, bypass_vgs_lg_v,
well_sd_fwd_lg_v, well_pw_rev_lg_v, well_dnw_rev_lg_v, beyond_pin_dbm, beyond_gain_db,
model_beyond_gain_db, beyond_err_db, nf_db, nf_lg_db, wake_us, wake_peak_ratio, well_sd_fwd_wake_v,
well_pw_rev_wake_v, well_dnw_rev_wake_v, mode_fall_us, mode_rise_us, mode_settle_us,
mode_idd_step_pct, ioff_ua, idd_ma, hin_fit_err_db, hin_lg_fit_err_db, hout_fit_err_db,
blocker_low_dbm, blocker_high_dbm, desense_low_db, desense_high_db, model_desense_low_db,
model_desense_high_db, model_desense_err_db.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from time import monotonic

import numpy as np

import compress
import desense
import mode
import noisefig
import psr
import selectivity
import sparams
import wake
import wells
from wrdata import (ArgParser, MeasError, db20, read_csv, read_table, run_cli, time_mean,
                    value_at)

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
LIMITS = ROOT / "signoff" / "verlna.limits.toml"
CELLS = ("lna_core", "bias_gm", "vcas_bias", "in_pad", "coil", "mixer_load")

F_CENTRE = 2.44e9                # Hz
Z_DM_IN, Z_DM_OUT = 100.0, 1000.0  # ohm
C3_DROP = 1.0 - 10.0 ** (-1.0 / 20.0)   # 0.109: 1 dB of gain
P1DB_TOLERANCE = 1.0             # dB, model P1dB against the transistors'
BEYOND_DB = 3.0                  # dB above P1dB, the compared point
H_PS_ZERO = 1e-12                # V/V: below this the mismatch runs gave nothing
IOFF_SPAN = (10e-9, 45e-9)       # s, EN low from the start of the wake run
FS_HZ = selectivity.FS_HZ        # Hz, the model's sample rate, the rate of its selectivity fit
BLOCKERS = {"low": 2.14e9, "high": 2.94e9}   # Hz, the desense runs' blockers
SELECTIVITY = ("HIN", "HIN_LG", "HOUT")     # the biquads of the parameter file
SEED = 1
WORKERS = 2                      # decks at once in a corner
PARAMS_FILE = "verlna_params.svh"
MODES = ("hg", "lg")
MODEL_CSV = {"hg": "compression.csv", "lg": "compression_lg.csv"}    # in RUN_DIR/icarus

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"Timestep too small|no such command|Unable to open|singular matrix",
                        re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


# --- decks ----------------------------------------------------------------------------------------------

def expand(path, cells, seen=()):
    """The deck's lines with its .include lines expanded; the listed cells' own files are dropped."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasError(f"{path.name} includes itself")
    if not path.is_file():
        raise MeasError(f"missing deck or include file {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if target.parent.name == "circuits" and target.stem in cells:
            continue
        lines += expand(target, cells, seen + (path,))
    return lines


def seeded_header(header, seed):
    """The corner's header text with mismatch switched on and drawn from seed, as for a sample.

    ngspice takes the first .option seed of a deck, so the header's own line is replaced, never
    followed by another.
    """
    text = Path(header).read_text()
    seed_lines = re.findall(r"(?im)^\.option\s+seed\s*=\s*\d+", text)
    switch_lines = re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", text)
    if len(seed_lines) != 1 or len(switch_lines) != 1:
        raise MeasError(f"{Path(header).name}: expected one .option seed and one MC_MM_SWITCH line, "
                        f"found {len(seed_lines)} and {len(switch_lines)}")
    text = re.sub(r"(?im)^(\.option\s+seed\s*=\s*)\d+", lambda m: f"{m.group(1)}{seed}", text)
    return re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", ".param MC_MM_SWITCH=1", text)


def assemble(body, header, netlist, vdd, cells=CELLS, params=None):
    """Deck text: title, the corner's header and cells, the body without its title, the corner's vdd
    and any further parameters {name: value} of the run."""
    lines = expand(body, cells)
    if not lines or not lines[0].startswith("*"):
        raise MeasError(f"{Path(body).name} has no title line")
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]
    end = max((k for k, line in enumerate(out) if line.strip().lower() == ".end"), default=None)
    if end is None:
        raise MeasError(f"{Path(body).name} has no .end line")
    values = [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    return "\n".join(out[:end] + [f".param vdd={vdd}"] + values + out[end:]) + "\n"


def log_figures(text, name):
    """{name: value} of the 'name = number' lines of an ngspice log; an error line fails."""
    figures = {}
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise MeasError(f"{name}: ngspice: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def simulate(run_dir, step, body, env, seed=None, params=None):
    """Run one assembled deck in RUN_DIR/step; return (its folder, the figures its log printed)."""
    folder = Path(run_dir) / step
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = env["header"]
    if seed is not None:
        header = folder / "header.spice"
        header.write_text(seeded_header(env["header"], seed))
    deck = assemble(body, header, env["netlist"], env["vdd"], params=params)
    (folder / "run.sp").write_text(deck)
    print(f"modelbench: {step}: ngspice {Path(body).name}" + (f" seed {seed}" if seed else ""),
          flush=True)
    start = monotonic()
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    if proc.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise MeasError(f"{step}: ngspice exited {proc.returncode}: {tail}")
    figures = log_figures(text, step)
    print(f"modelbench: {step}: done in {monotonic() - start:.1f} s", flush=True)
    return folder, figures


def simulate_all(run_dir, steps, env, workers=WORKERS, follow=None):
    """Run each (step, deck, seed, params) of steps, workers at a time in that order; {step: (folder,
    figures)}.

    follow(results), when given, is called as each step ends and returns further steps, which join
    the queue; it returns [] until the results that it needs are in. The first failure cancels the
    steps not yet started and is raised once the running ones end.
    """
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        def submit(step):
            name, deck, seed, *params = step
            return pool.submit(simulate, run_dir, name, deck, env, seed, *params)

        futures = {submit(step): step[0] for step in steps}
        pending = set(futures)
        while pending:
            done = next(as_completed(pending))
            pending.discard(done)
            try:
                results[futures[done]] = done.result()
                added = follow(results) if follow else []
            except BaseException:
                for other in pending:
                    other.cancel()
                raise
            for step in added:
                future = submit(step)
                futures[future] = step[0]
                pending.add(future)
    return results


def environment():
    """The corner's files and supply from signoff's environment variables."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
             "SPICE_USERINIT_DIR"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise MeasError(f"not run by signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasError(f"{name}: no file {os.environ[name]}")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "corner": os.environ["SIGNOFF_CORNER"]}


def psr_samples(limits=LIMITS):
    """The psr row's number of mismatch samples, from the limits file."""
    with open(limits, "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == "psr"]
    if len(rows) != 1 or not isinstance(rows[0].get("samples"), int) or rows[0]["samples"] < 1:
        raise MeasError(f"{Path(limits).name}: no psr row with a whole number of samples")
    return rows[0]["samples"]


# --- figures ---------------------------------------------------------------------------------------------

def dm_gain(path):
    """Sdd21 (complex) at 2.44 GHz from a DM .ac file of model_ac.sp."""
    freq, vec = read_table(path, "frequency", ["v(rfout_p)", "v(rfout_n)", "v(emf_p)", "v(emf_n)"],
                           complex_values=True)
    return complex(value_at(freq, psr.sdd21(vec), F_CENTRE, Path(path).name))


def supply_gain(path):
    """v_od / v(vdd) (complex, V/V) at 2.44 GHz from the VDD .ac file of model_ac.sp or model_mm.sp."""
    freq, vec = read_table(path, "frequency", ["v(rfout_p)", "v(rfout_n)", "v(vdd)"],
                           complex_values=True)
    vdd = value_at(freq, vec["v(vdd)"], F_CENTRE, Path(path).name)
    if abs(vdd) == 0:
        raise MeasError(f"{Path(path).name}: v(vdd) has no AC drive")
    v_od = value_at(freq, vec["v(rfout_p)"] - vec["v(rfout_n)"], F_CENTRE, Path(path).name)
    return complex(v_od / vdd)


def supply_sensitivity(a_nom, a_low, a_high, v_low, v_high):
    """k_dd (1/V): the relative change of |a1| per volt of supply."""
    if not v_high > v_low:
        raise MeasError(f"supply steps {v_low} V and {v_high} V are not in order")
    if abs(a_nom) == 0:
        raise MeasError("no gain at the nominal supply")
    return (abs(a_high) - abs(a_low)) / (abs(a_nom) * (v_high - v_low))


def worst_supply_gain(gains):
    """(seed, h_ps) of greatest |h_ps| among {seed: complex h}; fails on zero or on no spread."""
    if not gains:
        raise MeasError("no mismatch run")
    seed = max(gains, key=lambda s: abs(gains[s]))
    h = gains[seed]
    if not abs(h) > H_PS_ZERO:
        raise MeasError(f"h_ps is zero ({abs(h):.3g} V/V at seed {seed}): no mismatch reached the output")
    mags = np.array([abs(g) for g in gains.values()])
    if len(mags) > 1 and np.ptp(mags) <= 1e-9 * np.max(mags):
        raise MeasError(f"every mismatch run gives |h_ps| = {np.max(mags):.6g} V/V: no mismatch drawn")
    return seed, h


def cubic_coefficient(p1db_dbm):
    """c3 (1/W) that puts the model's 1 dB point at the available power p1db_dbm."""
    c3 = C3_DROP / (10.0 ** ((p1db_dbm - 30.0) / 10.0))
    if not c3 > 0 or not math.isfinite(c3):
        raise MeasError(f"c3 = {c3} is not positive")
    return c3


def compression_coefficients(pin_dbm, gain_db, p1db_dbm):
    """(c3, c5) of g(p) = 1 - c3 p - c5 p^2 through the 1 dB point, c5 >= 0 fitted below it.

    The gains are taken against the lowest level's, p0, as the 1 dB point is: g(p) / g(p0) = G(p), and
    g(P1dB) / g(p0) = 10^(-1/20) = k. The last fixes c3 = (0.109 - c5 f) / e with e = P1dB - k p0 and
    f = P1dB^2 - k p0^2, which leaves each level's residual g(p) - G g(p0) linear in c5.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    below = pin <= p1db_dbm
    if np.count_nonzero(below) < 3:
        raise MeasError(f"{np.count_nonzero(below)} compression levels at or below P1dB; 3 are needed")
    watts = 10.0 ** ((pin[below] - 30.0) / 10.0)
    ratio = 10.0 ** ((gain[below] - gain[0]) / 20.0)
    p0, p1, k = 10.0 ** ((pin[0] - 30.0) / 10.0), 10.0 ** ((p1db_dbm - 30.0) / 10.0), 1.0 - C3_DROP
    e, f = p1 - k * p0, p1 * p1 - k * p0 * p0
    u, v = watts - ratio * p0, watts * watts - ratio * p0 * p0
    a = 1.0 - ratio - C3_DROP / e * u
    b = f / e * u - v
    c5 = max(0.0, -float(np.dot(a, b)) / float(np.dot(b, b)))
    c3 = (C3_DROP - c5 * f) / e
    if not (math.isfinite(c3) and math.isfinite(c5)) or (c3 <= 0 and c5 <= 0):
        raise MeasError(f"c3 = {c3}, c5 = {c5}: no compression")
    return c3, c5


def off_and_on_current(time, idd, en, i_planned):
    """(IOFF, IDD) in A from the wake run: EN low from the start, then the first high period."""
    t_rise, t_end = wake.high_periods(time, en)[0]
    if t_rise < IOFF_SPAN[1]:
        raise MeasError(f"EN rises at {t_rise * 1e9:.4g} ns, inside the off-current span")
    ioff = time_mean(time, idd, *IOFF_SPAN)
    return ioff, wake.final_current(time, idd, t_rise, t_end, i_planned)


def gain_at(table_pin, table_gain, pin):
    """Gain (dB) at pin (dBm), linear in dB between the table's points; outside it fails."""
    pin_axis = np.asarray(table_pin, dtype=float)
    if not pin_axis[0] <= pin <= pin_axis[-1]:
        raise MeasError(f"{pin:.4g} dBm lies outside the sweep {pin_axis[0]:.4g} to {pin_axis[-1]:.4g} dBm")
    return float(np.interp(pin, pin_axis, np.asarray(table_gain, dtype=float)))


def beyond_point(pin, gain, p1db):
    """(Pin, gain) at the first transistor level at least 3 dB above P1dB."""
    above = [k for k, p in enumerate(pin) if p >= p1db + BEYOND_DB - 1e-9]
    if not above:
        raise MeasError(f"the transistor sweep ends at {pin[-1]:.4g} dBm, below P1dB + {BEYOND_DB:g} dB")
    return float(pin[above[0]]), float(gain[above[0]])


def p1db_error(model_p1db, p1db, name):
    """model P1dB - transistor P1dB (dB) in the mode name; more than 1 dB either way fails."""
    error = model_p1db - p1db
    if not abs(error) <= P1DB_TOLERANCE:
        raise MeasError(f"the model's P1dB in {name} {model_p1db:.3f} dBm is {error:+.3f} dB from "
                        f"the transistors' {p1db:.3f} dBm (more than {P1DB_TOLERANCE:g} dB)")
    return error


def write_params(path, corner, p):
    """The parameter file that the model's benches include."""
    names = ["A1_RE", "A1_IM", "K_DD", "HPS_RE", "HPS_IM", "C3", "C5", "NF_DB", "WAKE_US", "IDD_MA",
             "IOFF_UA", "A1_LG_RE", "A1_LG_IM", "C3_LG", "NF_LG_DB", "MODE_FALL_US", "MODE_RISE_US",
             "SEL_FS_HZ"]
    names += [f"{prefix}_{c}_{part}" for prefix in SELECTIVITY for c in selectivity.COEFFICIENTS
              for part in ("RE", "IM")]
    missing = [n for n in names if n not in p or not math.isfinite(p[n])]
    if missing:
        raise MeasError(f"model parameters missing or not finite: {', '.join(missing)}")
    body = ", \\\n    ".join(f".{n}({p[n]:.9g})" for n in names)
    Path(path).write_text(
        f"// verlna model parameters at {corner}, written by meas/modelbench.py from its transistor runs\n"
        f"`define VERLNA_CORNER \"{corner}\"\n"
        f"`define VERLNA_PARAMS \\\n    {body}\n")
    return path


def run_icarus(folder, runs, workers=1):
    """Run each (command, log name) in folder, workers at once; an exit code or an error line fails.

    Every run ends before the first failure, in the order given, is raised."""
    def run(cmd, log):
        print(f"modelbench: icarus: {log.removesuffix('.log')}", flush=True)
        with open(folder / log, "w") as f:
            proc = subprocess.run(cmd, cwd=folder, stdout=f, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        text = (folder / log).read_text(errors="replace")
        if proc.returncode != 0 or re.search(r"\b(error|fatal)\b", text, re.IGNORECASE):
            tail = " | ".join(text.strip().splitlines()[-3:])
            return f"icarus {log}: exit {proc.returncode}: {tail}"
        return None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        errors = list(pool.map(lambda r: run(*r), runs))
    for error in errors:
        if error:
            raise MeasError(error)


def model_sweeps(run_dir, params_dir, blockers):
    """Run model/tb_compression.sv in each mode and model/tb_blocker.sv at each blocker in Icarus.

    blockers: {name: (offset in Hz, level in dBm)}. Returns ({mode: (pin_dbm, gain_db)}, {name:
    desense_db}), the sweeps read from RUN_DIR/icarus/compression.csv and compression_lg.csv.
    """
    folder = Path(run_dir) / "icarus"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasError(f"{tool} is not on PATH: the model cannot run")
    builds = []
    for bench in ("tb_compression", "tb_blocker"):
        builds.append((["iverilog", "-g2012", "-Wall", "-I", str(params_dir), "-o",
                        str(folder / f"{bench}.vvp"), str(MODEL / "verlna_model.sv"),
                        str(MODEL / f"{bench}.sv")], f"build_{bench}.log"))
    run_icarus(folder, builds)
    runs = []
    for name in MODES:
        runs.append((["vvp", "-n", str(folder / "tb_compression.vvp"),
                      f"+out={folder / MODEL_CSV[name]}", f"+mode={name}"], f"compression_{name}.log"))
    for name, (offset, level) in blockers.items():
        runs.append((["vvp", "-n", str(folder / "tb_blocker.vvp"), f"+offset_mhz={offset / 1e6:.6f}",
                      f"+blocker_dbm={level:.6f}"], f"desense_{name}.log"))
    run_icarus(folder, runs, WORKERS)
    desensitization = {}
    for name in blockers:
        printed = log_figures((folder / f"desense_{name}.log").read_text(errors="replace"), name)
        if "desense_db" not in printed:
            raise MeasError(f"icarus desense_{name}.log printed no desense_db")
        desensitization[name] = printed["desense_db"]
    return {name: read_sweep(folder / MODEL_CSV[name]) for name in MODES}, desensitization


def read_sweep(path):
    """(pin_dbm, gain_db) from the model's compression CSV (header pin_dbm,pout_dbm,gain_db)."""
    table = read_csv(path, ["pin_dbm", "pout_dbm", "gain_db"])
    if not np.all(np.diff(table["pin_dbm"]) > 0):
        raise MeasError(f"{Path(path).name}: pin_dbm does not increase")
    return table["pin_dbm"], table["gain_db"]


# --- the bench -------------------------------------------------------------------------------------------

def measure(argv=None):
    """Command line: run every step in RUN_DIR and return the figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", help="the model bench's run folder ($SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir)
    env = environment()
    samples = psr_samples()

    # every deck, the longest first
    steps = [("compress", BENCHES / "compress.sp", None), ("mode", BENCHES / "mode.sp", None),
             ("wake", BENCHES / "wake.sp", None), ("sp", BENCHES / "sp.sp", None),
             ("ac", BENCHES / "model_ac.sp", None), ("noise", BENCHES / "noise.sp", None)]
    steps += [(f"mm_{seed}", BENCHES / "model_mm.sp", seed) for seed in range(1, samples + 1)]

    # the desense runs, once compress gives P1dB and ac the input network
    blockers = {}

    def desense_steps(results):
        if blockers or "compress" not in results or "ac" not in results:
            return []
        _, p1db_hg, _ = compress.measure_dir(results["compress"][0], mode="hg")
        freq, h_in, a1_sweep = selectivity.networks(results["ac"][0] / "model_sel.txt")
        g_in, _ = selectivity.normalised(freq, h_in, a1_sweep)
        for name, f in BLOCKERS.items():
            level = desense.blocker_level_dbm(p1db_hg, value_at(freq, g_in, f, "model_sel.txt"))
            blockers[name] = (f - desense.F_WANTED, level)
        return [(f"desense_{name}", BENCHES / "model_desense.sp", None,
                 {"blocker_hz": BLOCKERS[name], "blocker_v": desense.emf_peak(level)})
                for name, (_, level) in blockers.items()]

    runs = simulate_all(run_dir, steps, env, follow=desense_steps)

    # transistor Sdd21, the references of the model row and of model_lg_err_db
    folder, _ = runs["sp"]
    sp, _ = sparams.figures(*sparams.read_s4(folder / sparams.SWEEP_FILE),
                            *sparams.read_s4(folder / sparams.BAND_FILE))
    lg_files = (sparams.LG_SWEEP_FILE, sparams.LG_BAND_FILE)
    sp_lg, _ = sparams.figures(*sparams.read_s4(folder / lg_files[0]),
                               *sparams.read_s4(folder / lg_files[1]), lg_files)

    # gain and supply sensitivity, then the gain in lg
    folder, printed = runs["ac"]
    for name in ("vdd_low", "vdd_high"):
        if name not in printed:
            raise MeasError(f"ac: the deck printed no {name}")
    a1 = dm_gain(folder / "model_dm.txt")
    k_dd = supply_sensitivity(a1, dm_gain(folder / "model_dm_low.txt"),
                              dm_gain(folder / "model_dm_high.txt"),
                              printed["vdd_low"], printed["vdd_high"])
    h_nominal = supply_gain(folder / "model_vdd.txt")
    a1_lg = dm_gain(folder / "model_dm_lg.txt")
    h_nominal_lg = supply_gain(folder / "model_vdd_lg.txt")

    # selectivity: the input network ahead of the cubic and the output network after it
    fits = {}
    for prefix, name in (("HIN", "model_sel.txt"), ("HIN_LG", "model_sel_lg.txt")):
        freq, h_in, a1_sweep = selectivity.networks(folder / name)
        g_in, g_out = selectivity.normalised(freq, h_in, a1_sweep)
        fits[prefix] = selectivity.fit(freq, g_in)
        if prefix == "HIN":
            fits["HOUT"] = selectivity.fit(freq, g_out)

    # supply path of the mismatch runs
    gains = {seed: supply_gain(runs[f"mm_{seed}"][0] / "model_vdd.txt")
             for seed in range(1, samples + 1)}
    seed, h_ps = worst_supply_gain(gains)

    # noise
    folder, _ = runs["noise"]
    nf_db = noisefig.figures(*noisefig.read_inoise(folder / noisefig.NOISE_FILE))["nf_db"]
    nf_lg_db = noisefig.figures(*noisefig.read_inoise(folder / noisefig.NOISE_LG_FILE),
                                noisefig.NOISE_LG_FILE)["nf_db"]

    # enable and wake
    folder, _ = runs["wake"]
    time, vec = read_table(folder / wake.WAKE_FILE, "time", wake.VECTORS, complex_values=False)
    idd = np.abs(vec["i(vdd)"])
    wake_figures = wake.figures(time, idd, vec["v(en)"])
    wake_us = wake_figures["wake_us"]
    _, well_vec = read_table(folder / wells.WAKE_FILE, "time", wells.VECTORS, complex_values=False)
    well_wake = wells.junction_bias(well_vec, wells.WAKE_FILE, "wake")
    ioff, i_on = off_and_on_current(time, idd, vec["v(en)"], wake.IDD_PLANNED)

    # mode changes
    mode_figures = mode.measure_dir(runs["mode"][0])

    # compression
    folder, _ = runs["compress"]
    transistors = {}
    for name in MODES:
        table, p1db, _ = compress.measure_dir(folder, mode=name)
        compress.write_csv(folder / compress.MODES[name][2], table)
        transistors[name] = (table["pin_dbm"], table["gain_db"], p1db)
    p1db, p1db_lg = transistors["hg"][2], transistors["lg"][2]
    pad_level, pad_min, bypass_vgs, well_lg = compress.pad_swing(folder, p1db_lg)

    # model
    c3, c5 = compression_coefficients(*transistors["hg"])
    params = {"A1_RE": a1.real, "A1_IM": a1.imag, "K_DD": k_dd, "HPS_RE": h_ps.real,
              "HPS_IM": h_ps.imag, "C3": c3, "C5": c5, "NF_DB": nf_db,
              "WAKE_US": wake_us, "IDD_MA": i_on * 1e3, "IOFF_UA": ioff * 1e6,
              "A1_LG_RE": a1_lg.real, "A1_LG_IM": a1_lg.imag, "C3_LG": cubic_coefficient(p1db_lg),
              "NF_LG_DB": nf_lg_db, "MODE_FALL_US": mode_figures["settle_fall_us"],
              "MODE_RISE_US": mode_figures["settle_rise_us"], "SEL_FS_HZ": FS_HZ}
    for prefix, (coefficients, _) in fits.items():
        params.update(selectivity.parameters(prefix, coefficients))
    write_params(run_dir / PARAMS_FILE, env["corner"], params)
    sweeps, model_desense = model_sweeps(run_dir, run_dir, blockers)

    # desensitization of the transistors, against the small-signal gain of the ac run
    tr_desense = {name: float(db20(abs(a1))) - desense.wanted_gain_db(runs[f"desense_{name}"][0]
                                                                       / desense.DESENSE_FILE)
                  for name in BLOCKERS}
    model_p1db = {name: compress.compression_point({"pin_dbm": m_pin, "gain_db": m_gain})[0]
                  for name, (m_pin, m_gain) in sweeps.items()}
    errors = {name: p1db_error(model_p1db[name], transistors[name][2], name) for name in MODES}
    model_sdd21, model_lg = float(sweeps["hg"][1][0]), float(sweeps["lg"][1][0])
    tr_pin, tr_gain, _ = transistors["hg"]
    b_pin, b_gain = beyond_point(tr_pin, tr_gain, p1db)
    b_model = gain_at(*sweeps["hg"], b_pin)

    return {
        "sdd21_err_db": abs(model_sdd21 - sp["sdd21_db"]),
        "model_sdd21_db": model_sdd21,
        "sdd21_db": sp["sdd21_db"],
        "model_lg_err_db": abs(model_lg - sp_lg["sdd21_db"]),
        "model_lg_db": model_lg,
        "sdd21_lg_db": sp_lg["sdd21_db"],
        "a1_db": float(db20(abs(a1))),
        "a1_phase_deg": math.degrees(np.angle(a1)),
        "a1_lg_db": float(db20(abs(a1_lg))),
        "a1_lg_phase_deg": math.degrees(np.angle(a1_lg)),
        "k_dd": k_dd,
        "h_ps_db": float(db20(abs(h_ps))),
        "h_ps_phase_deg": math.degrees(np.angle(h_ps)),
        "h_ps_seed": float(seed),
        "h_ps_nominal_db": float(db20(max(abs(h_nominal), 1e-30))),
        "h_ps_nominal_lg_db": float(db20(max(abs(h_nominal_lg), 1e-30))),
        "c3": params["C3"],
        "c5": params["C5"],
        "c3_lg": params["C3_LG"],
        "p1db_in_dbm": p1db,
        "model_p1db_in_dbm": model_p1db["hg"],
        "p1db_err_db": errors["hg"],
        "p1db_lg_in_dbm": p1db_lg,
        "model_p1db_lg_in_dbm": model_p1db["lg"],
        "p1db_lg_err_db": errors["lg"],
        "pad_level_lg_dbm": pad_level,
        "pad_min_lg_v": pad_min,
        "bypass_vgs_lg_v": bypass_vgs,
        **well_lg,
        "beyond_pin_dbm": b_pin,
        "beyond_gain_db": b_gain,
        "model_beyond_gain_db": b_model,
        "beyond_err_db": b_model - b_gain,
        "hin_fit_err_db": fits["HIN"][1],
        "hin_lg_fit_err_db": fits["HIN_LG"][1],
        "hout_fit_err_db": fits["HOUT"][1],
        **{f"blocker_{name}_dbm": blockers[name][1] for name in BLOCKERS},
        **{f"desense_{name}_db": tr_desense[name] for name in BLOCKERS},
        **{f"model_desense_{name}_db": model_desense[name] for name in BLOCKERS},
        "model_desense_err_db": max(abs(model_desense[n] - tr_desense[n]) for n in BLOCKERS),
        "nf_db": nf_db,
        "nf_lg_db": nf_lg_db,
        "wake_us": wake_us,
        "wake_peak_ratio": wake_figures["wake_peak_ratio"],
        **well_wake,
        "mode_fall_us": mode_figures["settle_fall_us"],
        "mode_rise_us": mode_figures["settle_rise_us"],
        "mode_settle_us": mode_figures["settle_us"],
        "mode_idd_step_pct": mode_figures["idd_step_pct"],
        "ioff_ua": ioff * 1e6,
        "idd_ma": i_on * 1e3,
    }


def main(argv=None):
    """Exit code 0 with the figures printed, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
