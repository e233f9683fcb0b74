# the opening sweep outside CI: OPEN 0 to 31 with CLOSE six taps later, at the SPAD node, against
# the origin at OPEN 0. One sweep takes about 13 CPU minutes a corner, past what CI's time allows
# beside the other benches, so its rows are open items; make opening runs it at every corner
include = "signoff/ullage_gate.toml"
name = "opening"

[[bench]]
name = "opening"
command = "python3 -m ullage.opening"
cell = ["delay_line", "starve_dac", "gate_former", "spad_frontend", "sg13g2_buf_1"]
minutes = 30

[[spec]]
name = "opening_error"
figure = "opening.opening_error_step"
max = 0.5
unit = "step"
about = "SPAD-node opening against OPEN steps of the span from the origin, OPEN 0 to 31"

[[spec]]
name = "opening_dnl"
figure = "opening.opening_dnl_step"
max = 0.3
unit = "step"
about = "Step between the SPAD-node openings of consecutive OPEN values"
