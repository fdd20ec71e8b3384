"""meas/plot_datasheet.py tests"""

import math

import numpy as np
import pytest

from conftest import write_wrdata
import noisedev
import plot_datasheet

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# One value a corner, the worst placed at a different corner in each row
BY_CORNER = {
    "sdd21": ("dB", [14.9, 14.7, 12.8, 17.3, 15.2]),        # least at ss_hot
    "nf": ("dB", [2.9, 4.4, 4.2, 1.6, 3.1]),                # greatest at ss_cold
    "sdd11": ("dB", [-19.2, -15.3, -18.1, -18.3, -14.9]),   # greatest at ff_hot
}


def psr_samples(corner_index, sample):
    """PSR (dB) of one sample: 60 dB and up, the least at sample 7 of ff_cold."""
    value = 61.0 + 0.5 * corner_index + ((sample * 7) % 20)
    return 59.2 if (corner_index, sample) == (3, 7) else value


def write_values(path, reverse=False, drop=None, replace=None, extra=()):
    """A values.csv as signoff writes it; rows listed in reverse order when asked."""
    lines = []
    for row, (unit, values) in BY_CORNER.items():
        lines += [f"{row},{c},{v},{unit},schematic" for c, v in zip(CORNERS, values)]
    for k, corner in enumerate(CORNERS):
        lines += [f"psr,{corner} sample {n},{psr_samples(k, n)},dB,schematic"
                  for n in range(1, 21)]
    lines.append("power,tt,8.81228,mW,schematic")
    lines.append("k_dd,tt,6.26,,schematic")
    lines += list(extra)
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if replace:
        lines = [line.replace(*replace) if line.startswith(replace[0].split(",")[0]) else line
                 for line in lines]
    if reverse:
        lines.reverse()
    path.write_text("\n".join(["row,where,value,unit,netlist"] + lines) + "\n")
    return path


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_rows_worst_and_png(reverse, tmp_path, main_runner):
    print("plotting the rows of a synthetic values.csv")
    values = write_values(tmp_path / "values.csv", reverse=reverse)
    png = tmp_path / "rows.png"
    code, lines, fig = main_runner(plot_datasheet, ["rows", values, "--out", png])
    assert code == 0, lines
    assert fig == {"sdd21_worst_db": 12.8, "nf_worst_db": 4.4, "sdd11_worst_db": -14.9,
                   "psr_worst_db": 59.2, "power_worst_mw": 8.81228}
    assert png.read_bytes()[:8] == PNG_MAGIC and png.stat().st_size < 100000


def test_psr_worst_is_least_sample():
    """Sample 7 of ff_cold is the least of 100, every other sample at least 61 dB."""
    values = [psr_samples(k, n) for k in range(5) for n in range(1, 21)]
    assert min(values) == 59.2 and sorted(values)[1] >= 61.0


@pytest.mark.parametrize("kwargs, word", [
    ({"drop": "nf,ss_hot"}, "0 values at ss_hot"),
    ({"drop": "psr,ff_hot sample 20"}, "19 values at ff_hot"),
    ({"extra": ["sdd21,tt,15.0,dB,schematic"]}, "2 values at tt"),
    ({"replace": ("nf,tt,2.9", "nf,tt,abc")}, "not a number"),
    ({"replace": ("nf,tt,2.9", "nf,tt,nan")}, "not finite"),
    ({"replace": ("sdd21,tt,14.9,dB", "sdd21,tt,14.9,dBm")}, "dBm"),
    ({"replace": ("sdd21,tt", "sdd21,typical")}, "no corner"),
    ({"replace": ("power,tt", "power,tt sample 1")}, "expected no sample"),
], ids=["corner_missing", "sample_missing", "twice", "garbage", "nan", "unit", "corner_name",
        "stray_sample"])
def test_garbled_values_fail(kwargs, word, tmp_path, main_runner):
    values = write_values(tmp_path / "values.csv", **kwargs)
    code, lines, fig = main_runner(plot_datasheet, ["rows", values, "--out", tmp_path / "x.png"])
    assert code == 1 and lines[-1].startswith("Error:") and word in lines[-1], lines
    assert not fig and not (tmp_path / "x.png").exists()


