# -----------------------------------------------------------------------------
# stretch_rows_garbled.toml   Miller configuration cut off in a string
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

name    = "miller"
include = "tests/cases/stretch_rows_miller.li