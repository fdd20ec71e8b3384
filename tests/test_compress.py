"""meas/compress.py on synthetic level sweeps of known gain, phase and compression point.

Each level file holds 10 to 32 ns on non-uniform time steps, as ngspice's. E_d is the EMF of the
level's available differential power from 100 ohm, E_d = sqrt(8 * 100 ohm * Pin); V_od has the
level's gain G (dB) and lags E_d by its phase, so |V_od| / |E_d| = sqrt(2.5 * 10^(G / 10)). An
output common mode of 0.55 V and a third harmonic are added to be rejected.

The levels are the bench's: hg -36, -33, -30, -23 dBm, then -16 to -3 dBm in 1 dB steps. In the table
case the gains are 15.02, 14.98 and 15.00 dB at -36, -33 and -30 dBm (G0 = 15.00 dB), flat to -12 dBm,
then 14.8, 14.5, 13.7 dB at -11, -10, -9 dBm and 0.8 dB less at every further level. The gain falls
through 14.0 dB between -10 and -9 dBm, so P1dB = -10 + 0.5 / 0.8 = -9.375 dBm and
OP1dB = -9.375 + 14.0 = 4.625 dBm.
"""

import math
import re

import numpy as np
import pytest

from conftest import ROOT, write_wrdata
import compress

F = 2.44e9
PINS = compress.nominal_levels()


def table_gains():
    """Gains (dB) of the table case at each nominal level."""
    gains = np.full(len(PINS), 15.0)
    gains[:3] = [15.02, 14.98, 15.00]
    gains[PINS == -11] = 14.8
    gains[PINS == -10] = 14.5
    gains[PINS >= -9] = 13.7 - 0.8 * (PINS[PINS >= -9] + 9)
    return gains


def table_phases():
    """Phase (degrees) of V_od relative to E_d at each level: a lag growing with the level."""
    return -70.0 - 0.5 * np.arange(len(PINS))


def emf_amplitude(pin_dbm):
    """Peak differential EMF (V) of an available power pin_dbm (dBm) from 100 ohm."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (pin_dbm / 10))


def level_time(rng, max_step):
    steps = rng.uniform(0.4, 1.0, int(2 * 22e-9 / max_step)) * max_step
    t = 10e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= 32e-9]


def write_level(run, k, t, e_d, v_od):
    write_wrdata(run / compress.LEVEL_FILE.format(k), "time", t,
                 [("v(rfout_p)", 0.55 + 0.5 * v_od), ("v(rfout_n)", 0.55 - 0.5 * v_od),
                  ("v(emf_p)", 0.5 * e_d), ("v(emf_n)", -0.5 * e_d)])


def write_case(run, gains=None, phases=None, emf_scale=1.0, max_step=20e-12, seed=3):
    """Write the level files of the given gains (dB) and phases (degrees), the table case by default."""
    gains = table_gains() if gains is None else gains
    phases = table_phases() if phases is None else phases
    rng = np.random.default_rng(seed)
    for k, pin in enumerate(PINS):
        t = level_time(rng, max_step)
        a = emf_scale * emf_amplitude(pin)
        b = a * math.sqrt(2.5 * 10 ** (gains[k] / 10))
        wt = 2 * np.pi * F * t + 0.4
        e_d = a * np.cos(wt)
        v_od = b * np.cos(wt + math.radians(phases[k])) + 0.1 * b * np.cos(3 * wt)
        write_level(run, k, t, e_d, v_od)


def write_cubic_case(run, a1, a3, seed=4):
    """Write the level files of V_od = a1 x - a3 x^3, x the differential EMF."""
    rng = np.random.default_rng(seed)
    for k, pin in enumerate(PINS):
        t = level_time(rng, 20e-12)
        e_d = emf_amplitude(pin) * np.cos(2 * np.pi * F * t - 0.7)
        write_level(run, k, t, e_d, a1 * e_d - a3 * e_d ** 3)


def test_known_table(tmp_path, main_runner):
    write_case(tmp_path)
    code, lines, fig = main_runner(compress, [tmp_path])
    assert code == 0, lines
    assert fig["p1db_in_dbm"] == pytest.approx(-9.375, abs=0.005)
    assert fig["gain_ss_db"] == pytest.approx(15.0, abs=0.002)
    assert fig["op1db_dbm"] == pytest.approx(4.625, abs=0.005)
    assert "idd_ma" not in fig

    # compress.csv
    csv = np.genfromtxt(tmp_path / compress.CSV_FILE, delimiter=",", names=True)
    assert list(csv.dtype.names) == compress.COLUMNS
    assert np.allclose(csv["pin_dbm"], PINS, atol=0.002)
    assert np.allclose(csv["gain_db"], table_gains(), atol=0.002)
    assert np.allclose(csv["pout_dbm"], PINS + table_gains(), atol=0.004)
    assert np.allclose(csv["phase_deg"], table_phases(), atol=0.05)


def test_measure_dir(tmp_path, capsys):
    write_case(tmp_path)
    table, p1db, g0 = compress.measure_dir(tmp_path)
    assert capsys.readouterr().out == ""
    assert sorted(table) == sorted(compress.COLUMNS) and len(table["gain_db"]) == len(PINS) == 18
    assert p1db == pytest.approx(-9.375, abs=0.005) and g0 == pytest.approx(15.0, abs=0.002)
    assert not (tmp_path / compress.CSV_FILE).exists()


def test_cubic(tmp_path, main_runner):
    """a1 = 5, P1dB = -9.5 dBm: a1 A - (3/4) a3 A^3 = 10^(-1/20) a1 A at that level's EMF A."""
    a1 = 5.0
    a_p1db = emf_amplitude(-9.5)
    a3 = (1 - 10 ** (-1 / 20)) * a1 / (0.75 * a_p1db ** 2)
    write_cubic_case(tmp_path, a1, a3)
    code, lines, fig = main_runner(compress, [tmp_path])
    assert code == 0, lines
    g0 = 10 * math.log10(a1 ** 2 / 2.5)
    assert fig["gain_ss_db"] == pytest.approx(g0, abs=0.02)                 # 10 dB, 0.01 dB low
    assert fig["p1db_in_dbm"] == pytest.approx(-9.5, abs=0.03)


