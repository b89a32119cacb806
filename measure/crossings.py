# Crossing run page

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class PageError(ValueError):
    """A configuration or sign-off table that the page can't be built from."""


def read_config(path):
    """Corners and rows of a crossing configuration, in file order."""
    path = Path(path)
    if not path.is_file():
        raise PageError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PageError(f"{path}: {error}") from error
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise PageError(f"{path}: needs corners and rows")
    for row in rows:
        if "." not in row.get("figure", ""):
            raise PageError(f"{path}: row {row.get('name')} has no BENCH.FIGURE")
    return corners, rows


def read_table(path):
    """The rows of a sign-off spec/table.md, keyed by their description."""
    path = Path(path)
    if not path.is_file():
        raise PageError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise PageError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = {"Row", "Limit", "Worst", "Where", "Status"}
    if not needed <= set(header):
        raise PageError(f"{path}: the table lacks {sorted(needed - set(header))}")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise PageError(f"{path}: unreadable line {line!r}")
        entry = dict(zip(header, cells))
        table[entry["Row"]] = entry
    return table


def read_values(path):
    """The figures of a sign-off spec/values.csv, as {row: {where: value}}."""
    path = Path(path)
    if not path.is_file():
        raise PageError(f"{path}: no such value list")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PageError(f"{path}: needs the columns row, where and value")
        for entry in reader:
            values.setdefault(entry["row"], {})[entry["where"]] = entry["value"]
    return values


def split_where(where, corner_names):
    """A place as (corner, settings), for example ('slow_cold', 'vout=0.6')."""
    corner, _, settings = where.partition(" ")
    if corner not in corner_names:
        raise PageError(f"the place {where!r} names no corner of the configuration")
    return corner, settings.strip()


def corner_line(corner):
    passives = corner.get("res", "typical")
    vddh = corner.get("params", {}).get("vddh", "")
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {vddh} | {corner['temp']} | {passives} |"


def build(config_path, run_folders, command):
    """The page's Markdown text."""
    corners, rows = read_config(config_path)
    names = [corner["name"] for corner in corners]
    table = {}
    values = {}
    for folder in run_folders:
        table.update(read_table(Path(folder) / "table.md"))
        values.update(read_values(Path(folder) / "values.csv"))

    # Check that every row was run
    missing = [row["name"] for row in rows if row["about"] not in table]
    if missing:
        raise PageError(f"the sign-off tables lack the rows {', '.join(missing)}")

    # Group the rows by bench
    benches = {}
    for row in rows:
        benches.setdefault(row["figure"].split(".")[0], []).append(row)

    lines = [
        "# Crossings of the specification's ranges",
        "",
        "This page is written by `measure/crossings.py` from the sign-off tables of the crossing run, so",
        "edit the configuration or the benches, not the page. Every figure comes from the kit's models,",
        "with the extracted netlist of the drawn output array in every bench that holds it and the",
        "schematic netlists of the other blocks, simulated by `signoff sim` as CI simulates them. The crossing",
        "corners pair each process with the other end of a passive, temperature or supply range than the",
        "locked corners do, and each block's shortest bench runs once at every crossing.",
        "",
        "You can make the page again with `make crossings`, which ran these commands:",
        "",
        "```",
        *command,
        "```",
        "",
        "The limits are the rows of `signoff/crossings/led_driver_crossings.toml`. A printed row has no",
        "limit, or holds a figure to a budget that the architecture gives at the typical corner, and gates",
        "nothing.",
        "The status is the sign-off's verdict over every crossing of the row, and Worst names the",
        "crossing where the row came closest to its limit or missed it.",
        "",
        "## Corners",
        "",
        "| Corner | Process | VDD (V) | VDDH (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|---|",
        *(corner_line(corner) for corner in corners),
        "",
    ]

    # List what was missed
    missed = [row for row in rows if "missed" in table[row["about"]]["Status"]
              or not table[row["about"]]["Status"].startswith(("met", "measured"))]
    lines += ["## Rows not met", ""]
    if missed:
        lines += ["| Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|"]
        for row in missed:
            entry = table[row["about"]]
            unit = f" {row['unit']}" if row.get("unit") else ""
            lines.append(f"| {row['about']} | {entry['Limit']}{unit} | {entry['Worst']}{unit} | {entry['Where']} "
                         f"| {entry['Status']} |")
    else:
        lines.append("Every row was met or printed.")
    lines.append("")

    # Tabulate each bench
    for bench, bench_rows in benches.items():
        lines += [f"## {bench}", "", "| Figure | Unit | " + " | ".join(names) + " | Limit | Worst at | Status |",
                  "|---|---|" + "---|" * len(names) + "---|---|---|"]
        for row in bench_rows:
            entry = table[row["about"]]
            settings = {}
            for where, value in values.get(row["name"], {}).items():
                corner, setting = split_where(where, names)
                settings.setdefault(setting, {})[corner] = value
            if not settings:
                settings = {"": {}}
            for setting, by_corner in settings.items():
                label = f"{row['about']}, {setting}" if setting else row["about"]
                cells = [by_corner.get(name, "") for name in names]
                lines.append(f"| {label} | {row.get('unit', '')} | " + " | ".join(cells)
                             + f" | {entry['Limit']} | {entry['Where']} | {entry['Status']} |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Page of the crossing runs from the sign-off tables")
    parser.add_argument("config")
    parser.add_argument("runs", nargs="+", help="folders that hold a table.md and a values.csv")
    parser.add_argument("--command", action="append", default=[], help="a command of the run, in order")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    print(f"reading {arguments.config} and {len(arguments.runs)} sign-off tables", flush=True)
    try:
        page = build(arguments.config, arguments.runs, arguments.command)
    except PageError as error:
        print(f"crossing page failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(page)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
