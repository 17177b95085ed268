# A note file with a table besides its notes.
title = "case"

[[note]]
row = "noise"
text = "Case note."
