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


def write_corner(folder, p1db, model_p1db, transistor_lines=None):
    """A model bench corner folder: compress/compress.csv and icarus/compression.csv."""
    (folder / "compress").mkdir(parents=True)
    (folder / "icarus").mkdir()
    pin = np.arange(-30.0, 3.0, 1.0)
    gain = cubic_gain(pin, p1db)
    lines = ["pin_dbm,gain_db,pout_dbm,phase_deg"]
    lines += [f"{p:.6f},{g:.6f},{p + g:.6f},73.9" for p, g in zip(pin, gain)]
    (folder / "compress" / "compress.csv").write_text(
        "\n".join(transistor_lines if transistor_lines is not None else lines) + "\n")
    m_pin = np.arange(-40.0, 0.25, 0.5)
    m_gain = cubic_gain(m_pin, model_p1db)
    rows = ["pin_dbm,pout_dbm,gain_db"] + [f"{p:.4f},{p + g:.4f},{g:.4f}" for p, g in zip(m_pin, m_gain)]
    (folder / "icarus" / "compression.csv").write_text("\n".join(rows) + "\n")


def test_compression_points_and_png(tmp_path, main_runner):
    print("three corner folders, the transistors' P1dB at -8.2, -10.5, -6.9 dBm")
    cases = {"tt": (-8.2, -8.3), "ss_hot": (-10.5, -10.1), "ff_cold": (-6.9, -7.4)}
    for corner, (p1db, model_p1db) in cases.items():
        write_corner(tmp_path / corner, p1db, model_p1db)
    png = tmp_path / "compression.png"
    code, lines, fig = main_runner(plot_compression, [tmp_path, "--out", png])
    assert code == 0, lines
    for corner, (p1db, model_p1db) in cases.items():
        # 1 dB steps interpolated in dB: within 0.1 dB of the curve's own point
        assert fig[f"p1db_{corner}_dbm"] == pytest.approx(p1db, abs=0.1)
        assert fig[f"model_p1db_{corner}_dbm"] == pytest.approx(model_p1db, abs=0.05)
    assert png.read_bytes()[:8] == PNG_MAGIC and png.stat().st_size < 100000


@pytest.mark.parametrize("spoil", ["missing_corner", "header", "text_field", "short"])
def test_compression_malformed(spoil, tmp_path, main_runner):
    print(f"one corner folder spoilt: {spoil}")
    lines = None
    if spoil == "header":
        lines = ["pin,gain", "-30,14.9", "-29,14.9", "-28,14.9", "-27,14.9"]
    elif spoil == "text_field":
        lines = ["pin_dbm,gain_db,pout_dbm,phase_deg", "-30,14.9,-15.1,73.9", "-29,nan?,-14.1,73.9",
                 "-28,14.9,-13.1,73.9", "-27,14.9,-12.1,73.9"]
    elif spoil == "short":
        lines = ["pin_dbm,gain_db,pout_dbm,phase_deg", "-30,14.9,-15.1,73.9", "-29,14.9,-14.1,73.9"]
    write_corner(tmp_path / "tt", -8.2, -8.2, lines)
    corners = "tt,ss_hot" if spoil == "missing_corner" else "tt"
    png = tmp_path / "compression.png"
    code, lines, fig = main_runner(plot_compression, [tmp_path, "--out", png, "--corners", corners])
    assert code == 1 and fig == {}
    assert sum(line.startswith("Error:") for line in lines) == 1
    assert not png.exists()


def write_sweeps(folder, p1db, fold=False, blocker_gain_at=None):
    """compression.csv and blocker.csv of one corner: the blocker desensitizes like the cubic."""
    folder.mkdir(parents=True)
    pin = np.arange(-40.0, 0.25, 0.5)
    gain = cubic_gain(pin, p1db)
    pout = pin + gain
    if fold:
        pout[-4:] = pout[-5] - np.arange(1, 5) * 0.3
        gain = pout - pin
    rows = ["pin_dbm,pout_dbm,gain_db"] + [f"{p:.4f},{o:.4f},{g:.4f}" for p, o, g in zip(pin, pout, gain)]
    (folder / "compression.csv").write_text("\n".join(rows) + "\n")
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
    print("sweeps at tt and ss_cold, P1dB -8.2 and -10.0 dBm")
    write_sweeps(tmp_path / "tt", -8.2)
    write_sweeps(tmp_path / "ss_cold", -10.0)
    png = tmp_path / "sweeps.png"
    code, lines, fig = main_runner(plot_model_sweeps, [tmp_path / "tt", tmp_path / "ss_cold",
                                                       "--out", png])
    assert code == 0, lines
    assert fig["p1db_tt_dbm"] == pytest.approx(-8.2, abs=0.05)
    assert fig["p1db_ss_cold_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert fig["pout_monotonic_tt"] == 1.0 and fig["pout_monotonic_ss_cold"] == 1.0
    # the +50 MHz curve, 0.02 dB higher, first: 1 - 2 c3 P = 10^(-0.98/20), within the 1 dB points'
    # linear interpolation
    c3_p1db = C3_DROP / (1e-3 * 10.0 ** (-8.2 / 10.0))
    first = 10.0 * np.log10((1.0 - 10.0 ** (-0.98 / 20.0)) / (2.0 * c3_p1db) / 1e-3)
    assert fig["blocker_1db_tt_dbm"] == pytest.approx(first, abs=0.05)
    assert fig["desense_spread_tt_db"] == pytest.approx(0.02, abs=1e-6)
    assert png.read_bytes()[:8] == PNG_MAGIC and png.stat().st_size < 100000


def test_sweeps_fold_back_reported(tmp_path, main_runner):
    print("a compression sweep whose output power falls at the top: pout_monotonic 0")
    write_sweeps(tmp_path / "tt", -8.2, fold=True)
    code, lines, fig = main_runner(plot_model_sweeps, [tmp_path / "tt", "--out", tmp_path / "s.png"])
    assert code == 0, lines
    assert fig["pout_monotonic_tt"] == 0.0


@pytest.mark.parametrize("spoil", ["no_blocker", "blocker_header", "never_desensitized"])
def test_sweeps_malformed(spoil, tmp_path, main_runner):
    print(f"sweep folder spoilt: {spoil}")
    folder = tmp_path / "tt"
    write_sweeps(folder, -8.2)
    blocker = folder / "blocker.csv"
    if spoil == "no_blocker":
        blocker.unlink()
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
