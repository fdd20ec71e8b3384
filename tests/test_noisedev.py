"""meas/noisedev.py tests"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import write_wrdata
import noisedev

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 100.0

# Resistors from one node to ground, one or more a group, each under the instance path that the
# group's pattern names. The node's noise current is 4 k T / R a resistor, so its share of the
# output noise power is (1 / R) / sum(1 / R).
LEAVES = {
    "pad": [("Xmacro", "Xpad", 15e3)],
    "m1": [("Xcore", "XM1a", 300.0), ("Xcore", "XM1b", 350.0)],
    "m2": [("Xcore", "XM2b", 1.5e3)],
    "lg": [(None, "XLg_p", 700.0)],
    "rb": [("Xroute", "XRb_n", 5e3)],
    "rwg": [(None, "Rwg_p", 6e3)],
    "ls": [(None, "XLs_n", 8e3)],
    "ld": [(None, "XLd_p", 4e3)],
    "supply_filter": [("Xroute", "XRF", 20e3)],
    "bias": [("Xmacro", "Xbias", 30e3), ("Xcore", "XMb", 45e3)],
    "mixer": [("top", "Xmix", 60e3)],
    "other": [("top", "Ren", 90e3), ("Xcore", "XMd1", 120e3)],
}


def write_deck(run):
    """The bench's control lines on the resistor network, driven through a noiseless 100 ohm."""
    core, route, macro, dut, top = [], [], [], [], []
    for leaves in LEAVES.values():
        for where, name, r in leaves:
            line = f"{name} a 0 {r:g}" if name.startswith("R") else f"{name} a leaf r={r:g}"
            {"Xcore": core, "Xroute": route, "Xmacro": macro, None: dut, "top": top}[where].append(line)
    top = [line.replace(" a ", " out ", 1) for line in top]
    deck = "\n".join([
        "* noisedev case: resistors in parallel",
        ".temp 16.85",
        ".subckt leaf a r=1k", "R1 a 0 {r}", ".ends",
        ".subckt core a", *core, ".ends",
        ".subckt route a", *route, ".ends",
        ".subckt macro a", "Xcore a core", "Xroute a route", *macro, ".ends",
        ".subckt dut a", "Xmacro a macro", *dut, ".ends",
        "Vin emf 0 dc 0 ac 1",
        "Rsp emf out 100 noisy=0",
        "Xdut out dut", *top,
        ".control",
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "noise v(out) vin lin 17 2.40g 2.48g 1",
        "setplot noise1",
        "wrdata noise_devices.txt all",
        "noise v(out) vin lin 201 1.5g 3.5g",
        "setplot noise3",
        "wrdata noise_sweep.txt inoise_spectrum",
        ".endc", ".end", ""])
    (run / "case.cir").write_text(deck)


def run_deck(run):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the noisedev case cannot run"
    write_deck(run)
    proc = subprocess.run([exe, "-b", "case.cir"], cwd=run, capture_output=True, text=True,
                          timeout=60, env=dict(os.environ, HOME=str(run)))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return run


def expected_shares():
    conductance = {g: sum(1 / r for _, _, r in leaves) for g, leaves in LEAVES.items()}
    total = sum(conductance.values())
    return {g: 100 * c / total for g, c in conductance.items()}, total


def test_resistor_network_known_answer(tmp_path, main_runner):
    """Shares 1/R over the sum, and NF = 10 log10(1 + Rs G) at 290 K, from ngspice itself."""
    print("running ngspice on the resistor network")
    shares, conductance = expected_shares()
    code, lines, fig = main_runner(noisedev, [run_deck(tmp_path)])
    assert code == 0, lines
    for group, share in shares.items():
        assert fig[f"share_{group}_pct"] == pytest.approx(share, abs=0.01), group
    nf_db = 10 * math.log10(1 + RS * conductance)
    assert fig["nf_db"] == pytest.approx(nf_db, abs=0.01)
    assert fig["nf_min_db"] == pytest.approx(nf_db, abs=0.01)
    z = 1 / (1 / RS + conductance)
    onoise_nv = math.sqrt(4 * K_BOLTZMANN * T0 * conductance) * z * 1e9
    assert fig["onoise_nv"] == pytest.approx(onoise_nv, rel=1e-3)
    assert abs(fig["sum_error_pct"]) < 0.01


