"""Shared helpers of the tests of meas/: import path, ngspice runs, wrdata-style files."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MEAS = ROOT / "meas"
sys.path.insert(0, str(MEAS))


def run_ngspice(deck, run_dir):
    """Run ngspice -b on tests/cases/<deck> in run_dir (its wrdata files land there).

    A missing ngspice or a failed run fails the test: a check that cannot run never passes.
    """
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the pad tests cannot run"
    env = dict(os.environ, HOME=str(run_dir))  # no user start-up file; num_threads set in the deck
    proc = subprocess.run([exe, "-b", str(CASES / deck)], cwd=run_dir, capture_output=True,
                          text=True, timeout=60, env=env)
    assert proc.returncode == 0, f"ngspice failed on {deck}:\n{proc.stdout}\n{proc.stderr}"
    return run_dir


def write_wrdata(path, scale_name, scale, vectors):
    """Write a file as ngspice's wrdata does with wr_singlescale and wr_vecnames.

    vectors: list of (name, values); complex values give two columns (real, imaginary) under the
    same name, as ngspice writes them.
    """
    names = [scale_name]
    cols = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            cols += [values.real, values.imag]
        else:
            names.append(name)
            cols.append(values.astype(float))
    lines = ["".join(f" {n:<15}" for n in names)]
    for row in np.column_stack(cols):
        lines.append("".join(f" {v:.8e}" for v in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def run_main(module, argv, capsys):
    """Call module.main(argv); return (exit code, printed lines, {name: value} of 'name = x')."""
    code = module.main([str(a) for a in argv])
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        if " = " in line and not line.startswith("Error:"):
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return code, lines, figures


@pytest.fixture
def main_runner(capsys):
    """run_main bound to pytest's capture."""
    return lambda module, argv: run_main(module, argv, capsys)
