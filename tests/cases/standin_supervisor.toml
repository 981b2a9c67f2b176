# The supervisor's decks on a stand-in whose figures follow from its ideal switches and sources
include = "signoff/supervisor.limits.toml"

[[cell]]
name = "supervisor"
layout = ""
schematic = "tests/cases/standin_supervisor.spice"

[[bench]]
name = "startup"
deck = "benches/studies/startup.sp"

[[bench]]
name = "headroom"
deck = "benches/studies/headroom.sp"

[[bench]]
name = "operating_point"
deck = "benches/studies/operating_point.sp"

[[bench]]
name = "threshold"
deck = "benches/threshold.sp"
may_fail = ["t_fall", "t_rise", "vth_rise"]

[[bench]]
name = "startup_leg"
deck = "benches/studies/startup_leg.sp"
may_fail = ["t_ready", "t_good"]

[[bench]]
name = "fast_threshold"
deck = "benches/studies/fast_threshold.sp"
may_fail = ["v_g"]
