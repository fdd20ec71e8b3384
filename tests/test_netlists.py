"""meas/netlists.py on small run trees."""

import subprocess
import sys

import pytest

from conftest import MEAS
import netlists

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
"""

CONFIG = """
include = "limits.toml"
[library]
cells = ["lna_core", "bias_gm"]
schematic = "circuits/{cell}.sp"

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
"""

EXTRACTED_CORE = """* lna_core, extracted by Magic
.subckt lna_core g_p g_n d_p d_n vss
X0 d_p g_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
"""

SCHEMATIC_CORE = """* lna_core
.subckt lna_core g_p g_n d_p d_n vss
XM1a d_p g_p vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
.ends
"""

BIAS = """* bias_gm
.subckt bias_gm vdd vss en ib_core ib_cas
R1 vdd ib_core 10k
.ends
"""

RUNS = ["sp/tt", "psr/tt_sample_1", "psr/tt_sample_2", "model/tt"]


def cells(core=EXTRACTED_CORE, bench="sp"):
    """A cells.spice as signoff writes it: the extractions first, then the schematics."""
    return f"* The cells of bench {bench}\n{core}{BIAS}"


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project root with its configuration and a passing spec tree; returns (config, spec)."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    spec = tmp_path / "spec"
    for run in RUNS:
        (spec / run).mkdir(parents=True)
        (spec / run / "cells.spice").write_text(cells(bench=run.split("/")[0]))
    (spec / "model/tt/mm_1").mkdir()
    (spec / "model/tt/mm_1/run.sp").write_text('.include "../cells.spice"\n')
    (spec / "table.md").write_text("| row |\n")
    return "config.toml", spec


def check(main_runner, config, spec):
    code, lines, figures = main_runner(netlists, [config, spec])
    print("\n".join(lines))
    assert figures == {}
    return code, lines


def test_passing_tree(tree, main_runner):
    """Three benches, the psr samples each a run; model's own deck folders are no runs."""
    code, lines = check(main_runner, *tree)
    assert code == 0
    assert lines == [
        "model: 1 run folder, extracted: lna_core in 1",
        "psr: 2 run folders, extracted: lna_core in 2",
        "sp: 1 run folder, extracted: lna_core in 1",
        "netlists: 4 run folders of 3 benches, each with lna_core extracted",
    ]


def test_schematic_in_one_sample(tree, main_runner):
    config, spec = tree
    (spec / "psr/tt_sample_2/cells.spice").write_text(cells(SCHEMATIC_CORE, "psr"))
    code, lines = check(main_runner, config, spec)
    assert code == 1
    assert "psr: 2 run folders, extracted: lna_core in 1" in lines
    assert "  psr/tt_sample_2: lna_core is its schematic (header '* lna_core')" in lines
    assert lines[-1] == ("Error: 1 failure in 4 run folders; first: psr/tt_sample_2: "
                         "lna_core is its schematic (header '* lna_core')")


def test_schematic_defined_first(tree, main_runner):
    """ngspice keeps the first definition, so an extraction after the schematic does not count."""
    config, spec = tree
    (spec / "sp/tt/cells.spice").write_text(cells(SCHEMATIC_CORE + EXTRACTED_CORE))
    code, lines = check(main_runner, config, spec)
    assert code == 1 and lines[-1].endswith("sp/tt: lna_core is its schematic (header '* lna_core')")


def test_missing_netlist(tree, main_runner):
    config, spec = tree
    (spec / "model/tt/cells.spice").unlink()
    code, lines = check(main_runner, config, spec)
    assert code == 1
    assert lines[-1] == "Error: 1 failure in 4 run folders; first: model/tt: no cells.spice"


def test_garbled_netlist(tree, main_runner):
    config, spec = tree
    (spec / "sp/tt/cells.spice").write_bytes(b"\xff\xfe\x00lna_core\x81\n")
    code, lines = check(main_runner, config, spec)
    assert code == 1 and "sp/tt: cannot read cells.spice: " in lines[-1]


