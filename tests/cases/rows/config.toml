# A small sign-off configuration for tests/test_rows.py: three benches, a bench with no corner,
# one not run, and two faults (one run, one not).
[[bench]]
name = "line"
command = "true"

[[bench]]
name = "detector"
command = "true"

[[bench]]
name = "ripple"
command = "true"

[[bench]]
name = "logic"
command = "true"
no_corners = "a logic simulation"

[[fault]]
name = "lock_flags_without_reset"
patch = "none.patch"
fails = "spec:logic_reset"

[[fault]]
name = "fine_units_at_least_plate"
patch = "none.patch"
fails = "spec:supply_step_skew_max"
