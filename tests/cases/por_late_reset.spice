* a por that ignores the dip but pulls rst_n low for 1 us, 50 us after vdd is back
.subckt por vdd vss rst_n
brst rst_n vss v = (time > 70.3u && time < 71.3u) ? 0 : v(vdd)
.ends
