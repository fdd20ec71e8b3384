"""meas/twotone.py on a synthetic cubic y = a1 x - a3 x^3 of known IIP3.

x is the differential EMF: two tones of amplitude A each, Pin = A^2 / (8 * 100 ohm) per tone.
For y = a1 x - a3 x^3 the output holds, per tone, a1 A - (9/4) a3 A^3 (compression by itself and
by the other tone) and, at 2 f1 - f2 and 2 f2 - f1, (3/4) a3 A^3. The intercept of the small-signal
lines is A_IIP3^2 = 4 a1 / (3 a3). The output is written on non-uniform time steps, as ngspice's.
"""

import math

import numpy as np
import pytest

from conftest import write_wrdata
import twotone

A1, F1, F2 = 5.0, 2.40e9, 2.44e9
IIP3_TRUE_DBM = -10.0
A3 = 4 * A1 / (3 * (8 * 100 * 1e-3 * 10 ** (IIP3_TRUE_DBM / 10)))   # 83.3 /V^2


def amplitude(pin_dbm):
    """EMF amplitude (V) of a tone of available power pin_dbm (dBm) from 100 ohm."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (pin_dbm / 10))


def write_case(path, pin_dbm, extra_upper=0.0, t_end=80e-9, max_step=5e-12, seed=1):
    """Write twotone.txt of the cubic driven at pin_dbm (dBm); extra_upper (V) adds to 2 f2 - f1."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, int(2 * t_end / max_step)) * max_step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < t_end]
    t = np.append(t, t_end)
    a = amplitude(pin_dbm)
    x = a * np.cos(2 * np.pi * F1 * t + 0.3) + a * np.cos(2 * np.pi * F2 * t - 1.1)
    y = A1 * x - A3 * x ** 3
    # in phase with the cubic's own product -(3/4) a3 A^3 cos((2 w2 - w1) t + 2 phi2 - phi1)
    y = y - extra_upper * np.cos(2 * np.pi * (2 * F2 - F1) * t + 2 * -1.1 - 0.3)
    write_wrdata(path / twotone.TWOTONE_FILE, "time", t,
                 [("v(rfout_p)", 0.55 + 0.5 * y), ("v(rfout_n)", 0.55 - 0.5 * y)])


def expected_iip3(pin_dbm, extra=0.0):
    a = amplitude(pin_dbm)
    fund = A1 * a - 9 / 4 * A3 * a ** 3
    im3 = 3 / 4 * A3 * a ** 3 + extra
    return pin_dbm + 10 * math.log10(fund / im3), 20 * math.log10(im3 / fund)


@pytest.mark.parametrize("pin_dbm", [-30.0, -40.0])
def test_cubic_iip3(pin_dbm, tmp_path, main_runner):
    write_case(tmp_path, pin_dbm)
    code, lines, fig = main_runner(twotone, [tmp_path, "--pin-dbm", pin_dbm])
    assert code == 0, lines
    iip3, im3 = expected_iip3(pin_dbm)
    assert fig["iip3_dbm"] == pytest.approx(iip3, abs=0.02)
    assert fig["im3_dbc"] == pytest.approx(im3, abs=0.04)
    assert fig["iip3_dbm"] == pytest.approx(IIP3_TRUE_DBM, abs=0.3)   # compression: 0.13 dB at -30


def test_worse_side_is_taken(tmp_path, main_runner):
    """A larger product at 2 f2 - f1 sets the figure."""
    a = amplitude(-30.0)
    extra = 0.5 * 3 / 4 * A3 * a ** 3               # 3.5 dB more IM3 at 2 f2 - f1
    write_case(tmp_path, -30.0, extra_upper=extra)
    code, lines, fig = main_runner(twotone, [tmp_path])
    assert code == 0, lines
    iip3, im3 = expected_iip3(-30.0, extra=extra)
    assert fig["iip3_dbm"] == pytest.approx(iip3, abs=0.02)
    assert fig["im3_dbc"] == pytest.approx(im3, abs=0.04)


def test_coarse_steps_fail(tmp_path, main_runner):
    write_case(tmp_path, -30.0, max_step=60e-12)
    code, lines, _ = main_runner(twotone, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "coarser" in lines[-1]


def test_incoherent_tone_fails(tmp_path, main_runner):
    write_case(tmp_path, -30.0)
    code, lines, _ = main_runner(twotone, [tmp_path, "--f2-hz", 2.441e9])
    assert code == 1 and "coherent" in lines[-1]


def test_short_run_fails(tmp_path, main_runner):
    write_case(tmp_path, -30.0, t_end=40e-9)
    code, lines, _ = main_runner(twotone, [tmp_path])
    assert code == 1 and "shorter" in lines[-1]


def test_cubic_through_ngspice(tmp_path, main_runner):
    """The same cubic as a behavioural source in ngspice (tests/cases/cubic_twotone.cir)."""
    from conftest import run_ngspice
    run_ngspice("cubic_twotone.cir", tmp_path)
    code, lines, fig = main_runner(twotone, [tmp_path])
    assert code == 0, lines
    iip3, im3 = expected_iip3(-30.0)
    assert fig["iip3_dbm"] == pytest.approx(iip3, abs=0.01)
    assert fig["im3_dbc"] == pytest.approx(im3, abs=0.02)


def test_lg_file(tmp_path, main_runner):
    """twotone_lg.txt at -20 dBm a tone beside twotone.txt at -30 dBm: each read at its own level."""
    (tmp_path / "lg").mkdir()
    write_case(tmp_path, -30.0)
    write_case(tmp_path / "lg", -20.0, seed=2)
    (tmp_path / twotone.TWOTONE_LG_FILE).write_text((tmp_path / "lg" / twotone.TWOTONE_FILE).read_text())
    code, lines, fig = main_runner(twotone, [tmp_path, "--lg-pin-dbm", -20.0])
    assert code == 0, lines
    assert fig["iip3_dbm"] == pytest.approx(expected_iip3(-30.0)[0], abs=0.02)
    assert fig["iip3_lg_dbm"] == pytest.approx(expected_iip3(-20.0)[0], abs=0.02)
    assert fig["im3_lg_dbc"] == pytest.approx(expected_iip3(-20.0)[1], abs=0.04)


def test_lg_file_missing_fails(tmp_path, main_runner):
    write_case(tmp_path, -30.0)
    code, lines, fig = main_runner(twotone, [tmp_path, "--lg-pin-dbm", -20.0])
    assert code == 1 and lines[-1].startswith("Error:") and "twotone_lg.txt" in lines[-1]
    assert not fig
