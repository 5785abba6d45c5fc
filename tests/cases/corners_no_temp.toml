# a corner without its temperature
[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
