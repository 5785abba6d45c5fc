* a por that lets rst_n rise to 0.31 V between vdd = 1.5 V and 2.0 V, and releases at 2.8 V
.subckt por vdd vss rst_n
brst rst_n vss v = v(vdd) > 2.8 ? v(vdd) : ((v(vdd) > 1.5 && v(vdd) < 2.0) ? 0.31 : 0)
* the threshold cells' resistor nodes that the benches read
ren en vss 1meg
rxn xn vss 1meg
rep ep vss 1meg
rxp xp vss 1meg
.ends
