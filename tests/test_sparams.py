"""meas/sparams.py on a resistive pad simulated in ngspice, in both orders, against hand values.

The pad (tests/cases/pad.sp) is, on each side, a minimum-loss pad from 50 ohm to 500 ohm (shunt
R_SH at the 50 ohm end, series R_SE), with R_X across the 500 ohm ends. Mixed-mode figures by
half-circuits: in DM the midpoint of R_X is a virtual ground (R_X / 2 a half), in CM R_X carries no
current; each half sees 50 ohm at its input (DM 100 / 2, CM 25 x 2) and 500 ohm at its output (DM
1000 / 2, CM 250 x 2). So Sdd and Scc are the S-parameters of a ladder (shunt, series, shunt) on
50 and 500 ohm; any error in se2gmm's port order, pairing, sign or reference impedances shows.
"""

import math
import subprocess
import sys

import numpy as np
import pytest
import skrf as rf

from conftest import MEAS, ROOT, run_ngspice
import sparams

R_SH = 50.0 / math.sqrt(0.9)      # ohm, pad shunt at the 50 ohm end
R_SE = 500.0 * math.sqrt(0.9)     # ohm, pad series arm
R_X = 2000.0                      # ohm, across the 500 ohm ends
INF = math.inf


def par(a, b):
    """Two resistances in parallel (ohm); an infinite one is an open."""
    if math.isinf(a):
        return b
    if math.isinf(b):
        return a
    return a * b / (a + b)


def ladder(ra, rs, rb, zs=50.0, zl=500.0):
    """S11, S21, S22 of shunt ra (port 1), series rs, shunt rb (port 2), on zs and zl (ohm).

    Zin = ra || (rs + rb || zl), S11 = (Zin - zs) / (Zin + zs);
    V2 / E = Zin / (Zin + zs) * (rb || zl) / (rs + rb || zl), S21 = 2 (V2 / E) sqrt(zs / zl);
    Zout = rb || (rs + ra || zs), S22 = (Zout - zl) / (Zout + zl); S12 = S21 (reciprocal).
    """
    z2 = par(rb, zl)
    zin = par(ra, rs + z2)
    s11 = (zin - zs) / (zin + zs)
    s21 = 2.0 * zin / (zin + zs) * z2 / (rs + z2) * math.sqrt(zs / zl)
    zout = par(rb, rs + par(ra, zs))
    s22 = (zout - zl) / (zout + zl)
    return s11, s21, s22


def k_delta_mu(s11, s21, s22, s12=None):
    """Rollett K, |delta| and mu of a two-port, written out; s12 = s21 unless given."""
    s12 = s21 if s12 is None else s12
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    return k, abs(delta), mu


def db(x):
    return 20.0 * math.log10(abs(x))


# The two orders: forward, the pad's 50 ohm end on the 50 ohm input ports; reversed, its 500 ohm
# end (with R_X) on the input ports. Half-circuits (ra, rs, rb) for DM and CM.
ORDERS = {
    "fwd": {"deck": "pad_sp_fwd.cir", "dm": (R_SH, R_SE, R_X / 2), "cm": (R_SH, R_SE, INF)},
    "rev": {"deck": "pad_sp_rev.cir", "dm": (R_X / 2, R_SE, R_SH), "cm": (INF, R_SE, R_SH)},
}


@pytest.fixture(scope="module", params=sorted(ORDERS))
def pad_run(request, tmp_path_factory):
    """The pad's sp run in one order: (order name, run folder)."""
    run = tmp_path_factory.mktemp(f"sp_{request.param}")
    return request.param, run_ngspice(ORDERS[request.param]["deck"], run)


