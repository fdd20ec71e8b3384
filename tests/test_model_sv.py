"""tb_verlna_model in Icarus: the test case passes, planted bugs and bad parameters fail."""

import math
import re
import shutil
import subprocess
from fractions import Fraction

import pytest

from conftest import CASES, ROOT

MODEL = ROOT / "model" / "verlna_model.sv"
BENCH = ROOT / "model" / "tb_verlna_model.sv"
CASE = CASES / "verlna_params_case.svh"
PASS_LINE = "tb_verlna_model: PASS"
CHECKS = ["enable low |y|^2", "enable low idd_a", "wake", "enable high idd_a", "en fall ready",
          "wake again", "wake after reset", "gain", "gain phase against a1", "noise figure",
          "compression at the 1 dB point", "held, 100 x peak input", "held output falls", "k_dd at 0.1 V",
          "h_ps error", "gain at +300 MHz", "compression at +300 MHz", "lg gain", "lg gain phase against a1", "lg noise figure",
          "lg compression at the 1 dB point", "hg held", "mode fall", "mode rise", "hg pulse under the fall",
          "noise after reset", "X, Z or NaN"]
MARK = "/* deliberate test bug */"

# name: (text in the model, its replacement, occurrences, first check that must fail)
BUGS = {
    "noise_doubled": ("NOISE_SIGMA    = $sqrt(NOISE_POWER / 2.0);",
                      f"NOISE_SIGMA    = 2.0 * $sqrt(NOISE_POWER / 2.0); {MARK}", 1, "noise figure"),
    "wake_one_short": ("wake_count >= WAKE_SAMPLES", f"wake_count >= WAKE_SAMPLES - 1 {MARK}", 1,
                       "wake"),
    "gain_sign": ("= (1.0 + K_DD * vdd_lf)", f"= -(1.0 + K_DD * vdd_lf) {MARK}", 2,
                  "gain phase against a1"),
    "k_dd_sign": ("(1.0 + K_DD * vdd_lf)", f"(1.0 - K_DD * vdd_lf {MARK})", 2, "k_dd at 0.1 V"),
    "fold_back": ("peak > 0.0 && 3.0 * c * power + 5.0 * c5 * power * power > 1.0", f"1'b0 {MARK}", 1,
                  "held, 1.21 x"),
    "quintic_dropped": ("1.0 - c * power - c5 * power * power;", f"1.0 - c * power; {MARK}", 1,
                        "compression at the 1 dB point"),
    "lg_gain_of_hg": ("high ? A1_IM : A1_LG_IM", f"A1_IM {MARK}", 1, "lg gain"),
    "lg_noise_of_hg": ("high ? NOISE_SIGMA : NOISE_SIGMA_LG", f"NOISE_SIGMA {MARK}", 1,
                       "lg noise figure"),
    "lg_c3_of_hg": ("C3_LG, 0.0, PEAK_LG", f"C3, 0.0, PEAK_LG {MARK}", 1,
                    "lg compression at the 1 dB point"),
    "cubic_ahead_of_input": ("cubic(u_i * u_i + u_q * u_q, C3, C5, PEAK)",
                             f"cubic(x_i * x_i + x_q * x_q, C3, C5, PEAK) {MARK}", 1,
                             "compression at +300 MHz"),
    "output_network_skipped": (" ? v_", f" ? {MARK} f_", 2, "gain at +300 MHz"),
    "mode_edges_swapped": ("hg ? MODE_RISE_SAMPLES : MODE_FALL_SAMPLES",
                           f"hg ? MODE_FALL_SAMPLES : MODE_RISE_SAMPLES {MARK}", 1, "mode fall"),
    "mode_no_delay": ("mode_count >= mode_delay", f"1'b1 {MARK}", 1, "mode fall"),
    "mode_one_late": ("mode_count >= mode_delay", f"mode_count > mode_delay {MARK}", 1, "mode fall"),
}


def run_bench(work, params_text, model_text=None):
    """Compile and run tb_verlna_model in work; return (exit code, compiler and bench output).

    params_text: the parameter file's text (None: no file); model_text: the model's source for the
    copy compiled (None: the project's model).
    """
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH: the model tests cannot run"
    include = work / "params"
    include.mkdir()
    if params_text is not None:
        (include / "verlna_params.svh").write_text(params_text)
    model = work / "verlna_model.sv"
    model.write_text(MODEL.read_text() if model_text is None else model_text)
    image = work / "tb_verlna_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(include), "-o", str(image),
                            str(model), str(BENCH)], capture_output=True, text=True, timeout=60)
    output = build.stdout + build.stderr
    if build.returncode != 0:
        return build.returncode, output
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    return run.returncode, output + run.stdout + run.stderr


