"""meas/selectivity.py: the networks from a sweep and their biquad fits, on inputs of known answer."""

import numpy as np
import pytest

from conftest import write_wrdata

import selectivity as sel
from wrdata import MeasError

FREQ = np.linspace(1.94e9, 2.94e9, 101)


def biquad(q, b, a):
    return (b[0] + b[1] * q + b[2] * q ** 2) / (1 + a[0] * q + a[1] * q ** 2)


def write_sweep(path, h_in, a1, freq=FREQ):
    """A sweep file whose input network is h_in and whose Sdd21 is a1 at every point."""
    e = np.ones(freq.size, complex)
    v_od = a1 / (2 * np.sqrt(0.1))
    write_wrdata(path, "frequency", freq,
                 [("v(rfout_p)", 0.5 * v_od), ("v(rfout_n)", -0.5 * v_od), ("v(emf_p)", 0.5 * e),
                  ("v(emf_n)", -0.5 * e), ("v(xdut.g_p)", 0.5 * h_in + 0.1), ("v(xdut.g_n)", -0.5 * h_in + 0.1),
                  ("v(xdut.s_p)", 0.1 * e), ("v(xdut.s_n)", 0.1 * e)])


def test_networks_and_their_normalised_forms(tmp_path):
    h_in = (0.8 + 0.1j) * (1 + 0.2j * (FREQ - 2.44e9) / 1e9)
    a1 = (3 + 4j) * h_in * np.exp(-1j * (FREQ - 2.44e9) / 1e9)
    write_sweep(tmp_path / "s.txt", h_in, a1)
    freq, h, a = sel.networks(tmp_path / "s.txt")
    assert h == pytest.approx(h_in) and a == pytest.approx(a1)
    g_in, g_out = sel.normalised(freq, h, a)
    assert g_in[50] == pytest.approx(1.0) and g_out[50] == pytest.approx(1.0)
    assert g_in * g_out == pytest.approx(a1 / a1[50])


def test_a_biquad_is_recovered_with_its_delay():
    """A target that is a stable biquad over q, one sample early, fits exactly."""
    q = sel.delay(FREQ)
    b, a = (0.6 + 0.1j, 0.5 - 0.2j, 0.1j), (0.3 + 0.1j, -0.05)
    target = biquad(q, b, a) / q / biquad(1.0, b, a)
    coefficients, error = sel.fit(FREQ, target)
    assert error < 1e-6
    assert sel.response(coefficients, 1.0) == pytest.approx(1.0)
    assert sel.response(coefficients, q) == pytest.approx(target * q, rel=1e-6)
    params = sel.parameters("HIN", coefficients)
    assert len(params) == 10 and params["HIN_A1_RE"] == pytest.approx(0.3, rel=1e-6)


def test_the_tilt_of_a_tank_fits_within_a_tenth_of_a_db():
    """A one-pole tank 800 MHz wide (Q 3.3), centred 200 MHz above the carrier."""
    s = 1j * (FREQ - 2.64e9) / 400e6
    target = (1 / (1 + s)) / (1 / (1 + 1j * (2.44e9 - 2.64e9) / 400e6))
    _, error = sel.fit(FREQ, target)
    assert error < 0.1


def test_bad_sweeps_and_fits_fail(tmp_path):
    h = np.ones(FREQ.size, complex)
    write_sweep(tmp_path / "narrow.txt", h[:60], h[:60], FREQ[:60])
    with pytest.raises(MeasError, match="does not cover"):
        sel.networks(tmp_path / "narrow.txt")
    with pytest.raises(MeasError, match="no point at"):
        sel.normalised(FREQ + 3e6, h, h)
    with pytest.raises(MeasError, match="too few"):
        sel.fit(FREQ, h, span=20e6)
    # A target with a gain rising without bound across the span needs a pole outside the circle
    q = sel.delay(FREQ)
    with pytest.raises(MeasError, match="pole"):
        sel.fit(FREQ, 1.0 / ((1 - 1.3 * q) * (1 - 1.2 * q)) / q * (1 - 1.3) * (1 - 1.2))
