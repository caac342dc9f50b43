# -----------------------------------------------------------------------------
# stretch_rows_primitives.limits.toml   Primitives limits with one stretch row
# -----------------------------------------------------------------------------

# A test input written for tests/test_stretch_rows.py, the tests of the
# stretch-row check.

[[spec]]
name    = "switch_ron"
figure  = "ron.ron_ohm"
max     = 10
unit    = "ohm"
stretch = true

[[spec]]
name    = "mirror_out1_error"
figure  = "mirror.out1_error_pct"
max     = 15
unit    = "%"
