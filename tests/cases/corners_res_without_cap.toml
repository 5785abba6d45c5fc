# high resistors with typical capacitors, which the kit cannot pair
[[corner]]
name = "ss_27"
process = "ss"
vdd = 3.3
temp = 27
res = "high"
