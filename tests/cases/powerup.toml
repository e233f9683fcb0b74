# the starve bias from a power-up of the supplies and iref in 5 ns, for the wait before start, a
# study outside CI
include = "signoff/ullage_gate.toml"
name = "powerup"

[[bench]]
name = "powerup"
deck = "tests/cases/powerup.sp"
minutes = 20
