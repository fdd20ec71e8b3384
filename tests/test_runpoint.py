"""meas/runpoint.py on small limits and configuration files written for each test.

The limits file lists tt, then ss twice (ss_cold first, so ss_cold is the configuration corner of
ss), then ff_hot. The configuration gives the core no layout key unless a test adds one.
"""

import subprocess
import sys

import pytest

from conftest import MEAS
import runpoint

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
"""

CONFIG = """
include = "limits.toml"
[library]
cells = ["lna_core", "bias_gm"]
schematic = "circuits/{cell}.sp"
"""

DRAWN_CORE = """
[[cell]]
name = "lna_core"
layout = "layout/lna_core.gds"
"""

DRAWN_OTHER = """
[[cell]]
name = "bias_gm"
layout = "layout/bias_gm.gds"
"""


@pytest.fixture
def files(tmp_path):
    """Write limits.toml and config.toml (config text from the test) and return their paths."""
    def write(config=CONFIG, limits=LIMITS):
        (tmp_path / "limits.toml").write_text(limits)
        (tmp_path / "config.toml").write_text(config)
        return str(tmp_path / "limits.toml"), str(tmp_path / "config.toml")
    return write


def run(capsys, paths, corner="tt", temp="", vdd="", extracted="0"):
    """Exit code and the printed line of runpoint.main."""
    code = runpoint.main([*paths, "lna_core", corner, temp, vdd, extracted])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1, lines
    return code, lines[0]


@pytest.mark.parametrize("corner, temp, vdd, expected", [
    ("tt", "", "", "ok tt 27 1.8 "),
    ("ss", "", "", "ok ss_cold -40 1.62 "),
    ("ff", "", "", "ok ff_hot 85 1.98 "),
    ("ss", "85", "", "ok ss_cold 85 1.62 "),
    ("tt", "-55", "2.2", "ok tt -55 2.2 "),
    ("tt", "150", "1.0", "ok tt 150 1 "),
    ("tt", "+1e1", ".9e0", None),
    ("tt", " 5 ", "1.70", "ok tt 5 1.7 "),
])
def test_accepted(corner, temp, vdd, expected, files, capsys):
    """Blank TEMP and VDD take the configuration corner's; numbers are printed with %g."""
    code, line = run(capsys, files(), corner, temp, vdd)
    if expected is None:
        assert code == 1 and line == ("error VDD=.9e0 is out of range; "
                                      "VDD takes volts from 1.0 to 2.2")
    else:
        assert code == 0 and line == expected


@pytest.mark.parametrize("corner, temp, vdd, extracted, message", [
    ("xx", "", "", "0", "CORNER=xx is no process corner of {limits}; "
                        "CORNER takes one of: tt ss ff"),
    ("ss_cold", "", "", "0", "CORNER=ss_cold is no process corner of {limits}; "
                             "CORNER takes one of: tt ss ff"),
    ("tt", "warm", "", "0", "TEMP=warm is not a number; TEMP takes degrees C from -55 to 150"),
    ("tt", "nan", "", "0", "TEMP=nan is not a number; TEMP takes degrees C from -55 to 150"),
    ("tt", "-56", "", "0", "TEMP=-56 is out of range; TEMP takes degrees C from -55 to 150"),
    ("tt", "151", "", "0", "TEMP=151 is out of range; TEMP takes degrees C from -55 to 150"),
    ("tt", "", "1.8V", "0", "VDD=1.8V is not a number; VDD takes volts from 1.0 to 2.2"),
    ("tt", "", "inf", "0", "VDD=inf is not a number; VDD takes volts from 1.0 to 2.2"),
    ("tt", "", "0.99", "0", "VDD=0.99 is out of range; VDD takes volts from 1.0 to 2.2"),
    ("tt", "", "2.21", "0", "VDD=2.21 is out of range; VDD takes volts from 1.0 to 2.2"),
    ("tt", "", "", "2", "EXTRACTED=2 is not 0 or 1 (0: schematics, 1: the drawn cells extracted)"),
    ("tt", "", "", "", "EXTRACTED= is not 0 or 1 (0: schematics, 1: the drawn cells extracted)"),
    ("tt", "", "", "on", "EXTRACTED=on is not 0 or 1 (0: schematics, 1: the drawn cells extracted)"),
])
def test_refused(corner, temp, vdd, extracted, message, files, capsys):
    limits, config = files()
    code, line = run(capsys, (limits, config), corner, temp, vdd, extracted)
    assert code == 1 and line == "error " + message.format(limits=limits)


def test_extracted_without_layout_is_refused(files, capsys):
    """A layout key on another cell does not make the core drawn."""
    limits, config = files(CONFIG + DRAWN_OTHER)
    code, line = run(capsys, (limits, config), extracted="1")
    assert code == 1 and line == (
        f"error EXTRACTED=1: the cell lna_core is not drawn yet ({config} gives it no layout key), "
        "so it has no extracted netlist; nothing was simulated. Use EXTRACTED=0 for its schematic")


@pytest.mark.parametrize("config", [
    CONFIG + DRAWN_CORE,
    CONFIG.replace('schematic = ', 'layout = "layout/{cell}.gds"\nschematic = '),
], ids=["cell_key", "library_key"])
def test_extracted_with_layout(config, files, capsys):
    code, line = run(capsys, files(config), "ss", extracted="1")
    assert code == 0 and line == "ok ss_cold -40 1.62 _extracted"


def test_unreadable_files_are_refused(files, tmp_path, capsys):
    limits, config = files()
    code, line = run(capsys, (str(tmp_path / "none.toml"), config))
    assert code == 1 and line.startswith("error cannot read the corners: ") and "none.toml" in line
    (tmp_path / "config.toml").write_text("cells = [\n")
    code, line = run(capsys, (limits, config))
    assert code == 1 and line.startswith("error cannot read the corners: ")


def test_no_process_corner_is_refused(files, capsys):
    limits, config = files(limits='kind = "models"\n')
    code, line = run(capsys, (limits, config))
    assert code == 1 and line == f"error {limits} lists no [[corner]] with a process"


def test_command_form(files):
    """As the Makefile calls it: python3 meas/runpoint.py with seven arguments, TEMP negative."""
    limits, config = files()
    cmd = [sys.executable, str(MEAS / "runpoint.py"), limits, config, "lna_core"]
    good = subprocess.run(cmd + ["ss", "-40", "", "0"], capture_output=True, text=True, timeout=30)
    assert good.returncode == 0 and good.stdout == "ok ss_cold -40 1.62 \n", good.stdout
    print(f"runpoint.py ss -40: {good.stdout.strip()}")
    bad = subprocess.run(cmd + ["xx"], capture_output=True, text=True, timeout=30)
    assert bad.returncode == 1 and bad.stdout.startswith("error usage:"), bad.stdout
