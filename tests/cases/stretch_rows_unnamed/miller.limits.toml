# -----------------------------------------------------------------------------
# stretch_rows_unnamed/miller.limits.toml   Miller limits with the cmrr row alone
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

[[spec]]
name    = "cmrr"
figure  = "ac.cmrr_db"
min     = 70
unit    = "dB"
stretch = true
