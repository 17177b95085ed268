[[note]]
row = "noise"
text = "cut off
