"""meas/mode.py on synthetic mode runs of known answer.

hg follows the bench (1.8 V, 1 ns edges at 0.15 and 0.75 us, run to 1.35 us), so it crosses half
its high level at 0.1505 and 0.7505 us. The 2.44 GHz tone's voltage gain V_od / E_d is sqrt(2.5 G), for
a transducer gain G of 12 dB in hg and 2 dB in lg, at -70 degrees. From each crossing it moves from
its value there to the new mode's value as exp(-x / tau), tau 35 ns after the fall and 60 ns after
the rise. Approached from above, the gain enters the 0.5 dB band at x = tau ln((r - 1) /
(10^(0.5/20) - 1)), from below at x = tau ln((1 - 1/r) / (1 - 10^(-0.5/20))), r the voltage-gain
ratio 10^(10/20): 0.1259 us after the fall, 0.1502 us after the rise. |Idd| steps at each crossing,
settling with a 20 ns time constant, by +4 % (4.7 to 4.888 mA) and then by -1.5 %. An output common
mode of 0.55 V, a 2nd harmonic, a ripple of the tone on |Idd| and non-uniform time steps are added
to be rejected. The other edge order (low, high, low) gives the same figures with the edges swapped.
"""

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import MEAS, ROOT, write_wrdata
import mode

F = 2.44e9
VDD = 1.8
RUN = 1.35e-6
EDGE_STARTS = (0.15e-6, 0.75e-6)
GAIN_DB = {"hg": 12.0, "lg": 2.0}
TAU = {"fall": 35e-9, "rise": 60e-9}
IDD_START = 4.7e-3
IDD_STEPS = (0.04, -0.015)
IDD_TAU = 20e-9
E_D = math.sqrt(8 * 100 * 1e-7)             # -40 dBm available, differential
BAND = 0.5 / 20


def voltage_gain(mode_name):
    return math.sqrt(2.5 * 10 ** (GAIN_DB[mode_name] / 10))


def closed_form_settle_us(edge):
    """0.5 dB settling time (us) of the exponential, from hg's crossing."""
    r = voltage_gain("hg") / voltage_gain("lg")
    if edge == "fall":
        return TAU[edge] * math.log((r - 1) / (10 ** BAND - 1)) * 1e6
    return TAU[edge] * math.log((1 - 1 / r) / (1 - 10 ** -BAND)) * 1e6


def time_grid(seed, end=RUN, max_step=25e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.6, 1.0, int(end / max_step / 0.6) + 2) * max_step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < end], end)


def write_case(run, first="fall", edge_starts=EDGE_STARTS, extra_edges=(), tau=TAU, delay=None,
               idd_start=IDD_START, wobble=0.0, max_step=25e-12, seed=4):
    """mode.txt for hg starting in the mode that the edge `first` leaves.

    extra_edges: (start, level) pairs added to hg's waveform after the first edge; delay: {edge: s}
    for which the gain holds still after that crossing before it moves; wobble: a relative 10 MHz
    modulation of the tone's output after the second crossing.
    """
    delay = delay or {}
    t = time_grid(seed, max_step=max_step)
    order = ["fall", "rise"] if first == "fall" else ["rise", "fall"]
    start_level = VDD if first == "fall" else 0.0
    points = [(0.0, start_level)]
    for edge, start in zip(order, edge_starts):
        level = 0.0 if edge == "fall" else VDD
        points += [(start, VDD - level), (start + 1e-9, level)]
    points += list(extra_edges) + [(RUN, points[-1][1])]
    points.sort()
    hg = np.interp(t, [p[0] for p in points], [p[1] for p in points])

    # gain and current, period by period
    gain = np.full_like(t, voltage_gain("hg" if first == "fall" else "lg"))
    idd = np.full_like(t, idd_start)
    level_idd = idd_start
    for edge, start, step in zip(order, edge_starts, IDD_STEPS):
        crossing = start + 0.5e-9
        after = t >= crossing
        x = t[after] - crossing
        target = voltage_gain("lg" if edge == "fall" else "hg")
        begin = np.interp(crossing, t, gain)
        held = np.maximum(x - delay.get(edge, 0.0), 0.0)
        gain[after] = target + (begin - target) * np.exp(-held / tau[edge])
        new_idd = level_idd * (1 + step)
        idd[after] = new_idd + (level_idd - new_idd) * np.exp(-x / IDD_TAU)
        level_idd = new_idd
    late = t >= edge_starts[1] + 0.5e-9
    gain[late] *= 1 + wobble * np.sin(2 * np.pi * 10e6 * t[late])

    phase = 2 * np.pi * F * t + 0.4
    e_d = E_D * np.cos(phase)
    v_od = E_D * gain * (np.cos(phase - math.radians(70)) + 0.2 * np.cos(2 * phase))
    idd = idd + 0.1e-3 * np.sin(phase)
    write_wrdata(run / mode.MODE_FILE, "time", t,
                 [("v(rfout_p)", 0.55 + 0.5 * v_od), ("v(rfout_n)", 0.55 - 0.5 * v_od),
                  ("v(emf_p)", 0.5 * e_d), ("v(emf_n)", -0.5 * e_d),
                  ("i(vdd)", -idd), ("v(hg)", hg)])


