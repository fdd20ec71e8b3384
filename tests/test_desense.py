"""meas/desense.py: the wanted tone's gain beside a blocker, and the blocker's level."""

import math

import numpy as np
import pytest

from conftest import write_wrdata

import desense
from wrdata import MeasError


def write_run(path, gain_db, blocker_v, blocker_hz, wanted_dbm=-60.0, step=2e-12):
    """70 ns of a wanted tone of gain_db (transducer) and a blocker 100 times stronger at the output."""
    time = np.arange(0.0, 70e-9 + step / 2, step)
    e_w = 2 * desense.emf_peak(wanted_dbm)
    e_b = 2 * blocker_v
    v_w = e_w * math.sqrt(1000 / (4 * 100)) * 10 ** (gain_db / 20)
    emf = 0.5 * (e_w * np.sin(2 * np.pi * 2.44e9 * time) + e_b * np.sin(2 * np.pi * blocker_hz * time))
    v_od = v_w * np.sin(2 * np.pi * 2.44e9 * time + 0.3) + 100 * v_w * np.sin(2 * np.pi * blocker_hz * time)
    write_wrdata(path, "time", time, [("v(rfout_p)", 0.5 * v_od), ("v(rfout_n)", -0.5 * v_od),
                                      ("v(emf_p)", emf), ("v(emf_n)", -emf)])


@pytest.mark.parametrize("blocker_hz", [2.14e9, 2.94e9])
def test_wanted_gain_is_free_of_the_blocker(tmp_path, blocker_hz):
    write_run(tmp_path / "d.txt", 14.0, 0.1, blocker_hz)
    assert desense.wanted_gain_db(tmp_path / "d.txt") == pytest.approx(14.0, abs=1e-3)


def test_a_wrong_wanted_level_fails(tmp_path):
    write_run(tmp_path / "d.txt", 14.0, 0.1, 2.14e9, wanted_dbm=-50.0)
    with pytest.raises(MeasError, match="-50"):
        desense.wanted_gain_db(tmp_path / "d.txt")


def test_levels():
    assert desense.emf_peak(-60.0) == pytest.approx(0.447214e-3, rel=1e-5)
    assert desense.blocker_level_dbm(-9.0, 10 ** (-2.6 / 20)) == pytest.approx(-9.4)
    with pytest.raises(MeasError):
        desense.blocker_level_dbm(-9.0, 0.0)
