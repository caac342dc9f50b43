# -----------------------------------------------------------------------------
# stretch_rows_area_first.toml   Miller configuration whose limits hold area first
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

name    = "miller"
include = "tests/cases/stretch_rows_area_first.limits.toml"
