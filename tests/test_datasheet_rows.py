import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))
import datasheet_rows  # noqa: E402
from wire_study import StudyError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_values.csv"

LIMITS = """
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "swing_a"
about = "pad swing, least at typical"
figure = "blocks.pad_swing_vppd"
min = 0.3
unit = "Vppd"

[[spec]]
name = "swing_b"
about = "pad swing, least at fast"
figure = "blocks.pad_swing_r85_vppd"
min = 0.3
unit = "Vppd"

[[spec]]
name = "skew_a"
figure = "blocks.even_odd_ps"
max = 3
unit = "ps"

[[spec]]
name = "skew_b"
figure = "blocks.even_odd_seeds_ps"
max = 3
unit = "ps"

[[spec]]
name = "eye_height"
figure = "lane.far_eye_height_mv"
min = 60
unit = "mV"
corners = ["ss"]

[[spec]]
name = "statistical_eye_width"
figure = "blocks.stat_eye_width_ui"
min = 0.4
unit = "UI"
corners = ["ss"]

[[spec]]
name = "width_stretch"
figure = "lane.far_eye_width_ui"
min = 0.9
unit = "UI"
stretch = true
corners = ["ss"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ps"
min = 0
unit = "ps"
corners = ["tt"]
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "lock"
about = "lock error | modulo 32"
figure = "blocks.training_lock_error_a_codes"
min = -2
max = 2
unit = "codes"

[[spec]]
name = "capture_timing"
figure = "blocks.chain_capture_margin_ps"
min = 25
unit = "ps"
"""

PENDING = """codat:spec:swing_b      swing falls at the fast corner
codat:spec:*_slack      no flow yet
datasheet               not written yet
"""

