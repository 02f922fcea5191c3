# tt and a corner whose model section the kit lacks, so its runs stop; the first corner stops
kit = "ihp-sg13g2"

[[corner]]
name = "missing"
process = "missing"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"
