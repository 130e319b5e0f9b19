include = "signoff/sawladder.limits.toml"

[[bench]]
name = "filter_impulse"
command = "tclsh benches/filter_impulse.tcl"
