kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"
