# -----------------------------------------------------------------------------
# stretch_rows_area_binding.limits.toml   Miller limits with area binding and cmrr stretch
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.
# The reports of the cases note area as a stretch row.

[[spec]]
name    = "area"
figure  = "miller_amp.area_um2"
max     = 5000
unit    = "um2"
stretch = false

[[spec]]
name    = "cmrr"
figure  = "ac.cmrr_db"
min     = 70
unit    = "dB"
stretch = true
