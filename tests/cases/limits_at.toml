kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"

[[spec]]
name = "forward"
figure = "supply.freq_mhz"
corners = ["tt", "ss"]
at = {vdd = [3.0, 3.6]}

[[spec]]
name = "reverse"
figure = "supply.freq_mhz"
corners = ["ss", "tt"]
at = {vdd = [3.6, 3.0]}
