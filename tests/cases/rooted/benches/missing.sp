missing deck
.include $ROOT/benches/absent.spice
.end
