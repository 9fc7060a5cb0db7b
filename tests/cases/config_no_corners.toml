# Configuration with benches but no corner
[[bench]]
name = "dc"
deck = "benches/dc.sp"
