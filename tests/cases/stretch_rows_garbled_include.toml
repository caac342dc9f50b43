# -----------------------------------------------------------------------------
# stretch_rows_garbled_include.toml   Miller configuration including a garbled file
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

name    = "miller"
include = "tests/cases/stretch_rows_garbled.toml"
