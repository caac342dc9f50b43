# -----------------------------------------------------------------------------
# stretch_rows_missing_include.toml   Miller configuration including a missing file
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.
# Its second included file, stretch_rows_absent.limits.toml, does not exist.

name    = "miller"
include = ["tests/cases/stretch_rows_miller.limits.toml", "tests/cases/stretch_rows_absent.limits.toml"]
