#!/usr/bin/env python3
"""Corner list and figure table for the crossings run of `make crossings`."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NEAR = 0.10  # a figure within this share of a limit is flagged
FIGURES = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")


class CrossingError(Exception):
    pass


def configuration(path):
    """A configuration with its includes, the included tables' lists first."""
    path = ROOT / path if not Path(path).is_absolute() else Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    table = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": []}
    if "include" in table:
        inner = configuration(table["include"])
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += table.get(key, [])
    return merged


def crossing_corners(path):
    names = [corner["name"] for corner in configuration(path)["corner"] if corner["name"].startswith("x_")]
    if not names:
        raise CrossingError(f"{path} names no crossing corner (x_...)")
    return names


def number(text, where):
    """A printed figure, or the range 'low..high' of a name printed more than once in a run."""
    try:
        if ".." in text:
            low, high = (float(part) for part in text.split(".."))
            return (low, high)
        return float(text)
    except ValueError:
        raise CrossingError(f"{where}={text}, not a number") from None


def read_log(path):
    """Figures by corner and name from the lines 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURES.match(line.strip())
        if not match:
            continue
        bench, corner, pairs = match.groups()
        for pair in pairs.split(", "):
            name, _, value = pair.partition("=")
            figures.setdefault(corner, {})[f"{bench}.{name}"] = number(value, f"{path}: {bench} at {corner} printed {name}")
    if not figures:
        raise CrossingError(f"{path} holds no figures")
    return figures


def margin(value, row):
    """Distance to the nearer limit as a share of that limit; negative where the limit is missed."""
    shares = []
    if "min" in row:
        shares.append((value - row["min"]) / abs(row["min"]) if row["min"] else value - row["min"])
    if "max" in row:
        shares.append((row["max"] - value) / abs(row["max"]) if row["max"] else row["max"] - value)
    return min(shares)


def table(log, config, command):
    figures = read_log(log)
    merged = configuration(config)
    rows = [row for row in merged["spec"] if "corners" not in row and "samples" not in row]
    corners = [corner["name"] for corner in merged["corner"] if corner["name"].startswith("x_")]
    missing = [corner for corner in corners if corner not in figures]
    names = sorted({name for values in figures.values() for name in values})

    lines = ["# Crossings", "",
             "The shortest benches ran once at every crossing of process, supply and temperature, and at the "
             "two cases of passives against transistors, with every leaf of the channel extracted. Passives are high at 0 C and low at 70 C except in the two `rc` cases. "
             f"The table is written by tools/crossings.py from the run of `{command}`.", "",
             "The corners fs_hot and ss_hot of signoff/pyro.toml repeat the crossings of the first cut's lowest and "
             "highest transimpedance (2.506 MOhm at fs, 1.98 V, 70 C and 5.06 MOhm at ss, 1.62 V, 70 C), and "
             "sf_cold the crossing with the least room above the cells' follower sources (top_margin_mv).", "",
             f"A mark `*` is a figure within {NEAR:.0%} of a limit of signoff/pyro.toml, and `!` a figure past it.", ""]
    near = []
    for bench in sorted({name.split(".")[0] for name in names}):
        columns = [name for name in names if name.startswith(bench + ".")]
        lines += [f"## {bench}", "", "| corner | " + " | ".join(name.split(".", 1)[1] for name in columns) + " |",
                  "|---" * (len(columns) + 1) + "|"]
        for corner in corners:
            cells = []
            for name in columns:
                value = figures.get(corner, {}).get(name)
                if value is None:
                    cells.append("none")
                    near.append(f"{corner}: {name} has no figure")
                    continue
                if isinstance(value, tuple):
                    cells.append(f"{value[0]:.4g} to {value[1]:.4g}")
                    continue
                if not math.isfinite(value):
                    cells.append(f"{value}!")
                    near.append(f"{corner}: {name} is {value}")
                    continue
                mark = ""
                for row in rows:
                    if row["figure"] == name and not row.get("stretch"):
                        share = margin(value, row)
                        if share < NEAR:
                            mark = "!" if share < 0 else "*"
                            near.append(f"{corner}: {row['name']} {value:.4g} "
                                        f"({'past' if share < 0 else f'within {NEAR:.0%} of'} its limit)")
                cells.append(f"{value:.4g}{mark}")
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["## Near or past a limit", ""]
    lines += [f"- {entry}" for entry in near] or ["- none"]
    if missing:
        lines += ["", "## Corners with no figures", ""] + [f"- {corner}" for corner in missing]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("corners", help="the crossing corners of a configuration, with commas")
    listing.add_argument("config")
    writing = commands.add_parser("table", help="markdown table of a crossings run")
    writing.add_argument("log", help="what signoff sim printed")
    writing.add_argument("config", help="configuration whose rows flag the figures")
    writing.add_argument("--command", required=True, help="the command that made the run")
    options = parser.parse_args(arguments)
    try:
        if options.command == "corners":
            print(",".join(crossing_corners(options.config)))
        else:
            sys.stdout.write(table(options.log, options.config, options.command))
    except (CrossingError, tomllib.TOMLDecodeError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
