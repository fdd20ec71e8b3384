"""Desensitization of a wanted tone by one blocker, from benches/model_desense.sp.

The deck drives a -60 dBm (available, differential) wanted tone at 2.44 GHz and one blocker at
blocker_hz, with its EMF a side set by the model bench for the level blocker_dbm; it runs 70 ns from
the operating point with hg high and writes desense.txt (time, v(rfout_p), v(rfout_n), v(emf_p),
v(emf_n)). The last 50 ns hold whole cycles of every tone and product on the 20 MHz grid of 2.14,
2.44 and 2.94 GHz, so the wanted tone's phasors are free of the blocker:

    gain_db    = 10 log10((|V_od|^2 / (2 * 1000)) / (|E_d|^2 / (8 * 100))) at 2.44 GHz
    desense_db = 20 log10 |a1(f0)| - gain_db, a1 from the .ac run of the same corner

The blocker's level is 3 dB below its own 1 dB point: the transistors' P1dB at 2.44 GHz raised by
the input network's loss at the blocker's frequency, blocker_level_dbm below.
"""

import numpy as np

from tgain import phasor, transducer_gain_db
from wrdata import MeasError, read_table

F_WANTED = 2.44e9                # Hz
WANTED_DBM = -60.0               # dBm, available
WINDOW = 50e-9                   # s, the Fourier span at the end of the run
BACKOFF_DB = 3.0                 # dB below the blocker's own 1 dB point
Z_DM_IN = 100.0                  # ohm
DESENSE_FILE = "desense.txt"
VECTORS = ["v(rfout_p)", "v(rfout_n)", "v(emf_p)", "v(emf_n)"]


def emf_peak(power_dbm):
    """EMF a side (V peak) of a differential source of power_dbm available into 100 ohm."""
    return float(np.sqrt(8.0 * Z_DM_IN * 1e-3 * 10.0 ** (power_dbm / 10.0)) / 2.0)


def blocker_level_dbm(p1db_dbm, g_in):
    """Blocker power (dBm): 3 dB below P1dB at the centre, less the input network's gain G_in(f_b)."""
    if not abs(g_in) > 0:
        raise MeasError("the input network passes nothing at the blocker's frequency")
    return float(p1db_dbm - 20.0 * np.log10(abs(g_in)) - BACKOFF_DB)


def wanted_gain_db(path):
    """Gain (dB) of the wanted tone in one desense file."""
    time, vec = read_table(path, "time", VECTORS, complex_values=False)
    v_od = phasor(time, vec["v(rfout_p)"] - vec["v(rfout_n)"], F_WANTED, WINDOW)
    e_d = phasor(time, vec["v(emf_p)"] - vec["v(emf_n)"], F_WANTED, WINDOW)
    pin = 10.0 * np.log10(abs(e_d) ** 2 / (8.0 * Z_DM_IN) / 1e-3)
    if abs(pin - WANTED_DBM) > 0.05:
        raise MeasError(f"{path.name}: the wanted tone is {pin:.4g} dBm, {WANTED_DBM:g} dBm expected")
    return transducer_gain_db(v_od, e_d)
