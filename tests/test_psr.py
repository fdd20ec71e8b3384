"""meas/psr.py on .ac data of known answer, the worst point first and last: synthetic files, then
ngspice's output of a small network (tests/cases/psr_net*.cir).

DM run: EMFs +-1 V (e_d = 2 V, so a script that assumed 1 V would be 6 dB off), |Sdd21| = G(f)
least at one end of the band; the pins see 0.3 + 0.1j of each EMF. VDD run: v(vdd) = 0.5 V (not 1),
|v_od| / |v(vdd)| greatest at one end of the sweep, a common mode that differs from the DM.
"""

import math

import numpy as np
import pytest

from conftest import write_wrdata
import psr

F_DM = np.linspace(2.40e9, 2.48e9, 17)
F_VDD = np.logspace(6, math.log10(3e9), 71)


def write_case(run, dm_worst_first, vdd_worst_first):
    """Write psr_dm.txt and psr_vdd.txt; return the expected figures."""
    n = len(F_DM)
    g = np.linspace(6.0, 8.0, n)
    g[n // 2] = 9.0                                     # not monotonic
    g[0 if dm_worst_first else -1] = 4.0               # the least |Sdd21|, at one end
    e_p, e_n = np.full(n, 1.0 + 0j), np.full(n, -1.0 + 0j)
    # Sdd21 = 2 v_od / e_d sqrt(100/1000)  ->  v_od = Sdd21 e_d / 2 / sqrt(0.1), phase -100 deg
    v_od = g * np.exp(-1j * np.radians(100)) * (e_p - e_n) / 2 / math.sqrt(0.1)
    pin = (0.3 + 0.1j) * e_p
    write_wrdata(run / psr.DM_FILE, "frequency", F_DM,
                 [("v(rfout_p)", 0.5 * v_od + 0.01), ("v(rfout_n)", -0.5 * v_od + 0.01),
                  ("v(rfin_p)", pin), ("v(rfin_n)", -pin), ("v(emf_p)", e_p), ("v(emf_n)", e_n)])
    m = len(F_VDD)
    ratio = np.geomspace(1e-3, 1e-2, m)
    ratio = ratio[::-1] if vdd_worst_first else ratio          # greatest |v_od| / |v(vdd)| at an end
    vdd = np.full(m, 0.5 * np.exp(1j * 0.2))
    v_od = ratio * vdd * 1j
    v_oc = 0.3 * vdd * np.linspace(1, 2, m)                    # CM: greatest 0.6 at the end
    write_wrdata(run / psr.VDD_FILE, "frequency", F_VDD,
                 [("v(rfout_p)", v_oc + 0.5 * v_od), ("v(rfout_n)", v_oc - 0.5 * v_od),
                  ("v(vdd)", vdd)])
    # at the least point |v_od| = 4 |e_d| / 2 / sqrt(0.1) with |e_d| = 2, and |v_id| = 2 |0.3 + 0.1j|
    adm, adm_pin = 4.0, 4.0 / math.sqrt(0.1) / (2 * abs(0.3 + 0.1j))
    return {"adm_db": 20 * math.log10(adm), "aps_dm_max_db": -40.0,
            "psr_db": 20 * math.log10(adm) + 40.0, "aps_cm_max_db": 20 * math.log10(0.6),
            "f_worst_hz": 1e6 if vdd_worst_first else 3e9,
            "psr_pin_db": 20 * math.log10(adm_pin) + 40.0}


@pytest.mark.parametrize("dm_first, vdd_first", [(True, True), (False, False), (True, False)])
def test_known_answer(dm_first, vdd_first, tmp_path, main_runner):
    expected = write_case(tmp_path, dm_first, vdd_first)
    code, lines, fig = main_runner(psr, [tmp_path])
    assert code == 0, lines
    for name, value in expected.items():
        if name == "f_worst_hz":
            assert fig[name] == pytest.approx(value, rel=1e-6)
        else:
            assert fig[name] == pytest.approx(value, abs=0.01), name


def test_no_vdd_drive_fails(tmp_path, main_runner):
    write_case(tmp_path, True, True)
    f, vec = psr.read_table(tmp_path / psr.VDD_FILE, "frequency", psr.VDD_VECTORS, True)
    write_wrdata(tmp_path / psr.VDD_FILE, "frequency", f,
                 [("v(rfout_p)", vec["v(rfout_p)"]), ("v(rfout_n)", vec["v(rfout_n)"]),
                  ("v(vdd)", 0 * vec["v(vdd)"])])
    code, lines, _ = main_runner(psr, [tmp_path])
    assert code == 1 and lines[-1].startswith("Error:") and "v(vdd)" in lines[-1]


# --- the same calculation on ngspice's own output of a small network (tests/cases/psr_net.sp) -----
GD, KP, KN, R_F, C_F = 20.0, 0.03, 0.005, 100.0, 0.65e-12  # as in tests/cases/psr_net.sp


def rc(f, kind):
    """The output RC of psr_net: 1 / (1 + jwRC) (low-pass) or jwRC / (1 + jwRC) (high-pass)."""
    jwrc = 2j * math.pi * np.asarray(f) * R_F * C_F
    return 1 / (1 + jwrc) if kind == "lp" else jwrc / (1 + jwrc)


@pytest.mark.parametrize("kind", ["lp", "hp"])
def test_network_known_answer(kind, tmp_path, main_runner):
    """Low-pass: least in-band gain at 2.48 GHz, greatest leakage at 1 MHz; high-pass: the reverse.

    EMFs 0.5 V and -0.5 V (e_d = 1 V), each pin half its EMF, so Sdd21 = GD H sqrt(0.1) and the
    pin-referred gain GD H; VDD leaks as (KP - KN) H differentially, (KP + KN) / 2 H in common mode.
    """
    from conftest import run_ngspice
    run_ngspice(f"psr_net_{kind}.cir", tmp_path)
    h_band = np.abs(rc(F_DM, kind))
    h_vdd = np.abs(rc([1e6, 3e9], kind))
    least, greatest = h_band.min(), h_vdd.max()
    assert (np.argmin(h_band) == len(F_DM) - 1) == (kind == "lp")
    adm = GD * least * math.sqrt(0.1)
    expected = {"adm_db": 20 * math.log10(adm),
                "aps_dm_max_db": 20 * math.log10((KP - KN) * greatest),
                "aps_cm_max_db": 20 * math.log10((KP + KN) / 2 * greatest),
                "psr_db": 20 * math.log10(adm / ((KP - KN) * greatest)),
                "psr_pin_db": 20 * math.log10(GD * least / ((KP - KN) * greatest))}
    code, lines, fig = main_runner(psr, [tmp_path])
    assert code == 0, lines
    for name, value in expected.items():
        assert fig[name] == pytest.approx(value, abs=0.01), name
    assert fig["f_worst_hz"] == pytest.approx(1e6 if kind == "lp" else 3e9, rel=1e-6)


def test_lg_runs(tmp_path, main_runner):
    """Two cases of unequal worst points side by side: the hg one in psr_*.txt, the lg one in
    psr_lg_*.txt, each read into its own figures."""
    (tmp_path / "lg").mkdir()
    hg = write_case(tmp_path, True, True)
    lg = write_case(tmp_path / "lg", False, False)
    for name, lg_name in zip((psr.DM_FILE, psr.VDD_FILE), psr.LG_FILES):
        (tmp_path / lg_name).write_text((tmp_path / "lg" / name).read_text())
    code, lines, fig = main_runner(psr, [tmp_path, "--lg"])
    assert code == 0, lines
    assert fig["f_worst_hz"] == pytest.approx(hg["f_worst_hz"], rel=1e-6)
    assert fig["f_worst_lg_hz"] == pytest.approx(lg["f_worst_hz"], rel=1e-6)
    assert fig["psr_lg_db"] == pytest.approx(lg["psr_db"], abs=0.01)
    assert fig["aps_cm_max_lg_db"] == pytest.approx(lg["aps_cm_max_db"], abs=0.01)


def test_lg_runs_missing_fail(tmp_path, main_runner):
    write_case(tmp_path, True, True)
    code, lines, fig = main_runner(psr, [tmp_path, "--lg"])
    assert code == 1 and lines[-1].startswith("Error:") and "psr_lg_dm.txt" in lines[-1]
    assert not fig