DATASHEET = """# Lane datasheet

Text before the table, kept as written.

<!-- BEGIN ROWS TABLE -->
stale rows
<!-- END ROWS TABLE -->

## After

Text after the table.
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "codat.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text(PENDING)
    (tmp_path / "datasheet.md").write_text(DATASHEET)
    run = tmp_path / "spec"
    run.mkdir()
    shutil.copyfile(CASE, run / "values.csv")
    log = run / "lane" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("far_eye_height_mv = 150\nfar_eye_width_ui = 0.95\nfailed steps:\n")
    return tmp_path


def generate(project, run="test run"):
    datasheet_rows.main([str(project / "spec"), "--run", run, "--root", str(project),
                         "--config", str(project / "codat.toml"), "--pending", str(project / "pending"),
                         "--datasheet", str(project / "datasheet.md")])
    return (project / "datasheet.md").read_text()


def table_row(text, name):
    rows = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(rows) == 1
    return [cell.strip() for cell in rows[0].strip("|").split(" | ")]


# KNOWN ANSWER

def test_margin_sign_and_size(project):
    text = generate(project)
    assert table_row(text, "swing_a")[2:] == ["at least 0.3 Vppd", "0.35", "0.5", "0.45", "0.05 Vppd at tt",
                                              "schematic", "met", ""]
    assert table_row(text, "skew_b")[2:] == ["at most 3 ps", "2.5", "2", "2.9", "0.1 ps at ff", "schematic",
                                             "met", ""]
    assert table_row(text, "lock")[2:7] == ["-2 to 2 codes", "-1.5", "1.9", "0", "0.1 codes at ss"]


def test_worst_corner_in_both_orders(project):
    text = generate(project)
    assert table_row(text, "swing_a")[6] == "0.05 Vppd at tt"
    assert table_row(text, "swing_b")[6:] == ["-0.05 Vppd at ff", "schematic", "missed",
                                              "swing falls at the fast corner"]
    assert table_row(text, "skew_a")[6:] == ["-0.5 ps at tt", "schematic", "missed", "not on the pending list"]
    assert table_row(text, "skew_b")[6] == "0.1 ps at ff"

    assert datasheet_rows.worst_corner({"tt": 1.0, "ss": 2.0}) == "tt"
    assert datasheet_rows.worst_corner({"tt": 2.0, "ss": 1.0}) == "ss"
    assert datasheet_rows.worst_corner({"tt": 1.0, "ss": 1.0, "ff": 3.0}) == "tt"


def test_unjudged_corners_and_source_tags(project):
    text = generate(project)
    assert table_row(text, "eye_height")[3:7] == ["(150)", "100", "", "40 mV at ss"]
    assert table_row(text, "statistical_eye_width")[7] == "model estimate"
    assert table_row(text, "logic_bench")[3:9] == ["0", "", "", "0 failures at tt", "RTL in Icarus", "met"]
    assert table_row(text, "width_stretch")[3:] == ["(0.95)", "0.8", "", "-0.1 UI at ss", "schematic",
                                                    "missed (stretch)", "stretch row, gates nothing"]
    assert table_row(text, "lock")[1] == "lock error \\| modulo 32"


def test_rows_split_by_origin(project):
    text = generate(project)
    assert text.index("| swing_a |") < text.index("### Project rows") < text.index("| lock |")


# MISSING FIGURES

def test_row_absent_from_the_run_is_not_measured(project):
    text = generate(project)
    assert table_row(text, "setup_slack")[3:] == ["not measured", "", "", "", "routed logic", "not measured",
                                                  "no flow yet"]
    assert table_row(text, "capture_timing")[3:9] == ["30", "not measured", "40", "5 ps at tt", "schematic",
                                                      "not measured at ss"]

    values = project / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("swing_b,")))
    assert table_row(generate(project), "swing_b")[3:] == ["not measured"] * 3 + [
        "", "schematic", "not measured", "swing falls at the fast corner"]


def test_missing_values_fail(project):
    (project / "spec" / "values.csv").unlink()
    with pytest.raises(StudyError, match="missing"):
        generate(project)
    assert (project / "datasheet.md").read_text() == DATASHEET


@pytest.mark.parametrize("line, message", [
    ("swing_a,tt,0.3.5,Vppd,schematic", "not a number"),
    ("swing_a,tt,nan,Vppd,schematic", "is nan"),
    ("swing_a,tt,,Vppd,schematic", "not a number"),
    ("swing_a,tt,0.35,Vppd", "4 fields"),
    ("swing_a,hot,0.35,Vppd,schematic", "unknown corner"),
    ("eye_height,tt,100,mV,schematic", "not judged at tt"),
    ("no_such_row,tt,1,mV,schematic", "no row"),
    ("eye_height,ss,100,V,schematic", "configuration says 'mV'"),
    ("eye_height,ss,100,mV,extracted", "netlist 'extracted'"),
    ("eye_height,ss,101,mV,schematic", "given twice"),
])
def test_garbled_line_fails(project, line, message):
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(StudyError, match=message):
        generate(project)
    assert (project / "datasheet.md").read_text() == DATASHEET


@pytest.mark.parametrize("text", ["", "row,where,value,unit\nswing_a,tt,0.35,Vppd\n",
                                  "swing_a,tt,0.35,Vppd,schematic\n"])
def test_garbled_header_fails(project, text):
    (project / "spec" / "values.csv").write_text(text)
    with pytest.raises(StudyError, match="first line"):
        generate(project)


def test_garbled_bench_log_fails(project):
    (project / "spec" / "lane" / "tt" / "command.log").write_text("far_eye_height_mv = 1,5\n")
    with pytest.raises(StudyError, match="not a number"):
        generate(project)


def test_pending_line_without_reason_fails(project):
    (project / "pending").write_text(PENDING + "codat:spec:skew_a\n")
    with pytest.raises(StudyError, match="no reason"):
        generate(project)


def test_run_must_be_named(project):
    with pytest.raises(StudyError, match="--run"):
        generate(project, run=" ")


# MARKER BLOCK

def test_only_the_marker_block_is_rewritten(project):
    text = generate(project, run="sign-off run of commit 0000000")
    head, rest = DATASHEET.split("stale rows\n")
    assert text.startswith(head)
    assert text.endswith(rest)
    block = text[len(head):len(text) - len(rest)].splitlines()
    assert block[0] == "Generated by `make datasheet` (studies/datasheet_rows.py) from the sign-off run of commit 0000000."
    assert "stale rows" not in text
    assert generate(project, run="sign-off run of commit 0000000") == text


@pytest.mark.parametrize("broken", [
    DATASHEET.replace("<!-- END ROWS TABLE -->\n", ""),
    DATASHEET.replace("<!-- BEGIN ROWS TABLE -->\n", ""),
    DATASHEET + "<!-- BEGIN ROWS TABLE -->\n",
    DATASHEET.replace("<!-- BEGIN ROWS TABLE -->", "@@").replace("<!-- END ROWS TABLE -->", "<!-- BEGIN ROWS TABLE -->")
    .replace("@@", "<!-- END ROWS TABLE -->"),
    DATASHEET.replace("<!-- BEGIN ROWS TABLE -->\n", "<!-- BEGIN ROWS TABLE --> rows\n"),
])
def test_broken_markers_fail_and_leave_the_file(project, broken):
    (project / "datasheet.md").write_text(broken)
    with pytest.raises(StudyError):
        generate(project)
    assert (project / "datasheet.md").read_text() == broken
