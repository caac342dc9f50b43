# -----------------------------------------------------------------------------
# test_stretch_rows.py   Specifications, reports and pending lines of stretch_rows
# -----------------------------------------------------------------------------

# The inputs are tests/cases/stretch_rows_*, written here. The reports follow
# the shape of signoff's report.json, whose spec check lists each stretch row
# as a note. The configurations and limits files are small TOML files whose
# includes are paths from the project's root, so they are read from there. A
# pending list has no comment syntax, so the cases' own rows say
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
UNLISTED     = CASES / "stretch_rows_unlisted.pending"

PRIMITIVES_CONFIGURATION = CASES / "stretch_rows_primitives.toml"
MILLER_CONFIGURATION     = CASES / "stretch_rows_miller.toml"
UNNAMED_CONFIGURATION    = CASES / "stretch_rows_unnamed" / "miller.toml"
UNREPORTED_ROW           = CASES / "stretch_rows_unreported_row.toml"
AREA_BINDING             = CASES / "stretch_rows_area_binding.toml"
CASE_CONFIGURATIONS      = {"primitives": PRIMITIVES_CONFIGURATION,
                            "miller":     MILLER_CONFIGURATION}

sys.path.insert(0, str(SCRIPT.parent))
import stretch_rows  # noqa: E402


def configuration(path):
    """One configuration, its includes read from the project's root."""
    return stretch_rows.read_configuration(Path(path), PROJECT_ROOT)


def run(pending, *reports, configurations=None):
    """Judge one pending list against the given reports and configurations.

    Without configurations, the case configuration of each configuration
    that the reports name is given once."""
    read = [stretch_rows.read_report(Path(report)) for report in reports]
    if configurations is None:
        names = dict.fromkeys(report.configuration for report in read)
        configurations = [CASE_CONFIGURATIONS[name] for name in names
                          if name in CASE_CONFIGURATIONS]
    return stretch_rows.judge(stretch_rows.read_pending(Path(pending)), read,
                              [configuration(path) for path in configurations])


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


# ---- Rows judged on the schematic -------------------------------------------

# The notes that signoff writes for a configuration without a layout.
SCHEMATIC_MET    = "stretch row cmrr, met on the schematic: 72 dB (at least 70) at tt"
SCHEMATIC_MISSED = "stretch row cmrr, missed on the schematic: 66 dB (at least 70) at tt"
AREA_MET         = "stretch row area, met: 4800 um2 (at most 5000)"
AREA_UNMEASURED  = "stretch row area, not measured: miller_amp has no layout yet"


def test_row_missed_on_the_schematic_needs_its_row(tmp_path):
    report  = miller_report(tmp_path, [AREA_MET, SCHEMATIC_MISSED])
    verdict = run(UNLISTED, report)
    assert faults(verdict) == ["fault: stretch:miller:cmrr is reported missed on "
                               "the schematic and the pending list has no row for it"]
    verdict = run(CLEAN, report)
    assert verdict.passed
    assert verdict.lines[-1] == ("stretch rows PASS: 2 rows in 1 report, "
                                 "1 missed and listed")


@pytest.mark.parametrize("pending", [CLEAN, UNLISTED])
def test_row_met_on_the_schematic_may_keep_its_row_or_not(tmp_path, pending):
    verdict = run(pending, miller_report(tmp_path, [AREA_MET, SCHEMATIC_MET]))
    assert verdict.passed, verdict.lines
    assert verdict.lines[-1] == ("stretch rows PASS: 2 rows in 1 report, "
                                 "0 missed and listed")


def test_row_not_measured_holds_no_row(tmp_path):
    notes = [AREA_UNMEASURED, SCHEMATIC_MET]
    assert run(UNLISTED, miller_report(tmp_path, notes)).passed
    listed  = pending_with(tmp_path, "stretch:miller:area  unmet: 5200 um2 (test input)")
    verdict = run(listed, miller_report(tmp_path, notes))
    assert not verdict.passed
    assert faults(verdict)[0].startswith("fault: stretch:miller:area is reported not "
                                         "measured, so its pending row")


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
    assert run(CLEAN, report.path, configurations=[UNNAMED_CONFIGURATION]).passed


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
    ("stretch row cmrr, unmet: 66 dB (at least 70) at tt",   "not one of met, missed"),
    ("stretch row cmrr, not run: no bench",                 "not one of met, missed"),
    ("stretch row cmrr, met on the layout: 72 dB",           "not one of met, missed"),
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
    empty   = tmp_path / "miller.toml"
    empty.write_text("")
    verdict = run(path, miller_report(tmp_path, ["not run, as no row uses them: bode"]),
                  configurations=[empty])
    assert verdict.passed
    assert verdict.lines == ["no stretch row was reported",
                             "stretch rows PASS: 0 rows in 1 report, 0 missed and listed"]


