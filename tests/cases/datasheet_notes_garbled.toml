# A note without its text.
[[note]]
row = "noise"
txt = "Case note with its key misspelt."