def expected_steps(first):
    """{edge: current step in %} for the order of edges that starts with `first`."""
    order = ["fall", "rise"] if first == "fall" else ["rise", "fall"]
    return {edge: 100 * step for edge, step in zip(order, IDD_STEPS)}


@pytest.mark.parametrize("first", ["fall", "rise"], ids=["high_low_high", "low_high_low"])
def test_known_answer(first, tmp_path, main_runner):
    write_case(tmp_path, first)
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 0, lines
    assert fig["settle_fall_us"] == pytest.approx(closed_form_settle_us("fall"), abs=0.001)  # 0.1259
    assert fig["settle_rise_us"] == pytest.approx(closed_form_settle_us("rise"), abs=0.001)  # 0.1502
    assert fig["settle_us"] == pytest.approx(closed_form_settle_us("rise"), abs=0.002)
    steps = expected_steps(first)
    assert fig["idd_step_fall_pct"] == pytest.approx(steps["fall"], abs=0.02)
    assert fig["idd_step_rise_pct"] == pytest.approx(steps["rise"], abs=0.02)
    assert fig["idd_step_pct"] == pytest.approx(max(abs(s) for s in steps.values()), abs=0.02)
    assert fig["gain_hg_db"] == pytest.approx(GAIN_DB["hg"], abs=0.01)
    assert fig["gain_lg_db"] == pytest.approx(GAIN_DB["lg"], abs=0.01)
    assert fig["step_db"] == pytest.approx(GAIN_DB["hg"] - GAIN_DB["lg"], abs=0.01)


def test_measure_dir_returns_the_figures(tmp_path):
    write_case(tmp_path)
    fig = mode.measure_dir(tmp_path)
    assert list(fig) == ["settle_fall_us", "settle_rise_us", "settle_us", "idd_step_fall_pct",
                         "idd_step_rise_pct", "idd_step_pct", "gain_hg_db", "gain_lg_db",
                         "step_db"]
    assert fig["settle_us"] == pytest.approx(closed_form_settle_us("rise"), abs=0.002)


def spoil_lines(path, change):
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    path.write_text("\n".join(change(lines)) + "\n")


