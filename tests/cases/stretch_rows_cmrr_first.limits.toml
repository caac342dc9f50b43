# -----------------------------------------------------------------------------
# stretch_rows_cmrr_first.limits.toml   Miller limits with the cmrr row before area
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

[[spec]]
name    = "cmrr"
figure  = "ac.cmrr_db"
min     = 70
unit    = "dB"
stretch = true

[[spec]]
name    = "area"
figure  = "miller_amp.area_um2"
max     = 5000
unit    = "um2"
stretch = true
