# -----------------------------------------------------------------------------
# test_stretch_rows.py   Reports, pending lines and judging of stretch_rows
# -----------------------------------------------------------------------------

# The inputs are tests/cases/stretch_rows_*, written here. The reports follow
# the shape of signoff's report.json, whose spec check lists each stretch row
# as a note. A pending list has no comment syntax, so the cases' own rows say
# "(test input)" in their reasons.

import json
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "checks" / "stretch_rows.py"

PRIMITIVES   = CASES / "stretch_rows_primitives.json"
MET_FIRST    = CASES / "stretch_rows_miller_met_first.json"
MISSED_FIRST = CASES / "stretch_rows_miller_missed_first.json"
CLEAN        = CASES / "stretch_rows_clean.pending"

sys.path.insert(0, str(SCRIPT.parent))
import stretch_rows  # noqa: E402


def run(pending, *reports):
    """Judge one pending list against the given reports."""
    return stretch_rows.judge(stretch_rows.read_pending(Path(pending)),
                              [stretch_rows.read_report(Path(report))
                               for report in reports])


def faults(verdict):
    return [line for line in verdict.lines if line.startswith("fault: ")]


def miller_report(tmp_path, notes, name="miller"):
    """A report.json of miller with the given spec notes."""
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": name, "checks": {
        "spec": {"status": "pass", "items": [], "notes": notes}}}))
    return path


def pending_with(tmp_path, *extra):
    """The clean pending list with extra lines after it."""
    path = tmp_path / "pending"
    path.write_text(CLEAN.read_text() + "".join(line + "\n" for line in extra))
    return path


# ---- Clean case -------------------------------------------------------------

def test_clean_case_passes():
    verdict = run(CLEAN, PRIMITIVES, MET_FIRST)
    assert verdict.passed
    assert faults(verdict) == []
    assert verdict.lines[-1] == ("stretch rows PASS: 3 rows in 2 reports, "
                                 "1 missed and listed")


def test_each_row_is_printed_with_its_state():
    lines = run(CLEAN, PRIMITIVES, MET_FIRST).lines
    states = [line.split()[:2] for line in lines[:-1]]
    assert states == [["stretch:primitives:switch_ron", "met"],
                      ["stretch:miller:area",           "met"],
                      ["stretch:miller:cmrr",           "missed"]]
    assert "listed      66.2859 dB (at least 70) at ss_cold" in lines[2]


def test_other_families_are_left_alone():
    pending = stretch_rows.read_pending(CLEAN)
    assert pending.faults == []
    assert [(row.configuration, row.row) for row in pending.rows] == [("miller", "cmrr")]


# ---- Missed and met rows ----------------------------------------------------

def test_missed_row_without_pending_row_fails():
    verdict = run(CASES / "stretch_rows_unlisted.pending", PRIMITIVES, MET_FIRST)
    assert not verdict.passed
    assert faults(verdict) == ["fault: stretch:miller:cmrr is reported missed "
                               "and the pending list has no row for it"]
    assert verdict.lines[-1] == "stretch rows FAIL: 1 fault"


@pytest.mark.parametrize("report", [MET_FIRST, MISSED_FIRST])
@pytest.mark.parametrize("pending", ["stale_met_first", "stale_missed_first"])
def test_stale_row_of_a_met_row_fails_in_either_order(report, pending):
    path    = CASES / f"stretch_rows_{pending}.pending"
    verdict = run(path, PRIMITIVES, report)
    assert not verdict.passed
    found = faults(verdict)
    assert len(found) == 1
    assert found[0].startswith("fault: stretch:miller:area is reported met")


@pytest.mark.parametrize("report", [MET_FIRST, MISSED_FIRST])
def test_met_and_missed_rows_pass_in_either_report_order(report):
    verdict = run(CLEAN, report)
    assert verdict.passed
    assert verdict.lines[-1] == ("stretch rows PASS: 2 rows in 1 report, "
                                 "1 missed and listed")


@pytest.mark.parametrize("report", [MET_FIRST, MISSED_FIRST])
def test_missed_row_is_caught_in_either_report_order(report):
    verdict = run(CASES / "stretch_rows_unlisted.pending", report)
    assert [fault.split()[1] for fault in faults(verdict)] == ["stretch:miller:cmrr"]