def test_shares_are_distinct():
    """No two groups are within twice the test's 0.01 % of each other, so a pattern that sends a
    device to the wrong group shows."""
    shares, _ = expected_shares()
    values = sorted(shares.values())
    assert min(np.diff(values)) > 0.02


# Synthetic plot in the naming of a schematic run: MOS devices as onoise.m.PATH with '.' parts,
# resistors as onoise_r.PATH with '_' parts, a top-level device with no letter.
SYNTHETIC = {
    "onoise.m.xdut.xmacro.xpad.xmbp_p.msky130_fd_pr__nfet_01v8_lvt": ("pad", 0.45),
    "onoise.m.xdut.xmacro.xcore.xm1a.msky130_fd_pr__nfet_01v8": ("m1", 4.0),
    "onoise.m.xdut.xmacro.xcore.xm1b.msky130_fd_pr__nfet_01v8": ("m1", 3.0),
    "onoise.m.xdut.xmacro.xcore.xm2a.msky130_fd_pr__nfet_01v8": ("m2", 2.0),
    "onoise_r.xdut.xlg_p.rcoil": ("lg", 3.5),
    "onoise_r.xdut.xmacro.xroute.xrb_p.rbody": ("rb", 1.0),
    "onoise_r.xdut.rwg_n": ("rwg", 0.9),
    "onoise_r.xdut.xls_p.rcoil": ("ls", 0.8),
    "onoise_r.xdut.xld_n.rw": ("ld", 0.7),
    "onoise_r.xdut.xmacro.xroute.xrf.rsky130_fd_pr__res_generic_po": ("supply_filter", 0.3),
    "onoise.m.xdut.xmacro.xbias.xmnc1.msky130_fd_pr__nfet_01v8_lvt": ("bias", 0.5),
    "onoise.m.xdut.xmacro.xcore.xmrp.msky130_fd_pr__nfet_01v8": ("bias", 0.4),
    "onoise.m.xmix.xmp.msky130_fd_pr__nfet_01v8": ("mixer", 0.6),
    "onoise_ren": ("other", 0.2),
}


def write_synthetic(run, total_scale=1.0, sweep_nf_offset=1.0, extra=None, drop=(),
                    sweep_span=(1.5e9, 3.5e9)):
    """Densities (nV/sqrt(Hz)) flat in frequency, each device split into two generators."""
    freq = np.linspace(2.40e9, 2.48e9, 17)
    ones = np.ones_like(freq)
    devices = {n: v for n, (_, v) in SYNTHETIC.items() if n not in drop}
    devices.update(extra or {})
    total = math.sqrt(sum(v ** 2 for v in devices.values())) * total_scale
    inoise = 2.0
    columns = [("frequency", freq), ("inoise_spectrum", inoise * 1e-9 * ones)]
    for name, value in sorted(devices.items()):
        sep = "." if name.startswith("onoise.") else "_"
        columns += [(name, value * 1e-9 * ones),
                    (f"{name}{sep}id", 0.6 * value * 1e-9 * ones),
                    (f"{name}{sep}thermal", 0.8 * value * 1e-9 * ones)]
    columns.append(("onoise_spectrum", total * 1e-9 * ones))
    write_wrdata(run / noisedev.DEVICES_FILE, "frequency", freq, columns)
    sweep = np.linspace(*sweep_span, 201)
    dip = 1 - 0.3 * np.exp(-((sweep - 2.2e9) / 0.3e9) ** 2)     # least noise at 2.2 GHz
    dip = dip / np.interp(2.44e9, sweep, dip) * sweep_nf_offset
    write_wrdata(run / noisedev.SWEEP_FILE, "frequency", sweep,
                 [("inoise_spectrum", inoise * 1e-9 * dip)])
    return run


