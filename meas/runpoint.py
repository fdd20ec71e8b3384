"""Run point of a bench target: CORNER, TEMP, VDD and EXTRACTED checked against the configuration.

Prints "ok CORNER_NAME TEMP VDD SUFFIX" or "error MESSAGE" on one line. Each process takes the
first [[corner]] of the limits file that names it (its configuration corner), whose temp and vdd are
the defaults. SUFFIX is "_extracted" for EXTRACTED=1 and empty otherwise. Needs only Python 3.11 or
later (tomllib), so the Makefile can call it before the venv exists.

Command line: python3 meas/runpoint.py LIMITS CONFIG CORE CORNER TEMP VDD EXTRACTED
"""

import math
import re
import sys
import tomllib

NUMBER = re.compile(r"^[+-]?([0-9]+([.][0-9]*)?|[.][0-9]+)([eE][+-]?[0-9]+)?$")
TEMP_RANGE = (-55.0, 150.0, "degrees C from -55 to 150")
VDD_RANGE = (1.0, 2.2, "volts from 1.0 to 2.2")


class Refused(Exception):
    """A run point that the configuration does not allow; its text follows 'error '."""


def load_tables(limits, config):
    """The limits file's [[corner]] list and the configuration as a dict."""
    try:
        with open(limits, "rb") as f:
            corners = tomllib.load(f).get("corner", [])
        with open(config, "rb") as f:
            cfg = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise Refused("cannot read the corners: " + str(exc)) from None
    return corners, cfg


def configuration_corners(corners, limits):
    """{process: first corner of that process}, in the order of the limits file."""
    first = {}
    for corner in corners:
        first.setdefault(corner.get("process"), corner)
    if not any(first):
        raise Refused(limits + " lists no [[corner]] with a process")
    return first


def point_value(name, text, default, low, high, accepts):
    """text as a number within [low, high], or default when text is blank."""
    if text.strip() == "":
        return float(default)
    if not NUMBER.match(text.strip()):
        raise Refused(f"{name}={text} is not a number; {name} takes {accepts}")
    value = float(text)
    if not (math.isfinite(value) and low <= value <= high):
        raise Refused(f"{name}={text} is out of range; {name} takes {accepts}")
    return value


def netlist_suffix(cfg, config, core, extracted):
    """'' for the schematics, '_extracted' for the drawn cells; the cell named (CORE in the Makefile)
    needs a layout key."""
    if extracted not in ("0", "1"):
        raise Refused(f"EXTRACTED={extracted} is not 0 or 1 (0: schematics, 1: the drawn cells "
                      "extracted)")
    if extracted == "0":
        return ""
    layout = cfg.get("library", {}).get("layout", "")
    for cell in cfg.get("cell", []):
        if cell.get("name") == core and "layout" in cell:
            layout = cell["layout"]
    if not layout:
        raise Refused(f"EXTRACTED=1: the cell {core} is not drawn yet ({config} gives it no "
                      "layout key), so it has no extracted netlist; nothing was simulated. "
                      "Use EXTRACTED=0 for its schematic")
    return "_extracted"


def run_point(limits, config, core, corner, temp, vdd, extracted):
    """(configuration corner name, TEMP in C, VDD in V, netlist suffix)."""
    corners, cfg = load_tables(limits, config)
    first = configuration_corners(corners, limits)
    if corner not in first:
        processes = " ".join(p for p in first if p)
        raise Refused(f"CORNER={corner} is no process corner of {limits}; CORNER takes one of: "
                      f"{processes}")
    point = first[corner]
    t = point_value("TEMP", temp, point["temp"], *TEMP_RANGE)
    v = point_value("VDD", vdd, point["vdd"], *VDD_RANGE)
    suffix = netlist_suffix(cfg, config, core, extracted)
    return point["name"], t, v, suffix


def main(argv=None):
    """Print the ok or error line; exit code 0 for ok, 1 for error."""
    args = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(args) != 7:
            raise Refused("usage: runpoint.py LIMITS CONFIG CORE CORNER TEMP VDD EXTRACTED")
        name, temp, vdd, suffix = run_point(*args)
    except Refused as exc:
        print("error " + str(exc).replace("\n", " "))
        return 1
    print("ok %s %g %g %s" % (name, temp, vdd, suffix))
    return 0


if __name__ == "__main__":
    sys.exit(main())
