# the whole circuit held at the other result of the search's nearest decision at every corner, a
# study outside CI for its time; each setting is the one that top's decisions name at its corner
# (top prints other_value in half-LSB steps), and ff_cold is a row of the macro's own configuration
include = "signoff/ullage_gate.toml"
name = "held"

[[spec]]
name = "span_error_held_tt"
figure = "held.span_error_held_ps"
min = -50
max = 50
unit = "ps"
about = "Span error in every period in which the gate is in use, held at the other result, tt"
at = {held_code = 16, held_fine = 0}
corners = ["tt"]
reason = "the held setting is the corner's own: the third decision, 18.5 ps short"

[[spec]]
name = "span_error_held_ss_hot"
figure = "held.span_error_held_ps"
min = -50
max = 50
unit = "ps"
about = "Span error in every period in which the gate is in use, held at the other result, ss_hot"
at = {held_code = 31, held_fine = 0}
corners = ["ss_hot"]
reason = "the held setting is the corner's own: the last decision, 7.5 ps long"

[[spec]]
name = "span_error_held_ss_cold"
figure = "held.span_error_held_ps"
min = -50
max = 50
unit = "ps"
about = "Span error in every period in which the gate is in use, held at the other result, ss_cold"
at = {held_code = 34, held_fine = 0}
corners = ["ss_cold"]
reason = "the held setting is the corner's own: the sixth decision, 2.7 ps short"
