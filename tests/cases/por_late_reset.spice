* a por that ignores the dip but pulls rst_n low for 1 us, 50 us after vdd is back
.subckt por vdd vss rst_n
brst rst_n vss v = (time > 350.3u && time < 351.3u) ? 0 : v(vdd)
* the threshold cells' resistor nodes that the benches read
ren en vss 1meg
rxn xn vss 1meg
rep ep vss 1meg
rxp xp vss 1meg
.ends