# ---- Rows that no report holds ----------------------------------------------

def test_row_of_a_configuration_without_report_fails():
    verdict = run(CASES / "stretch_rows_other_configuration.pending",
                  PRIMITIVES, MET_FIRST)
    assert not verdict.passed
    assert faults(verdict) == ["fault: stretch:folded:dc_gain (pending line 5) "
                               "names a configuration whose report was not given"]


def test_row_of_a_report_left_out_fails():
    # the clean list names miller:cmrr, and only the primitives report is given
    verdict = run(CLEAN, PRIMITIVES)
    assert not verdict.passed
    assert "names a configuration whose report was not given" in faults(verdict)[0]


def test_row_that_the_report_does_not_hold_fails():
    verdict = run(CASES / "stretch_rows_unknown_row.pending", PRIMITIVES, MET_FIRST)
    assert not verdict.passed
    assert faults(verdict) == ["fault: stretch:miller:slew_rate (pending line 5) "
                               "names no stretch row of the report of miller"]


def test_two_reports_of_one_configuration_fail():
    verdict = run(CLEAN, MET_FIRST, MISSED_FIRST)
    assert not verdict.passed
    assert "configuration miller is also given by" in faults(verdict)[0]


# ---- Reports ----------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("stretch_rows_none.json",    "does not exist"),
    ("stretch_rows_garbled.json", "is not readable JSON"),
    ("stretch_rows_no_spec.json", "has no spec check"),
    ("stretch_rows_no_notes.json", "has no notes in its spec check"),
])
def test_bad_report_fails(case, message):
    verdict = run(CLEAN, PRIMITIVES, CASES / case)
    assert not verdict.passed
    assert any(message in fault for fault in faults(verdict))
    assert verdict.lines[-1].startswith("stretch rows FAIL")


@pytest.mark.parametrize("text, message", [
    ("[]",                                  "is not a JSON object"),
    ('{"name": "miller"}',                  "has no checks section"),
    ('{"name": "miller", "checks": []}',    "has no checks section"),
    ('{"name": "miller", "checks": {"spec": {"notes": "x"}}}', "has no notes"),
    ('{"name": 7, "checks": {}}',           "no configuration name"),
    ('{"name": "mil ler", "checks": {}}',   "no configuration name"),
    ("\xff\xfe",                            "is not readable JSON"),
])
def test_report_without_the_section_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_bytes(text.encode("latin-1"))
    report = stretch_rows.read_report(path)
    assert report.rows is None
    assert message in report.faults[0]


def test_report_of_a_missing_file_keeps_its_folder_name(tmp_path):
    report = stretch_rows.read_report(tmp_path / "miller" / "report.json")
    assert report.configuration == "miller"
    assert report.rows is None


def test_name_comes_from_the_folder_when_the_report_has_none():
    report = stretch_rows.read_report(CASES / "stretch_rows_unnamed" / "miller" / "report.json")
    assert report.configuration == "miller"
    assert [(row.row, row.state) for row in report.rows] == [("cmrr", "missed")]
    assert run(CLEAN, report.path).passed


def test_name_of_the_report_comes_before_the_folder(tmp_path):
    folder = tmp_path / "primitives"
    folder.mkdir()
    path = miller_report(folder, ["stretch row cmrr, missed: 66 dB (at least 70) at tt"])
    assert stretch_rows.read_report(path).configuration == "miller"


def test_unread_report_leaves_its_pending_rows_unjudged(tmp_path):
    # the garbled report names no configuration, so its folder must be miller
    path = tmp_path / "miller" / "report.json"
    path.parent.mkdir()
    path.write_bytes((CASES / "stretch_rows_garbled.json").read_bytes())
    verdict = run(CLEAN, PRIMITIVES, path)
    assert any(line.startswith("stretch:miller:cmrr") and " unread " in line
               for line in verdict.lines)
    assert len(faults(verdict)) == 1


# ---- Notes ------------------------------------------------------------------