def test_minimum_loss_pad_by_hand():
    """The pad alone (no R_X) is matched both ends with loss L = (sqrt 10 + 3)^2, K = (L + 1/L) / 2."""
    s11, s21, s22 = ladder(R_SH, R_SE, INF)
    loss = (math.sqrt(10) + 3) ** 2
    assert abs(s11) < 1e-9 and abs(s22) < 1e-9
    assert db(s21) == pytest.approx(-10 * math.log10(loss), abs=1e-9)        # -15.79 dB
    k, delta, mu = k_delta_mu(s11, s21, s22)
    assert k == pytest.approx((loss + 1 / loss) / 2, rel=1e-9)
    assert delta == pytest.approx(1 / loss, rel=1e-9) and mu == pytest.approx(loss, rel=1e-9)


def test_mixed_mode_matrix_matches_half_circuits(pad_run):
    """Every mixed-mode term, complex, at every frequency: order, pairing, sign, impedances."""
    order, run = pad_run
    freq, s = sparams.read_s4(run / sparams.SWEEP_FILE)
    mm = sparams.mixed_mode(sparams.single_ended_network(freq, s))
    assert np.allclose(mm.z0, [100, 1000, 25, 250])
    dd11, dd21, dd22 = ladder(*ORDERS[order]["dm"])
    cc11, cc21, cc22 = ladder(*ORDERS[order]["cm"])
    expected = np.array([[dd11, dd21, 0, 0], [dd21, dd22, 0, 0],
                         [0, 0, cc11, cc21], [0, 0, cc21, cc22]])
    assert np.allclose(mm.s, expected[None], atol=1e-6, rtol=0)
    assert dd21 > 0                      # a sign slip (p and n swapped on one side) flips it


def test_printed_figures(pad_run, main_runner):
    """The command line's lines against the hand values (0.01 dB; K, |delta|, mu to 1e-4)."""
    order, run = pad_run
    dd = ladder(*ORDERS[order]["dm"])
    cc = ladder(*ORDERS[order]["cm"])
    k_dd, delta_dd, mu_dd = k_delta_mu(*dd)
    k_cc, delta_cc, _ = k_delta_mu(*cc)
    code, lines, fig = main_runner(sparams, [run])
    assert code == 0, lines
    assert fig["sdd21_db"] == pytest.approx(db(dd[1]), abs=0.01)
    assert fig["sdd11_db"] == pytest.approx(db(dd[0]), abs=0.01)
    assert fig["sdd22_db"] == pytest.approx(db(dd[2]), abs=0.01)
    assert fig["scc21_db"] == pytest.approx(db(cc[1]), abs=0.01)
    assert fig["k_dd_min"] == pytest.approx(k_dd, rel=1e-4)
    assert fig["delta_dd_max"] == pytest.approx(delta_dd, rel=1e-4)
    assert fig["mu_dd_min"] == pytest.approx(mu_dd, rel=1e-4)
    assert fig["k_cc_min"] == pytest.approx(k_cc, rel=1e-4)
    assert fig["delta_cc_max"] == pytest.approx(delta_cc, rel=1e-4)
    assert fig["sdd12_db"] == pytest.approx(db(dd[1]), abs=0.01)           # reciprocal pad
    assert fig["gt_db"] == pytest.approx(db(dd[1]), abs=0.01)
    assert fig["ga_db"] == pytest.approx(10 * math.log10(dd[1] ** 2 / (1 - dd[2] ** 2)), abs=0.01)
    assert fig["sdc21_db"] == fig["scd21_db"] == sparams.CONVERSION_FLOOR_DB   # balanced pad
    assert set(fig) == {"sdd21_db", "sdd11_db", "k_dd_min", "delta_dd_max", "k_cc_min",
                        "delta_cc_max", "mu_dd_min", "sdd22_db", "scc21_db", "f_peak_ghz",
                        "sdd12_db", "sdc21_db", "scd21_db", "gt_db", "ga_db"}


def test_orders_differ():
    """The two orders give different figures, so a swap of input and output would show."""
    fwd, rev = ladder(*ORDERS["fwd"]["dm"]), ladder(*ORDERS["rev"]["dm"])
    assert abs(db(fwd[0]) - db(rev[0])) > 20                    # Sdd11: -45.6 dB against -2.6 dB
    assert abs(db(fwd[1]) - db(rev[1])) > 1                     # Sdd21