@pytest.mark.parametrize("text", ["", "* The cells of bench sp\n" + BIAS], ids=["empty", "no_core"])
def test_drawn_block_missing(text, tree, main_runner):
    config, spec = tree
    (spec / "sp/tt/cells.spice").write_text(text)
    code, lines = check(main_runner, config, spec)
    assert code == 1 and lines[-1].endswith("first: sp/tt: no .subckt lna_core")


def test_header_of_another_block(tree, main_runner):
    config, spec = tree
    (spec / "sp/tt/cells.spice").write_text(cells(EXTRACTED_CORE.replace("* lna_core", "* core")))
    code, lines = check(main_runner, config, spec)
    assert code == 1 and lines[-1].endswith(
        "sp/tt: lna_core has no extraction header before its .subckt (found '* core, extracted by Magic')")


def test_library_layout_key(tree, main_runner):
    """A layout key in [library] draws every library cell; bias_gm is still a schematic here."""
    config, spec = tree
    (spec.parent / config).write_text(CONFIG.replace("[library]", '[library]\nlayout = "gds/{cell}.gds"'))
    code, lines = check(main_runner, config, spec)
    assert code == 1
    assert "sp: 1 run folder, extracted: lna_core in 1, bias_gm in 0" in lines
    assert lines[-1] == ("Error: 4 failures in 4 run folders; first: model/tt: "
                         "bias_gm is its schematic (header '* bias_gm')")


def test_own_extraction(tree, main_runner):
    """A cell with an extracted key is the project's netlist, and Magic's header is then wrong."""
    config, spec = tree
    (spec.parent / config).write_text(CONFIG + 'extracted = "build/layout/lna_core.spice"\n')
    code, lines = check(main_runner, config, spec)
    assert code == 1 and lines[-1].endswith(
        "lna_core has no extraction header before its .subckt (found '* lna_core, extracted by Magic')")
    own = EXTRACTED_CORE.replace("by Magic\n", "by the project\n* lna_core\n")
    for run in RUNS:
        (spec / run / "cells.spice").write_text(cells(own, run.split("/")[0]))
    code, lines = check(main_runner, config, spec)
    assert code == 0 and lines[-1] == "netlists: 4 run folders of 3 benches, each with lna_core extracted"


def test_empty_tree(tree, main_runner):
    config, spec = tree
    empty = spec.parent / "empty"
    empty.mkdir()
    code, lines = check(main_runner, config, empty)
    assert code == 1 and lines == [f"Error: {empty} holds no run folder"]
    code, lines = check(main_runner, config, spec.parent / "none")
    assert code == 1 and lines[-1].startswith("Error: no spec folder ")


def test_bench_without_runs(tree, main_runner):
    config, spec = tree
    (spec / "noise").mkdir()
    code, lines = check(main_runner, config, spec)
    assert code == 1 and lines[-1].endswith("first: noise: no run folder")


@pytest.mark.parametrize("config, message", [
    ("[library]\ncells = [\n", "cannot read the configuration config.toml: "),
    ('include = "none.toml"\n', "cannot read the configuration none.toml: "),
    ('include = "limits.toml"\n[library]\ncells = ["lna_core"]\n',
     "config.toml gives no block a layout key, so nothing is drawn to check"),
], ids=["garbled", "missing_include", "no_layout"])
def test_configuration_refused(config, message, tree, main_runner):
    path, spec = tree
    (spec.parent / path).write_text(config)
    code, lines = check(main_runner, path, spec)
    assert code == 1 and lines[-1].startswith("Error: " + message)


def test_command_form(tree):
    """As make check calls it, with a usage error first."""
    config, spec = tree
    cmd = [sys.executable, str(MEAS / "netlists.py")]
    good = subprocess.run(cmd + [config, str(spec)], capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stdout
    print(good.stdout.splitlines()[-1])
    bad = subprocess.run(cmd + [config], capture_output=True, text=True, timeout=60)
    assert bad.returncode == 1 and bad.stdout.startswith("Error: command line: "), bad.stdout