def test_synthetic_shares_and_nf(tmp_path, main_runner):
    code, lines, fig = main_runner(noisedev, [write_synthetic(tmp_path)])
    assert code == 0, lines
    total = sum(v ** 2 for _, v in SYNTHETIC.values())
    for group in [g for g, _ in noisedev.GROUPS] + [noisedev.OTHER]:
        power = sum(v ** 2 for g, v in SYNTHETIC.values() if g == group)
        assert fig[f"share_{group}_pct"] == pytest.approx(100 * power / total, abs=1e-3), group
    nf = 10 * math.log10(1 + (2e-9) ** 2 / (4 * K_BOLTZMANN * T0 * RS))
    assert fig["nf_db"] == pytest.approx(nf, abs=1e-3)
    assert fig["f_nf_min_ghz"] == pytest.approx(2.2, abs=0.011)
    assert fig["nf_min_db"] < fig["nf_db"] - 0.5


def expect_error(run, main_runner, word):
    code, lines, fig = main_runner(noisedev, [run])
    assert code == 1 and lines[-1].startswith("Error:") and word in lines[-1], lines
    assert not fig


@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_sum_off_by_two_percent_fails(scale, tmp_path, main_runner):
    """A total 2 % away in amplitude (4 % in power), either way."""
    expect_error(write_synthetic(tmp_path, total_scale=scale), main_runner, "add up")


def test_extracted_run_fails(tmp_path, main_runner):
    """Without xm1a, xm1b (renamed by the extraction) the run is refused."""
    drop = [n for n in SYNTHETIC if ".xm1" in n]
    expect_error(write_synthetic(tmp_path, drop=drop), main_runner, "--schematic")


def test_noisy_source_fails(tmp_path, main_runner):
    expect_error(write_synthetic(tmp_path, extra={"onoise_rsp": 1.0}), main_runner, "noisy=0")


@pytest.mark.parametrize("offset", [1.01, 0.99])
def test_runs_disagree_fails(offset, tmp_path, main_runner):
    """The sweep's inoise 1 % off at 2.44 GHz moves NF by more than 0.01 dB."""
    expect_error(write_synthetic(tmp_path, sweep_nf_offset=offset), main_runner, "NF at 2.44")


def test_short_sweep_fails(tmp_path, main_runner):
    expect_error(write_synthetic(tmp_path, sweep_span=(1.6e9, 3.5e9)), main_runner, "cover")


@pytest.mark.parametrize("name", [noisedev.DEVICES_FILE, noisedev.SWEEP_FILE])
def test_missing_file_fails(name, tmp_path, main_runner):
    write_synthetic(tmp_path)
    (tmp_path / name).unlink()
    expect_error(tmp_path, main_runner, "missing file")


@pytest.mark.parametrize("spoil, word", [
    (lambda lines: [lines[0].replace("frequency", "freq", 1)] + lines[1:], "scale twice"),
    (lambda lines: [lines[0].replace("onoise_spectrum", "onoise_total")] + lines[1:],
     "onoise_spectrum"),
    (lambda lines: [lines[0].replace("onoise_ren ", "vren ")] + lines[1:], "no noise density"),
    (lambda lines: lines[:5] + [lines[5][:40]] + lines[6:], "truncated"),
    (lambda lines: lines[:5] + [lines[5].replace("e-09", "e-0x", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:1], "data rows"),
    (lambda lines: [], "empty"),
], ids=["one_scale", "no_total", "stray", "truncated", "garbage", "header_only", "empty"])
def test_garbled_devices_file_fails(spoil, word, tmp_path, main_runner):
    write_synthetic(tmp_path)
    path = tmp_path / noisedev.DEVICES_FILE
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    path.write_text("\n".join(spoil(lines)) + "\n")
    expect_error(tmp_path, main_runner, word)