def test_f_peak_and_band_worst(tmp_path, main_runner):
    """A transmission bump placed at 3.98 GHz (a sweep point) and a reflection worst at 2.48 GHz."""
    run = run_ngspice("pad_sp_fwd.cir", tmp_path)
    for name in (sparams.SWEEP_FILE, sparams.BAND_FILE):
        freq, s = sparams.read_s4(run / name)
        bump = 1 + 0.5 * np.exp(-((np.log10(freq / 3.981071705534973e9)) / 0.01) ** 2)
        s[:, 2:, :2] *= bump[:, None, None]          # forward transmission terms only
        if name == sparams.BAND_FILE:
            s[-1, 0, 0] = s[-1, 1, 1] = 0.5          # a poor match at the band's last point
            # Sdd11 = (S11 - S12 - S21 + S22) / 2 (both inputs on 50 ohm, DM on 100 ohm)
            sdd11_last = 0.5 * (s[-1, 0, 0] - s[-1, 0, 1] - s[-1, 1, 0] + s[-1, 1, 1])
        _write_s4(run / name, freq, s)
    code, lines, fig = main_runner(sparams, [run])
    assert code == 0, lines
    assert fig["f_peak_ghz"] == pytest.approx(3.981, abs=0.001)
    assert fig["sdd11_db"] == pytest.approx(db(sdd11_last), abs=0.01)


def test_forward_gain_not_reverse(tmp_path, main_runner):
    """The pad's forward transmission (outputs from inputs) made 3 times larger, the reverse kept:
    Sdd21 and Scc21 grow by 9.54 dB, Sdd12 does not; K, |delta|, mu from the non-reciprocal
    formulas. Mixed mode on the natural impedances (2 z0, z0 / 2) is S_mm = M S M^T with M per
    pair, so the factor carries over to Sdd21 and Scc21 exactly."""
    run = run_ngspice("pad_sp_fwd.cir", tmp_path)
    for name in (sparams.SWEEP_FILE, sparams.BAND_FILE):
        freq, s = sparams.read_s4(run / name)
        s[:, 2:, :2] *= 3.0
        _write_s4(run / name, freq, s)
    dd11, dd21, dd22 = ladder(*ORDERS["fwd"]["dm"])
    cc11, cc21, cc22 = ladder(*ORDERS["fwd"]["cm"])
    k_dd, delta_dd, mu_dd = k_delta_mu(dd11, 3 * dd21, dd22, s12=dd21)
    k_cc, delta_cc, _ = k_delta_mu(cc11, 3 * cc21, cc22, s12=cc21)
    code, lines, fig = main_runner(sparams, [run])
    assert code == 0, lines
    assert fig["sdd21_db"] == pytest.approx(db(3 * dd21), abs=0.01)
    assert fig["scc21_db"] == pytest.approx(db(3 * cc21), abs=0.01)
    assert fig["k_dd_min"] == pytest.approx(k_dd, rel=1e-4)
    assert fig["delta_dd_max"] == pytest.approx(delta_dd, rel=1e-4)
    assert fig["mu_dd_min"] == pytest.approx(mu_dd, rel=1e-4)
    assert fig["k_cc_min"] == pytest.approx(k_cc, rel=1e-4)
    assert fig["delta_cc_max"] == pytest.approx(delta_cc, rel=1e-4)


