# -----------------------------------------------------------------------------
# stretch_rows_miller.limits.toml   Miller limits with cmrr, including the area row
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

include = "tests/cases/stretch_rows_miller_area.limits.toml"

[[spec]]
name    = "dc_gain"
figure  = "ac.dc_gain_db"
min     = 60
unit    = "dB"

[[spec]]
name    = "cmrr"
figure  = "ac.cmrr_db"
min     = 70
unit    = "dB"
stretch = true
