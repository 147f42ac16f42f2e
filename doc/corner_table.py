"""Rewrites the corner tables of doc/datasheet.md from the values.csv of one or more signoff runs.

    python3 doc/corner_table.py --run extracted=build/signoff/errtank "--label extracted=CI sign-off on COMMIT"
                                [--run schematic=FOLDER --label "schematic=..."] [--datasheet doc/datasheet.md]
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- corner table begin -->"
END = "<!-- corner table end -->"
HEADER = ["row", "where", "value", "unit"]


# CONFIGURATION

def read_config(path, seen=()):
    """(corners, spec rows) of a configuration and the files it includes, included ones first."""
    if path in seen:
        raise SystemExit(f"{path}: included twice")
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{path}: {error}") from None
    corners, rows = [], []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(ROOT / name, (*seen, path))
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += config.get("spec", [])
    return corners, rows


# RUNS

def read_values(folder, corners):
    """{(row, corner): [(value, unit)]} from a run's values.csv."""
    path = folder if folder.is_file() else folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; the run left no values")
    with path.open(newline="") as table:
        lines = list(csv.reader(table))
    if not lines or lines[0][:4] != HEADER:
        raise SystemExit(f"{path}: header {lines[0] if lines else 'missing'}, expected {','.join(HEADER)},...")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(lines[0]):
            raise SystemExit(f"{path}, line {number}: {len(line)} fields, expected {len(lines[0])}")
        row, where, text, unit = line[:4]
        corner = where.split()[0] if where.split() else ""
        if corner not in corners:
            raise SystemExit(f"{path}, line {number}: '{where}' names no corner of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise SystemExit(f"{path}, line {number}: '{text}' is not a number") from None
        values.setdefault((row, corner), []).append((value, unit))
    return path, values


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec or "max" in spec:
        text = f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"
    else:
        return "none"
    return text + " (stretch)" if spec.get("stretch") else text


def worst_text(spec, values):
    """The lowest figure for a lower limit, the highest for an upper one, else the range."""
    if not values:
        return "not run"
    odd = [value for value in values if not math.isfinite(value)]
    if odd:
        return f"{odd[0]:g}"
    if ("min" in spec) != ("max" in spec):
        return f"{min(values) if 'min' in spec else max(values):.5g}"
    if min(values) == max(values):
        return f"{values[0]:.5g}"
    return f"{min(values):.5g} to {max(values):.5g}"


# TABLES

def tables(corners, rows, runs):
    groups = {}
    for spec in rows:
        groups.setdefault(spec["figure"].split(".")[0], []).append(spec)
    out = []
    for bench, specs in groups.items():
        out += [f"### {bench} bench", "",
                "| row | run | " + " | ".join(corners) + " | limit | unit |",
                "|---|---|" + "---|" * len(corners) + "---|---|"]
        for spec in specs:
            name = f"{spec.get('about', spec['name'])} (`{spec['name']}`)"
            if "corners" in spec:
                name += f", held at {' and '.join(spec['corners'])} only"
            for index, (run, (path, values)) in enumerate(runs.items()):
                found = [values.get((spec["name"], corner), []) for corner in corners]
                for points in found:
                    for _, unit in points:
                        if unit != spec.get("unit", ""):
                            raise SystemExit(f"{path}: {spec['name']} in '{unit}', the configuration says "
                                             f"'{spec.get('unit', '')}'")
                cells = [worst_text(spec, [value for value, _ in points]) for points in found]
                first = index == 0
                out.append(f"| {name if first else ''} | {run} | " + " | ".join(cells)
                           + f" | {limit_text(spec) if first else ''} | {spec.get('unit', '') if first else ''} |")
        out.append("")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.strip().split("\n")[0])
    parser.add_argument("--run", action="append", required=True, metavar="NAME=FOLDER",
                        help="a signoff run folder (or its values.csv) under a short name")
    parser.add_argument("--label", action="append", required=True, metavar="NAME=WORDS",
                        help="what made the run, for example the commit and the command")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "errtank.toml")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    # "--label NAME=WORDS" quoted whole is the option and its value.
    argv = []
    for word in sys.argv[1:]:
        option, space, rest = word.partition(" ")
        argv += [option, rest] if space and option in ("--run", "--label") else [word]
    arguments = parser.parse_args(argv)

    pairs = {}
    for option, entries in (("--run", arguments.run), ("--label", arguments.label)):
        for entry in entries:
            name, equals, text = entry.partition("=")
            if not equals or not name or not text or (option, name) in pairs:
                raise SystemExit(f"{option} {entry}: expected NAME=..., each name once")
            pairs[option, name] = text
    names = [name for option, name in pairs if option == "--run"]
    if sorted(names) != sorted(name for option, name in pairs if option == "--label"):
        raise SystemExit("every --run needs a --label of the same name, and every --label a --run")

    corners, rows = read_config(arguments.config)
    if len(set(corners)) != len(corners) or len({spec["name"] for spec in rows}) != len(rows):
        raise SystemExit(f"{arguments.config}: a corner or a row is named twice")
    runs = {name: read_values(Path(pairs["--run", name]), corners) for name in names}
    known = {spec["name"] for spec in rows}
    for name, (path, values) in runs.items():
        strange = sorted({row for row, _ in values} - known)
        if strange:
            raise SystemExit(f"{path}: rows that {arguments.config.name} does not hold: {', '.join(strange)}")

    # SECTION TEXT
    text = [BEGIN, "", "Written by `doc/corner_table.py` from these runs:", ""]
    text += [f"- {name}: {pairs['--label', name]} (`{pairs['--run', name]}`)" for name in names]
    text += ["", "Each cell gives the worst figure at that corner over bands, tune points and mismatch samples: "
             "the lowest for a row with a lower limit, the highest for a row with an upper limit, and the range "
             "for a row with both limits or none. A corner at which the run has no figure reads \"not run\".", ""]
    text += tables(corners, rows, runs)
    text.append(END)

    # REWRITE BETWEEN THE MARKERS
    if not arguments.datasheet.is_file():
        raise SystemExit(f"{arguments.datasheet}: no such file")
    lines = arguments.datasheet.read_text().split("\n")
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise SystemExit(f"{arguments.datasheet}: expected one '{BEGIN}' line followed by one '{END}' line")
    lines[begins[0]:ends[0] + 1] = text
    arguments.datasheet.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
