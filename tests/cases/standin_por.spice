* stand-in cells for the bench tests: rst_n is a function of vdd alone, with no device model
* each cell gives one shape of rst_n against a rising vdd; the trip benches use the hysteretic one

* the threshold cells' resistor nodes that every bench reads, held inside the rails
.subckt cell_nodes vdd vss en xn ep xp
ren en vss 1meg
rxn xn vss 1meg
rep ep vdd 1meg
rxp xp vdd 1meg
.ends

.subckt por_clean vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
b1 rst_n vss v = v(vdd) * 0.5 * (1 + tanh((v(vdd) - 2.70) / 0.005))
.ends

.subckt por_late vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
b1 rst_n vss v = v(vdd) * 0.5 * (1 + tanh((v(vdd) - 2.80) / 0.005))
.ends

.subckt por_early vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
b1 rst_n vss v = v(vdd) * 0.5 * (1 + tanh((v(vdd) - 2.40) / 0.005))
.ends

* a 0.8 V pulse while vdd passes 1.5 V to 1.6 V, then a release at 2.70 V
.subckt por_pulse vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
b1 rst_n vss v = 0.8 * 0.25 * (1 + tanh((v(vdd) - 1.5) / 0.005)) * (1 - tanh((v(vdd) - 1.6) / 0.005))
+ + v(vdd) * 0.5 * (1 + tanh((v(vdd) - 2.70) / 0.005))
.ends

* rst_n rises through 0.15 V at vdd = 1.2 V, sits at 0.8 V from 1.8 V, and releases at 2.65 V
.subckt por_plateau vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
b1 rst_n vss v = 0.8 * 0.5 * (1 + tanh((v(vdd) - 1.35) / 0.2)) * 0.5 * (1 - tanh((v(vdd) - 2.65) / 0.005))
+ + v(vdd) * 0.5 * (1 + tanh((v(vdd) - 2.65) / 0.005))
.ends

* never released
.subckt por_stuck vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
r1 rst_n vss 1k
.ends

* hysteretic stand-ins for the trip bench: a switch to vss that closes below the falling trip and opens above the rising one
.subckt por_window vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
bc c vss v = 5 - v(vdd)
r1 vdd rst_n 10k
s1 rst_n vss c vss window
.model window sw vt=2.25 vh=0.05 ron=1 roff=1e9
.ends

.subckt por_wide vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
bc c vss v = 5 - v(vdd)
r1 vdd rst_n 10k
s1 rst_n vss c vss wide
.model wide sw vt=2.30 vh=0.08 ron=1 roff=1e9
.ends

* the window stand-in behind a 5 us filter on its sense, so that a 300 ns dip does not reach the trip
* its pull-up is 1 kOhm, so that rst_n follows a 10 ns edge through the 2 pF load
.subckt por_filtered vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
rf vdd s 5meg
cf s vss 1p
bc c vss v = 5 - v(s)
r1 vdd rst_n 1k
s1 rst_n vss c vss filtered
.model filtered sw vt=2.25 vh=0.05 ron=1 roff=1e9
.ends

* the window stand-in whose sense is 2 us late, so that it resets after a short dip is over
.subckt por_delayed vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
t1 vdd vss d vss z0=50 td=2u
rt d vss 50
bc c vss v = 5 - v(d)
r1 vdd rst_n 10k
s1 rst_n vss c vss delayed
.model delayed sw vt=2.25 vh=0.05 ron=1 roff=1e9
.ends

* released stand-ins that draw 3 uA and 4 uA at 3.3 V
.subckt por_draw3 vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
r1 vdd vss 1.1meg
b1 rst_n vss v = v(vdd) * 0.5 * (1 + tanh((v(vdd) - 2.70) / 0.005))
.ends

.subckt por_draw4 vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
r1 vdd vss 825k
b1 rst_n vss v = v(vdd) * 0.5 * (1 + tanh((v(vdd) - 2.70) / 0.005))
.ends

* draws 3 uA and stays in reset
.subckt por_held vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
r1 vdd vss 1.1meg
r2 rst_n vss 1k
.ends

* always released, so that rst_n never crosses half of vdd
.subckt por_follow vdd vss rst_n
xnodes vdd vss en xn ep xp cell_nodes
b1 rst_n vss v = v(vdd)
.ends

* released at 2.70 V, with one resistor node of the threshold cells driven to -5 V once vdd passes 3.0 V, as a node
* in the poly resistor's spurious solution would be
.subckt por_astray vdd vss rst_n
b1 rst_n vss v = v(vdd) * 0.5 * (1 + tanh((v(vdd) - 2.70) / 0.005))
ben en vss v = -2.5 * (1 + tanh((v(vdd) - 3.0) / 0.01))
rxn xn vss 1meg
rep ep vdd 1meg
rxp xp vdd 1meg
.ends