# ---- Specification against report ------------------------------------------

def test_case_configurations_hold_their_stretch_rows():
    primitives = configuration(PRIMITIVES_CONFIGURATION)
    miller     = configuration(MILLER_CONFIGURATION)
    assert (primitives.configuration, primitives.rows, primitives.faults) == \
        ("primitives", ["switch_ron"], [])
    # cmrr in the included limits, then area in the file that they include
    assert (miller.configuration, miller.rows, miller.faults) == ("miller", ["cmrr", "area"], [])


def test_configuration_name_comes_from_the_stem_without_a_name_key():
    unnamed = configuration(UNNAMED_CONFIGURATION)
    assert (unnamed.configuration, unnamed.rows) == ("miller", ["cmrr"])


@pytest.mark.parametrize("report", [MET_FIRST, MISSED_FIRST])
def test_stretch_row_that_the_report_does_not_note_fails(report):
    verdict = run(CLEAN, PRIMITIVES, report,
                  configurations=[PRIMITIVES_CONFIGURATION, UNREPORTED_ROW])
    assert not verdict.passed
    assert faults(verdict) == [f"fault: stretch:miller:input_noise is a stretch row of "
                               f"{UNREPORTED_ROW} and the report {report} does not note it"]


@pytest.mark.parametrize("report", [MET_FIRST, MISSED_FIRST])
def test_reported_row_that_the_specification_does_not_hold_fails(report):
    verdict = run(CLEAN, PRIMITIVES, report,
                  configurations=[PRIMITIVES_CONFIGURATION, AREA_BINDING])
    assert not verdict.passed
    assert faults(verdict) == [f"fault: stretch:miller:area is noted by the report "
                               f"{report} and is no stretch row of {AREA_BINDING}"]


@pytest.mark.parametrize("report", [MET_FIRST, MISSED_FIRST])
@pytest.mark.parametrize("limits, rows", [("area_first", ["area", "cmrr"]),
                                          ("cmrr_first", ["cmrr", "area"])])
def test_two_stretch_rows_pass_in_either_order(report, limits, rows):
    path = CASES / f"stretch_rows_{limits}.toml"
    assert configuration(path).rows == rows
    verdict = run(CLEAN, report, configurations=[path])
    assert verdict.passed
    assert verdict.lines[-1] == ("stretch rows PASS: 2 rows in 1 report, "
                                 "1 missed and listed")


def test_configuration_without_report_fails():
    verdict = run(UNLISTED, PRIMITIVES,
                  configurations=[PRIMITIVES_CONFIGURATION, MILLER_CONFIGURATION])
    assert not verdict.passed
    assert faults(verdict) == [f"fault: configuration {MILLER_CONFIGURATION}: miller "
                               f"has no report among those given"]


def test_report_without_configuration_fails():
    verdict = run(CLEAN, PRIMITIVES, MET_FIRST, configurations=[PRIMITIVES_CONFIGURATION])
    assert not verdict.passed
    assert faults(verdict) == [f"fault: report {MET_FIRST}: miller has no "
                               f"configuration file among those given"]


def test_two_configurations_of_one_name_fail():
    verdict = run(CLEAN, PRIMITIVES, MET_FIRST,
                  configurations=[PRIMITIVES_CONFIGURATION, MILLER_CONFIGURATION,
                                  CASES / "stretch_rows_area_first.toml"])
    assert not verdict.passed
    assert len(faults(verdict)) == 1
    assert "configuration miller is also given by" in faults(verdict)[0]


# ---- Configurations ---------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("stretch_rows_absent.toml",           ": does not exist"),
    ("stretch_rows_garbled.toml",          ": is not readable TOML"),
    ("stretch_rows_missing_include.toml",  ": includes tests/cases/stretch_rows_absent."
                                           "limits.toml, which does not exist"),
    ("stretch_rows_garbled_include.toml",  ": includes tests/cases/stretch_rows_garbled."
                                           "toml, which is not readable TOML"),
])
def test_bad_configuration_fails(case, message):
    path    = CASES / case
    verdict = run(CLEAN, PRIMITIVES, MET_FIRST,
                  configurations=[PRIMITIVES_CONFIGURATION, path])
    assert not verdict.passed
    assert faults(verdict)[0].startswith(f"fault: configuration {path}{message}")
    assert verdict.lines[-1].startswith("stretch rows FAIL")