@pytest.mark.parametrize("depths", [(1.5, 1.2), (1.2, 1.5)])
def test_first_fall_is_taken(depths, tmp_path, main_runner):
    """A 1 dB dip at -15 dBm that recovers sets P1dB, whichever of the two falls is deeper."""
    gains = np.full(len(PINS), 15.0)
    gains[PINS == -15] = 15.0 - depths[0]
    gains[PINS >= -8] = 15.0 - depths[1]
    write_case(tmp_path, gains=gains)
    code, lines, fig = main_runner(compress, [tmp_path])
    assert code == 0, lines
    assert fig["p1db_in_dbm"] == pytest.approx(-16 + 1 / depths[0], abs=0.005)


@pytest.mark.parametrize("rise, fails", [(0.6, True), (0.4, False)])
def test_expansion(rise, fails, tmp_path, main_runner):
    gains = table_gains()
    gains[PINS == -12] = 15.0 + rise
    write_case(tmp_path, gains=gains)
    code, lines, fig = main_runner(compress, [tmp_path])
    if fails:
        assert code == 1 and lines[-1].startswith("Error:") and "expands" in lines[-1]
        assert not fig
    else:
        assert code == 0 and fig["p1db_in_dbm"] == pytest.approx(-9.375, abs=0.005)


def test_expansion_after_p1db_passes(tmp_path, main_runner):
    gains = table_gains()
    gains[-1] = 16.0
    write_case(tmp_path, gains=gains)
    code, lines, fig = main_runner(compress, [tmp_path])
    assert code == 0 and fig["p1db_in_dbm"] == pytest.approx(-9.375, abs=0.005)


