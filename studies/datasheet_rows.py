import argparse
import csv
import fnmatch
import math
import sys
import tomllib
from pathlib import Path

from wire_study import StudyError, margin, read_figures

ROOT = Path(__file__).resolve().parent.parent

BEGIN = "<!-- BEGIN ROWS TABLE -->"
END = "<!-- END ROWS TABLE -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured")

# SOURCE TAGS
# Rows whose figure is not a plain transistor measurement. Every other row takes its bench's tag.
ROW_SOURCES = {
    "statistical_eye_width": "model estimate",
    "crosstalk_cost": "model estimate",
    "model_agreement": "model against schematic",
    "model_peak_distortion": "model",
    "training_lock_a": "RTL on the timing model",
    "training_lock_b": "RTL on the timing model",
    "model_lock_a": "RTL on the timing model against schematic",
    "model_lock_b": "RTL on the timing model against schematic",
}
BENCH_SOURCES = {"lane": "schematic", "blocks": "schematic", "clock": "schematic", "supply": "schematic", "logic": "RTL in Icarus",
                 "flow": "routed logic"}


# CONFIGURATION

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"missing {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def read_rows(config, root=ROOT):
    """Rows of the limits file and then the project's own, with the corners at which each is judged."""
    project = read_toml(config)
    if "include" not in project:
        raise StudyError(f"{config} includes no limits file")
    limits = read_toml(Path(root) / project["include"])
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise StudyError("the limits file names no corner")

    rows = []
    for origin, table in (("specification", limits), ("project", project)):
        for spec in table.get("spec", []):
            name = spec["name"]
            bench, _, figure = spec["figure"].partition(".")
            if name in ROW_SOURCES:
                source = ROW_SOURCES[name]
            elif bench in BENCH_SOURCES:
                source = BENCH_SOURCES[bench]
            else:
                raise StudyError(f"{name}: no source tag for the {bench} bench")
            if spec.get("min") is None and spec.get("max") is None:
                raise StudyError(f"{name} has no limit")
            rows.append(dict(origin=origin, name=name, about=spec.get("about", name), bench=bench, figure=figure,
                             min=spec.get("min"), max=spec.get("max"), unit=spec.get("unit", ""),
                             stretch=spec.get("stretch", False), corners=spec.get("corners", corners),
                             source=source))

    names = [row["name"] for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise StudyError(f"rows named twice: {', '.join(twice)}")
    return rows, corners, project.get("name", Path(config).stem)


# RUN FILES

def read_values(path, rows, corners):
    """The run's figures by (row, corner), from the values.csv that signoff leaves in its spec folder."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"missing {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [field.strip() for field in lines[0]] != HEADER:
        raise StudyError(f"{path}: the first line is not {','.join(HEADER)}")

    by_name = {row["name"]: row for row in rows}
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise StudyError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, corner, text, unit, netlist = (field.strip() for field in fields)
        if name not in by_name:
            raise StudyError(f"{where}: no row {name!r} in the configuration")
        row = by_name[name]
        if corner not in corners:
            raise StudyError(f"{where}: unknown corner {corner!r}")
        if corner not in row["corners"]:
            raise StudyError(f"{where}: {name} is not judged at {corner}")
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{where}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: {name} is {text}")
        if unit != row["unit"]:
            raise StudyError(f"{where}: {name} is in {unit!r}, the configuration says {row['unit']!r}")
        if netlist not in NETLISTS:
            raise StudyError(f"{where}: netlist {netlist!r}, and only {' or '.join(NETLISTS)} figures are tagged")
        if (name, corner) in values:
            raise StudyError(f"{where}: {name} at {corner} given twice")
        values[(name, corner)] = value
    return values


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"missing {path}")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise StudyError(f"{path}:{number}: {parts[0]} has no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_reason(entries, design, name):
    key = f"{design}:spec:{name}"
    for pattern, reason in entries:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def unjudged_figures(folder, rows, corners):
    """Figures that the benches printed at corners where a row is not judged, by (bench, corner).

    A bench log that the run does not hold gives no figures, because a one-corner run is a fair input."""
    logs = {}
    for row in rows:
        for corner in corners:
            key = (row["bench"], corner)
            if corner in row["corners"] or key in logs:
                continue
            path = Path(folder) / row["bench"] / corner / "command.log"
            logs[key] = read_figures(path) if path.is_file() else {}
    return logs


# JUDGEMENT

def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def worst_corner(margins):
    """Corner of the least margin, the first in corner order where two are equal."""
    return min(margins, key=margins.get) if margins else None


def judge(row, values, logs, corners, reasons):
    cells, margins, unmeasured = {}, {}, []
    for corner in corners:
        if corner in row["corners"]:
            if (row["name"], corner) in values:
                value = values[(row["name"], corner)]
                cells[corner] = number(value)
                margins[corner] = margin(row, value)
            else:
                cells[corner] = "not measured"
                unmeasured.append(corner)
        else:
            value = logs.get((row["bench"], corner), {}).get(row["figure"])
            cells[corner] = "" if value is None else f"({number(value)})"

    worst = worst_corner(margins)
    if worst is not None and margins[worst] < 0:
        status = "missed"
    elif unmeasured:
        status = "not measured" + (f" at {', '.join(unmeasured)}" if margins else "")
    else:
        status = "met"

    reason = ""
    if status != "met":
        reason = reasons.get(row["name"]) or ("stretch row, gates nothing" if row["stretch"]
                                              else "not on the pending list")
    if row["stretch"]:
        status += " (stretch)"
    unit = f" {row['unit']}" if row["unit"] else ""
    return dict(row, cells=cells, status=status, reason=reason,
                worst="" if worst is None else f"{number(margins[worst])}{unit} at {worst}")


# TABLE

def cell(text):
    return str(text).replace("|", "\\|")


def table_lines(results, corners):
    lines = ["| Row | About | Limit | " + " | ".join(corners) + " | Worst margin | Source | Status | Reason |",
             "|" + "---|" * (len(corners) + 7)]
    for result in results:
        columns = [result["name"], result["about"], limit_text(result)]
        columns += [result["cells"][corner] for corner in corners]
        columns += [result["worst"], result["source"], result["status"], result["reason"]]
        lines.append("| " + " | ".join(cell(column) for column in columns) + " |")
    return lines


def block_lines(results, corners, run):
    lines = [
        f"Generated by `make datasheet` (studies/datasheet_rows.py) from the {run}.",
        "",
        "A figure in parentheses was printed by the bench at a corner where the row is not judged, and takes "
        "no part in the margin. An empty cell is a corner where the row is not judged and the run printed no "
        "figure. The worst margin is the distance to the nearer limit in the row's unit, at the judged corner "
        "where it is least, and it is negative where the row is missed. A flag row has margin 0 when it holds.",
        "",
        "### Specification rows",
        "",
    ]
    lines += table_lines([result for result in results if result["origin"] == "specification"], corners)
    lines += ["", "### Project rows", ""]
    lines += table_lines([result for result in results if result["origin"] == "project"], corners)
    return lines


def rewrite(path, lines):
    """Replace the lines between the two markers, leaving every other byte of the file as it was."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"missing {path}")
    text = path.read_text()
    for marker in (BEGIN, END):
        if text.count(marker) != 1:
            raise StudyError(f"{path} must hold {marker} exactly once, not {text.count(marker)} times")
    start = text.index(BEGIN) + len(BEGIN)
    end = text.index(END)
    if end < start:
        raise StudyError(f"{path}: {END} comes before {BEGIN}")
    if not text[start:].startswith("\n") or not (end == 0 or text[end - 1] == "\n"):
        raise StudyError(f"{path}: each marker must stand on a line of its own")
    path.write_text(text[:start] + "\n" + "\n".join(lines) + "\n" + text[end:])


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="spec folder of a sign-off run, holding values.csv and the bench logs")
    parser.add_argument("--run", required=True, help='the run as the document names it, e.g. "sign-off run of commit e0361ef"')
    parser.add_argument("--root", default=str(ROOT), help="project root, against which the config's include is read")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "codat.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    options = parser.parse_args(argv)
    if not options.run.strip():
        raise StudyError("--run must name the run")

    rows, corners, design = read_rows(options.config, options.root)
    values = read_values(Path(options.folder) / "values.csv", rows, corners)
    entries = read_pending(options.pending)
    reasons = {row["name"]: pending_reason(entries, design, row["name"]) for row in rows}
    logs = unjudged_figures(options.folder, rows, corners)

    results = [judge(row, values, logs, corners, reasons) for row in rows]
    rewrite(options.datasheet, block_lines(results, corners, options.run.strip()))
    for result in results:
        if not result["status"].startswith("met"):
            print(f"{result['name']}: {result['status']}, {result['worst'] or 'no figure'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"datasheet rows: {error}", file=sys.stderr)
        sys.exit(1)
