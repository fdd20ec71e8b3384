"""meas/tgain.py on a synthetic tran run of known gain and wake-up time.

EN: 0 to 1.8 V from 50 ns in 1 ns, so it crosses half its final level at 50.5 ns. |Idd| rises from
50 ns as 4.7 mA (1 - exp(-(t - 50 ns) / 50 ns)), so it enters the 2 % band around its final value
at 50 ns + 50 ns ln 50 = 245.6 ns: wake = 0.1951 us. The tone, from 1.25 us: E_d of a -40 dBm
available differential source, E_d = sqrt(8 * 100 ohm * 1e-7 W); V_od = 5 E_d at -70 degrees, so
Pout / Pavs = (25 E^2 / 2000) / (E^2 / 800) = 10 (10 dB). Output common mode 0.55 V, a 2nd
harmonic and non-uniform time steps are added to be rejected.
"""

import math

import numpy as np
import pytest

from conftest import write_wrdata
import tgain

F = 2.44e9
TAU = 50e-9


def write_case(run, gain_v=5.0, max_step=5e-12, emf_scale=1.0, seed=2):
    rng = np.random.default_rng(seed)
    coarse = np.arange(0, 1.24e-6, 0.5e-9)
    fine_steps = rng.uniform(0.4, 1.0, int(0.07e-6 / max_step * 2)) * max_step
    fine = 1.24e-6 + np.concatenate([[0], np.cumsum(fine_steps)])
    t = np.concatenate([coarse, fine[fine < 1.31e-6]])
    en = np.clip((t - 50e-9) / 1e-9, 0, 1) * 1.8
    idd = np.where(t > 50e-9, 4.7e-3 * (1 - np.exp(-(t - 50e-9) / TAU)), 0.0)
    on = t >= 1.25e-6
    e_d = emf_scale * math.sqrt(8 * 100 * 1e-7)
    ed_t = np.where(on, e_d * np.cos(2 * np.pi * F * t + 0.4), 0.0)
    vod_t = np.where(on, gain_v * e_d * np.cos(2 * np.pi * F * t + 0.4 - math.radians(70))
                     + 0.2 * gain_v * e_d * np.cos(4 * np.pi * F * t), 0.0)
    idd = idd + np.where(on, 0.2e-3 * np.sin(2 * np.pi * F * t), 0.0)   # the tone's ripple
    write_wrdata(run / tgain.TRAN_FILE, "time", t,
                 [("v(rfout_p)", 0.55 + 0.5 * vod_t), ("v(rfout_n)", 0.55 - 0.5 * vod_t),
                  ("v(emf_p)", 0.5 * ed_t), ("v(emf_n)", -0.5 * ed_t),
                  ("i(vdd)", -idd), ("v(en)", en)])


def test_known_answer(tmp_path, main_runner):
    write_case(tmp_path)
    code, lines, fig = main_runner(tgain, [tmp_path])
    assert code == 0, lines
    assert fig["gain_db"] == pytest.approx(10.0, abs=0.01)
    wake = (50e-9 + TAU * math.log(50) - 50.5e-9) * 1e6
    assert fig["wake_us"] == pytest.approx(wake, abs=0.002)                   # 0.1951 us


def test_gain_follows_the_emf_read(tmp_path, main_runner):
    """Twice the EMF with the same output: 6.02 dB less gain (the EMF is read, not assumed)."""
    write_case(tmp_path, gain_v=2.5, emf_scale=2.0)
    code, lines, fig = main_runner(tgain, [tmp_path])
    assert code == 0 and fig["gain_db"] == pytest.approx(10.0 - 20 * math.log10(2), abs=0.01)


def test_coarse_steps_fail(tmp_path, main_runner):
    write_case(tmp_path, max_step=40e-12)
    code, lines, _ = main_runner(tgain, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "coarser" in lines[-1]
