"""meas/plot_compression.py and meas/plot_model_sweeps.py tests"""

import numpy as np
import pytest

import plot_compression
import plot_model_sweeps

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
G0 = 14.9                        # dB
C3_DROP = 1.0 - 10.0 ** (-1.0 / 20.0)


def cubic_gain(pin_dbm, p1db_dbm):
    """Gain (dB) of x (1 - c3 |x|^2) with its 1 dB point at p1db_dbm, held above the cubic's peak."""
    p = 1e-3 * 10.0 ** (np.asarray(pin_dbm, float) / 10.0)
    c3 = C3_DROP / (1e-3 * 10.0 ** (p1db_dbm / 10.0))
    factor = np.where(c3 * p < 1.0 / 3.0, 1.0 - c3 * p, (2.0 / 3.0) / np.sqrt(3.0 * c3 * p))
    return G0 + 20.0 * np.log10(factor)


def write_corner(folder, p1db, model_p1db, transistor_lines=None, lg=(1.8, 2.3), lg_lines=None):
    """A model bench corner folder: the transistors' and the model's compression in hg and lg.

    lg: (transistor P1dB, model P1dB) in lg, 10 dB lower gain; *_lines replace a transistor table.
    """
    (folder / "compress").mkdir(parents=True)
    (folder / "icarus").mkdir()
    cases = [("compress.csv", "compression.csv", -30.0, -40.0, 0.0, p1db, model_p1db, 0.0,
              transistor_lines),
             ("compress_lg.csv", "compression_lg.csv", -20.0, -30.0, 15.0, *lg, -10.0, lg_lines)]
    for t_csv, m_csv, t_first, m_first, m_last, t_p1db, m_p1db, offset, replaced in cases:
        pin = np.arange(t_first, t_first + 33.0, 1.0)
        gain = cubic_gain(pin, t_p1db) + offset
        lines = ["pin_dbm,gain_db,pout_dbm,phase_deg"]
        lines += [f"{p:.6f},{g:.6f},{p + g:.6f},73.9" for p, g in zip(pin, gain)]
        (folder / "compress" / t_csv).write_text(
            "\n".join(replaced if replaced is not None else lines) + "\n")
        m_pin = np.arange(m_first, m_last + 0.25, 0.5)
        m_gain = cubic_gain(m_pin, m_p1db) + offset
        rows = ["pin_dbm,pout_dbm,gain_db"]
        rows += [f"{p:.4f},{p + g:.4f},{g:.4f}" for p, g in zip(m_pin, m_gain)]
        (folder / "icarus" / m_csv).write_text("\n".join(rows) + "\n")


def test_compression_points_and_png(tmp_path, main_runner):
    print("three corner folders, the transistors' P1dB at -8.2, -10.5, -6.9 dBm in hg, 10 dB up in lg")
    cases = {"tt": (-8.2, -8.3, 1.8, 2.3), "ss_hot": (-10.5, -10.1, -0.6, -0.9),
             "ff_cold": (-6.9, -7.4, 3.4, 3.0)}
    for corner, (p1db, model_p1db, p1db_lg, model_p1db_lg) in cases.items():
        write_corner(tmp_path / corner, p1db, model_p1db, lg=(p1db_lg, model_p1db_lg))
    png = tmp_path / "compression.png"
    code, lines, fig = main_runner(plot_compression, [tmp_path, "--out", png])
    assert code == 0, lines
    for corner, (p1db, model_p1db, p1db_lg, model_p1db_lg) in cases.items():
        # 1 dB steps interpolated in dB: within 0.1 dB of the curve's own point
        assert fig[f"p1db_{corner}_dbm"] == pytest.approx(p1db, abs=0.1)
        assert fig[f"model_p1db_{corner}_dbm"] == pytest.approx(model_p1db, abs=0.05)
        assert fig[f"p1db_lg_{corner}_dbm"] == pytest.approx(p1db_lg, abs=0.1)
        assert fig[f"model_p1db_lg_{corner}_dbm"] == pytest.approx(model_p1db_lg, abs=0.05)
    assert png.read_bytes()[:8] == PNG_MAGIC and png.stat().st_size < 100000