def test_out_writes_touchstone_and_png(tmp_path):
    """The sign-off's command form, as a process; the Touchstone file keeps the mixed-mode z0."""
    run = run_ngspice("pad_sp_fwd.cir", tmp_path)
    out = tmp_path / "out"
    proc = subprocess.run([sys.executable, str(MEAS / "sparams.py"), str(run), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60,
                          env={"MPLCONFIGDIR": str(tmp_path / "mpl"), "PATH": "/usr/bin:/bin"})
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert any(line.startswith("sdd21_db = ") for line in proc.stdout.splitlines())
    net = rf.Network(str(out / "verlna_mm.s4p"))
    assert np.allclose(net.z0[0], [100, 1000, 25, 250])
    assert db(net.s[0, 1, 0]) == pytest.approx(db(ladder(*ORDERS["fwd"]["dm"])[1]), abs=1e-6)
    assert 10000 < (out / "verlna_sparams.png").stat().st_size < 80000


# Mixed-mode terms (d_in, d_out, c_in, c_out) of a synthetic network, every one different, and the
# same with the DD match, the conversion and the CC transmission terms exchanged.
SYNTHETIC = {
    "a": {(0, 0): 0.2 * np.exp(0.3j), (0, 1): 0.03 * np.exp(-1j), (1, 0): 4 * np.exp(2j),
          (1, 1): 0.5 * np.exp(1j), (0, 2): 0.011, (0, 3): 0.012, (1, 2): 0.08 * np.exp(0.5j),
          (1, 3): 0.013, (2, 0): 0.014, (2, 1): 0.015, (3, 0): 0.05 * np.exp(-0.7j),
          (3, 1): 0.016, (2, 2): 0.6, (2, 3): 0.04, (3, 2): 2.5, (3, 3): 0.7},
}
SYNTHETIC["b"] = dict(SYNTHETIC["a"])
for first, second in [((0, 0), (1, 1)), ((1, 2), (3, 0)), ((0, 1), (2, 3))]:
    SYNTHETIC["b"][first], SYNTHETIC["b"][second] = SYNTHETIC["a"][second], SYNTHETIC["a"][first]

# Pairs (p, n) to (d, c) with d = (p - n) / sqrt 2, c = (p + n) / sqrt 2, ordered d1 d2 c1 c2.
# On the natural impedances (2 z0, z0 / 2) S_mm = M S_se M^T, and M is orthogonal.
M_SE_TO_MM = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def write_synthetic(run, terms):
    """Both sweep files of a network whose mixed-mode matrix is `terms` at every frequency."""
    s_mm = np.zeros((4, 4), dtype=complex)
    for (i, j), value in terms.items():
        s_mm[i, j] = value
    s_se = M_SE_TO_MM.T @ s_mm @ M_SE_TO_MM
    grids = {sparams.SWEEP_FILE: np.logspace(8, 10, 101),
             sparams.BAND_FILE: np.linspace(2.40e9, 2.48e9, 17)}
    for name, freq in grids.items():
        _write_s4(run / name, freq, np.repeat(s_se[None], len(freq), axis=0))
    return run


@pytest.mark.parametrize("case", sorted(SYNTHETIC))
def test_extra_figures_of_synthetic_network(case, tmp_path, main_runner):
    """Reverse isolation, both conversions, GT and GA: a swapped index or port shows."""
    terms = SYNTHETIC[case]
    code, lines, fig = main_runner(sparams, [write_synthetic(tmp_path, terms)])
    assert code == 0, lines
    assert fig["sdd21_db"] == pytest.approx(db(terms[1, 0]), abs=0.01)         # 12.04 dB
    assert fig["sdd11_db"] == pytest.approx(db(terms[0, 0]), abs=0.01)
    assert fig["sdd22_db"] == pytest.approx(db(terms[1, 1]), abs=0.01)
    assert fig["scc21_db"] == pytest.approx(db(terms[3, 2]), abs=0.01)
    assert fig["sdd12_db"] == pytest.approx(db(terms[0, 1]), abs=0.01)
    assert fig["sdc21_db"] == pytest.approx(db(terms[1, 2]), abs=0.01)
    assert fig["scd21_db"] == pytest.approx(db(terms[3, 0]), abs=0.01)
    assert fig["gt_db"] == pytest.approx(db(terms[1, 0]), abs=0.01)
    ga = abs(terms[1, 0]) ** 2 / (1 - abs(terms[1, 1]) ** 2)
    assert fig["ga_db"] == pytest.approx(10 * math.log10(ga), abs=0.01)
    assert abs(fig["ga_db"] - fig["gt_db"]) > 0.1


def test_synthetic_cases_differ():
    """Every term of case a is distinct, and case b moves the terms that the extra figures read."""
    a, b = SYNTHETIC["a"], SYNTHETIC["b"]
    magnitudes = [round(abs(v), 6) for v in a.values()]
    assert len(set(magnitudes)) == len(magnitudes)
    for key in [(0, 0), (1, 1), (1, 2), (3, 0), (0, 1)]:
        assert abs(a[key]) != abs(b[key])


def test_no_available_gain_fails(tmp_path, main_runner):
    """|Sdd22| of 1.2 at the band: GA has no meaning, so the run fails with a sentence."""
    terms = dict(SYNTHETIC["a"])
    terms[1, 1] = 1.2
    code, lines, fig = main_runner(sparams, [write_synthetic(tmp_path, terms)])
    assert code == 1 and lines[-1].startswith("Error:") and "available gain" in lines[-1], lines
    assert not fig


def test_plot_shows_every_term(tmp_path, monkeypatch):
    """The PNG's legend names the six terms and the file stays small."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    run = write_synthetic(tmp_path, SYNTHETIC["a"])
    freq, s = sparams.read_s4(run / sparams.SWEEP_FILE)
    mm = sparams.mixed_mode(sparams.single_ended_network(freq, s))
    labels = []
    original = Figure.savefig

    def capture(fig, *args, **kwargs):
        labels.extend(text.get_text() for text in fig.axes[0].get_legend().get_texts())
        return original(fig, *args, **kwargs)

    monkeypatch.setattr(Figure, "savefig", capture)
    path = sparams.write_plot(mm, tmp_path)
    for term in ["Sdd21", "Sdd11", "Sdd22", "Sdd12", "Scc21", "Sdc21"]:
        assert any(label.startswith(term) for label in labels), labels
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size < 80000


def _write_s4(path, freq, s):
    from conftest import write_wrdata
    write_wrdata(path, "frequency", freq,
                 [(f"s_{i + 1}_{j + 1}", s[:, i, j]) for i in range(4) for j in range(4)])


def test_lg_sweeps(tmp_path, main_runner):
    """The reversed pad's sweeps as the lg files beside the forward pad's: each mode's own figures,
    and the gain step between them."""
    (tmp_path / "fwd").mkdir()
    (tmp_path / "rev").mkdir()
    fwd = run_ngspice("pad_sp_fwd.cir", tmp_path / "fwd")
    rev = run_ngspice("pad_sp_rev.cir", tmp_path / "rev")
    for hg_name, lg_name in ((sparams.SWEEP_FILE, sparams.LG_SWEEP_FILE),
                             (sparams.BAND_FILE, sparams.LG_BAND_FILE)):
        (fwd / lg_name).write_text((rev / hg_name).read_text())
    out = tmp_path / "out"
    code, lines, fig = main_runner(sparams, [fwd, "--lg", "--out", out])
    assert code == 0, lines
    dd_fwd, dd_rev = ladder(*ORDERS["fwd"]["dm"]), ladder(*ORDERS["rev"]["dm"])
    assert fig["sdd11_db"] == pytest.approx(db(dd_fwd[0]), abs=0.01)
    assert fig["sdd11_lg_db"] == pytest.approx(db(dd_rev[0]), abs=0.01)
    assert fig["k_dd_lg_min"] == pytest.approx(k_delta_mu(*dd_rev)[0], rel=1e-4)
    assert fig["gain_step_db"] == pytest.approx(fig["sdd21_db"] - fig["sdd21_lg_db"], abs=1e-3)
    assert "f_peak_lg_ghz" in fig and "delta_cc_lg_max" in fig
    assert (out / "verlna_lg_mm.s4p").is_file() and (out / "verlna_lg_sparams.png").is_file()


def test_lg_sweep_missing_fails(tmp_path, main_runner):
    run = run_ngspice("pad_sp_fwd.cir", tmp_path)
    code, lines, fig = main_runner(sparams, [run, "--lg"])
    assert code == 1 and lines[-1].startswith("Error:") and "sp_lg_sweep.txt" in lines[-1]
    assert not fig
