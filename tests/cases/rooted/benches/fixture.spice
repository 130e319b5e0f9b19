* Fixture that names no root
vdd vdd 0 1.2
