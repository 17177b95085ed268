# Case notes: one on a row of the specification's table and one on a further row, in the other order.
[[note]]
row = "light_load_vout"
text = "Case note on a further row."

[[note]]
row = "noise"
text = """Case note on noise,
  over two lines."""