@pytest.mark.parametrize("note, message", [
    ("stretch row cmrr, unmet: 66 dB (at least 70) at tt",   "neither met nor missed"),
    ("stretch row cmrr, not run: no bench",                 "neither met nor missed"),
    ("stretch row cmrr, Met: 72 dB (at least 70) at tt",    "not understood"),
    ("stretch row cmrr missed 66 dB",                       "not understood"),
    ("stretch rows cmrr and area, missed: see the log",      "not understood"),
    ("stretch row , met: 72 dB",                            "not understood"),
])
def test_note_that_is_not_understood_fails(tmp_path, note, message):
    path    = miller_report(tmp_path, [note])
    verdict = run(CLEAN, path)
    assert not verdict.passed
    assert message in faults(verdict)[0]


def test_note_that_is_not_text_fails(tmp_path):
    report = stretch_rows.read_report(miller_report(tmp_path, [{"row": "cmrr"}]))
    assert report.rows is None
    assert "is not text" in report.faults[0]


def test_row_reported_twice_fails(tmp_path):
    note   = "stretch row cmrr, missed: 66 dB (at least 70) at tt"
    report = stretch_rows.read_report(miller_report(tmp_path, [note, note]))
    assert report.rows is None
    assert "reported twice" in report.faults[0]


def test_report_without_stretch_rows_passes_an_empty_list(tmp_path):
    path    = tmp_path / "pending"
    path.write_text("folded:*   not built yet\n")
    verdict = run(path, miller_report(tmp_path, ["not run, as no row uses them: bode"]))
    assert verdict.passed
    assert verdict.lines == ["no stretch row was reported",
                             "stretch rows PASS: 0 rows in 1 report, 0 missed and listed"]


# ---- Pending lines ----------------------------------------------------------

def test_unparsable_pending_case_fails():
    verdict = run(CASES / "stretch_rows_unparsable.pending", PRIMITIVES, MET_FIRST)
    assert not verdict.passed
    assert faults(verdict) == ["fault: " + str(CASES / "stretch_rows_unparsable.pending")
                               + " line 5: key 'stretch:miller' is not stretch:NAME:ROW"]


@pytest.mark.parametrize("line, message", [
    ("a line of prose",                       "is not NAME:CHECK"),
    ("# a comment",                           "is not NAME:CHECK"),
    ("release2:  next release",               "is not NAME:CHECK"),
    ("stretch:miller:*  unmet",               "is not stretch:NAME:ROW"),
    ("stretch:*:cmrr  unmet",                 "is not stretch:NAME:ROW"),
    ("stretch:miller:cmrr:tt  unmet",         "is not stretch:NAME:ROW"),
    ("stretch:miller:area",                   "gives no figure or run"),
    ("stretch:miller:cmrr  unmet again",      "repeats line 4"),
])
def test_unparsable_pending_line_fails(tmp_path, line, message):
    verdict = run(pending_with(tmp_path, line), PRIMITIVES, MET_FIRST)
    assert not verdict.passed
    assert message in faults(verdict)[0]


def test_missing_pending_list_fails(tmp_path):
    verdict = run(tmp_path / "pending", PRIMITIVES, MET_FIRST)
    assert not verdict.passed
    assert faults(verdict) == [f"fault: pending list {tmp_path / 'pending'} does not exist"]
    assert all(" not judged " in line for line in verdict.lines[:3])


def test_unreadable_pending_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"stretch:miller:cmrr  unmet \xff\n")
    verdict = run(path, MET_FIRST)
    assert not verdict.passed
    assert "is not readable" in faults(verdict)[0]


def test_blank_lines_are_skipped(tmp_path):
    path = tmp_path / "pending"
    path.write_text("\n" + CLEAN.read_text() + "\n   \n")
    assert run(path, PRIMITIVES, MET_FIRST).passed


# ---- Command line -----------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_passes_the_clean_case():
    result = command(CLEAN, PRIMITIVES, MET_FIRST)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("stretch rows PASS")


def test_command_fails_with_one_line_per_fault():
    result = command(CASES / "stretch_rows_unlisted.pending", PRIMITIVES,
                     MET_FIRST, CASES / "stretch_rows_garbled.json")
    lines  = result.stdout.splitlines()
    assert result.returncode == 1
    assert len([line for line in lines if line.startswith("fault: ")]) == 2
    assert lines[-1] == "stretch rows FAIL: 2 faults"


def test_command_without_a_report_is_a_usage_error():
    assert command(CLEAN).returncode == 2
