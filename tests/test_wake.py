"""meas/wake.py on synthetic wake runs of known answer.

EN follows the bench (0 to 1.8 V in 1 ns from 50 ns, back to 0 from 1.55 us, up again from 1.601 us,
to 3.1 us), so it crosses half its high level rising at 50.5 ns and 1.6015 us. From the start of
each rising edge (x = 0) |Idd| = I0 (1 - exp(-x / 10 ns)), with I0 4.7 mA after the first edge and
4.9 mA after the second, and 0 from 1.552 us to 1.601 us. A plain edge enters the 2 % band at
x = 10 ns ln 50 = 39.12 ns, so its wake is 38.62 ns and its peak ratio 1. The surge, a triangle of
height 0.4 I0 from x = 100 ns to a peak at 110 ns and back to 0 at 150 ns, gives a peak ratio of 1.4
and leaves the band last at x = 150 ns - 40 ns (0.02 / 0.4) = 148 ns, a wake of 147.5 ns. The
surge is placed on either edge, and the worst figures (0.1475 us, 1.4) are its edge's in both cases.
"""

import math

import numpy as np
import pytest

from conftest import write_wrdata
import wake

STEP = 0.5e-9
TAU = 10e-9
EN_TIMES = [0, 50e-9, 51e-9, 1.55e-6, 1.551e-6, 1.601e-6, 1.602e-6, 3.1e-6]
EN_LEVELS = [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8]
EDGE_STARTS = (50e-9, 1.601e-6)
CURRENTS = (4.7e-3, 4.9e-3)
SURGE_HEIGHT = 0.4
PLAIN_WAKE_US = (TAU * math.log(50) - 0.5e-9) * 1e6
SURGE_WAKE_US = (150e-9 - 40e-9 * 0.02 / SURGE_HEIGHT - 0.5e-9) * 1e6


def edge_current(x, i0, surge):
    """|Idd| (A) at x (s) after an edge's start, with or without the surge."""
    rise = np.where(x > 0, 1 - np.exp(-np.maximum(x, 0) / TAU), 0.0)
    bump = np.interp(x, [100e-9, 110e-9, 150e-9], [0, SURGE_HEIGHT, 0], left=0, right=0)
    return i0 * (rise + (bump if surge else 0.0))


def write_case(run, surge_edge=1, currents=CURRENTS, en_times=EN_TIMES, en_levels=EN_LEVELS,
               ripple=0.0):
    """wake.txt; ripple is a relative 20 MHz sine on |Idd| over the whole run."""
    t = np.arange(int(round(3.1e-6 / STEP)) + 1) * STEP
    first = (t < 1.552e-6) * edge_current(t - EDGE_STARTS[0], currents[0], surge_edge == 1)
    second = edge_current(t - EDGE_STARTS[1], currents[1], surge_edge == 2)
    idd = (first + second) * (1 + ripple * np.sin(2 * np.pi * 20e6 * t))
    en = np.interp(t, en_times, en_levels)
    write_wrdata(run / wake.WAKE_FILE, "time", t, [("i(vdd)", -idd), ("v(en)", en)])


@pytest.mark.parametrize("surge_edge", [1, 2])
def test_known_answer(surge_edge, tmp_path, main_runner):
    write_case(tmp_path, surge_edge)
    code, lines, fig = main_runner(wake, [tmp_path])
    assert code == 0, lines
    plain_edge = 3 - surge_edge
    assert fig[f"wake_us_{surge_edge}"] == pytest.approx(SURGE_WAKE_US, abs=5e-4)       # 0.1475
    assert fig[f"wake_us_{plain_edge}"] == pytest.approx(PLAIN_WAKE_US, abs=5e-4)       # 0.0386
    assert fig[f"wake_peak_ratio_{surge_edge}"] == pytest.approx(1 + SURGE_HEIGHT, abs=1e-3)
    assert fig[f"wake_peak_ratio_{plain_edge}"] == pytest.approx(1.0, abs=1e-3)
    assert fig["wake_us"] == pytest.approx(SURGE_WAKE_US, abs=5e-4)
    assert fig["wake_peak_ratio"] == pytest.approx(1 + SURGE_HEIGHT, abs=1e-3)


@pytest.mark.parametrize("times, levels", [
    ([0, 50e-9, 51e-9, 3.1e-6], [0, 0, 1.8, 1.8]),
    (EN_TIMES, [0, 0, 1.8, 1.8, 1.2, 1.2, 1.8, 1.8]),
    ([0, 50e-9, 51e-9, 0.8e-6, 0.801e-6, 0.85e-6, 0.851e-6] + EN_TIMES[3:],
     [0, 0, 1.8, 1.8, 0, 0] + EN_LEVELS[2:]),
], ids=["never_falls", "dip_not_low", "three_edges"])
def test_edge_count_fails(times, levels, tmp_path, main_runner):
    write_case(tmp_path, en_times=times, en_levels=levels)
    code, lines, fig = main_runner(wake, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "rising edges" in lines[-1], lines
    assert not fig


def test_bias_never_started_fails(tmp_path, main_runner):
    """2.3 mA after the second edge, below half the planned 4.7 mA."""
    write_case(tmp_path, currents=(4.7e-3, 2.3e-3))
    code, lines, _ = main_runner(wake, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "never started" in lines[-1], lines


def test_short_high_period_fails(tmp_path, main_runner):
    """EN rises the second time at 3.05 us: 49.5 ns of high period."""
    times = EN_TIMES[:5] + [3.05e-6, 3.051e-6, 3.1e-6]
    write_case(tmp_path, en_times=times)
    code, lines, _ = main_runner(wake, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "shorter than" in lines[-1], lines


def test_unsettled_current_fails(tmp_path, main_runner):
    """A 5 % ripple to the end of the run never stays within the 2 % band."""
    write_case(tmp_path, ripple=0.05)
    code, lines, _ = main_runner(wake, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "not settled" in lines[-1], lines
