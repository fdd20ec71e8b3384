"""Selectivity of the verlna model: the input and output networks as complex biquads.

The model bench's .ac runs of benches/model_ac.sp sweep 1.94 to 2.94 GHz in each mode and write, beside
the gain, M1's gate and source nodes (model_sel.txt, model_sel_lg.txt). From them, with e_d = v(emf_p)
- v(emf_n) and f0 = 2.44 GHz:

    H_in(f)  = (v(g_p) - v(s_p) - v(g_n) + v(s_n)) / e_d          the input network, to M1's gate
    a1(f)    = 2 v_od / e_d sqrt(100 / 1000)                         Sdd21
    G_in(f)  = H_in(f) / H_in(f0)                                    ahead of the cubic
    G_out(f) = (a1(f) / a1(f0)) / G_in(f)                            after it

Each of G_in (hg), G_in (lg) and G_out (hg; the output network is the same in lg) is fitted over
f0 +- 500 MHz by a complex biquad in q = exp(-j 2 pi (f - f0) / FS), FS = 2 GHz, the model's sample
rate, so that a tone at a baseband offset df sees G(f0 + df):

    G(q) = (b0 + b1 q + b2 q^2) / (1 + a1 q + a2 q^2)

by Sanathanan-Koerner iterations of linear least squares, then scaled to exactly 1 at f0, so that
a1(f0) and c3 keep their meaning. Each biquad is fitted to G delayed by one sample (q G, 0.5 ns):
the networks' own group delay (0.1 to 0.3 ns) is under a sample, and fitted without the delay the
biquad needs a pole outside the unit circle to lead. The model's output thus lags its input by two
samples more than the networks do. A pole on or outside the unit circle fails. The worst magnitude
error of each fit over the span is printed (hin_fit_err_db, hin_lg_fit_err_db, hout_fit_err_db).
"""

import numpy as np

from wrdata import MeasError, read_table

F_CENTRE = 2.44e9                # Hz
SPAN = 500e6                     # Hz either side of F_CENTRE
FS_HZ = 2e9                      # Hz, the model's sample rate and the fit's
ITERATIONS = 30
DELAY_SAMPLES = 1                # samples of delay added to each fitted network
POLE_LIMIT = 0.99                # largest |pole| in z accepted
Z_DM_IN, Z_DM_OUT = 100.0, 1000.0  # ohm
VECTORS = ["v(rfout_p)", "v(rfout_n)", "v(emf_p)", "v(emf_n)", "v(xdut.g_p)", "v(xdut.g_n)",
           "v(xdut.s_p)", "v(xdut.s_n)"]
COEFFICIENTS = ("B0", "B1", "B2", "A1", "A2")


def networks(path):
    """(frequency, H_in, a1) of one sweep file, over F_CENTRE +- SPAN at least."""
    freq, vec = read_table(path, "frequency", VECTORS, complex_values=True)
    if freq[0] > (F_CENTRE - SPAN) * (1 + 1e-9) or freq[-1] < (F_CENTRE + SPAN) * (1 - 1e-9):
        raise MeasError(f"{path.name}: the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover "
                        f"{F_CENTRE:.4g} Hz +- {SPAN:.3g} Hz")
    e_d = vec["v(emf_p)"] - vec["v(emf_n)"]
    if np.any(e_d == 0):
        raise MeasError(f"{path.name}: no drive on v(emf_p) - v(emf_n)")
    v_gs = vec["v(xdut.g_p)"] - vec["v(xdut.s_p)"] - vec["v(xdut.g_n)"] + vec["v(xdut.s_n)"]
    a1 = 2.0 * (vec["v(rfout_p)"] - vec["v(rfout_n)"]) / e_d * np.sqrt(Z_DM_IN / Z_DM_OUT)
    return freq, v_gs / e_d, a1


def normalised(freq, h_in, a1):
    """(G_in, G_out) on freq: each 1 at F_CENTRE, which must be a point of the sweep."""
    k = np.flatnonzero(np.isclose(freq, F_CENTRE, rtol=1e-9))
    if k.size != 1:
        raise MeasError(f"the sweep has no point at {F_CENTRE:.4g} Hz")
    g_in = h_in / h_in[k[0]]
    return g_in, (a1 / a1[k[0]]) / g_in


def delay(freq, fs=FS_HZ):
    """q = exp(-j 2 pi (f - F_CENTRE) / fs), one sample's delay at each offset."""
    return np.exp(-2j * np.pi * (np.asarray(freq) - F_CENTRE) / fs)


def response(coefficients, q):
    """G(q) of a biquad {B0, B1, B2, A1, A2} (complex)."""
    c = coefficients
    return (c["B0"] + c["B1"] * q + c["B2"] * q ** 2) / (1.0 + c["A1"] * q + c["A2"] * q ** 2)


def fit(freq, target, fs=FS_HZ, span=SPAN):
    """({B0, B1, B2, A1, A2}, worst error in dB) of the biquad fitted to target, delayed by
    DELAY_SAMPLES, over F_CENTRE +- span."""
    pick = np.abs(np.asarray(freq) - F_CENTRE) <= span * (1 + 1e-9)
    if np.count_nonzero(pick) < 11:
        raise MeasError(f"{np.count_nonzero(pick)} points within {span:.3g} Hz of the centre: too few "
                        "for the fit")
    q = delay(np.asarray(freq)[pick], fs)
    g = np.asarray(target)[pick] * q ** DELAY_SAMPLES
    weight = np.ones(q.size)

    # Iterate the linearised fit, each pass weighted by the last denominator
    for _ in range(ITERATIONS):
        matrix = np.stack([np.ones_like(q), q, q ** 2, -g * q, -g * q ** 2], axis=1)
        solution, *_ = np.linalg.lstsq(matrix * weight[:, None], g * weight, rcond=None)
        weight = 1.0 / np.abs(1.0 + solution[3] * q + solution[4] * q ** 2)
    coefficients = dict(zip(COEFFICIENTS, (complex(v) for v in solution)))

    # Scale the numerator to exactly 1 at the centre
    centre = response(coefficients, 1.0)
    if not abs(centre) > 0:
        raise MeasError("the fitted biquad has no gain at the centre")
    for name in ("B0", "B1", "B2"):
        coefficients[name] /= centre

    # Refuse an unstable fit
    poles = np.roots([1.0, coefficients["A1"], coefficients["A2"]])
    if np.max(np.abs(poles)) > POLE_LIMIT:
        raise MeasError(f"the fitted biquad has a pole at |z| = {np.max(np.abs(poles)):.4g}, "
                        f"above {POLE_LIMIT}")
    error = np.max(np.abs(20.0 * np.log10(np.abs(response(coefficients, q) / g))))
    return coefficients, float(error)


def parameters(prefix, coefficients):
    """{PREFIX_B0_RE: value, ...} of one biquad for the parameter file."""
    out = {}
    for name in COEFFICIENTS:
        out[f"{prefix}_{name}_RE"] = coefficients[name].real
        out[f"{prefix}_{name}_IM"] = coefficients[name].imag
    return out
