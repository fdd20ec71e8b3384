"""meas/modelbench.py: its decks, parameters and comparisons on inputs of known answer.

The ngspice runs themselves are the model bench's, under signoff; these tests feed the functions
between them, and run the model's compression sweeps in Icarus on the test case.
"""

import math
import shutil
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, write_wrdata

import compress
import modelbench as mb
from wrdata import MeasError

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_tt.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""
FREQ = np.array([2.43e9, 2.44e9, 2.45e9])


# --- decks -----------------------------------------------------------------------------------------------

def write_tree(tmp_path):
    """benches/top.sp including harness.sp, which includes a listed cell, an unlisted file and a top."""
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits" / "lna_core.sp").write_text("* core\n.subckt lna_core a b\n.ends\n")
    (tmp_path / "circuits" / "top.sp").write_text(
        "* top\n.include lna_core.sp\n.include extra.sp\n.subckt top a\n.ends\n")
    (tmp_path / "circuits" / "extra.sp").write_text("* extra\nRx 1 0 1k\n")
    (tmp_path / "benches" / "harness.sp").write_text("* harness\n.include ../circuits/top.sp\n")
    deck = tmp_path / "benches" / "top.sp"
    deck.write_text("* a bench\n.include harness.sp\nVdd vdd 0 {vdd}\n.control\nop\n.endc\n.end\n")
    return deck


def test_assemble_drops_listed_cells_and_keeps_the_rest(tmp_path):
    deck = write_tree(tmp_path)
    text = mb.assemble(deck, "/h/header.spice", "/h/cells.spice", 1.62)
    lines = text.splitlines()
    assert lines[0] == "* a bench"
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert ".subckt lna_core a b" not in lines          # listed: signoff's netlist has it
    assert "Rx 1 0 1k" in lines and ".subckt top a" in lines
    assert not any(line.lower().startswith(".include ../") for line in lines)
    assert lines[-2:] == [".param vdd=1.62", ".end"]     # after the deck's own .param lines


def test_assemble_adds_the_run_parameters(tmp_path):
    deck = write_tree(tmp_path)
    text = mb.assemble(deck, "h", "n", 1.8, params={"blocker_hz": 2.14e9, "blocker_v": 0.1})
    assert text.splitlines()[-4:] == [".param vdd=1.8", ".param blocker_hz=2.14e+09",
                                      ".param blocker_v=0.1", ".end"]


def test_assemble_fails_on_a_missing_include_or_end(tmp_path):
    deck = write_tree(tmp_path)
    (tmp_path / "circuits" / "extra.sp").unlink()
    with pytest.raises(MeasError, match="extra.sp"):
        mb.assemble(deck, "h", "n", 1.8)
    write_tree_again = tmp_path / "benches" / "noend.sp"
    write_tree_again.write_text("* no end\nR1 1 0 1\n")
    with pytest.raises(MeasError, match="no .end"):
        mb.assemble(write_tree_again, "h", "n", 1.8)


def test_seeded_header_replaces_the_seed_and_the_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = mb.seeded_header(header, 17)
    assert ".option seed=17 " in text and ".option seed=1 " not in text
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text
    header.write_text(HEADER.replace(".option seed=1 \n", ""))
    with pytest.raises(MeasError, match="one .option seed"):
        mb.seeded_header(header, 2)


def test_log_figures_reads_values_and_fails_on_error_lines():
    log = "Note: x\nidd_ma = 4.8957086353e+00\nvdd_low = 1.75\nNo. of Data Rows : 3\n"
    assert mb.log_figures(log, "ac") == {"idd_ma": pytest.approx(4.8957086353), "vdd_low": 1.75}
    with pytest.raises(MeasError, match="bias has not started"):
        mb.log_figures(log + "Error: supply current below half, the bias has not started\n", "ac")
    with pytest.raises(MeasError, match="Timestep too small"):
        mb.log_figures("doAnalyses: TRAN:  Timestep too small\n", "wake")


class FakeRuns:
    """Stands in for simulate: records the order and overlap of the steps; fails the step named."""

    def __init__(self, failing=None):
        self.lock = threading.Lock()
        self.started, self.running, self.most = [], 0, 0
        self.failing = failing

    def __call__(self, run_dir, step, body, env, seed=None):
        with self.lock:
            self.started.append(step)
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(0.05)
        with self.lock:
            self.running -= 1
        if step == self.failing:
            raise MeasError(f"{step}: ngspice exited 1")
        return Path(run_dir) / step, {"seed": float(seed or 0)}


