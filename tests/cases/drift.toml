# the span's drift with core supply (10 mV) and temperature (5 K) at the frozen code, a study
# outside CI
include = "signoff/ullage_gate.toml"
name = "drift"

[[bench]]
name = "drift"
command = "python3 -m ullage.drift"
cell = ["delay_line", "starve_dac"]
minutes = 20