@pytest.mark.parametrize("text, message", [
    ('include = 5',                                   "which is no path or list of paths"),
    ('include = [""]',                                "which is no path or list of paths"),
    ('include = ["a.toml", 5]',                       "which is no path or list of paths"),
    ('name = 7',                                      "no configuration name"),
    ('name = "mil ler"',                              "no configuration name"),
    ('spec = 5',                                      "no list of [[spec]] tables"),
    ('spec = [5]',                                    "no list of [[spec]] tables"),
    ('[[spec]]\nname = "cmrr"\nstretch = "yes"',      "neither true nor false"),
    ('[[spec]]\nname = "cmrr"\nstretch = 1',          "neither true nor false"),
    ('[[spec]]\nstretch = true',                      "which is no row name"),
    ('[[spec]]\nname = "cm rr"\nstretch = true',      "which is no row name"),
    ('[[spec]]\nname = "cmrr"\nstretch = true\n'
     '[[spec]]\nname = "cmrr"\nstretch = true',       "and again in"),
])
def test_configuration_that_is_not_understood_fails(tmp_path, text, message):
    path = tmp_path / "miller.toml"
    path.write_text(text + "\n")
    read = configuration(path)
    assert read.rows is None
    assert message in read.faults[0]


def test_unreadable_configuration_fails(tmp_path):
    path = tmp_path / "miller.toml"
    path.write_bytes(b'name = "miller"\xff\n')
    read = configuration(path)
    assert read.rows is None
    assert read.configuration == "miller"
    assert "is not readable" in read.faults[0]


def test_configuration_that_includes_itself_fails(tmp_path):
    path = tmp_path / "miller.toml"
    path.write_text(f'include = "{path}"\n')
    read = configuration(path)
    assert read.rows is None
    assert read.faults == [f"configuration {path}: includes {path}, which is read already"]


def test_include_cycle_fails(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    first.write_text(f'include = "{second}"\n')
    second.write_text(f'include = "{first}"\n')
    assert configuration(first).faults == [f"configuration {first}: {second} includes "
                                           f"{first}, which is read already"]


def test_missing_file_included_by_an_included_file_fails(tmp_path):
    top, middle = tmp_path / "miller.toml", tmp_path / "miller.limits.toml"
    top.write_text(f'include = "{middle}"\n')
    middle.write_text(f'include = ["{CASES / "stretch_rows_miller_area.limits.toml"}", '
                      f'"{tmp_path / "absent.toml"}"]\n')
    read = configuration(top)
    assert read.rows is None
    assert read.faults == [f"configuration {top}: {middle} includes "
                           f"{tmp_path / 'absent.toml'}, which does not exist"]


def test_stretch_row_held_by_two_files_fails(tmp_path):
    path = tmp_path / "miller.toml"
    path.write_text(f'include = "tests/cases/stretch_rows_miller.limits.toml"\n\n'
                    f'[[spec]]\nname = "area"\nstretch = true\n')
    read = configuration(path)
    assert read.faults == [f"configuration {path}: holds stretch row area in {path} "
                           f"and again in tests/cases/stretch_rows_miller_area.limits.toml"]


def test_unread_configuration_is_not_compared():
    # miller's configuration fails on its include, so its report is not compared
    verdict = run(CLEAN, PRIMITIVES, MET_FIRST,
                  configurations=[PRIMITIVES_CONFIGURATION,
                                  CASES / "stretch_rows_garbled_include.toml"])
    assert len(faults(verdict)) == 1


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

CASE_OPTIONS = ["--config", PRIMITIVES_CONFIGURATION, "--config", MILLER_CONFIGURATION]


def command(*arguments):
    # The includes of the cases are paths from the project's root.
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60,
                          cwd=PROJECT_ROOT)


def test_command_passes_the_clean_case():
    result = command(*CASE_OPTIONS, CLEAN, PRIMITIVES, MET_FIRST)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("stretch rows PASS")


def test_command_fails_with_one_line_per_fault():
    result = command(*CASE_OPTIONS, CASES / "stretch_rows_unlisted.pending", PRIMITIVES,
                     MET_FIRST, CASES / "stretch_rows_garbled.json")
    lines  = result.stdout.splitlines()
    assert result.returncode == 1
    assert len([line for line in lines if line.startswith("fault: ")]) == 2
    assert lines[-1] == "stretch rows FAIL: 2 faults"


def test_command_without_a_report_is_a_usage_error():
    assert command(*CASE_OPTIONS, CLEAN).returncode == 2


def test_command_without_a_configuration_is_a_usage_error():
    assert command(CLEAN, PRIMITIVES, MET_FIRST).returncode == 2


def test_command_fails_on_a_stretch_row_that_the_report_does_not_note():
    result = command("--config", PRIMITIVES_CONFIGURATION, "--config", UNREPORTED_ROW,
                     CLEAN, PRIMITIVES, MET_FIRST)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "stretch rows FAIL: 1 fault"