@pytest.mark.parametrize("spoil", ["missing_corner", "header", "text_field", "short", "lg_short",
                                   "no_lg_model"])
def test_compression_malformed(spoil, tmp_path, main_runner):
    print(f"one corner folder spoilt: {spoil}")
    lines = lg_lines = None
    if spoil == "header":
        lines = ["pin,gain", "-30,14.9", "-29,14.9", "-28,14.9", "-27,14.9"]
    elif spoil == "text_field":
        lines = ["pin_dbm,gain_db,pout_dbm,phase_deg", "-30,14.9,-15.1,73.9", "-29,nan?,-14.1,73.9",
                 "-28,14.9,-13.1,73.9", "-27,14.9,-12.1,73.9"]
    elif spoil == "short":
        lines = ["pin_dbm,gain_db,pout_dbm,phase_deg", "-30,14.9,-15.1,73.9", "-29,14.9,-14.1,73.9"]
    elif spoil == "lg_short":
        lg_lines = ["pin_dbm,gain_db,pout_dbm,phase_deg", "-20,4.9,-15.1,73.9", "-19,4.9,-14.1,73.9"]
    write_corner(tmp_path / "tt", -8.2, -8.2, lines, lg_lines=lg_lines)
    if spoil == "no_lg_model":
        (tmp_path / "tt" / "icarus" / "compression_lg.csv").unlink()
    corners = "tt,ss_hot" if spoil == "missing_corner" else "tt"
    png = tmp_path / "compression.png"
    code, lines, fig = main_runner(plot_compression, [tmp_path, "--out", png, "--corners", corners])
    assert code == 1 and fig == {}
    assert sum(line.startswith("Error:") for line in lines) == 1
    assert not png.exists()


def write_sweeps(folder, p1db, fold=None, p1db_lg=None):
    """compression.csv, compression_lg.csv and blocker.csv of one corner.

    lg has 10 dB less gain and its P1dB at p1db_lg (p1db + 10 dB unless given); fold ("hg" or
    "lg") makes that mode's output power fall at the top. The blocker desensitizes like the cubic.
    """
    folder.mkdir(parents=True)
    p1db_lg = p1db + 10.0 if p1db_lg is None else p1db_lg
    for name, csv, first, last, point, offset in (("hg", "compression.csv", -40.0, 0.0, p1db, 0.0),
                                                  ("lg", "compression_lg.csv", -30.0, 15.0, p1db_lg,
                                                   -10.0)):
        pin = np.arange(first, last + 0.25, 0.5)
        gain = cubic_gain(pin, point) + offset
        pout = pin + gain
        if fold == name:
            pout[-4:] = pout[-5] - np.arange(1, 5) * 0.3
            gain = pout - pin
        rows = ["pin_dbm,pout_dbm,gain_db"]
        rows += [f"{p:.4f},{o:.4f},{g:.4f}" for p, o, g in zip(pin, pout, gain)]
        (folder / csv).write_text("\n".join(rows) + "\n")
    # a blocker of power P takes the gain of a tone at 3 P (twice the cubic term for a weak signal)
    powers = np.arange(-40.0, 1.0, 1.0)
    rows = ["offset_mhz,blocker_dbm,gain_db,desense_db"]
    for offset in (-20.0, 20.0, 50.0):
        for p in powers:
            c3p = C3_DROP / (1e-3 * 10.0 ** (p1db / 10.0)) * 1e-3 * 10.0 ** (p / 10.0)
            factor = max(1.0 - 2.0 * c3p, 1e-3)
            desense = -20.0 * np.log10(factor) + (0.02 if offset == 50.0 else 0.0)
            rows.append(f"{offset:g},{p:g},{G0 - desense:.4f},{desense:.4f}")
    (folder / "blocker.csv").write_text("\n".join(rows) + "\n")


