# Two notes on one row.
[[note]]
row = "noise"
text = "First case note."

[[note]]
row = "noise"
text = "Second case note."
