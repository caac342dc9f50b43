# -----------------------------------------------------------------------------
# stretch_rows_unreported_row.limits.toml   Miller limits with a third stretch row
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.
# The reports of the cases note area and cmrr, and not input_noise.

[[spec]]
name    = "area"
figure  = "miller_amp.area_um2"
max     = 5000
unit    = "um2"
stretch = true

[[spec]]
name    = "cmrr"
figure  = "ac.cmrr_db"
min     = 70
unit    = "dB"
stretch = true

[[spec]]
name    = "input_noise"
figure  = "noise.vn_nv"
max     = 50
unit    = "nV/rtHz"
stretch = true
