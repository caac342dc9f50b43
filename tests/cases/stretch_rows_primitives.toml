# -----------------------------------------------------------------------------
# stretch_rows_primitives.toml   Primitives configuration that includes its limits
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

name    = "primitives"
include = "tests/cases/stretch_rows_primitives.limits.toml"
