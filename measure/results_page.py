# Results page of a sign-off run

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from measure.crossings import PageError, read_table

EXTRACTED_MARK = "output_array, extracted by the project"
FIGURE_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*")
SETTING_NAMES = {"vdd": ("VDD", "V"), "vddh": ("VDDH", "V"), "vout": ("OUT", "V"), "temp": ("", "C")}
STATUS_WORDS = (("not measured", "not measured"), ("measured", "printed"), ("met", "met"), ("missed", "missed"))


class ResultsError(ValueError):
    """A run folder, configuration or pending list that the page can't be built from."""


def read_config(path, root):
    """Corners and rows of a configuration and the files it includes, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from error
    includes = config.get("include", [])
    corners, rows = [], []
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(Path(root) / name, root)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]

    # Rows of a locked limits file are the specification's own
    source = "specification" if path.name.endswith(".limits.toml") else "project"
    for row in config.get("spec", []):
        if "." not in row.get("figure", "") or "name" not in row or "about" not in row:
            raise ResultsError(f"{path}: a row without a name, an about or a BENCH.FIGURE")
        rows.append(dict(row, source=source))
    return corners, rows


def read_values(path):
    """The figures of a spec/values.csv as (row, where, value, unit, netlist) in file order."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such value list")
    entries = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ResultsError(f"{path}: needs the columns {', '.join(sorted(needed))}")
        for entry in reader:
            if None in entry or None in entry.values():
                raise ResultsError(f"{path}: line {reader.line_num} has more or fewer than "
                                   f"{len(reader.fieldnames)} columns")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError) as error:
                raise ResultsError(f"{path}: unreadable value {entry['value']!r} of row {entry['row']}") from error
            if not entry["row"] or not entry["where"]:
                raise ResultsError(f"{path}: a value without a row or a place")
            entries.append((entry["row"], entry["where"], value, entry["unit"] or "", entry["netlist"] or ""))
    if not entries:
        raise ResultsError(f"{path}: no values")
    return entries


def read_pending(path):
    """Items of a pending list as {key: (section, reason)}, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such pending list")
    items, section = {}, ""
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if line.startswith("#"):
            section = line.lstrip("#").strip()
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ResultsError(f"{path}: an item without a reason: {line!r}")
        items[parts[0]] = (section, parts[1].strip())
    return items


def read_figures(path):
    """Every 'name = number' line of a log, the last one of each name kept."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def split_where(where):
    """A place as (corner, settings, sample, statistic), for example ('tt', {'vout': '0.6'}, None, None)."""
    head, _, statistic = where.partition(",")
    words = head.split()
    if not words:
        raise ResultsError(f"an empty place {where!r}")
    corner, settings, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word:
            name, value = word.split("=", 1)
            settings[name] = value
        else:
            raise ResultsError(f"unreadable place {where!r}")
    return corner, settings, sample, statistic.strip() or None


def folder_name(corner, settings, sample):
    """The run folder that signoff gives a place, for example tt_vdd_1.32_sample_1."""
    parts = [corner] + [f"{name}_{value}" for name, value in settings.items()]
    if sample is not None:
        parts.append(f"sample_{sample}")
    return "_".join(parts)


def folder_view(folder):
    """View of the output array in one run, from the cells that signoff gave the deck."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        return None
    text = cells.read_text(errors="replace")
    if EXTRACTED_MARK in text:
        return "extracted array"
    return "schematic"


def value_view(spec_folder, row, where, netlist, overrides):
    """View of one figure: the model, the extracted array or the schematic."""
    bench, figure = row["figure"].split(".", 1)
    if row["name"] in overrides:
        return overrides[row["name"]]
    if bench in overrides:
        return overrides[bench]
    if figure.startswith("model_"):
        return "model"
    if netlist and netlist != "schematic":
        return netlist
    corner, settings, sample, statistic = split_where(where)
    if statistic:
        folders = sorted((Path(spec_folder) / bench).glob(folder_name(corner, settings, None) + "*_sample_*"))
    else:
        folders = [Path(spec_folder) / bench / folder_name(corner, settings, sample)]
    views = {folder_view(folder) for folder in folders}
    if not folders or None in views:
        raise ResultsError(f"row {row['name']} at {where}: no cells.spice in {folders[0] if folders else bench} "
                           f"to tell its view, so give --view {bench}=VIEW")
    return ", ".join(sorted(views))


def number(value, unit):
    """A figure with four significant digits and its unit."""
    text = f"{value:.4g}"
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def setting_text(settings):
    """Settings of a place in words, for example 'VDD 1.32 V, VDDH 3.0 V'."""
    words = []
    for name, value in settings.items():
        label, unit = SETTING_NAMES.get(name, (name, ""))
        words.append(" ".join(part for part in (label, value, unit) if part))
    return ", ".join(words)


def limit_text(row):
    """The row's bound in words."""
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low, unit)} to {number(high, unit)}"
    elif low is not None:
        text = f"at least {number(low, unit)}"
    elif high is not None:
        text = f"at most {number(high, unit)}"
    else:
        return "printed"
    return f"{text}, stretch" if row.get("stretch") else text


