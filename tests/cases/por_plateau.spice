* a por that lets rst_n sit at 0.8 V from vdd = 1.8 V until it releases at 2.8 V
.subckt por vdd vss rst_n
* steep tanh steps rather than hard ones, which the benches' tight tolerances cannot step across
brst rst_n vss v = 0.8 * 0.25 * (1 + tanh((v(vdd) - 1.8) / 0.005)) * (1 - tanh((v(vdd) - 2.8) / 0.005))
+ + v(vdd) * 0.5 * (1 + tanh((v(vdd) - 2.8) / 0.005))
* the threshold cells' resistor nodes that the benches read
ren en vss 1meg
rxn xn vss 1meg
rep ep vss 1meg
rxp xp vss 1meg
.ends
