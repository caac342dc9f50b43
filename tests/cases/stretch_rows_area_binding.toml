# -----------------------------------------------------------------------------
# stretch_rows_area_binding.toml   Miller configuration whose area row is binding
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

name    = "miller"
include = "tests/cases/stretch_rows_area_binding.limits.toml"
