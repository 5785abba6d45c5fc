# unit list with a broken table header
[nfet
model = "sky130_fd_pr__nfet_g5v0d10v5"
