# Code sweep page

import argparse
import csv
import sys
from pathlib import Path

EYE_ROW = "eye_300"
ERROR_ROW = "function"


class SweepError(ValueError):
    """A sweep result that the page can't be built from."""


def parse_where(where):
    """Corner and swept codes of a run, from a place such as 'slow dly_code=3.0 pe_code=13.0'."""
    parts = where.split()
    if not parts:
        raise SweepError("a run with no place")
    codes = {}
    for part in parts[1:]:
        if "=" not in part:
            raise SweepError(f"unreadable place {where!r}")
        name, text = part.split("=", 1)
        try:
            codes[name] = int(round(float(text)))
        except ValueError as error:
            raise SweepError(f"unreadable code in {where!r}") from error
    return parts[0], codes


def read_runs(path, defaults):
    """Eye and bit errors of every run in a sign-off spec/values.csv, keyed by corner, DLY and PE."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such value list")
    runs = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SweepError(f"{path}: not a sign-off value list")
        for line in reader:
            if line["row"] not in (EYE_ROW, ERROR_ROW):
                continue
            corner, codes = parse_where(line["where"])
            key = (corner, codes.get("dly_code", defaults["dly_code"]), codes.get("pe_code", defaults["pe_code"]))
            try:
                value = float(line["value"])
            except ValueError as error:
                raise SweepError(f"{path}: unreadable value {line['value']!r}") from error
            runs.setdefault(key, {})[line["row"]] = value
    incomplete = [key for key, figures in runs.items() if set(figures) != {EYE_ROW, ERROR_ROW}]
    if not runs or incomplete:
        raise SweepError(f"{path}: runs without both an eye and a bit count: {incomplete or 'none at all'}")
    return runs


def best(runs, corner):
    """The run with the widest eye and no wrong bit at a corner, as (DLY, PE, eye)."""
    candidates = [(figures[EYE_ROW], key[1], key[2]) for key, figures in runs.items()
                  if key[0] == corner and figures[ERROR_ROW] == 0]
    if not candidates:
        raise SweepError(f"no run without wrong bits at {corner}")
    eye, delay, emphasis = max(candidates)
    return delay, emphasis, eye


def cell(figures):
    """An eye with its wrong bits, if any."""
    text = f"{figures[EYE_ROW]:.1f}%"
    if figures[ERROR_ROW]:
        text += f" ({int(figures[ERROR_ROW])} bits wrong)"
    return text


def table(runs, corners, column, fixed, title):
    """A markdown table of eyes against one code, one column a corner."""
    index = 1 if column == "DLY" else 2
    values = sorted({key[index] for key in runs if key[0] in corners})
    lines = [f"| {column} | " + " | ".join(f"{corner} ({fixed[corner]})" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for code in values:
        row = [f"| {code} "]
        for corner in corners:
            match = [figures for key, figures in runs.items() if key[0] == corner and key[index] == code]
            row.append(f"| {cell(match[0])} " if match else "| ")
        lines.append("".join(row) + "|")
    return [f"## {title}", ""] + lines + [""]


def page(delay_runs, emphasis_runs, commands, view, target):
    """The sweep page: the delay codes at the nominal pre-emphasis code, then the pre-emphasis codes."""
    corners = sorted({key[0] for key in delay_runs}, key=lambda name: (name != "slow", name))
    lines = [
        "# Pre-emphasis and delay codes at the slow and fast corners",
        "",
        "This page is written by `measure/code_sweep.py` from the sign-off tables of the runs below, so",
        "make it again rather than edit it. It shows which pre-emphasis (PE) and window delay (DLY)",
        f"codes give the widest 300 Mb/s eye at each corner, with the main code at 12, {view}.",
        f"A pair is wanted that gives at least {target:g}% at each corner, a margin over the",
        "specification's 65%.",
        "",
        "```",
        *commands,
        "```",
        "",
    ]
    for corner in corners:
        delays = {key[1] for key in delay_runs if key[0] == corner}
        if delays != set(range(8)):
            raise SweepError(f"the delay sweep at {corner} lacks codes {sorted(set(range(8)) - delays)}")
    lines += table(delay_runs, corners, "DLY", {corner: "PE 13" for corner in corners},
                   "Delay code at PE 13")
    if emphasis_runs:
        emphasis_corners = sorted({key[0] for key in emphasis_runs}, key=lambda name: (name != "slow", name))
        merged = dict(delay_runs)
        merged.update(emphasis_runs)
        fixed = {}
        for corner in emphasis_corners:
            delays = {key[1] for key in emphasis_runs if key[0] == corner}
            if len(delays) != 1:
                raise SweepError(f"the pre-emphasis runs at {corner} use more than one DLY code")
            fixed[corner] = f"DLY {delays.pop()}"
        chosen = {key: figures for key, figures in merged.items()
                  if key[0] in fixed and f"DLY {key[1]}" == fixed[key[0]]}
        lines += table(chosen, emphasis_corners, "PE", fixed, "Pre-emphasis code at the best delay code")
        delay_runs = merged
    lines += ["## Best pair", "", "| Corner | DLY | PE | Eye | Wanted |", "|---|---|---|---|---|"]
    for corner in corners:
        delay, emphasis, eye = best(delay_runs, corner)
        verdict = "reached" if eye >= target else "not reached"
        lines.append(f"| {corner} | {delay} | {emphasis} | {eye:.1f}% | {verdict} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Page of the link300 code sweep from sign-off value lists")
    commands = parser.add_subparsers(dest="action", required=True)
    pick = commands.add_parser("best", help="print the DLY code of the widest eye at a corner")
    pick.add_argument("values")
    pick.add_argument("--corner", required=True)
    write = commands.add_parser("page", help="write the sweep page")
    write.add_argument("--delay", required=True, help="values.csv of the DLY sweep")
    write.add_argument("--emphasis", action="append", default=[], help="values.csv of a PE sweep")
    write.add_argument("--command", action="append", default=[], help="a command that made the runs")
    write.add_argument("--view", default="on the schematic netlists")
    write.add_argument("--target", type=float, default=68.0)
    write.add_argument("--output", required=True)
    arguments = parser.parse_args()

    defaults = {"dly_code": 3, "pe_code": 13}
    try:
        if arguments.action == "best":
            print(f"reading {arguments.values}", file=sys.stderr)
            delay, _, eye = best(read_runs(arguments.values, defaults), arguments.corner)
            print(f"best DLY code at {arguments.corner}: {delay} ({eye:.1f}%)", file=sys.stderr)
            print(delay)
            return 0
        print(f"reading {arguments.delay}")
        delay_runs = read_runs(arguments.delay, defaults)
        emphasis_runs = {}
        for path in arguments.emphasis:
            print(f"reading {path}")
            emphasis_runs.update(read_runs(path, defaults))
        text = page(delay_runs, emphasis_runs, arguments.command, arguments.view, arguments.target)
    except SweepError as error:
        print(f"code sweep page failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
