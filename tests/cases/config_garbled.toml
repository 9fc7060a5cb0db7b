# Configuration whose corner table is never closed
include = "signoff/phalanxpad.limits.toml"

[[corner]
name = "tt"
