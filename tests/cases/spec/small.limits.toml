# A small valid limits file: two corners, a row at every corner, a row at one corner
# whose points all lie among the first row's, a min-only row and a stretch row.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddh = 3.3, cload = "1.2p"}

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27
params = {vddh = 3.3, cload = "1.2p"}

[[spec]]
name = "delay"
figure = "delay.tplh_ns"
max = 5
unit = "ns"
at = {temp = [-40, 85], vddh = [3.0, 3.6]}

[[spec]]
name = "delay_fs_cold"
figure = "delay.tplh_ns"
min = 0.1
max = 4
unit = "ns"
corners = ["fs"]
at = {temp = -40, vddh = [3.0, 3.6]}

[[spec]]
name = "works"
figure = "delay.functional"
min = 1
samples = 3
corners = ["tt"]
at = {vdd = 1.62}

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 600
stretch = true
