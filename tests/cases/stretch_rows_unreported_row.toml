# -----------------------------------------------------------------------------
# stretch_rows_unreported_row.toml   Miller configuration with a row the report lacks
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

name    = "miller"
include = "tests/cases/stretch_rows_unreported_row.limits.toml"