def status_text(table_status, pending):
    """The sign-off's status of a row in short words, with unmet rows in bold."""
    words = "unknown"
    for start, short in STATUS_WORDS:
        if table_status.startswith(start):
            words = short
            break
    stretch = "(stretch)" in table_status and words in ("met", "missed")
    if stretch:
        words = f"stretch {words}"
    if words in ("missed", "not measured", "unknown"):
        words = f"**{words}**"
    if pending:
        words += ", pending"
    return words


def cell(entries, unit, sample_rows):
    """The figures of one row at one corner."""
    plain = [entry for entry in entries if entry["sample"] is None]
    samples = [entry["value"] for entry in entries if entry["sample"] is not None]
    texts = []
    for entry in plain:
        text = number(entry["value"], unit)
        notes = [setting_text(entry["settings"])] if entry["settings"] else []
        if entry["statistic"]:
            notes.append(entry["statistic"])
        texts.append(f"{text} ({'; '.join(notes)})" if notes else text)
    if samples:
        span = f"{number(min(samples), unit)} to {number(max(samples), unit)}"
        texts.append(f"{span} over {len(samples)} samples{sample_rows}")
    return ", ".join(texts)


def window_table(folders, labels, corner_names):
    """Window width against DLY code at each corner, from the pulse_gen runs' logs."""
    found = {}
    for folder, label in zip(folders, labels):
        bench = Path(folder) / "spec" / "pulse_gen"
        if not bench.is_dir():
            raise ResultsError(f"{bench}: no pulse_gen runs")
        for run in sorted(bench.iterdir()):
            if "_" in run.name or run.name in found:
                continue
            figures = read_figures(run / "run.log")
            missing = [code for code in range(8) if f"win_ns_{code}" not in figures]
            if missing:
                raise ResultsError(f"{run / 'run.log'}: no window at DLY {missing}")
            found[run.name] = ([figures[f"win_ns_{code}"] for code in range(8)], label, folder_view(run))
    if not found:
        raise ResultsError("no corner run of pulse_gen in " + ", ".join(str(folder) for folder in folders))
    corners = sorted(found, key=lambda name: corner_names.index(name) if name in corner_names else len(corner_names))
    lines = ["| DLY | " + " | ".join(f"{corner} (ns)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for code in range(8):
        lines.append(f"| {code} | " + " | ".join(f"{found[corner][0][code]:.3f}" for corner in corners) + " |")
    grouped = {}
    for corner in corners:
        grouped.setdefault((found[corner][1], found[corner][2]), []).append(corner)
    sources = [f"{' and '.join(names)} from `{label}` ({view})" for (label, view), names in grouped.items()]
    return lines, sources


def build(run, config, root, pending_path, command, overrides, window_folders=(), window_labels=()):
    """The page's Markdown text."""
    spec_folder = Path(run) / "spec"
    corner_names, rows = read_config(config, root)
    entries = read_values(spec_folder / "values.csv")
    table = read_table(spec_folder / "table.md")
    pending = read_pending(pending_path)

    # Check that the rows and the run agree
    by_name = {row["name"]: row for row in rows}
    abouts = [row["about"] for row in rows]
    doubled = {about for about in abouts if abouts.count(about) > 1}
    if doubled:
        raise ResultsError(f"rows share the description {sorted(doubled)[0]!r}")
    unknown = sorted({entry[0] for entry in entries} - set(by_name))
    if unknown:
        raise ResultsError(f"values of rows that the configuration lacks: {', '.join(unknown)}")
    unjudged = [row["name"] for row in rows if row["about"] not in table]
    if unjudged:
        raise ResultsError(f"rows missing from the run's table: {', '.join(unjudged)}")

    # Gather each row's figures by corner
    figures = {row["name"]: {} for row in rows}
    views = {row["name"]: set() for row in rows}
    for name, where, value, unit, netlist in entries:
        corner, settings, sample, statistic = split_where(where)
        if corner not in corner_names:
            corner_names.append(corner)
        figures[name].setdefault(corner, []).append(
            {"value": value, "settings": settings, "sample": sample, "statistic": statistic, "where": where})
        views[name].add(value_view(spec_folder, by_name[name], where, netlist, overrides))

    # Mark what is open
    key_of = {row["name"]: f"{Path(config).stem}:spec:{row['name']}" for row in rows}
    status = {row["name"]: status_text(table[row["about"]]["Status"], key_of[row["name"]] in pending)
              for row in rows}
    open_rows = [row for row in rows if status[row["name"]].startswith("**")]

    lines = [
        "# Sign-off results",
        "",
        "This page is generated by `make datasheet_results`, which runs `measure/results_page.py` on a",
        "sign-off run's folder, so rerun it rather than editing the page. Every figure below comes from",
        f"`{command}`, whose folder was `{run}`,",
        "and the Bench column names the testbench that printed it.",
        "The status is the sign-off's own verdict on the row, and a row listed in `signoff/pending` says",
        "pending. The view says which netlist of the output array the run simulated. The other blocks are",
        "always their schematic netlists, and a model figure comes from the Verilog-A model.",
        "",
    ]
    header = "| Row | Bench | Limit | " + " | ".join(corner_names) + " | View | Status |"
    rule = "|---|---|---|" + "---|" * len(corner_names) + "---|---|"
    sample_lines = []
    for source, title in (("specification", "Rows of the specification"), ("project", "Rows of the project")):
        lines += [f"## {title}", "", header, rule]
        for row in (row for row in rows if row["source"] == source):
            name = row["name"]
            unit = row.get("unit", "")
            has_samples = any(entry["sample"] is not None for corner in figures[name].values() for entry in corner)
            cells = [cell(figures[name].get(corner, []), unit, " (table below)" if has_samples else "")
                     for corner in corner_names]
            lines.append(f"| {row['about']} | {row['figure'].split('.')[0]} | {limit_text(row)} | "
                         + " | ".join(cells) + f" | {', '.join(sorted(views[name]))} | {status[name]} |")
            if has_samples:
                sample_lines.append((row, [entry for corner in figures[name].values() for entry in corner
                                           if entry["sample"] is not None]))
        lines.append("")

    # Tabulate the mismatch samples
    if sample_lines:
        count = max(entry["sample"] for _, samples in sample_lines for entry in samples)
        lines += ["## Mismatch samples", "",
                  "Each sample is one fixed-seed mismatch draw at the corner and settings that the row names.", "",
                  "| Row | Place | Unit | " + " | ".join(str(index) for index in range(1, count + 1)) + " |",
                  "|---|---|---|" + "---|" * count]
        for row, samples in sample_lines:
            values = {entry["sample"]: number(entry["value"], "") for entry in samples}
            first = samples[0]
            place = " ".join(filter(None, [first["where"].split()[0], setting_text(first["settings"])]))
            lines.append(f"| {row['about']} | {place} | {row.get('unit', '')} | "
                         + " | ".join(values.get(index, "") for index in range(1, count + 1)) + " |")
        lines.append("")

    # List the open rows with their reasons
    lines += ["## Rows not met", ""]
    if open_rows:
        lines += ["| Row | Status | Reason in the pending list |", "|---|---|---|"]
        for row in open_rows:
            reason = pending.get(key_of[row["name"]], ("", "not in the pending list"))[1]
            lines.append(f"| {row['about']} ({row['name']}) | {status[row['name']]} | {reason} |")
    else:
        lines.append("Every row was met or printed.")
    lines.append("")

    # List pending items that this run does not bear out
    settled = [key for key in pending if key.startswith(f"{Path(config).stem}:spec:")
               and key.split(":")[2] in status and not status[key.split(":")[2]].startswith("**")]
    if settled:
        lines += ["These pending items found nothing unmet in this run: "
                  + ", ".join(f"`{key}`" for key in settled) + ".", ""]

    # List the other open items
    others = [(key, section, reason) for key, (section, reason) in pending.items()
              if not key.startswith(f"{Path(config).stem}:spec:")]
    if others:
        lines += ["## Other open items", "", "| Item | Kind | Reason |", "|---|---|---|"]
        lines += [f"| {key} | {section} | {reason} |" for key, section, reason in others]
        lines.append("")

    # Tabulate the window against DLY
    if window_folders:
        window_lines, sources = window_table(window_folders, window_labels, corner_names)
        lines += ["## Window against DLY", "",
                  "The window is measured at the pulse generator's output with the predriver as its load, at",
                  "each corner's nominal run without mismatch. The pulse generator runs on an ideal 10 uA bias",
                  "in place of the bias generator. The bias generator's current follows the rsil corner, so the",
                  "chip's window is shorter than the table at the fast corner and longer at the slow corner.",
                  "The corners come from these runs:", "",
                  *(f"- {source}" for source in sources), "", *window_lines, ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Results page of a sign-off run")
    parser.add_argument("run", help="the run's folder, which holds spec/values.csv and spec/table.md")
    parser.add_argument("--config", default="signoff/led_driver.toml")
    parser.add_argument("--root", default=".", help="the project's root, which the configuration's paths start from")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--view", action="append", default=[], help="ROW=VIEW or BENCH=VIEW for runs without cells")
    parser.add_argument("--window", action="append", default=[], help="a run folder that holds pulse_gen runs")
    parser.add_argument("--window-command", action="append", default=[], help="the command of each --window")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    print(f"reading {arguments.run} with {arguments.config} and {arguments.pending}", flush=True)
    try:
        overrides = dict(item.split("=", 1) for item in arguments.view)
        if len(arguments.window_command) != len(arguments.window):
            raise ResultsError("give one --window-command for each --window")
        page = build(arguments.run, arguments.config, arguments.root, arguments.pending, arguments.command,
                     overrides, arguments.window, arguments.window_command)
    except (ResultsError, PageError, ValueError) as error:
        print(f"results page failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(page)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