def measured(output, name):
    """The measured value on the bench's line for check name."""
    found = re.search(rf"^{re.escape(name)}:\s+measured (\S+),", output, re.MULTILINE)
    assert found, f"no line for check '{name}' in the bench output:\n{output}"
    return float(found.group(1))


def planted(bug):
    """The model's source with one planted bug."""
    old, new, count, _ = BUGS[bug]
    text = MODEL.read_text()
    found = text.count(old)
    assert found == count, f"'{old}' occurs {found} times in the model, not {count}"
    return text.replace(old, new)


def test_case_passes(tmp_path):
    code, output = run_bench(tmp_path, CASE.read_text())
    assert code == 0, output
    assert "warning" not in output.lower(), output
    assert PASS_LINE in output.splitlines()
    for name in CHECKS:
        measured(output, name)
    assert measured(output, "wake") == 600
    assert measured(output, "noise figure") == pytest.approx(3.0, abs=0.1)
    assert measured(output, "gain") == pytest.approx(20 * math.log10(4 * math.sqrt(2)), abs=0.01)
    assert measured(output, "lg gain") == pytest.approx(20 * math.log10(1.5), abs=0.01)
    assert measured(output, "lg noise figure") == pytest.approx(14.0, abs=0.1)
    assert measured(output, "mode fall") == 400 and measured(output, "mode rise") == 900


def test_wake_and_mode_counts_are_exact(tmp_path):
    """0.562 us at 2 GHz is 1124.0000000000002 in floating point; the model must still wait 1124."""
    text = CASE.read_text().replace(".WAKE_US(0.3)", ".WAKE_US(0.562)")
    text = text.replace(".MODE_RISE_US(0.45)", ".MODE_RISE_US(0.562)")
    assert ".WAKE_US(0.562)" in text and ".MODE_RISE_US(0.562)" in text
    code, output = run_bench(tmp_path, text)
    assert code == 0, output
    assert measured(output, "wake") == math.ceil(Fraction("0.562") * 2000)
    assert measured(output, "mode rise") == math.ceil(Fraction("0.562") * 2000)


@pytest.mark.parametrize("bug", sorted(BUGS))
def test_planted_bug_fails(tmp_path, bug):
    code, output = run_bench(tmp_path, CASE.read_text(), planted(bug))
    assert code != 0, output
    assert PASS_LINE not in output
    assert f"tb_verlna_model: FAIL: {BUGS[bug][3]}" in output, output


def test_dead_parameters_fail(tmp_path):
    text = re.sub(r"\.A1_RE\([^)]*\), \.A1_IM\([^)]*\)", ".A1_RE(0.0), .A1_IM(0.0)",
                  CASE.read_text())
    assert ".A1_RE(0.0)" in text
    code, output = run_bench(tmp_path, text)
    assert code != 0 and "dead amplifier" in output, output


@pytest.mark.parametrize("spoil", ["no_lg", "lg_as_hg", "negative_time"])
def test_bad_lg_parameters_fail(tmp_path, spoil):
    text = CASE.read_text()
    if spoil == "no_lg":
        text = text.replace(", \\\n  .A1_LG_RE(0.9), .A1_LG_IM(-1.2), .C3_LG(2e2), .NF_LG_DB(14.0), "
                            ".MODE_FALL_US(0.2), .MODE_RISE_US(0.45)", "")
        expected = "dead amplifier in lg"
    elif spoil == "lg_as_hg":
        text = text.replace(".A1_LG_RE(0.9), .A1_LG_IM(-1.2)", ".A1_LG_RE(4.0), .A1_LG_IM(-4.0)")
        expected = "within 1 dB"
    else:
        text = text.replace(".MODE_FALL_US(0.2)", ".MODE_FALL_US(-0.2)")
        expected = "mode time below 0"
    assert text != CASE.read_text()
    code, output = run_bench(tmp_path, text)
    assert code != 0 and expected in output and PASS_LINE not in output, output


def test_missing_macro_fails(tmp_path):
    text = "".join(line for line in CASE.read_text().splitlines(keepends=True)
                   if not line.startswith(("`define VERLNA_PARAMS", "  .NF_DB")))
    assert "VERLNA_PARAMS" not in text
    code, output = run_bench(tmp_path, text)
    assert code != 0 and PASS_LINE not in output, output


def test_missing_file_fails(tmp_path):
    code, output = run_bench(tmp_path, None)
    assert code != 0 and "verlna_params.svh" in output and PASS_LINE not in output, output