def set_field(lines, text):
    row = lines[len(lines) // 2].split()
    row[2] = text
    lines[len(lines) // 2] = " ".join(row)
    return lines


@pytest.mark.parametrize("change, word", [
    (lambda lines: lines[:-1] + [lines[-1][: len(lines[-1]) // 2]], "truncated"),
    (lambda lines: set_field(lines, "nan"), "NaN"),
    (lambda lines: [" ".join(line.split()[:-1]) for line in lines], "columns are"),
], ids=["truncated", "nan", "column_missing"])
def test_garbled_file_fails(change, word, tmp_path, main_runner):
    write_case(tmp_path)
    spoil_lines(tmp_path / mode.MODE_FILE, change)
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 1 and lines == [lines[0]] and lines[0].startswith("Error:"), lines
    assert word in lines[0] and not fig


def test_missing_file_fails(tmp_path, main_runner):
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 1 and lines[0].startswith("Error:") and "missing file" in lines[0], lines
    assert not fig


def test_three_edges_fail(tmp_path, main_runner):
    """A 50 ns low pulse at 1.0 us adds a second fall."""
    dip = [(1.0e-6, VDD), (1.001e-6, 0.0), (1.05e-6, 0.0), (1.051e-6, VDD)]
    write_case(tmp_path, extra_edges=dip)
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 1 and lines[0].startswith("Error:") and "edges of v(hg)" in lines[0], lines
    assert "2 falling and 2 rising" in lines[0] and not fig


def test_unsettled_end_fails(tmp_path, main_runner):
    """A 15 % 10 MHz wobble of the gain after the rise never stays within 0.5 dB."""
    write_case(tmp_path, wobble=0.15)
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 1 and lines[0].startswith("Error:") and "not settled" in lines[0], lines
    assert "rise" in lines[0] and not fig


@pytest.mark.parametrize("first", ["fall", "rise"], ids=["high_low_high", "low_high_low"])
def test_settling_past_the_resolved_span_fails(first, tmp_path, main_runner):
    """The gain holds for 492 ns after the rise, then moves with a 4 ns time constant: back in its
    band some 505 ns after the crossing, inside the last 100 ns of its period of about 0.6 us."""
    write_case(tmp_path, first, tau={"fall": 35e-9, "rise": 4e-9}, delay={"rise": 492e-9})
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 1 and lines[0].startswith("Error:") and "has not settled before" in lines[0], lines
    assert "rise" in lines[0] and "resolves settling up to" in lines[0] and not fig


def test_settling_within_the_resolved_span_passes(tmp_path, main_runner):
    """The same hold of 380 ns: 0.38 us plus 4 ln(12.22) ns = 0.390 us."""
    write_case(tmp_path, tau={"fall": 35e-9, "rise": 4e-9}, delay={"rise": 380e-9})
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 0, lines
    assert fig["settle_rise_us"] == pytest.approx(0.380 + 0.004 * math.log(12.223), abs=0.006)
    assert fig["settle_us"] == fig["settle_rise_us"]


def test_settle_time_at_the_final_span_fails():
    """Windows 1 dB off up to the one centred 2.8 ns before the final span, on it after: the
    return, interpolated half-way, lies 2.1 ns inside the span."""
    t_edge, t_end = 0.0, 599.5e-9
    centres = t_edge + (np.arange(60) + 0.5) * 9.836e-9
    gain = np.where(centres < 497e-9, 13.0, 12.0)
    with pytest.raises(mode.MeasError, match="has not settled before the last 100 ns"):
        mode.settle_time(centres, gain, 12.0, t_edge, t_end, "the test edge")
    gain = np.where(centres < 480e-9, 13.0, 12.0)
    assert mode.settle_time(centres, gain, 12.0, t_edge, t_end, "the test edge") == pytest.approx(
        (centres[48] + centres[49]) / 2)


@pytest.mark.parametrize("edge_starts", [(0.05e-6, 0.75e-6), (0.15e-6, 1.25e-6)],
                         ids=["near_start", "near_end"])
def test_edge_near_the_run_ends_fails(edge_starts, tmp_path, main_runner):
    """An edge at 0.05 us leaves 50.5 ns before it, one at 1.25 us 99.5 ns after it."""
    write_case(tmp_path, edge_starts=edge_starts)
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 1 and lines[0].startswith("Error:") and "shorter than" in lines[0], lines
    assert not fig


def test_bias_never_started_fails(tmp_path, main_runner):
    """2.3 mA, below half the planned 4.7 mA."""
    write_case(tmp_path, idd_start=2.3e-3)
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 1 and lines[0].startswith("Error:") and "never started" in lines[0], lines


def test_coarse_steps_fail(tmp_path, main_runner):
    write_case(tmp_path, max_step=40e-12)
    code, lines, fig = main_runner(mode, [tmp_path])
    assert code == 1 and lines[0].startswith("Error:") and "coarser" in lines[0], lines


def test_bad_command_line_fails(main_runner):
    code, lines, _ = main_runner(mode, ["--no-such-option"])
    assert code == 1 and lines[0].startswith("Error:"), lines


def test_command_form(tmp_path):
    """`python meas/mode.py DIR` as a process: figures on a valid run, an 'Error:' line on an
    empty folder."""
    (tmp_path / "run").mkdir()
    (tmp_path / "empty").mkdir()
    write_case(tmp_path / "run")
    env = {"PATH": "/usr/bin:/bin", "MPLCONFIGDIR": str(tmp_path / "mpl")}
    command = [sys.executable, str(MEAS / "mode.py")]
    good = subprocess.run(command + [str(tmp_path / "run")], capture_output=True, text=True,
                          cwd=ROOT, env=env, timeout=120)
    assert good.returncode == 0 and "settle_us = " in good.stdout, good.stdout + good.stderr
    bad = subprocess.run(command + [str(tmp_path / "empty")], capture_output=True, text=True,
                         cwd=ROOT, env=env, timeout=120)
    assert bad.returncode == 1 and bad.stdout.startswith("Error:"), bad.stdout + bad.stderr
