# The supervisor's ramp, delay, current, response and ripple decks, and the release_fall study's, on a stand-in whose figures follow from its ideal switches and sources
include = "signoff/supervisor.limits.toml"

[[cell]]
name = "supervisor"
layout = ""
schematic = "tests/cases/standin_timer.spice"

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
may_fail = ["t_fall", "t_assert", "v_assert"]

[[bench]]
name = "delay"
deck = "benches/delay.sp"
may_fail = ["t_low", "r0", "t_up", "g0", "a", "r", "vdd_good"]

[[bench]]
name = "current"
deck = "benches/current.sp"
may_fail = ["r0"]

[[bench]]
name = "release_fall"
deck = "benches/studies/release_fall.sp"
may_fail = ["t_fall", "r0"]

[[bench]]
name = "response"
deck = "benches/response.sp"
may_fail = ["t_fall", "t_rise"]

[[bench]]
name = "ripple"
deck = "benches/ripple.sp"
