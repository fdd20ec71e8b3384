"""meas/wake.py on synthetic wake runs of known answer.

EN follows the bench (0 to 1.8 V in 1 ns from 50 ns, back to 0 from 12.05 us, up again from
12.101 us, to 24.1 us), so it crosses half its high level rising at 50.5 ns and 12.1015 us. From
the start of each rising edge (x = 0) |Idd| = I0 (1 - exp(-x / 10 ns)), with I0 4.7 mA after the
first edge and 4.9 mA after the second, and 0 from 12.052 us to 12.101 us. A plain edge enters the
2 % band at x = 10 ns ln 50 = 39.12 ns, so its wake is 38.62 ns and its peak ratio 1. The surge, a
triangle of height 0.4 I0 from x = 100 ns to a peak at 110 ns and back to 0 at 150 ns, gives a peak
ratio of 1.4 and leaves the band last at x = 150 ns - 40 ns (0.02 / 0.4) = 148 ns, a wake of
147.5 ns. The surge is placed on either edge, and the worst figures (0.1475 us, 1.4) are its edge's
in both cases.

The slow tail multiplies the first edge's current by 1 + a exp(-x / tau), a = 0.074 and
tau = 1.5 us, as the pad's level does at ff_cold. The settled value I_1 is I0 (1 + m), m the tail's
mean over the last microsecond (x = 10.9995 to 11.9995 us), so the current returns into the band at
x = tau ln(a / (1.02 (1 + m) - 1)) = 1.960 us, a wake of 1.959 us, and the peak ratio is the
greatest of (1 - exp(-x / 10 ns)) (1 + a exp(-x / tau)) / (1 + m), 1.070.
"""

import math

import numpy as np
import pytest

from conftest import write_wrdata
import wake

STEP = 0.5e-9
TAU = 10e-9
RUN_END = 24.1e-6
EN_TIMES = [0, 50e-9, 51e-9, 12.05e-6, 12.051e-6, 12.101e-6, 12.102e-6, RUN_END]
EN_LEVELS = [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8]
EDGE_STARTS = (50e-9, 12.101e-6)
FIRST_OFF = 12.052e-6
CURRENTS = (4.7e-3, 4.9e-3)
SURGE_HEIGHT = 0.4
PLAIN_WAKE_US = (TAU * math.log(50) - 0.5e-9) * 1e6
SURGE_WAKE_US = (150e-9 - 40e-9 * 0.02 / SURGE_HEIGHT - 0.5e-9) * 1e6
TAIL = (0.074, 1.5e-6)


def edge_current(x, i0, surge):
    """|Idd| (A) at x (s) after an edge's start, with or without the surge."""
    rise = np.where(x > 0, 1 - np.exp(-np.maximum(x, 0) / TAU), 0.0)
    bump = np.interp(x, [100e-9, 110e-9, 150e-9], [0, SURGE_HEIGHT, 0], left=0, right=0)
    return i0 * (rise + (bump if surge else 0.0))


def tail_mean(a, tau, x1, x2):
    """Mean of a exp(-x / tau) over x1 to x2 (s)."""
    return a * tau * (math.exp(-x1 / tau) - math.exp(-x2 / tau)) / (x2 - x1)


def write_case(run, surge_edge=1, currents=CURRENTS, en_times=EN_TIMES, en_levels=EN_LEVELS,
               ripple=0.0, tail=None):
    """wake.txt; ripple is a relative 20 MHz sine on |Idd| over the whole run, tail (a, tau) a slow
    relative approach a exp(-x / tau) on the first edge."""
    t = np.arange(int(round(RUN_END / STEP)) + 1) * STEP
    first = (t < FIRST_OFF) * edge_current(t - EDGE_STARTS[0], currents[0], surge_edge == 1)
    if tail:
        a, tau = tail
        first *= 1 + a * np.exp(-np.maximum(t - EDGE_STARTS[0], 0) / tau)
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
    ([0, 50e-9, 51e-9, RUN_END], [0, 0, 1.8, 1.8]),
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


@pytest.mark.parametrize("times", [
    EN_TIMES[:5] + [24.05e-6, 24.051e-6, RUN_END],
    [0, 50e-9, 51e-9, 1.55e-6, 1.551e-6, 1.601e-6, 1.602e-6, RUN_END],
], ids=["second_49_ns", "first_1_5_us"])
def test_short_high_period_fails(times, tmp_path, main_runner):
    """A high period under the 2 us that the settled current and its drift need: 49.5 ns after the
    second rise, or 1.5 us after the first."""
    write_case(tmp_path, en_times=times)
    code, lines, _ = main_runner(wake, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "shorter than" in lines[-1], lines


def test_slow_tail_known_answer(tmp_path, main_runner):
    """The band is centred on the current at the end of the 12 us period, not on a point of the
    tail: 1.959 us."""
    write_case(tmp_path, surge_edge=None, tail=TAIL)
    code, lines, fig = main_runner(wake, [tmp_path])
    assert code == 0, lines
    a, tau = TAIL
    end = (EN_TIMES[3] + EN_TIMES[4]) / 2 - EDGE_STARTS[0]                           # 11.9995 us
    m = tail_mean(a, tau, end - wake.FINAL_SPAN, end)
    x_back = tau * math.log(a / (1.02 * (1 + m) - 1))
    assert fig["wake_us_1"] == pytest.approx((x_back - 0.5e-9) * 1e6, abs=1e-3)     # 1.959
    x = np.linspace(0, 1e-6, 100001)
    peak = np.max((1 - np.exp(-x / TAU)) * (1 + a * np.exp(-x / tau))) / (1 + m)
    assert fig["wake_peak_ratio_1"] == pytest.approx(peak, abs=1e-4)                # 1.070
    assert fig["wake_us"] == fig["wake_us_1"]


def test_drifting_current_fails(tmp_path, main_runner):
    """A tail of 5 us still moves the current by 0.16 % between the last two microseconds."""
    write_case(tmp_path, surge_edge=None, tail=(TAIL[0], 5e-6))
    code, lines, fig = main_runner(wake, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "moves by" in lines[-1], lines
    assert not fig


def test_unsettled_current_fails(tmp_path, main_runner):
    """A 5 % ripple to the end of the run never stays within the 2 % band."""
    write_case(tmp_path, ripple=0.05)
    code, lines, _ = main_runner(wake, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "not settled" in lines[-1], lines
