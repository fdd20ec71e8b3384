"""meas/settle.py on synthetic start-up transients with non-uniform steps.

Idd (written negative, as ngspice's i(vdd) of a supply that delivers) is piecewise linear so that
the time-weighted means are known exactly: over 35-40 us it is 4 mA up to 37.5 us and 5 mA after
it (a 1 ns step), sampled 1000 times in the first half and 10 times in the second, so a plain mean
of the samples (about 4.01 mA) would fail where the time-weighted one (4.5 mA) passes. A 6 mA spike
at exactly 12 us counts; a 9 mA one at 11.9 us, before the window, does not.
"""

import numpy as np
import pytest

from conftest import write_wrdata
import settle


def write_case(run, scale=1.0, vdd=1.8):
    """startup.txt; Idd scaled by `scale` (A); returns (Ifinal A, settle error %, power W)."""
    t_early = np.concatenate([np.linspace(0, 11.8e-6, 50), [11.9e-6, 11.95e-6, 12e-6, 12.05e-6],
                              np.linspace(12.5e-6, 35e-6, 40)[:-1]])
    i_early = np.where(t_early < 10e-6, 1e-3 * t_early / 10e-6, 4.5e-3)
    i_early[np.isclose(t_early, 11.9e-6)] = 9e-3
    i_early[np.isclose(t_early, 12e-6)] = 6e-3
    t_low, t_high = np.linspace(35e-6, 37.5e-6, 1000), np.linspace(37.501e-6, 40e-6, 10)
    t = np.concatenate([t_early, t_low, t_high])
    idd = np.concatenate([i_early, np.full(t_low.size, 4e-3), np.full(t_high.size, 5e-3)])
    v = np.minimum(t / 10e-6, 1.0) * vdd
    write_wrdata(run / settle.STARTUP_FILE, "time", t, [("i(vdd)", -scale * idd), ("v(vdd)", v)])
    # exact trapezoid: 2.5 us at 4 mA, 1 ns ramp 4 -> 5 mA, 2.499 us at 5 mA, over 5 us
    i_final = scale * (2.5e-6 * 4e-3 + 1e-9 * 4.5e-3 + 2.499e-6 * 5e-3) / 5e-6
    err = 100 * max(abs(scale * 6e-3 - i_final), abs(scale * 4e-3 - i_final)) / i_final
    return i_final, err, i_final * vdd


def test_known_answer(tmp_path, main_runner):
    i_final, err, power = write_case(tmp_path)
    code, lines, fig = main_runner(settle, [tmp_path])
    assert code == 0, lines
    assert fig["idd_final_ma"] == pytest.approx(i_final * 1e3, rel=1e-4)      # 4.4999 mA
    assert fig["settle_err_pct"] == pytest.approx(err, abs=0.01)              # 33.3 %
    assert fig["power_mw"] == pytest.approx(power * 1e3, rel=1e-4)            # 8.1 mW


@pytest.mark.parametrize("scale", [0.02, 0.52])
def test_bias_that_never_started_gives_100(scale, tmp_path, main_runner):
    """Ifinal of 0.09 mA or 2.34 mA, below half the planned 4.7 mA: exactly 100."""
    write_case(tmp_path, scale=scale)
    code, lines, fig = main_runner(settle, [tmp_path])
    assert code == 0, lines
    assert fig["settle_err_pct"] == 100.0


def test_just_above_half_is_measured(tmp_path, main_runner):
    i_final, err, _ = write_case(tmp_path, scale=0.53)                        # 2.385 mA
    code, lines, fig = main_runner(settle, [tmp_path])
    assert code == 0 and fig["settle_err_pct"] == pytest.approx(err, abs=0.01)


def test_short_run_fails(tmp_path, main_runner):
    write_case(tmp_path)
    f, vec = settle.read_table(tmp_path / settle.STARTUP_FILE, "time", ["i(vdd)", "v(vdd)"], False)
    keep = f < 39e-6
    write_wrdata(tmp_path / settle.STARTUP_FILE, "time", f[keep],
                 [("i(vdd)", vec["i(vdd)"][keep]), ("v(vdd)", vec["v(vdd)"][keep])])
    code, lines, _ = main_runner(settle, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "cover" in lines[-1]
