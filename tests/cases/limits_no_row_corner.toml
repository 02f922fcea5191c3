kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"

[[spec]]
name = "frequency"
figure = "osc.freq_mhz"
corners = []
