rooted deck
* A deck with one file that names the root and one that does not.
.include $ROOT/spice/plain.spice
.include $ROOT/benches/view.spice
.include $ROOT/benches/fixture.spice
.end
