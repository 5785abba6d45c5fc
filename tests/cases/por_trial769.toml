# the sizing that make size chose as trial 769 of 800 before choose ran the brownout bench at every corner, kept as a case of the comparator's slew, which makes its detection 20.2 us at ss_m40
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
bottom = 22
offset = 3
group = 2
top = 26

[switch]
length = 2.0
units = 2

# threshold cells: units in parallel against ratio times as many, degeneration and common resistors in units
[ncell]
length = 4.0
units = 2
ratio = 10
degeneration = 10
common = 14

[pcell]
length = 4.0
units = 3
ratio = 6
degeneration = 6
common = 16

# each cell's mirror: units in parallel on each side
[mirror]
length = 20.0
units = 1

[gain]
length = 0.5
cap_length = 15.0
caps = 3

[logic]
length = 0.5

# the slow node: series units in the weak inverter, and gate capacitors on its output
[filter]
length = 15.0
nfets = 6
pfets = 6
cap_length = 10.0
caps = 9

[output]
length = 0.5
nfets = 18
pfets = 1
hold_pfets = 11
cap_length = 8.0
hold_caps = 22
pullup = 0
