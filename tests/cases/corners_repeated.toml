# one corner name twice
[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 125
