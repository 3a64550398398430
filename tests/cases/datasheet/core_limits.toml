# Small limits file of a drawn block for the datasheet table tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "core_bw"
figure = "core_ac.bw_3db_mhz"
min = 250
unit = "MHz"
about = "Core bandwidth"
