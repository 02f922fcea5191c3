kit = "ihp-sg13g2"

[[spec]]
name = "frequency"
figure = "osc.freq_mhz"
max = 1.4
