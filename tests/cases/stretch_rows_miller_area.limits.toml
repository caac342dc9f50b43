# -----------------------------------------------------------------------------
# stretch_rows_miller_area.limits.toml   Miller area row, included by the Miller limits
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

[[spec]]
name    = "area"
figure  = "miller_amp.area_um2"
max     = 5000
unit    = "um2"
stretch = true
