# A study configuration that signoff refuses: the key below does not exist
include = "signoff/supervisor.limits.toml"
spare_setting = 1

[[cell]]
name = "supervisor"
layout = ""
schematic = "tests/cases/standin_supervisor.spice"

[[bench]]
name = "startup"
deck = "benches/studies/startup.sp"
