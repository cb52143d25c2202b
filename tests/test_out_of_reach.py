"""The out_of_reach records of the locked rows against the design notes that they cite.

The sign-off reads each record as a file name and reports the row as an error (pending row
codat:spec:even_odd, reason 'tool:'), so this check stands in for it: every record cites a design
note of doc/notes by its title, that note exists, and the first figure of the record stands in it.
A row called out of reach carries at least three recorded attempts."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NOTES = ROOT / "doc" / "notes"
RECORD = re.compile(r"design note (?P<title>[^:]+): (?P<text>.+)", re.DOTALL)
FIGURE = re.compile(r"\d+(?:\.\d+)? (?:ps|%|mV|fF|GHz)")
LEAST_ATTEMPTS = 3


def note_titles(folder):
    """Each note's title, from its first heading, mapped to its text."""
    titles = {}
    for path in sorted(Path(folder).glob("*.md")):
        text = path.read_text()
        heading = re.match(r"# (.+)", text)
        if heading:
            titles[heading.group(1).strip()] = text
    return titles


def check_records(records, titles):
    """Raises unless there are enough records and each one's note and first figure are found."""
    if len(records) < LEAST_ATTEMPTS:
        raise ValueError(f"{len(records)} recorded attempts, fewer than {LEAST_ATTEMPTS}")
    for record in records:
        match = RECORD.fullmatch(record)
        if not match:
            raise ValueError(f"record does not cite a design note: {record[:60]!r}")
        title = match.group("title").strip()
        if title not in titles:
            raise ValueError(f"no design note titled {title!r}")
        figure = FIGURE.search(match.group("text"))
        if not figure:
            raise ValueError(f"record gives no figure: {record[:60]!r}")
        if figure.group(0) not in titles[title]:
            raise ValueError(f"{figure.group(0)} does not stand in the note {title!r}")


def locked_out_of_reach():
    rows = []
    for path in sorted((ROOT / "signoff").glob("*.limits.toml")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "out_of_reach" in row:
                rows.append((row["name"], row["out_of_reach"]))
    return rows


def test_locked_rows_out_of_reach_cite_their_notes():
    rows = locked_out_of_reach()
    assert "even_odd" in [name for name, _ in rows]
    titles = note_titles(NOTES)
    for _, records in rows:
        check_records(records, titles)


TITLES = {"Tank width, attempt 1": "A 3.20 ps result", "Tank width, attempt 2": "3.10 ps",
          "Tank width, attempt 3": "then 3.05 ps"}
GOOD = [f"design note Tank width, attempt {n}: tried, {figure} at the slow corner"
        for n, figure in ((1, "3.20 ps"), (2, "3.10 ps"), (3, "3.05 ps"))]


def test_three_records_with_their_notes_pass():
    check_records(GOOD, TITLES)


@pytest.mark.parametrize("records, message", [
    (GOOD[:2], "fewer than 3"),
    (GOOD[:2] + ["design note Tank width, attempt 4: 3.00 ps"], "no design note titled"),
    (GOOD[:2] + ["Tank width, attempt 3: 3.05 ps"], "does not cite"),
    (GOOD[:2] + ["design note Tank width, attempt 3: 3.50 ps at the slow corner"], "does not stand"),
    (GOOD[:2] + ["design note Tank width, attempt 3: no figure at all"], "gives no figure"),
])
def test_missing_or_garbled_records_fail(records, message):
    with pytest.raises(ValueError, match=message):
        check_records(records, TITLES)


def test_titles_come_from_first_headings(tmp_path):
    (tmp_path / "a.md").write_text("# Tank width, attempt 1\n\n3.20 ps\n")
    (tmp_path / "b.md").write_text("no heading\n")
    assert list(note_titles(tmp_path)) == ["Tank width, attempt 1"]
