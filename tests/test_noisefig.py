"""meas/noisefig.py on the resistive pad simulated by ngspice's .noise at 290 K, in both orders.

At one temperature T0 a passive network's open-circuit output noise, source included, is
4 k T0 Re(Zout) (Nyquist). The source's own share is 4 k T0 Rs |Hoc|^2 (Hoc: EMF to open-circuit
output), so F = Re(Zout) / (Rs |Hoc|^2); the load divides both alike. In the DM half-circuit
(50 ohm source, R_X / 2 at the 500 ohm end; the floating R_X's DM noise equals that of two R_X / 2
to ground) the ladder shunt ra, series rs, shunt rb gives
    Hoc = ra / (ra + Rs) * rb / (rb + rs + ra || Rs),  Zout = rb || (rs + ra || Rs).
A matched pad (no R_X) has F = its loss L: checked on the formula.
"""

import math

import pytest

from conftest import run_ngspice
import noisefig
from test_sparams import INF, R_SE, R_SH, R_X, par


def noise_factor(ra, rs, rb, zs=50.0):
    """F of the ladder (shunt ra, series rs, shunt rb) from a source zs (ohm), all at T0."""
    k1 = 1.0 if math.isinf(ra) else ra / (ra + zs)     # source and ra: Thevenin EMF ratio
    z_th = par(ra, zs)                                  # and impedance
    k2 = 1.0 if math.isinf(rb) else rb / (rb + rs + z_th)
    z_out = par(rb, rs + z_th)
    return z_out / (zs * (k1 * k2) ** 2)


ORDERS = {"fwd": ("pad_noise_fwd.cir", (R_SH, R_SE, R_X / 2)),
          "rev": ("pad_noise_rev.cir", (R_X / 2, R_SE, R_SH))}


def test_matched_pad_noise_figure_is_its_loss():
    loss = (math.sqrt(10) + 3) ** 2
    assert noise_factor(R_SH, R_SE, INF) == pytest.approx(loss, rel=1e-9)


def test_noise_figure_formula():
    """NF = 10 log10(1 + inoise^2 / (4 k 290 K 100 ohm)): a circuit as noisy as the source, 3.01 dB."""
    e_source = math.sqrt(4 * 1.380649e-23 * 290 * 100)           # 1.266 nV/sqrt(Hz)
    assert noisefig.noise_figure_db(e_source) == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_pad_noise_figure(order, tmp_path, main_runner):
    deck, half = ORDERS[order]
    run = run_ngspice(deck, tmp_path)
    expected = 10 * math.log10(noise_factor(*half))
    code, lines, fig = main_runner(noisefig, [run])
    assert code == 0, lines
    assert fig["nf_db"] == pytest.approx(expected, abs=0.01)
    assert fig["nf_band_max_db"] == pytest.approx(expected, abs=0.01)


def test_orders_differ():
    fwd = 10 * math.log10(noise_factor(*ORDERS["fwd"][1]))
    rev = 10 * math.log10(noise_factor(*ORDERS["rev"][1]))
    assert abs(fwd - rev) > 1.0


def test_lg_file(tmp_path, main_runner):
    """noise_lg.txt from the reverse pad beside noise.txt from the forward one: each NF in its place."""
    (tmp_path / "fwd").mkdir()
    (tmp_path / "rev").mkdir()
    fwd = run_ngspice(ORDERS["fwd"][0], tmp_path / "fwd")
    rev = run_ngspice(ORDERS["rev"][0], tmp_path / "rev")
    (fwd / noisefig.NOISE_LG_FILE).write_text((rev / noisefig.NOISE_FILE).read_text())
    code, lines, fig = main_runner(noisefig, [fwd, "--lg"])
    assert code == 0, lines
    assert fig["nf_db"] == pytest.approx(10 * math.log10(noise_factor(*ORDERS["fwd"][1])), abs=0.01)
    assert fig["nf_lg_db"] == pytest.approx(10 * math.log10(noise_factor(*ORDERS["rev"][1])), abs=0.01)


def test_lg_file_missing_fails(tmp_path, main_runner):
    run = run_ngspice(ORDERS["fwd"][0], tmp_path)
    code, lines, fig = main_runner(noisefig, [run, "--lg"])
    assert code == 1 and lines[-1].startswith("Error:") and "noise_lg.txt" in lines[-1]
    assert not fig
