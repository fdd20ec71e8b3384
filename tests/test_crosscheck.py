"""Cross-check of two benches on the real circuit at tt: psr's adm_db against sp's Sdd21.

The psr bench computes its own in-band differential gain (adm, the numerator of PSR) from the
source EMFs, while the sp bench takes Sdd21 from ngspice's port waves through scikit-rf. Both
describe the same 2.40 to 2.48 GHz gain of the same circuit, so the least |Sdd21| in the band
must equal adm to 0.2 dB. A drive normalised as 1 V where it is 2 V (6 dB) or a swapped port
shows here. Runs `signoff sim` of each bench at tt with --samples 0 (no mismatch) into a
temporary folder.
"""

import re
import shutil
import subprocess

import numpy as np

from conftest import ROOT
import sparams


def sim(bench, out):
    """Run one bench at tt with signoff sim; the run folder, or a failed test."""
    exe = shutil.which("signoff")
    assert exe, "signoff is not on PATH: the cross-check cannot run"
    cmd = [exe, "sim", "signoff/verlna.toml", bench, "--corner", "tt", "--samples", "0",
           "--out", str(out)]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, f"signoff sim {bench} failed:\n{proc.stdout}\n{proc.stderr}"
    run = out / "spec" / bench / "tt"
    assert run.is_dir(), f"no run folder {run}:\n{proc.stdout}"
    return run


def printed(run, name):
    """The value printed as 'name = x' in the run's post.log; fails if absent."""
    text = (run / "post.log").read_text()
    found = re.findall(rf"^{name} = (\S+)$", text, flags=re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times in {run / 'post.log'}"
    return float(found[0])


def test_adm_matches_least_inband_sdd21(tmp_path):
    sp_run = sim("sp", tmp_path / "sp")
    psr_run = sim("psr", tmp_path / "psr")
    freq, s = sparams.read_s4(sp_run / sparams.BAND_FILE)
    mm = sparams.mixed_mode(sparams.single_ended_network(freq, s))
    sdd21_db = 20 * np.log10(np.abs(mm.s[:, 1, 0]))
    assert freq.min() <= 2.40e9 * (1 + 1e-9) and freq.max() >= 2.48e9 * (1 - 1e-9)
    least_db = float(sdd21_db.min())
    adm_db = printed(psr_run, "adm_db")
    assert abs(adm_db - least_db) <= 0.2, (
        f"psr adm_db {adm_db:.3f} dB against sp least in-band Sdd21 {least_db:.3f} dB")
