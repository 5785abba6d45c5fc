* a por that lets rst_n sit at 0.8 V from vdd = 1.8 V until it releases at 2.8 V
.subckt por vdd vss rst_n
brst rst_n vss v = v(vdd) > 2.8 ? v(vdd) : (v(vdd) > 1.8 ? 0.8 : 0)
* the threshold cells' resistor nodes that the benches read
ren en vss 1meg
rxn xn vss 1meg
rep ep vss 1meg
rxp xp vss 1meg
.ends