@pytest.mark.parametrize("k_high", [0, 2])
def test_lowest_levels_spread_fails(k_high, tmp_path, main_runner):
    gains = table_gains()
    gains[:3] = 15.0
    gains[k_high] = 15.06
    write_case(tmp_path, gains=gains)
    code, lines, _ = main_runner(compress, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "lowest levels" in lines[-1]


def test_no_compression_fails(tmp_path, main_runner):
    write_case(tmp_path, gains=np.full(len(PINS), 15.0) - 0.02 * np.arange(len(PINS)))
    code, lines, fig = main_runner(compress, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "never falls" in lines[-1]
    assert not fig
    assert (tmp_path / compress.CSV_FILE).is_file()          # the table stays for the reader


def test_wrong_emf_fails(tmp_path, main_runner):
    """Twice the EMF at every level: the levels read 6 dB high."""
    write_case(tmp_path, emf_scale=2.0)
    code, lines, _ = main_runner(compress, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "compress_0.txt" in lines[-1]


def test_swapped_levels_fail(tmp_path, main_runner):
    write_case(tmp_path)
    a, b = (tmp_path / compress.LEVEL_FILE.format(k) for k in (5, 6))
    text = a.read_text()
    a.write_text(b.read_text())
    b.write_text(text)
    code, lines, _ = main_runner(compress, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "compress_5.txt" in lines[-1]


def test_missing_level_fails(tmp_path, main_runner):
    write_case(tmp_path)
    (tmp_path / compress.LEVEL_FILE.format(17)).unlink()
    code, lines, fig = main_runner(compress, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "compress_17.txt" in lines[-1]
    assert not fig


def test_garbled_level_fails(tmp_path, main_runner):
    write_case(tmp_path)
    path = tmp_path / compress.LEVEL_FILE.format(12)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, _ = main_runner(compress, [tmp_path])
    assert code == 1 and out[-1].startswith("Error:") and "compress_12.txt line 41" in out[-1]


def test_truncated_level_fails(tmp_path, main_runner):
    write_case(tmp_path)
    path = tmp_path / compress.LEVEL_FILE.format(9)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200]) + "\n")
    code, out, _ = main_runner(compress, [tmp_path])
    assert code == 1 and out[-1].startswith("Error:") and "compress_9.txt" in out[-1]
    assert "shorter" in out[-1]


def test_coarse_steps_fail(tmp_path, main_runner):
    write_case(tmp_path, max_step=40e-12)
    code, lines, _ = main_runner(compress, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "coarser" in lines[-1]
    assert "compress_0.txt" in lines[-1] and "tran.txt" not in lines[-1]


def test_missing_folder_fails(tmp_path, main_runner):
    code, lines, _ = main_runner(compress, [tmp_path / "absent"])
    assert code == 1 and lines[-1].startswith("Error:") and "missing file" in lines[-1]


def test_extra_level_file_fails(tmp_path, main_runner):
    """A level past the list: the deck and compress.py disagree."""
    write_case(tmp_path)
    extra = tmp_path / compress.LEVEL_FILE.format(len(PINS))
    extra.write_text((tmp_path / compress.LEVEL_FILE.format(len(PINS) - 1)).read_text())
    code, lines, fig = main_runner(compress, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "compress_18.txt" in lines[-1]
    assert "more hg levels" in lines[-1] and not fig


def test_knee_between_wide_levels_fails(tmp_path, main_runner):
    """The gain 1.2 dB down at -23 dBm, 7 dB above the level below: no 1 dB steps at the knee."""
    gains = np.full(len(PINS), 15.0)
    gains[PINS >= -23] = 13.8
    write_case(tmp_path, gains=gains)
    code, lines, fig = main_runner(compress, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "-30 and -23 dBm" in lines[-1], lines
    assert not fig


def deck_levels(mode):
    """The level list that benches/compress.sp sets for a mode."""
    text = (ROOT / "benches" / "compress.sp").read_text()
    found = re.findall(rf"^set {mode}_levels = \(([^)]*)\)\s*$", text, flags=re.M)
    assert len(found) == 1, f"benches/compress.sp sets {mode}_levels {len(found)} times"
    return tuple(int(word) for word in found[0].split())


@pytest.mark.parametrize("mode, knee", [("hg", (-16, -4)), ("lg", (-7, 6))])
def test_level_lists(mode, knee):
    """The deck's list is compress.py's, rises, and steps by 1 dB across the knee."""
    levels = compress.LEVELS[mode]
    assert deck_levels(mode) == levels
    assert all(b > a for a, b in zip(levels, levels[1:]))
    assert set(range(knee[0], knee[1] + 1)) <= set(levels)


def write_lg_case(run, shift_db=10.0, gain_drop_db=11.0, seed=5):
    """The table case in lg: every level shift_db higher and gain_drop_db less gain."""
    rng = np.random.default_rng(seed)
    pins_lg = compress.nominal_levels("lg")
    gains = table_gains() - gain_drop_db
    for k, pin in enumerate(pins_lg):
        t = level_time(rng, 20e-12)
        a = emf_amplitude(pin)
        b = a * math.sqrt(2.5 * 10 ** (np.interp(pin - shift_db, PINS, gains) / 10))
        wt = 2 * np.pi * F * t
        write_wrdata(run / compress.MODES["lg"][1].format(k), "time", t,
                     [("v(rfout_p)", 0.55 + 0.5 * b * np.cos(wt)),
                      ("v(rfout_n)", 0.55 - 0.5 * b * np.cos(wt)),
                      ("v(emf_p)", 0.5 * a * np.cos(wt)), ("v(emf_n)", -0.5 * a * np.cos(wt))])
        write_pad(run, k, t, wt)


def write_pad(run, k, t, wt):
    """Pad nodes at 0.3 V with swings 0.01 k V (p) and 0.012 k V (n) at the bypass's outer terminal,
    a third of it at the inner one and a tenth at the shunt switch; bypass gates swing 0.05 V; the
    wells at 0.3 V with half the inner terminal's swing, vdl at 1.7 V."""
    c = np.cos(wt)
    swing = {"p": 0.01 * k * c, "n": -0.012 * k * c}
    vectors = [(f"v(xdut.xmacro.pi_{h})", 0.3 + swing[h]) for h in "pn"]
    vectors += [(f"v(xdut.xmacro.po_{h})", 0.3 + swing[h] / 3) for h in "pn"]
    vectors += [(f"v(xdut.xmacro.xpad.k_{h})", 0.3 + swing[h] / 10) for h in "pn"]
    vectors += [("v(xdut.xmacro.xpad.gbp_p)", 0.05 * c), ("v(xdut.xmacro.xpad.gbp_n)", -0.05 * c)]
    vectors += [(f"v(xdut.pw_{h})", 0.3 + swing[h] / 6) for h in "pn"]
    vectors += [("v(xdut.vdl)", 1.7 + 0 * c)]
    write_wrdata(run / compress.PAD_FILE.format(k), "time", t, vectors)


def test_lg_sweep(tmp_path, main_runner):
    """lg levels 10 dB above hg's: P1dB -9.375 + 10 = 0.625 dBm, G0 4 dB; hg as the table case."""
    write_case(tmp_path)
    write_lg_case(tmp_path)
    code, lines, fig = main_runner(compress, [tmp_path, "--lg"])
    assert code == 0, lines
    assert fig["p1db_in_dbm"] == pytest.approx(-9.375, abs=0.005)
    assert fig["p1db_lg_in_dbm"] == pytest.approx(0.625, abs=0.005)
    assert fig["gain_ss_lg_db"] == pytest.approx(4.0, abs=0.005)
    assert fig["op1db_lg_dbm"] == pytest.approx(0.625 + 3.0, abs=0.01)
    csv = np.genfromtxt(tmp_path / compress.MODES["lg"][2], delimiter=",", names=True)
    assert np.allclose(csv["pin_dbm"], compress.nominal_levels("lg"), atol=0.002)

    # pad at the level above P1dB, +1 dBm (k = 12): n swings 0.144 V, p 0.12 V
    assert fig["pad_level_lg_dbm"] == 1.0
    assert fig["pad_min_lg_v"] == pytest.approx(0.3 - 0.144, abs=0.004)
    assert fig["bypass_vgs_lg_v"] == pytest.approx(-0.3 + 0.144 - 0.05, abs=0.004)

    # wells: n's well 0.024 V above its outer terminal's trough, 0.144 (1 - 1/6), and 1.7 - 0.324 V
    # below vdl
    assert fig["well_sd_fwd_lg_v"] == pytest.approx(0.144 * 5 / 6, abs=0.004)
    assert fig["well_pw_rev_lg_v"] == pytest.approx(1.7 - 0.3 - 0.144 / 6, abs=0.004)
    assert fig["well_dnw_rev_lg_v"] == pytest.approx(1.7, abs=1e-6)


def test_pad_file_missing_fails(tmp_path, main_runner):
    write_case(tmp_path)
    write_lg_case(tmp_path)
    (tmp_path / compress.PAD_FILE.format(12)).unlink()
    code, lines, fig = main_runner(compress, [tmp_path, "--lg"])
    assert code == 1 and lines[-1].startswith("Error:") and "pad_lg_12.txt" in lines[-1]
    assert not fig


def test_lg_levels_in_hg_files_fail(tmp_path, main_runner):
    """lg levels written under the hg names read 10 dB off their nominal levels."""
    write_lg_case(tmp_path)
    for k in range(len(compress.LEVELS["lg"])):
        (tmp_path / compress.MODES["lg"][1].format(k)).rename(tmp_path / compress.LEVEL_FILE.format(k))
    code, lines, _ = main_runner(compress, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "compress_0.txt" in lines[-1]


def test_lg_missing_fails(tmp_path, main_runner):
    write_case(tmp_path)
    code, lines, fig = main_runner(compress, [tmp_path, "--lg"])
    assert code == 1 and lines[-1].startswith("Error:") and "compress_lg_0.txt" in lines[-1]
    assert not fig