def test_sweeps_figures_and_png(tmp_path, main_runner):
    print("sweeps at tt and ss_cold, P1dB -8.2 and -10.0 dBm in hg, 1.5 and 0.4 dBm in lg")
    write_sweeps(tmp_path / "tt", -8.2, p1db_lg=1.5)
    write_sweeps(tmp_path / "ss_cold", -10.0, p1db_lg=0.4)
    png = tmp_path / "sweeps.png"
    code, lines, fig = main_runner(plot_model_sweeps, [tmp_path / "tt", tmp_path / "ss_cold",
                                                       "--out", png])
    assert code == 0, lines
    assert fig["p1db_tt_dbm"] == pytest.approx(-8.2, abs=0.05)
    assert fig["p1db_ss_cold_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert fig["p1db_lg_tt_dbm"] == pytest.approx(1.5, abs=0.05)
    assert fig["p1db_lg_ss_cold_dbm"] == pytest.approx(0.4, abs=0.05)
    assert fig["pout_monotonic_tt"] == 1.0 and fig["pout_monotonic_ss_cold"] == 1.0
    assert fig["pout_monotonic_lg_tt"] == 1.0 and fig["pout_monotonic_lg_ss_cold"] == 1.0
    # the +50 MHz curve, 0.02 dB higher, first: 1 - 2 c3 P = 10^(-0.98/20), within the 1 dB points'
    # linear interpolation
    c3_p1db = C3_DROP / (1e-3 * 10.0 ** (-8.2 / 10.0))
    first = 10.0 * np.log10((1.0 - 10.0 ** (-0.98 / 20.0)) / (2.0 * c3_p1db) / 1e-3)
    assert fig["blocker_1db_tt_dbm"] == pytest.approx(first, abs=0.05)
    assert fig["desense_spread_tt_db"] == pytest.approx(0.02, abs=1e-6)
    assert png.read_bytes()[:8] == PNG_MAGIC and png.stat().st_size < 100000


@pytest.mark.parametrize("fold", ["hg", "lg"])
def test_sweeps_fold_back_reported(fold, tmp_path, main_runner):
    print(f"a compression sweep in {fold} whose output power falls at the top: pout_monotonic 0")
    write_sweeps(tmp_path / "tt", -8.2, fold=fold)
    code, lines, fig = main_runner(plot_model_sweeps, [tmp_path / "tt", "--out", tmp_path / "s.png"])
    assert code == 0, lines
    assert fig["pout_monotonic_tt"] == (0.0 if fold == "hg" else 1.0)
    assert fig["pout_monotonic_lg_tt"] == (0.0 if fold == "lg" else 1.0)


@pytest.mark.parametrize("spoil", ["no_blocker", "blocker_header", "never_desensitized", "no_lg",
                                   "lg_never_compressed"])
def test_sweeps_malformed(spoil, tmp_path, main_runner):
    print(f"sweep folder spoilt: {spoil}")
    folder = tmp_path / "tt"
    write_sweeps(folder, -8.2)
    blocker = folder / "blocker.csv"
    lg = folder / "compression_lg.csv"
    if spoil == "no_blocker":
        blocker.unlink()
    elif spoil == "no_lg":
        lg.unlink()
    elif spoil == "lg_never_compressed":
        lines = lg.read_text().splitlines()
        kept = [lines[0]] + [line for line in lines[1:] if float(line.split(",")[0]) < -20.0]
        lg.write_text("\n".join(kept) + "\n")
    elif spoil == "blocker_header":
        blocker.write_text(blocker.read_text().replace("desense_db", "loss_db", 1))
    else:
        lines = blocker.read_text().splitlines()
        kept = [lines[0]] + [line for line in lines[1:] if float(line.split(",")[1]) < -25.0]
        blocker.write_text("\n".join(kept) + "\n")
    png = tmp_path / "s.png"
    code, lines, fig = main_runner(plot_model_sweeps, [folder, "--out", png])
    assert code == 1 and fig == {}
    assert sum(line.startswith("Error:") for line in lines) == 1
    assert not png.exists()
