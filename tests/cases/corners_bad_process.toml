# a process that the kit does not have
[[corner]]
name = "xx_27"
process = "xx"
vdd = 3.3
temp = 27
