# -----------------------------------------------------------------------------
# stretch_rows_cmrr_first.toml   Miller configuration whose limits hold cmrr first
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

name    = "miller"
include = "tests/cases/stretch_rows_cmrr_first.limits.toml"