def test_values_without_column_fail(tmp_path, main_runner):
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value,unit\nnf,tt,2.9,dB\n")
    code, lines, _ = main_runner(plot_datasheet, ["rows", path, "--out", tmp_path / "x.png"])
    assert code == 1 and "no column where" in lines[-1], lines


def test_missing_values_file_fails(tmp_path, main_runner):
    code, lines, _ = main_runner(plot_datasheet, ["rows", tmp_path / "values.csv",
                                                  "--out", tmp_path / "x.png"])
    assert code == 1 and "missing file" in lines[-1], lines


@pytest.mark.parametrize("text, word", [
    ("[[corner]]\nname = \"tt\"\n[[spec]\n", "TOML"),
    ("[[spec]]\nname = \"nf\"\nmax = 5\n", "no corners"),
    ("[[corner]]\nname = \"tt\"\n[[spec]]\nname = \"nf\"\nmax = 5\n", "no row sdd21"),
], ids=["bad_toml", "no_corner", "no_row"])
def test_garbled_limits_fail(text, word, tmp_path, main_runner):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    values = write_values(tmp_path / "values.csv")
    code, lines, _ = main_runner(plot_datasheet, ["--limits", limits, "rows", values,
                                                  "--out", tmp_path / "x.png"])
    assert code == 1 and word in lines[-1], lines


def write_sweep(run, inoise_at_centre=1.5e-9):
    """NF sweep with its least noise at 2.0 GHz and inoise_at_centre (V/sqrt(Hz)) at 2.44 GHz."""
    run.mkdir(parents=True, exist_ok=True)
    freq = np.linspace(1.5e9, 3.5e9, 201)
    shape = 1 + ((freq - 2.0e9) / 1e9) ** 2
    shape /= np.interp(2.44e9, freq, shape)
    write_wrdata(run / noisedev.SWEEP_FILE, "frequency", freq,
                 [("inoise_spectrum", inoise_at_centre * shape)])
    return run


def nf_of(inoise):
    return 10 * math.log10(1 + inoise ** 2 / (4 * 1.380649e-23 * 290 * 100))


def test_nf_plot_known_answer(tmp_path, main_runner):
    """Two runs of unequal noise, each read from its own folder; the band's worst is at 2.48 GHz."""
    tt = write_sweep(tmp_path / "tt", 1.5e-9)
    hot = write_sweep(tmp_path / "ss_hot", 2.0e-9)
    png = tmp_path / "nf.png"
    code, lines, fig = main_runner(plot_datasheet, ["nf", tt, hot, "--out", png])
    assert code == 0, lines
    assert fig["nf_db_tt"] == pytest.approx(nf_of(1.5e-9), abs=1e-3)          # 2.22 dB
    assert fig["nf_db_ss_hot"] == pytest.approx(nf_of(2.0e-9), abs=1e-3)      # 3.24 dB
    rise = (1 + 0.48 ** 2) / (1 + 0.44 ** 2)
    assert fig["nf_band_max_db_tt"] == pytest.approx(nf_of(1.5e-9 * rise), abs=1e-3)
    assert png.read_bytes()[:8] == PNG_MAGIC and png.stat().st_size < 80000


def test_nf_plot_fails_without_sweep(tmp_path, main_runner):
    (tmp_path / "tt").mkdir()
    code, lines, _ = main_runner(plot_datasheet, ["nf", tmp_path / "tt", "--out",
                                                  tmp_path / "nf.png"])
    assert code == 1 and "missing file" in lines[-1], lines


def test_nf_plot_fails_on_short_sweep(tmp_path, main_runner):
    run = write_sweep(tmp_path / "tt")
    path = run / noisedev.SWEEP_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:150]) + "\n")
    code, out, _ = main_runner(plot_datasheet, ["nf", run, "--out", tmp_path / "nf.png"])
    assert code == 1 and "cover" in out[-1], out


def test_bad_command_line_fails(main_runner):
    code, lines, _ = main_runner(plot_datasheet, ["spectrum", "x"])
    assert code == 1 and lines[-1].startswith("Error:")
