# the fixed sizing of the equations tests with a switch of true units
cell = "por"
kit = "sky130A"

# unit devices, as in sizing/units.toml
[nfet]
model = "sky130_fd_pr__nfet_g5v0d10v5"
width = 2.0

[pfet]
model = "sky130_fd_pr__pfet_g5v0d10v5"
width = 2.0

[resistor]
model = "sky130_fd_pr__res_xhigh_po"
width = 0.35
length = 20.0

# resistor units from vss to tap_n, tap_n to the group, the group (shorted while rst_n is high), and tap_p to vdd
[ladder]
bottom = 28
offset = 1
group = 2
top = 36

[switch]
length = 1.0
units = true

# threshold cells: units in parallel against ratio times as many, degeneration and common resistors in units
[ncell]
length = 8.0
units = 4
ratio = 8
degeneration = 10
common = 19

[pcell]
length = 4.0
units = 2
ratio = 8
degeneration = 10
common = 24

[mirror]
length = 8.0

[gain]
length = 1.0
cap_length = 8.0
caps = 2

[logic]
length = 1.0

# the slow node: series units in the weak inverter, and gate capacitors on its output
[filter]
length = 20.0
nfets = 4
pfets = 4
cap_length = 10.0
caps = 10

[output]
length = 0.5
nfets = 32
pfets = 2
hold_pfets = 8
cap_length = 4.0
pullup = 40
rst_caps = 0
