cell = "pair"
kit = "nokit"

[nfet]
model = "sky130_fd_pr__nfet_g5v0d10v5"
width = 2.0
length = 10.0
units = 2
