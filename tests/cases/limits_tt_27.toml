# the specification's trip, hysteresis and quiescent rows at the typical corner alone, for a short ladder search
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

[[spec]]
name = "quiescent_current"
figure = "iq.idd_ua"
max = 5
unit = "uA"