@pytest.mark.parametrize("workers", [1, 2, 3])
def test_simulate_all_runs_each_step_in_order_within_the_workers(workers, tmp_path, monkeypatch):
    fake = FakeRuns()
    monkeypatch.setattr(mb, "simulate", fake)
    steps = [("compress", "c.sp", None), ("mode", "m.sp", None)]
    steps += [(f"mm_{seed}", "mm.sp", seed) for seed in range(1, 6)]
    runs = mb.simulate_all(tmp_path, steps, {}, workers)
    assert sorted(runs) == sorted(step for step, _, _ in steps)
    assert runs["mm_4"] == (tmp_path / "mm_4", {"seed": 4.0})
    assert fake.started[:workers] == [step for step, _, _ in steps][:workers]
    assert fake.most == workers


def test_simulate_all_adds_the_steps_that_follow_returns(tmp_path, monkeypatch):
    fake = FakeRuns()
    monkeypatch.setattr(mb, "simulate", fake)
    steps = [("compress", "c.sp", None), ("ac", "a.sp", None), ("mode", "m.sp", None)]
    added = []

    def follow(results):
        if added or not {"compress", "ac"} <= set(results):
            return []
        added.append(True)
        return [("desense_low", "d.sp", None), ("desense_high", "d.sp", None)]

    runs = mb.simulate_all(tmp_path, steps, {}, 2, follow=follow)
    assert sorted(runs) == ["ac", "compress", "desense_high", "desense_low", "mode"]
    assert fake.started.index("desense_low") > fake.started.index("compress")


def test_simulate_all_fails_on_a_failed_run_and_starts_no_more(tmp_path, monkeypatch):
    fake = FakeRuns(failing="mode")
    monkeypatch.setattr(mb, "simulate", fake)
    steps = [("compress", "c.sp", None), ("mode", "m.sp", None)]
    steps += [(f"mm_{seed}", "mm.sp", seed) for seed in range(1, 21)]
    with pytest.raises(MeasError, match="mode: ngspice exited 1"):
        mb.simulate_all(tmp_path, steps, {}, 2)
    assert len(fake.started) < len(steps) and fake.running == 0


def test_psr_samples_from_the_limits_file(tmp_path):
    assert mb.psr_samples() == 20
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "psr"\nfigure = "psr.psr_db"\n')
    with pytest.raises(MeasError, match="samples"):
        mb.psr_samples(limits)


# --- gains -----------------------------------------------------------------------------------------------

def write_dm(path, gain, emf=1.0):
    """A DM .ac file whose Sdd21 is gain at every point: v_od = gain e_d / (2 sqrt(0.1))."""
    v_od = gain * emf / (2 * math.sqrt(0.1)) * np.ones(3)
    write_wrdata(path, "frequency", FREQ, [("v(rfout_p)", 0.5 * v_od), ("v(rfout_n)", -0.5 * v_od),
                                             ("v(emf_p)", 0.5 * emf * np.ones(3, complex)),
                                             ("v(emf_n)", -0.5 * emf * np.ones(3, complex))])


def test_dm_gain_is_sdd21(tmp_path):
    write_dm(tmp_path / "dm.txt", 1.0 + 5.0j, emf=0.3)
    assert mb.dm_gain(tmp_path / "dm.txt") == pytest.approx(1.0 + 5.0j, rel=1e-7)


def test_supply_gain_is_differential_over_vdd(tmp_path):
    write_wrdata(tmp_path / "vdd.txt", "frequency", FREQ,
                 [("v(rfout_p)", np.array([0.2, 3e-3 + 1e-3j, 0.3])),
                  ("v(rfout_n)", np.array([0.2, 1e-3 + 2e-3j, 0.1])),
                  ("v(vdd)", np.array([1, 2, 1], complex))])
    assert mb.supply_gain(tmp_path / "vdd.txt") == pytest.approx((2e-3 - 1e-3j) / 2, rel=1e-6)


def test_supply_gain_fails_without_drive_or_a_point_at_the_centre(tmp_path):
    write_wrdata(tmp_path / "vdd.txt", "frequency", FREQ,
                 [("v(rfout_p)", np.ones(3, complex)), ("v(rfout_n)", np.zeros(3, complex)),
                  ("v(vdd)", np.zeros(3, complex))])
    with pytest.raises(MeasError, match="no AC drive"):
        mb.supply_gain(tmp_path / "vdd.txt")
    write_wrdata(tmp_path / "off.txt", "frequency", FREQ + 1e8,
                 [("v(rfout_p)", np.ones(3, complex)), ("v(rfout_n)", np.zeros(3, complex)),
                  ("v(vdd)", np.ones(3, complex))])
    with pytest.raises(MeasError):
        mb.supply_gain(tmp_path / "off.txt")


