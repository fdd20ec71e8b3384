"""meas/plot_psr.py: picks the sample of least PSR, writes its PNG, and fails without samples."""

import pytest

from conftest import write_wrdata
import plot_psr
import psr
import test_psr


def test_worst_sample_and_png(tmp_path, main_runner):
    expected = {}
    for n, (dm_first, vdd_first) in enumerate([(True, True), (False, False)], start=1):
        run = tmp_path / f"tt_sample_{n}"
        run.mkdir()
        expected[n] = test_psr.write_case(run, dm_first, vdd_first)
    # sample 2 gets 6 dB more leakage: its VDD-run outputs doubled, so it is the worst
    vdd_file = tmp_path / "tt_sample_2" / psr.VDD_FILE
    f, vec = psr.read_table(vdd_file, "frequency", psr.VDD_VECTORS, True)
    write_wrdata(vdd_file, "frequency", f,
                          [("v(rfout_p)", 2 * vec["v(rfout_p)"]),
                           ("v(rfout_n)", 2 * vec["v(rfout_n)"]), ("v(vdd)", vec["v(vdd)"])])
    png = tmp_path / "psr.png"
    code, lines, fig = main_runner(plot_psr, [tmp_path, "tt", "--out", png])
    assert code == 0, lines
    assert fig["psr_db"] == pytest.approx(expected[2]["psr_db"] - 20 * 0.30103, abs=0.01)
    assert fig["samples"] == 2
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_no_samples_fails(tmp_path, main_runner):
    code, lines, _ = main_runner(plot_psr, [tmp_path, "tt", "--out", tmp_path / "x.png"])
    assert code == 1 and lines[-1].startswith("Error:") and "tt_sample_" in lines[-1]
