# the detector's offset under mismatch, outside CI: ten samples take about 6 CPU minutes, past what
# CI's time allows beside the other benches while the row is missed, so it is an open item; make mc
# runs it
include = "signoff/ullage_gate.toml"
name = "detector_mc"

# the detector offset again under mismatch of its own devices and the replica's
[[spec]]
name = "detector_offset_mismatch"
figure = "detector.offset_ps"
min = -8
max = 8
unit = "ps"
about = "Phase detector decision offset against the replica clock, 10 mismatch samples"
samples = 10
corners = ["tt"]
reason = "mismatch runs at the typical corner, as the locked tap DNL row does"