def test_supply_sensitivity_sign_and_scale():
    # |a| 5.0 at 1.75 V, 5.2 at 1.85 V, 5.1 at 1.8 V: 0.2 / (5.1 * 0.1) = 0.392 /V
    assert mb.supply_sensitivity(5.1j, 5.0, -5.2, 1.75, 1.85) == pytest.approx(0.2 / 0.51)
    assert mb.supply_sensitivity(5.1, 5.2, 5.0, 1.75, 1.85) == pytest.approx(-0.2 / 0.51)
    with pytest.raises(MeasError, match="not in order"):
        mb.supply_sensitivity(5.1, 5.0, 5.2, 1.85, 1.75)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_supply_gain_picks_the_greatest_magnitude(order):
    values = [1e-3 + 1e-3j, -4e-3j, 2e-3, 3e-3 - 2e-3j]    # |.| 1.41, 4.00, 2.00, 3.61 mV/V
    seeds = list(range(1, 5))[::order]
    gains = dict(zip(seeds, values[::order]))
    seed, h = mb.worst_supply_gain(gains)
    assert h == -4e-3j and seed == seeds[values[::order].index(-4e-3j)]


def test_worst_supply_gain_fails_on_zero_or_no_spread():
    with pytest.raises(MeasError, match="zero"):
        mb.worst_supply_gain({1: 0j, 2: 1e-15})
    with pytest.raises(MeasError, match="no mismatch drawn"):
        mb.worst_supply_gain({1: 2e-3, 2: 2e-3j, 3: -2e-3})
    with pytest.raises(MeasError, match="no mismatch run"):
        mb.worst_supply_gain({})


def test_cubic_coefficient_puts_the_model_at_p1db():
    # P1dB -10 dBm: |x|^2 = 1e-4 W, c3 = 0.10875 / 1e-4
    c3 = mb.cubic_coefficient(-10.0)
    assert c3 == pytest.approx(1087.49, rel=1e-4)
    x2 = 1e-4
    assert 20 * math.log10(1 - c3 * x2) == pytest.approx(-1.0, abs=1e-9)
    assert mb.cubic_coefficient(-13.0) == pytest.approx(2 * c3, rel=3e-3)


def compression_table(c3, c5):
    """Gain (dB) of g(p) = 1 - c3 p - c5 p^2 on a 1 dB grid from -40 dBm while g > 0.2, and P1dB."""
    pin = np.arange(-40.0, 0.5, 1.0)
    p = 10 ** ((pin - 30) / 10)
    pin, p = pin[1 - c3 * p - c5 * p * p > 0.2], p[1 - c3 * p - c5 * p * p > 0.2]
    gain = 15.0 + 20 * np.log10(1 - c3 * p - c5 * p * p)
    # 1 dB below the gain at -40 dBm, as the transistors' P1dB is taken: c5 p^2 + c3 p + k g0 - 1 = 0
    g0 = 1 - c3 * p[0] - c5 * p[0] ** 2
    roots = np.roots([c5, c3, (1 - mb.C3_DROP) * g0 - 1]) if c5 else [(1 - (1 - mb.C3_DROP) * g0) / c3]
    p1 = min(r.real for r in np.atleast_1d(roots) if abs(np.imag(r)) < 1e-12 and r.real > 0)
    return pin, gain, 10 * math.log10(p1 / 1e-3)


@pytest.mark.parametrize("c3, c5", [(1000.0, 0.0), (300.0, 5e6), (-400.0, 7e6)])
def test_compression_coefficients_recover_the_curve(c3, c5):
    c3_fit, c5_fit = mb.compression_coefficients(*compression_table(c3, c5))
    assert c3_fit == pytest.approx(c3, rel=1e-3, abs=0.5)
    assert c5_fit == pytest.approx(c5, rel=1e-3, abs=1e3)


def test_compression_coefficients_keep_c5_from_expanding():
    # A gain that falls slower than the cubic at high level would need c5 < 0; the cubic is kept
    pin, gain, p1db = compression_table(1000.0, -2e6)
    c3, c5 = mb.compression_coefficients(pin, gain, p1db)
    assert c5 == 0.0 and c3 == pytest.approx(mb.C3_DROP / 10 ** ((p1db - 30) / 10), rel=1e-3)
    with pytest.raises(MeasError, match="levels"):
        mb.compression_coefficients(pin[-2:], gain[-2:], p1db)


