kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "tplh"
figure = "delay.tplh_ns"
max = 5

[[spec]]
name = "minus_samples"
figure = "delay.functional"
min = 1
samples = -40
