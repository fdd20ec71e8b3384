"""Tests of meas/wells.py: the pad wells' junction bias from known waveforms."""

import numpy as np
import pytest

import wells
from wrdata import MeasError

T = np.linspace(0.0, 10e-9, 1001)


def case(well_p=0.45, well_n=0.45, swing_p=0.2, swing_n=0.2, vdl=1.7):
    """Terminals at 0.45 V: pi swings by swing, po by half of it; wells and vdl steady."""
    c = np.cos(2 * np.pi * 2.44e9 * T)
    vec = {"v(xdut.xmacro.pi_p)": 0.45 + swing_p * c, "v(xdut.xmacro.po_p)": 0.45 + swing_p / 2 * c,
           "v(xdut.xmacro.pi_n)": 0.45 - swing_n * c, "v(xdut.xmacro.po_n)": 0.45 - swing_n / 2 * c,
           "v(xdut.pw_p)": well_p + 0 * c, "v(xdut.pw_n)": well_n + 0 * c,
           "v(xdut.vdl)": vdl + 0 * c}
    return vec


def test_known_bias():
    bias = wells.junction_bias(case())
    assert bias["well_sd_fwd_v"] == pytest.approx(0.2, abs=1e-3)
    assert bias["well_pw_rev_v"] == pytest.approx(1.25, abs=1e-3)
    assert bias["well_dnw_rev_v"] == pytest.approx(1.7, abs=1e-3)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_worst_half_in_either_order(worse):
    """The half with the larger swing and the higher well sets both figures, p or n alike."""
    big = {"swing_p": 0.3, "well_p": 0.55} if worse == "p" else {"swing_n": 0.3, "well_n": 0.55}
    bias = wells.junction_bias(case(**big))
    assert bias["well_sd_fwd_v"] == pytest.approx(0.55 - 0.45 + 0.3, abs=1e-3)
    assert bias["well_pw_rev_v"] == pytest.approx(1.7 - 0.55, abs=1e-3)


def test_sagging_vdl_sets_both_reverse_figures():
    vec = case()
    vec["v(xdut.vdl)"] = np.linspace(1.7, 0.9, T.size)
    bias = wells.junction_bias(vec)
    assert bias["well_pw_rev_v"] == pytest.approx(0.9 - 0.45, abs=1e-3)
    assert bias["well_dnw_rev_v"] == pytest.approx(0.9, abs=1e-3)


def test_missing_vector_fails():
    vec = case()
    del vec["v(xdut.pw_n)"]
    with pytest.raises(MeasError, match="pw_n"):
        wells.junction_bias(vec)


def test_nan_fails():
    vec = case()
    vec["v(xdut.vdl)"][10] = np.nan
    with pytest.raises(MeasError, match="not finite"):
        wells.junction_bias(vec)


def test_tag_names_the_figures():
    bias = wells.junction_bias(case(), tag="lg")
    assert sorted(bias) == ["well_dnw_rev_lg_v", "well_pw_rev_lg_v", "well_sd_fwd_lg_v"]
    assert bias["well_sd_fwd_lg_v"] == wells.junction_bias(case())["well_sd_fwd_v"]
