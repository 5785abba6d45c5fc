# the typical corner with the trip and hysteresis rows but no quiescent row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "trip_fall"
figure = "trip.fall_v"
min = 2.55
max = 2.85
unit = "V"

[[spec]]
name = "hysteresis"
figure = "trip.hyst_mv"
min = 50
max = 150
unit = "mV"
