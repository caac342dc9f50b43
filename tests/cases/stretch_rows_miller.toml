# -----------------------------------------------------------------------------
# stretch_rows_miller.toml   Miller configuration with a nested include
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.
# It includes a list of one file, which includes the area row.

name    = "miller"
include = ["tests/cases/stretch_rows_miller.limits.toml"]
