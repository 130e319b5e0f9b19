program deck
.include $ROOT/benches/absent_program.spice
.end
