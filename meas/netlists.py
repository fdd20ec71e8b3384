"""Extracted netlists of a sign-off run."""

import os
import sys
import tomllib
from pathlib import Path

from wrdata import ArgParser, MeasError, run_cli

NETLIST = "cells.spice"
EXTRACTED = ", extracted by {}"   # Magic, or the project where the cell names its own extraction


def count(n, noun, plural=None):
    """n and the noun, plural unless n is 1."""
    return f"{n} {noun if n == 1 else plural or noun + 's'}"


def read_toml(path, seen=()):
    """The configuration with its included files, as one list of tables."""
    path = Path(os.path.expandvars(str(path)))
    if path.resolve() in seen:
        raise MeasError(f"{path} includes itself")
    try:
        with open(path, "rb") as f:
            table = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise MeasError(f"cannot read the configuration {path}: {exc}") from None

    # Follow includes from the project's root, as signoff does
    tables = [table]
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += read_toml(name, (*seen, path.resolve()))
    return tables


def drawn_blocks(config):
    """{block: extractor} of the blocks that have a layout key, in the configuration's order.

    The extractor is "Magic", or "the project" for a cell with an extracted key (its own netlist).
    """
    blocks = {}
    for table in read_toml(config):
        library = table.get("library", {})
        if "layout" in library:
            for name in library.get("cells", []):
                blocks.setdefault(name, "the project" if "extracted" in library else "Magic")
        for cell in table.get("cell", []):
            if "layout" in cell:
                blocks[cell["name"]] = "the project" if "extracted" in cell else "Magic"
    if not blocks:
        raise MeasError(f"{config} gives no block a layout key, so nothing is drawn to check")
    return blocks


def run_folders(spec):
    """{bench: [run folders]}; signoff writes each run to spec/BENCH/POINT."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MeasError(f"no spec folder {spec} (has signoff run?)")
    runs = {bench.name: sorted(p for p in bench.iterdir() if p.is_dir())
            for bench in sorted(spec.iterdir()) if bench.is_dir()}
    if not any(runs.values()):
        raise MeasError(f"{spec} holds no run folder")
    return runs


def extracted_in(netlist, blocks):
    """(blocks extracted, problems) of one run's cells.spice; blocks as drawn_blocks gives them.

    ngspice keeps the first definition of a subcircuit, so the first .subckt of each block must
    follow the extraction's header line. The header is read among the comment lines just before the
    .subckt: signoff puts the file's own title "* NAME" between them when the cell names its own
    extraction.
    """
    if not netlist.is_file():
        return [], [f"no {NETLIST}"]
    try:
        lines = [line.strip() for line in netlist.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        return [], [f"cannot read {NETLIST}: {exc}"]
    found, problems = [], []
    for block in blocks:
        comments = None
        for k, line in enumerate(lines):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == block.lower():
                first = k
                while first > 0 and lines[first - 1].startswith("*"):
                    first -= 1
                comments = lines[first:k]
                break
        if comments is None:
            problems.append(f"no .subckt {block}")
            continue
        lowered = {line.lower() for line in comments}
        if f"* {block}{EXTRACTED.format(blocks[block])}".lower() in lowered:
            found.append(block)
        elif f"* {block}".lower() in lowered:
            problems.append(f"{block} is its schematic (header '* {block}')")
        else:
            last = comments[-1] if comments else ""
            problems.append(f"{block} has no extraction header before its .subckt (found '{last}')")
    return found, problems


def measure(argv=None):
    """Check every run folder and print a line a bench; no figures."""
    parser = ArgParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="the sign-off configuration (signoff/verlna.toml)")
    parser.add_argument("spec", help="the run's spec folder (build/signoff/verlna/spec)")
    args = parser.parse_args(argv)
    blocks = drawn_blocks(args.config)
    runs = run_folders(args.spec)

    # Check each bench's runs
    failures, total = [], 0
    for bench, folders in runs.items():
        counts = dict.fromkeys(blocks, 0)
        if not folders:
            failures.append(f"{bench}: no run folder")
        for folder in folders:
            found, problems = extracted_in(folder / NETLIST, blocks)
            for block in found:
                counts[block] += 1
            failures += [f"{bench}/{folder.name}: {problem}" for problem in problems]
        total += len(folders)
        extracted = ", ".join(f"{block} in {n}" for block, n in counts.items())
        print(f"{bench}: {count(len(folders), 'run folder')}, extracted: {extracted}", flush=True)

    # Report every failure, then fail on them
    for failure in failures:
        print(f"  {failure}")
    if failures:
        raise MeasError(f"{count(len(failures), 'failure')} in {count(total, 'run folder')}; "
                        f"first: {failures[0]}")
    benches = count(len(runs), "bench", "benches")
    print(f"netlists: {count(total, 'run folder')} of {benches}, each with {', '.join(blocks)} extracted")
    return {}


def main(argv=None):
    """Exit code 0 when every run used the extractions, or 1 after an 'Error:' line."""
    return run_cli(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
