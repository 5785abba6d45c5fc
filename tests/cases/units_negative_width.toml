# a unit width below zero
[nfet]
model = "sky130_fd_pr__nfet_g5v0d10v5"
widths = [-2.0]

[pfet]
model = "sky130_fd_pr__pfet_g5v0d10v5"
widths = [2.0]

[resistor]
model = "sky130_fd_pr__res_xhigh_po"
width = 0.35
length = 20.0
