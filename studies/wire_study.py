import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
CASES = (("x1", "every wire at its bench value"), ("tank", "wire_tank x2"), ("both", "wire_tank and wire_local x2"))


class StudyError(RuntimeError):
    pass


# LOGS

def read_figures(path):
    """Figures printed as 'name = number' in a bench's command.log."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"missing {path}")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line.rstrip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: {name} is {text}")
        # A bench prints a figure again when a later step passes it on (chain_vtune_v), which is
        # harmless only while both lines agree.
        if name in figures and figures[name] != value:
            raise StudyError(f"{path}:{number}: {name} printed twice with different values")
        figures[name] = value
    return figures


def failed_steps(path):
    """The steps that the bench's runner names as failed or not run (benches/codat_bench.py)."""
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("failed or not run:"):
            return line.split(":", 1)[1].strip()
    return ""


def cpu_seconds(figures):
    return sum(value for name, value in figures.items() if name.startswith("cpu_seconds_"))


# ROWS

def read_rows(config, root=ROOT):
    """Locked and project rows of the configuration whose figures a lane bench prints."""
    project = tomllib.loads(Path(config).read_text())
    limits = tomllib.loads((Path(root) / project["include"]).read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    rows = []
    for source, table in (("locked", limits), ("project", project)):
        for spec in table.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if bench not in ("blocks", "lane"):
                continue
            for corner in spec.get("corners", corners):
                rows.append(dict(source=source, name=spec["name"], about=spec.get("about", spec["name"]),
                                 figure=figure, qualified=spec["figure"], corner=corner,
                                 min=spec.get("min"), max=spec.get("max"), unit=spec.get("unit", ""),
                                 stretch=spec.get("stretch", False)))
    return rows, corners


def margin(row, value):
    """Distance to the nearer limit, in the row's unit, negative when the row is missed."""
    distances = []
    if row["min"] is not None:
        distances.append(value - row["min"])
    if row["max"] is not None:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f">= {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row['unit']}"


def judge(rows, logs, not_run):
    """Each row's figure and margin in each case; logs maps (case, corner) to figures.

    A figure that a run lacks reads "missing" in its cell and is returned in the list of gaps."""
    results, gaps = [], []
    for row in rows:
        result = dict(row, cells={})
        for case, _ in CASES:
            if logs[(case, row["corner"])] is None:
                result["cells"][case] = NOT_RUN
                continue
            figures = logs[(case, row["corner"])][row["qualified"].split(".")[0]]
            if row["qualified"] in not_run:
                # The x1 sign-off run may hold figures that the doubled runs do not make.
                if row["figure"] in figures and case != "x1":
                    raise StudyError(f"{row['qualified']} is listed as not run but {case} at {row['corner']} printed it")
                result["cells"][case] = None
            elif row["figure"] in figures:
                value = figures[row["figure"]]
                result["cells"][case] = (value, margin(row, value))
            else:
                result["cells"][case] = "missing"
                gaps.append(f"no {row['figure']} in the {case} run at {row['corner']}")
        results.append(result)
    return results, gaps


# TABLE

def number(value):
    return f"{value:.4g}"


NOT_RUN = "not run"


def missed(cell):
    return cell != NOT_RUN and (cell == "missing" or cell[1] < 0)


def verdict(row, cells):
    stretch = " (stretch)" if row["stretch"] else ""
    misses = [label for case, label in (("tank", "tank x2"), ("both", "both x2")) if missed(cells[case])]
    unrun = [label for case, label in (("tank", "tank x2"), ("both", "both x2")) if cells[case] == NOT_RUN]
    if unrun and not misses:
        return ("pass at the case run, " if len(unrun) == 1 else "") + " and ".join(unrun) + " not run" + stretch
    if not misses:
        return "pass" + stretch
    text = "FAIL at " + " and ".join(misses)
    if missed(cells["x1"]):
        text += ", missed at x1 too"
    return text + stretch


def cell_text(cell, base=None):
    if cell == NOT_RUN:
        return [NOT_RUN, "", ""] if base is not None else [NOT_RUN, ""]
    if cell == "missing":
        return ["missing", "", ""] if base is not None else ["missing", ""]
    value, room = cell
    columns = [number(value), number(room)]
    if base is not None:
        columns.append("" if base in ("missing", NOT_RUN) else f"{room - base[1]:+.3g}")
    return columns


def row_lines(results, reason):
    lines = ["| Row | Figure | Corner | Limit | x1 | Margin | Tank x2 | Margin | Change | Both x2 | Margin | Change "
             "| At x2 |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        cells = result["cells"]
        name = result["name"]
        if result["figure"].startswith("tank_f"):
            name += " (wire_tank 2, 4 at x2)"
        start = f"| {name} | {result['qualified']} | {result['corner']} | {limit_text(result)} | "
        if cells["x1"] is None:
            lines.append(start + f"{reason[result['qualified']]} | | | | | | | | |")
            continue
        columns = cell_text(cells["x1"]) + cell_text(cells["tank"], cells["x1"]) + cell_text(cells["both"], cells["x1"])
        lines.append(start + " | ".join(columns) + f" | {verdict(result, cells)} |")
    return lines


def write_table(out, results, runs, reason, commits, remark=""):
    judged = [result for result in results if result["cells"]["x1"] is not None]
    failing = [result for result in judged if missed(result["cells"]["tank"]) or missed(result["cells"]["both"])]
    lines = [
        "<!-- Generated by studies/wire_study.py (make wire-study) from the runs' command.log files. -->",
        "",
        "# Wire study",
        "",
        "Every wire load of the blocks scales with two SPICE parameters, wire_local on the 0.15 fF nets inside "
        "the blocks and wire_tank on the 2 fF nets from the tank to the muxes, latches, samplers and divider. "
        "We ran the lane bench (the block steps that the lane needs, then the transistor lane) beside a blocks "
        "bench of the steps that it leaves out, with the tank nets doubled and then with both doubled, and "
        "compared each row with the sign-off run at the bench values. "
        "Every figure is from the schematic.",
        "",
        "The study factor multiplies the value that a bench uses. The tank rows are specified with tank-net "
        "loads doubled and their bench already sets wire_tank = 2, so those rows ran at wire_tank = 4 in both "
        "doubled cases. vtune is found again in each run, so the lane and the block benches show the loads at "
        "a retuned tank.",
        "",
        "Margin is the distance to the nearer limit in the row's unit, negative when the row is missed. "
        "Change is the margin at x2 less the margin at x1. A flag row (training lock) has margin 0 when it holds.",
        "",
        "## Runs",
        "",
        "| Case | Commit | Command | Corner | Logs read | CPU seconds | Steps that failed or ran apart |",
        "|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        lines.append(f"| {run['label']} | {commits[run['case']]} | `{run['command']}` | {run['corner']} "
                     f"| {run['benches']} | {run['cpu']:.0f} | {run['failed'] or 'none'} |")
    lines += [
        "",
        "A lane step run apart used the codes, tap code and vtune that its own run printed, the same study "
        "factors, and the corner header, cell netlist and ngspice start-up file of that run's out folder. "
        "CPU seconds add the steps' own figures (cpu_seconds_*) of the logs read. A blocks row is read from "
        "the blocks bench's log where that log holds its figure, and from the lane bench's log otherwise, "
        "whose block steps print the same figures (its driver step leaves out the seeds and swing points)." + (f" {remark}" if remark else ""),
        "",
        "## Locked rows",
        "",
    ]
    lines += row_lines([result for result in results if result["source"] == "locked"], reason)
    lines += ["", "## Project rows", ""]
    lines += row_lines([result for result in results if result["source"] == "project"], reason)
    lines += ["", "## Rows missed at x2", ""]
    if failing:
        for result in failing:
            lines.append(f"- {result['name']} ({result['qualified']}) at {result['corner']}: "
                         f"{verdict(result, result['cells'])}.")
    else:
        lines.append("Every row that was run holds at both doubled cases.")
    Path(out).write_text("\n".join(lines) + "\n")
    return failing


# MAIN

LANE_STEP = "python3 studies/lane_step.py {prefix}_{corner}/spec/lane/{corner}/command.log"


def log_path(prefix, corner):
    return Path(f"{prefix}_{corner}") / "spec" / "lane" / corner / "command.log"


def lane_path(prefix, corner):
    return Path(f"{prefix}_{corner}_lane") / "command.log"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default=str(ROOT), help="project root, against which the config's include is read")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "codat.toml"))
    parser.add_argument("--baseline", required=True, help="spec folder of the sign-off run at x1")
    parser.add_argument("--baseline-commit", required=True)
    parser.add_argument("--baseline-command", default="signoff run signoff/codat.toml",
                        help="the command that made the x1 runs, as the table names it")
    parser.add_argument("--commit", required=True, help="commit of the doubled runs")
    parser.add_argument("--tank-commit", help="commit of the wire_tank x2 runs, where it is not that of the others")
    parser.add_argument("--tank", required=True, help="out-folder prefix of the wire_tank x2 runs")
    parser.add_argument("--both", required=True, help="out-folder prefix of the runs with both doubled")
    parser.add_argument("--corners", default="tt ss ff")
    parser.add_argument("--benches", default="lane", help="benches that signoff sim ran in the doubled runs")
    parser.add_argument("--remark", default="", help="a sentence on the runs for the document")
    parser.add_argument("--not-run", action="append", default=[], metavar="FIGURE=REASON")
    parser.add_argument("--case-not-run", action="append", default=[], metavar="CASE=REASON",
                        help="a doubled case (tank or both) whose runs were not made, with the reason")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    unrun = {}
    for item in options.case_not_run:
        case, separator, text = item.partition("=")
        if case not in ("tank", "both") or not separator or not text:
            raise StudyError(f"--case-not-run needs tank=REASON or both=REASON, not {item!r}")
        unrun[case] = text

    reason = {}
    for item in options.not_run:
        figure, separator, text = item.partition("=")
        if not separator or not text:
            raise StudyError(f"--not-run needs FIGURE=REASON, not {item!r}")
        reason[figure] = text

    rows, all_corners = read_rows(options.config, options.root)
    corners = options.corners.split()
    unknown = sorted(set(corners) - set(all_corners))
    if unknown:
        raise StudyError(f"unknown corners {', '.join(unknown)}")
    rows = [row for row in rows if row["corner"] in corners]

    commands = {
        "x1": options.baseline_command,
        "tank": "CODAT_WIRE_TANK=2 signoff sim studies/wire_study.toml {benches} --corner {corner} "
                "--out {prefix}_{corner}",
        "both": "CODAT_WIRE_TANK=2 CODAT_WIRE_LOCAL=2 signoff sim studies/wire_study.toml {benches} --corner {corner} "
                "--out {prefix}_{corner}",
    }
    logs, runs = {}, []
    for case, label in CASES:
        for corner in corners:
            if case in unrun:
                logs[(case, corner)] = None
                runs.append(dict(case=case, label=label, corner=corner, cpu=0, failed=f"not run: {unrun[case]}",
                                 command="none", benches="none"))
                continue
            if case == "x1":
                path = Path(options.baseline) / "lane" / corner / "command.log"
                prefix = ""
            else:
                prefix = getattr(options, case)
                path = log_path(prefix, corner)
            figures = read_figures(path)
            folder = f"build/{Path(prefix).name}" if prefix else ""
            command = commands[case].format(corner=corner, prefix=folder, benches=options.benches)
            failed = failed_steps(path)

            # A lane step run apart, after the bench ran out of time, adds its own figures.
            apart = lane_path(prefix, corner) if prefix else None
            if apart and apart.is_file():
                lane = read_figures(apart)
                twice = sorted(set(lane) & set(figures))
                if twice:
                    raise StudyError(f"{', '.join(twice)} in both {path} and {apart}")
                figures.update(lane)
                command += f", then `{LANE_STEP.format(prefix=folder, corner=corner)}`"
                failed = failed or "lane step stopped at the bench's time limit, run apart"

            # Block rows come from the blocks bench where its log holds the figure, because a lane
            # bench leaves some block steps out, and from the lane bench's log otherwise, because
            # the study's blocks bench may run only the steps that the lane bench leaves out.
            blocks_path = Path(options.baseline) / "blocks" / corner / "command.log" if case == "x1" \
                else Path(f"{prefix}_{corner}") / "spec" / "blocks" / corner / "command.log"
            blocks = read_figures(blocks_path) if blocks_path.is_file() else None
            cpu = cpu_seconds(figures) + (cpu_seconds(blocks) if blocks else 0)
            if blocks:
                failed = "; ".join(part for part in (failed, failed_steps(blocks_path)) if part)
            logs[(case, corner)] = {"lane": figures, "blocks": figures | blocks if blocks is not None else figures}
            runs.append(dict(case=case, label=label, corner=corner, cpu=cpu, failed=failed, command=command,
                             benches="blocks and lane" if blocks else "lane"))

    results, gaps = judge(rows, logs, set(reason))
    commits = {"x1": options.baseline_commit, "tank": options.tank_commit or options.commit, "both": options.commit}
    failing = write_table(options.out, results, runs, reason, commits, options.remark)
    for result in failing:
        print(f"{result['qualified']} at {result['corner']}: {verdict(result, result['cells'])}")
    if gaps:
        raise StudyError("; ".join(gaps))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"wire study: {error}", file=sys.stderr)
        sys.exit(1)
