"""Every script on malformed input: exit code 1, one 'Error:' line that says what is wrong, and no
figure printed. The inputs are valid runs (ngspice's own output for sparams and noisefig, the
synthetic cases of the other tests) spoilt in one way each.
"""

import pytest

from conftest import run_ngspice
import noisefig
import psr
import settle
import sparams
import test_psr
import test_settle
import test_tgain
import test_twotone
import test_wake
import tgain
import twotone
import wake


def make_sparams(run):
    run_ngspice("pad_sp_fwd.cir", run)


def make_noisefig(run):
    run_ngspice("pad_noise_fwd.cir", run)


# script module, how to make a valid run folder, the files the script reads (each is spoilt)
SCRIPTS = {
    "sparams": (sparams, make_sparams, [sparams.SWEEP_FILE, sparams.BAND_FILE]),
    "noisefig": (noisefig, make_noisefig, [noisefig.NOISE_FILE]),
    "twotone": (twotone, lambda run: test_twotone.write_case(run, -30.0), [twotone.TWOTONE_FILE]),
    "psr": (psr, lambda run: test_psr.write_case(run, True, True), [psr.DM_FILE, psr.VDD_FILE]),
    "settle": (settle, test_settle.write_case, [settle.STARTUP_FILE]),
    "tgain": (tgain, test_tgain.write_case, [tgain.TRAN_FILE]),
    "wake": (wake, test_wake.write_case, [wake.WAKE_FILE]),
}


def _groups(header):
    """Column index groups of the vectors (a complex vector's two columns form one group)."""
    groups, k = [], 1
    while k < len(header):
        g = [k]
        if k + 1 < len(header) and header[k + 1] == header[k]:
            g.append(k + 1)
        groups.append(g)
        k += len(g)
    return groups


def _swap_columns(lines):
    header = lines[0].split()
    g = _groups(header)
    if len(g) == 1:                                   # one vector: it changes place with the scale
        order = g[0] + [0]
    else:
        order = [0] + g[1] + g[0] + [c for grp in g[2:] for c in grp]
    return [" ".join(line.split()[c] for c in order) for line in lines]


def _drop_last_column(lines):
    header = lines[0].split()
    keep = len(header) - len(_groups(header)[-1])
    return [" ".join(line.split()[:keep]) for line in lines]


def _set_value(lines, text):
    row = lines[len(lines) // 2].split()
    row[1] = text
    lines[len(lines) // 2] = " ".join(row)
    return lines


def _swap_rows(lines):
    k = len(lines) // 2
    lines[k], lines[k + 1] = lines[k + 1], lines[k]
    return lines


# name: (how the file's lines are spoilt, a word the error line must hold); None: the file is deleted
SPOILS = {
    "missing": (None, "missing file"),
    "empty": (lambda lines: [], "is empty"),
    "header_only": (lambda lines: lines[:1], "data rows"),
    "no_header": (lambda lines: lines[1:], "no header"),
    "truncated": (lambda lines: lines[:-1] + [lines[-1][: len(lines[-1]) // 2]], "truncated"),
    "nan": (lambda lines: _set_value(lines, "nan"), "NaN"),
    "minus_nan": (lambda lines: _set_value(lines, "-nan"), "NaN"),
    "inf": (lambda lines: _set_value(lines, "-inf"), "inf"),
    "garbage": (lambda lines: _set_value(lines, "1.0e-3x"), "not a number"),
    "reordered": (_swap_columns, "columns are"),
    "column_missing": (_drop_last_column, "columns are"),
    "not_increasing": (_swap_rows, "does not increase"),
    "not_covered": (lambda lines: lines[: max(3, int(0.45 * len(lines)))], ("cover", "shorter")),
}

CASES = [(script, name, spoil) for script, (_, _, files) in SCRIPTS.items()
         for name in files for spoil in SPOILS]


@pytest.mark.parametrize("script, file_name, spoil", CASES,
                         ids=[f"{s}-{f}-{p}" for s, f, p in CASES])
def test_malformed_input_fails(script, file_name, spoil, tmp_path, main_runner):
    module, make, _ = SCRIPTS[script]
    make(tmp_path)
    path = tmp_path / file_name
    change, word = SPOILS[spoil]
    if change is None:
        path.unlink()
    else:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        path.write_text("\n".join(change(lines)) + "\n")
    code, lines, figures = main_runner(module, [tmp_path])
    assert code == 1, lines
    assert len(lines) == 1 and lines[0].startswith("Error:"), lines
    words = word if isinstance(word, tuple) else (word,)
    assert any(w in lines[0] for w in words), lines[0]
    assert not figures


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_valid_input_passes(script, tmp_path, main_runner):
    """The unspoilt runs of the cases above pass, so each failure above comes from its spoil."""
    module, make, _ = SCRIPTS[script]
    make(tmp_path)
    code, lines, figures = main_runner(module, [tmp_path])
    assert code == 0 and figures, lines


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_bad_command_line_fails(script, main_runner):
    module = SCRIPTS[script][0]
    code, lines, _ = main_runner(module, ["--no-such-option"])
    assert code == 1 and lines[0].startswith("Error:")


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_command_form(script, tmp_path):
    """The sign-off's form `python meas/<script>.py DIR` as a process: figures on a valid run,
    exit code 1 and an 'Error:' line on an empty folder."""
    import subprocess
    import sys
    from conftest import MEAS, ROOT
    make = SCRIPTS[script][1]
    env = {"PATH": "/usr/bin:/bin", "MPLCONFIGDIR": str(tmp_path / "mpl")}
    cmd = [sys.executable, str(MEAS / f"{script}.py")]
    (tmp_path / "run").mkdir()
    make(tmp_path / "run")
    good = subprocess.run(cmd + [str(tmp_path / "run")], capture_output=True, text=True,
                          cwd=ROOT, env=env, timeout=60)
    assert good.returncode == 0 and " = " in good.stdout, good.stdout + good.stderr
    (tmp_path / "empty").mkdir()
    bad = subprocess.run(cmd + [str(tmp_path / "empty")], capture_output=True, text=True,
                         cwd=ROOT, env=env, timeout=60)
    assert bad.returncode != 0 and bad.stdout.startswith("Error:"), bad.stdout + bad.stderr
