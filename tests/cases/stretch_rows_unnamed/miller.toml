# -----------------------------------------------------------------------------
# stretch_rows_unnamed/miller.toml   Configuration without a name key, named miller
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

include = "tests/cases/stretch_rows_unnamed/miller.limits.toml"