# --- currents --------------------------------------------------------------------------------------------

def test_off_and_on_current():
    t = np.linspace(0, 24.1e-6, 48201)
    en = np.interp(t, [0, 50e-9, 51e-9, 12.05e-6, 12.051e-6, 12.101e-6, 12.102e-6, 24.1e-6],
                   [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    idd = np.where(t < 50.5e-9, 20e-9, 4.9e-3)
    idd = np.where((t > 12.0507e-6) & (t < 12.1015e-6), 20e-9, idd)
    ioff, ion = mb.off_and_on_current(t, idd, en, 4.7e-3)
    assert ioff == pytest.approx(20e-9, rel=1e-6)
    assert ion == pytest.approx(4.9e-3, rel=1e-6)
    late = np.interp(t, [0, 30e-9, 31e-9, 12.05e-6, 12.051e-6, 12.101e-6, 12.102e-6, 24.1e-6],
                     [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    with pytest.raises(MeasError, match="off-current"):
        mb.off_and_on_current(t, idd, late, 4.7e-3)


# --- the model against the transistors -------------------------------------------------------------------

def test_beyond_point_and_gain_at():
    pin = np.arange(-30.0, 3.0, 1.0)
    gain = 15.0 - 0.05 * (pin + 30.0)
    assert mb.beyond_point(pin, gain, -12.4) == (-9.0, pytest.approx(13.95))
    assert mb.beyond_point(pin, gain, -12.0) == (-9.0, pytest.approx(13.95))
    assert mb.beyond_point(pin, gain, -11.9) == (-8.0, pytest.approx(13.9))
    with pytest.raises(MeasError, match="below P1dB"):
        mb.beyond_point(pin, gain, 0.5)
    assert mb.gain_at([-40, -39.5, -39], [15.0, 14.0, 10.0], -39.25) == pytest.approx(12.0)
    with pytest.raises(MeasError, match="outside"):
        mb.gain_at([-40, -39], [15.0, 14.0], -38.0)


def test_p1db_error_sign_and_limit():
    assert mb.p1db_error(-8.0, -8.6, "hg") == pytest.approx(0.6)
    assert mb.p1db_error(2.0, 2.9, "lg") == pytest.approx(-0.9)
    with pytest.raises(MeasError, match="in lg .* -1.200 dB"):
        mb.p1db_error(1.0, 2.2, "lg")
    with pytest.raises(MeasError, match="in hg .* \\+1.100 dB"):
        mb.p1db_error(-7.0, -8.1, "hg")
    with pytest.raises(MeasError):
        mb.p1db_error(float("nan"), -8.0, "hg")


PARAMS = {"A1_RE": 1.096, "A1_IM": 5.442, "K_DD": 0.119, "HPS_RE": 1e-3, "HPS_IM": -2e-3,
          "C3": 2.0e4, "C5": 1.0e8, "NF_DB": 2.87, "WAKE_US": 0.3, "IDD_MA": 4.9, "IOFF_UA": 0.02,
          "A1_LG_RE": 0.35, "A1_LG_IM": 1.71, "C3_LG": 2.1e3, "NF_LG_DB": 12.9,
          "MODE_FALL_US": 0.12, "MODE_RISE_US": 0.31, "SEL_FS_HZ": 2e9,
          **{f"{prefix}_{c}_{part}": (1.0 if (c, part) == ("B1", "RE") else 0.0)
             for prefix in mb.SELECTIVITY for c in ("B0", "B1", "B2", "A1", "A2") for part in ("RE", "IM")}}


def test_write_params_and_read_sweep(tmp_path):
    text = mb.write_params(tmp_path / "p.svh", "ss_hot", PARAMS).read_text()
    assert text.splitlines()[0].startswith("// ")
    assert '`define VERLNA_CORNER "ss_hot"' in text
    assert ".A1_IM(5.442)" in text and ".C3(20000)" in text and ".IOFF_UA(0.02)" in text
    assert ".A1_LG_IM(1.71)" in text and ".C3_LG(2100)" in text and ".NF_LG_DB(12.9)" in text
    assert ".MODE_FALL_US(0.12)" in text and ".MODE_RISE_US(0.31)" in text
    assert ".SEL_FS_HZ(2e+09)" in text and ".HIN_B1_RE(1)" in text and ".HOUT_A2_IM(0)" in text
    with pytest.raises(MeasError, match="C3"):
        mb.write_params(tmp_path / "q.svh", "tt", {**PARAMS, "C3": float("nan")})
    for name in ("MODE_RISE_US", "HIN_LG_A1_IM"):
        lacking = {k: v for k, v in PARAMS.items() if k != name}
        with pytest.raises(MeasError, match=name):
            mb.write_params(tmp_path / "r.svh", "tt", lacking)
    csv = tmp_path / "c.csv"
    csv.write_text("pin_dbm,pout_dbm,gain_db\n-40,-25,15\n-39.5,-24.5,15\n-39,-24,15\n-38.5,-23.5,15\n")
    pin, gain = mb.read_sweep(csv)
    assert list(pin) == [-40, -39.5, -39, -38.5] and list(gain) == [15] * 4
    csv.write_text("pin_dbm,pout_dbm,gain_db\n-40,-25,15\n-39.5,x,15\n")
    with pytest.raises(MeasError, match="not a number"):
        mb.read_sweep(csv)
    with pytest.raises(MeasError, match="missing"):
        mb.read_sweep(tmp_path / "none.csv")


def test_model_sweeps_in_both_modes_and_the_desense(tmp_path):
    """The case parameters: |a1| 15.05 dB, |a1_lg| 3.52 dB; P1dB where c3 p + c5 p^2 = 0.109.

    A blocker whose level at the cubic is 3 dB below the 1 dB point takes 1 - 2 c3 p - 3 c5 p^2 off
    the wanted gain (0.93 dB with the case's c3 and c5), whatever its offset, once its level is raised
    by the input network's loss.
    """
    (tmp_path / "params").mkdir()
    shutil.copy(CASES / "verlna_params_case.svh", tmp_path / "params" / mb.PARAMS_FILE)
    print("model_sweeps on the test case, hg and lg, and two blockers")
    def one_db_w(c3, c5):
        return (-c3 + math.sqrt(c3 * c3 + 4 * c5 * mb.C3_DROP)) / (2 * c5) if c5 else mb.C3_DROP / c3

    p1db = 10 * math.log10(one_db_w(2e3, 2e7) / 1e-3)                # C3 and C5 of the case

    def level(offset):
        q = np.exp(-2j * np.pi * offset / 2e9)
        g_in = (0.5 - 0.1j + (0.3 + 0.1j) * q) / (1 - 0.2 * q)       # HIN of the case
        return p1db - 20 * math.log10(abs(g_in)) - 3.0

    blockers = {"low": (-300e6, level(-300e6)), "high": (500e6, level(500e6))}
    sweeps, desense = mb.model_sweeps(tmp_path, tmp_path / "params", blockers)
    assert sorted(sweeps) == ["hg", "lg"]
    (pin, gain), (pin_lg, gain_lg) = sweeps["hg"], sweeps["lg"]
    assert (pin[0], pin[-1], pin_lg[0], pin_lg[-1]) == (-40.0, 0.0, -30.0, 15.0)
    assert gain[0] == pytest.approx(20 * math.log10(4 * math.sqrt(2)), abs=0.02)
    assert gain_lg[0] == pytest.approx(20 * math.log10(1.5), abs=0.02)
    for (p, g), c3, c5 in ((sweeps["hg"], 2e3, 2e7), (sweeps["lg"], 2e2, 0.0)):
        point = 10 * math.log10(one_db_w(c3, c5) / 1e-3)
        assert compress.compression_point({"pin_dbm": p, "gain_db": g})[0] == pytest.approx(point, abs=0.1)
    assert (tmp_path / "icarus" / "compression_lg.csv").is_file()
    assert sorted(desense) == ["high", "low"]
    # The wanted tone's gain beside a blocker of power p at the gate: 1 - 2 c3 p - 3 c5 p^2
    pb = one_db_w(2e3, 2e7) / 10 ** 0.3
    for name in desense:
        assert desense[name] == pytest.approx(-20 * math.log10(1 - 4e3 * pb - 6e7 * pb * pb), abs=0.05)


def test_model_sweeps_fail_without_lg(tmp_path):
    (tmp_path / "params").mkdir()
    text = (CASES / "verlna_params_case.svh").read_text().replace(".C3_LG(2e2)", ".C3_LG(0.0)")
    (tmp_path / "params" / mb.PARAMS_FILE).write_text(text)
    with pytest.raises(MeasError, match="compression_lg.log"):
        mb.model_sweeps(tmp_path, tmp_path / "params", {})
