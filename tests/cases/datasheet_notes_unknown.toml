# A note on a row that no configuration names.
[[note]]
row = "absent_row"
text = "Case note on no row."
