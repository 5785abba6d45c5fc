Threshold topology
==================

The block compares two taps of one resistor ladder with two threshold cells, one of NMOS and one of PMOS devices, whose output currents are summed on one node. Each cell is a one-against-many pair with a degeneration resistor, so that it balances at a tap voltage set by device physics and by resistor ratios. Neither cell has a bias branch. The ladder tap drives it, and its own resistors set its current at balance. The sum of the two cell thresholds, scaled by the ladder, is the trip.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - meaning
   * - vdd
     - supply
     - 3.3 V domain, 0 V to 3.6 V
   * - vss
     - ground
     - substrate and ground
   * - rst_n
     - output
     - low while vdd is below the trip, high above it

Design
------

The netlist is written from ``sizing/por.toml`` by ``odewear/templates/por.spice.j2``. Every transistor is a unit of W = 2 um, repeated in series or in parallel, and every resistor is a ``res_xhigh_po`` unit of 0.35 um x 20 um (147 kOhm at tt).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - part
     - content
     - sizing
   * - ladder
     - units from vss to tap_n, an offset between the taps, a group that an NMOS switch shorts while rst_n is high, and units from tap_p to vdd
     - 25, 1, 2 and 31 units, 8.7 MOhm, switch of 1 unit at L = 0.5 um
   * - NMOS cell
     - 2 units against 20, their sources joined through a degeneration resistor and then a common resistor to vss, with a PMOS mirror load of 1 unit a side
     - L = 8 um, 10 and 14 resistor units, mirror L = 20 um
   * - PMOS cell
     - the same with PMOS devices, the common resistor to vdd and an NMOS mirror load of the same size
     - L = 10 um, 3 units against 18, 7 and 17 resistor units
   * - gain
     - inverter on the summing node cmp, with 2 gate capacitors that hold cmp low while vdd ramps
     - L = 1 um, caps L = 10 um
   * - slow node
     - inverter of 6 NMOS and 6 PMOS units in series, loaded by 7 gate capacitors
     - L = 15 um, caps L = 10 um
   * - output
     - inverter with 11 PMOS units, then the output inverter with 18 NMOS units (the hold device) and 1 PMOS unit, and 26 PMOS capacitors from the hold gate to vdd
     - L = 0.5 um, caps L = 8 um
   * - low-supply reset
     - a chain of 16 resistor units from vdd to the flag, an NMOS sense unit from the flag to vss with its gate on the ladder 4 units above tap_p, and an NMOS kill unit from the slow node to vss with its gate on the flag
     - sense L = 2 um, kill L = 0.5 um

Normal operation
----------------

Each cell balances when its two halves carry the same current. In weak inversion the larger half carries N times the current of the smaller one at the same gate-source voltage, and the degeneration resistor R_d removes that advantage at

.. math::

   I = \frac{n V_T \ln N}{R_d}, \qquad V_{ref} = V_{GS1}(I) + 2 \frac{R_c}{R_d} n V_T \ln N

where R_c is the common resistor. The second term rises with temperature and cancels the fall of V_GS1. It depends on a resistor ratio only. The first term depends on R_d through the logarithm of I alone, since both halves stay in weak inversion (2 and 3 units in parallel on the single side for this reason).

The NMOS cell sees tap_n and the PMOS cell sees vdd less tap_p. Below the trip both cells sink more than they source on cmp, which stays low. With a ladder of a units below tap_n, d units of offset, s units in the group and b units above tap_p, and a : b equal to V_ref,n : V_ref,p, the trip on a falling supply (group shorted) and on a rising supply (group open) is

.. math::

   V_{fall} = (V_{ref,n} + V_{ref,p}) \frac{a + d + b}{a + b}, \qquad V_{rise} = V_{fall} \frac{a + d + s + b}{a + d + b}

so the hysteresis is V_fall s / (a + d + b), 94 mV for 2 of 57 units, a ratio of identical units at every corner. At the sf and fs corners the kit moves the NMOS threshold by about 50 mV and the PMOS threshold by about 80 mV in the opposite sense. The two cells then disagree, and the summed current crosses zero at a weighted mean of their two trips, which cancels most of the skew. At ss and ff both thresholds move the same way, and the trip moves by about 48 mV, which sets most of the corner spread.

Above the trip cmp rises, the gain inverter falls, and the weak inverter charges the slow node over a few microseconds. Below it the slow node discharges the same way. In the run named in Low-supply reset, below, the brown-out bench reads 3.75 us (ff_125) to 9.32 us (ss_m40) from vdd's fall through 2.85 V to rst_n's fall, and 3.44 us (ff_m40) to 5.07 us (ss_125) from vdd's rise through 2.55 V to rst_n's rise. A supply dip of 300 ns moves the slow node by a fraction of its swing and does not reach the output stage. The output stage turns the slow node into rst_n, and rst_n closes the hysteresis switch.

Power-up
--------

Below the flag's level (Low-supply reset, below) the flag follows vdd through its resistors and the kill device holds the slow node at vss, and the two capacitors on cmp keep cmp low until the cells drive it, so the output stage sees reset from the first millivolts. The kit's NMOS threshold reaches about 0.96 V at ss_m40 and fs_m40, where the PMOS is weaker still, so below 1 V the hold device conducts only if its gate is within about 50 mV of vdd. The hold gate follows vdd through PMOS capacitors with 23 times the hold device's gate area, and through the 11 PMOS units of the inverter before it once they conduct. With 2 pF from rst_n to vdd, a 10 us ramp couples 0.66 uA into rst_n. On that ramp rst_n stays at or below 0.116 V from vdd = 1.0 V until vdd reaches 2.55 V at fs_m40, the figure of ``odewear:miss:hold_fs_m40`` in ``signoff/pending``. An earlier sizing with 32 hold units and 16 capacitors, whose gate followed only 0.8 of vdd, let it reach 0.77 V at ss_m40.

Low-supply reset
----------------

A block that has run holds its state in its nodes' charge, and below about 1 V neither the threshold cells nor the slow node's stacks can move a node. The low-supply reset sets the block in reset whenever vdd falls below its working range. A sense NMOS unit with its gate on the ladder, 4 units above tap_p, holds the flag near vss against 16 resistor units from vdd, which draw about 1.4 uA at 3.3 V by hand, 3.3 V over 16 units of 147 kOhm. Below a level of 1.2 V to 1.8 V, as the corner sets it, the sense unit lets go, the flag rises to vdd, and the kill unit empties the slow node. The hold inverter's PMOS units then bring the hold gate up to vdd while vdd still gives them the drive, and the hold capacitors carry the gate down with vdd from there, so the hold device holds rst_n low through the dip and on the return, whatever the nodes held before. On the return the flag follows vdd and keeps the slow node at vss until vdd passes the same level, by which time the cells hold cmp low.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - corner
     - flag_v
     - flag / vdd at 2.0 V
     - meaning
   * - fs_m40
     - 1.825 V
     - 0.025
     - highest level, 0.18 V below the glitch's and the brown-out's 2.0 V
   * - sf_125
     - 1.173 V
     - 0.013
     - lowest level, above the dips' 0.8 V

The figures come from ``odewear dips --flag`` on ``cells/por.spice`` as committed with this note, at the fifteen corners. The flag bench brings vdd down from 3.3 V to 0.5 V in 2 ms and reads vdd where the flag rises through half of it. The sense unit is 2 um long. Its gate sits on a ladder node of about 2 MOhm by hand, the two parts of the 57 units in parallel, and a longer gate lags that node behind vdd on a fast fall, which at ss_m40 would let the flag rise only once the hold inverter had too little drive left. The gain stage is 1 um long and its two capacitors on cmp 10 um, against 0.5 um and 15 um in trial 779 as chosen, whose supply current was 3.98 uA at fs_125 (Search with the mismatch spread). With the longer gain stage and capacitors of 15 um the falling trip at ff_125 moved by 2.4 mV between the trip bench's sweep and one half as fast, past the 2 mV of ``make slope``, in the clean-clone CI run of 24375ce. With capacitors of 10 um ``make slope`` moves either trip by 0.5 mV or less at tt_27, ss_m40 and ff_125. With one capacitor of 15 um ``odewear dips`` read the block at fs_m40 releasing on the return from a dip to 0 V for 200 us, resetting and releasing a second time (glitch_v 3.17 V), so the dips at fs_m40 hold the capacitance on cmp from below. With the flag's current and the longer gain stage it is at most 2.86 uA, at ff_125, in ``signoff sim signoff/por.toml trip iq glitch brownout ramp_10us ramp_10ms --schematic --samples 0 -j 2`` on ``cells/por.spice`` as committed with this note. That run met every row of those benches at the fifteen corners.

``make dips`` holds the block to the ramp rows after a dip. The block comes up and is released, vdd falls in 1 us to 0.8 V or 0 V, stays there 2 us, 200 us or 1 ms, and comes back at the 10 us ramp's rate, and once at the 10 ms ramp's rate after 0.8 V for 200 us. rst_n has no load, 2 pF to vss or 2 pF to vdd, and glitch_v and release_v are read from the return's passage through vdd = 1.0 V. On ``cells/por.spice`` as committed with this note every one of the 28 cases at tt_27, ss_m40, fs_m40 and ff_125 met both rows. rst_n stays at or below 0.171 V (tt_27, 0.8 V for 200 us and the return at the 10 ms rate), and every return at the 10 us rate releases at 3.3 V, after vdd has arrived. The returns at the 10 ms rate release at 2.740 V (ff_125) to 2.857 V (ss_m40), as the ramp_10ms bench does.

``make dips-extracted`` runs the dips on the drawn parts. Each part is taken as ``signoff extract`` writes it, with capacitance only, and wired as ``cells/por.spice`` wires the part's devices. The falls to 0 V and 0.8 V held 2 us run at fs_m40, ss_m40, sf_m40 and tt_m40, and the falls to 0 V held 200 us and 1 ms at fs_m40, each with the return at the 10 us ramp's rate. On a 1 us fall the flag must rise and empty the slow node in the little time left before vdd no longer drives the hold inverter, so the flag's 16 units stand side by side at the array's end, where they take little of the array's coupling (Layout of the groups). On the layouts as committed with this note every one of the 10 cases met both rows, with rst_n at or below 0.155 V (fs_m40, 0 V for 1 ms), and so did the two falls held 2 us at each of the fifteen corners, 32 cases, in ``odewear dips --extracted build/extracted`` with every corner named in ``--corners``. The margin is small. With 10 fF added from the flag to vss in the composed netlist, ``odewear dips --netlist`` at fs_m40 and ss_m40 met all 14 cases, and with 20 fF the three falls to 0 V at ss_m40 released at vdd = 1.0 V, so the flag's wiring in the block's layout must stay under about 10 fF.

Threshold study
---------------

Four topologies were compared at the fifteen corners, each with the resistor's temperature coefficient as ngspice has it (none) and restored. For the restored runs every ``res_xhigh_po`` unit's length is scaled by 1 + tc1 dT + tc2 dT^2, with dT = T - 25 C and tc1 and tc2 read from the body model of ``models_resistors.spice`` (tc1 = -1.47e-3 - 5e-7 Rs, with Rs = 2000, 2300 at ss and 1700 at ff ohm per square, tc2 = 2.7e-6).

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - candidate
     - circuit
   * - nmos_vgs
     - NMOS gate-source voltage of two L = 20 um units in series, near their zero-temperature-coefficient point, fed by a PMOS mirror from a self-biased branch whose current is an NMOS gate-source voltage across 14 resistor units
   * - combined
     - the plan's reference: an NMOS diode with a PMOS diode above it and 15/27 of the PMOS source-gate voltage taken from a divider of 27 units, fed by the same mirror
   * - nmos_cell
     - the NMOS threshold cell of the block alone, fed from one tap, with no bias branch
   * - complementary
     - both threshold cells of the block at the ladder's falling-trip taps (chosen)

The reference candidates are compared with an ideal tap k vdd, the cells with ideal taps and their output held at vdd / 2. k is set at tt_27 to give 2.70 V, except for the chosen block, whose taps come from the sizing. The table gives the falling trip in volts.

.. csv-table::
   :header: corner, nmos_vgs, restored, combined, restored, nmos_cell, restored, complementary, restored
   :widths: 10, 9, 9, 9, 9, 9, 9, 9, 9

   tt_27, 2.700, 2.703, 2.700, 2.701, 2.700, 2.701, 2.688, 2.689
   tt_m40, 2.730, 2.658, 2.884, 2.843, 2.722, 2.709, 2.710, 2.692
   tt_125, 2.617, 2.816, 2.410, 2.515, 2.642, 2.688, 2.653, 2.702
   ss_27, 2.692, 2.695, 2.742, 2.744, 2.741, 2.741, 2.735, 2.736
   ss_m40, 2.731, 2.660, 2.931, 2.890, 2.766, 2.752, 2.759, 2.742
   ss_125, 2.599, 2.802, 2.448, 2.556, 2.675, 2.725, 2.695, 2.746
   ff_27, 2.724, 2.727, 2.667, 2.668, 2.662, 2.663, 2.644, 2.645
   ff_m40, 2.743, 2.669, 2.845, 2.803, 2.681, 2.668, 2.663, 2.646
   ff_125, 2.657, 2.855, 2.383, 2.487, 2.614, 2.656, 2.617, 2.663
   sf_27, 2.567, 2.570, 2.655, 2.657, 2.589, 2.590, 2.696, 2.696
   sf_m40, 2.606, 2.535, 2.845, 2.806, 2.612, 2.599, 2.712, 2.696
   sf_125, 2.468, 2.661, 2.354, 2.458, 2.531, 2.576, 2.665, 2.712
   fs_27, 2.832, 2.835, 2.742, 2.743, 2.811, 2.811, 2.662, 2.663
   fs_m40, 2.854, 2.780, 2.920, 2.877, 2.832, 2.818, 2.684, 2.666
   fs_125, 2.764, 2.970, 2.458, 2.564, 2.754, 2.800, 2.627, 2.677
   spread (mV), 385, 435, 577, 433, 302, 242, 143, 101

The run was ``python -m odewear.design.study``, now ``odewear study``, on ``sizing/por.toml`` as committed with this note. It also prints, for each corner, dVref/dvdd at the trip, the tap gain and the smallest drain-source margin above saturation at vdd = 2.55 V. Those figures at tt_27 decide the comparison.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - candidate
     - tap gain
     - margin at 2.55 V
     - why it is or is not chosen
   * - nmos_vgs
     - 2.14
     - 0.99 V
     - dVref/dvdd is 0.005 to 0.09, but the tap gain carries the 50 mV skew of the NMOS threshold to 130 mV of trip, and the restored coefficient moves the bias current and the trip by +200 mV at 125 C. Out of the window at sf_125 and fs_m40, and with the coefficient restored also at sf_m40, ff_125 and fs_125.
   * - combined
     - 1.67
     - 0.10 V, -0.01 V at ss_m40
     - The NMOS and PMOS diodes in series leave no headroom for their zero-temperature-coefficient current of about 1 uA at vdd = 2.55 V, so the reference runs at 0.3 uA to 0.6 uA, far below it, and drifts by 470 mV from -40 C to 125 C. Its current source leaves saturation at the cold corners.
   * - nmos_cell
     - 2.30
     - 0.91 V
     - Ratio-set and flat over temperature, but one device type: the 50 mV skew at sf and fs becomes 110 mV of trip.
   * - complementary
     - 1.18 (NMOS tap)
     - 0.74 V
     - 143 mV over the corners in ngspice and 101 mV restored, within 2.617 V to 2.759 V in both. No bias branch, no absolute resistor in the first order, and the skew corners cancel.

In the trip bench the restored coefficient moves the chosen block by +47 mV to +52 mV at 125 C and by -17 mV to -19 mV at -40 C (table below), since the cells' current follows R_d. That is the logarithmic term above, with the cells in weak inversion. At L = 8 um with one NMOS unit and one PMOS unit on the single side, an earlier sizing in moderate inversion moved by +156 mV at tt_125, because the second term then grows with the current as well.

Sized block
-----------

This section and the timing and mismatch figures below are of the first sizing, picked by hand and kept as ``sizing/por_first.toml``, with the trip bench as it was then. The searched sizings that replaced it are in Searched sizing and Search with the mismatch spread.

The sized block's falling trip, rising trip and hysteresis come from ``signoff sim signoff/por.toml trip iq ramp_10us ramp_10ms brownout glitch --schematic --samples 0 -j 2``, stopped once the trip and iq benches had finished, on ``cells/por.spice`` as committed with this note, with ``benches/trip.sp`` (50 ms each way, 2 pF on rst_n to vss on one copy and to vdd on the other, the worse copy printed). The two copies gave the same trips to 0.1 mV at every corner. That run, the restored run and the slope run below used the bench before its largest step was set to 50 us, when ngspice bounded it at 10 us. With 50 us the trips at tt_27 and ff_125 moved by 0.8 mV or less. The hand estimate is the chosen topology's cell equations, below, solved with unit-device tables of the same corner (``python -m odewear.design.study --hand``, now ``odewear study --hand``). The restored columns come from ``python -m odewear.design.trip restored``, now ``odewear restored``, which runs the same bench with every resistor unit's length scaled, on the same ladder and cells with an earlier output stage (32 hold units, 16 hold capacitors). Its unscaled figures agree with the signoff run to 0.1 mV. The supply current is the iq bench's.

.. csv-table::
   :header: corner, fall_v, rise_v, hyst_mv, hand fall, hand less sim (mV), restored fall_v, restored hyst_mv, idd_ua
   :widths: 10, 10, 10, 10, 10, 12, 12, 12, 10

   tt_27, 2.6811, 2.7613, 80.2, 2.686, 4.9, n/a, n/a, 0.72
   tt_m40, 2.7023, 2.7831, 80.9, 2.706, 3.7, 2.684, 81.1, 0.67
   tt_125, 2.6471, 2.7256, 78.4, 2.650, 2.9, 2.696, 78.7, 0.85
   ss_27, 2.7280, 2.8096, 81.6, 2.733, 5.0, n/a, n/a, 0.61
   ss_m40, 2.7514, 2.8338, 82.4, 2.755, 3.6, 2.733, 82.4, 0.57
   ss_125, 2.6883, 2.7683, 80.0, 2.692, 3.7, 2.740, 80.3, 0.70
   ff_27, 2.6380, 2.7165, 78.5, 2.643, 5.0, n/a, n/a, 0.86
   ff_m40, 2.6557, 2.7350, 79.3, 2.659, 3.3, 2.638, 79.2, 0.80
   ff_125, 2.6107, 2.6877, 77.0, 2.614, 3.3, 2.658, 77.2, 1.10
   sf_27, 2.6828, 2.7636, 80.8, 2.690, 7.2, n/a, n/a, 0.72
   sf_m40, 2.6991, 2.7803, 81.1, 2.707, 7.9, 2.682, 81.1, 0.68
   sf_125, 2.6522, 2.7316, 79.4, 2.659, 6.8, 2.700, 79.6, 0.84
   fs_27, 2.6612, 2.7394, 78.2, 2.662, 0.8, n/a, n/a, 0.72
   fs_m40, 2.6833, 2.7618, 78.5, 2.685, 1.7, 2.664, 79.0, 0.67
   fs_125, 2.6271, 2.7038, 76.7, 2.627, -0.1, 2.678, 77.0, 1.22

The falling trip spans 2.6107 V (ff_125) to 2.7514 V (ss_m40), 141 mV, and 2.638 V (ff_m40) to 2.740 V (ss_125) with the coefficient restored. Both lie inside 2.55 V to 2.85 V at every corner, 61 mV from the lower limit at the worst. The centre of the span is 2.681 V, 19 mV below the window's centre. The hysteresis spans 76.7 mV (fs_125) to 82.4 mV (ss_m40), and the supply current at 3.3 V 0.57 uA (ss_m40) to 1.22 uA (fs_125), of which the ladder takes 0.33 uA at tt.

Searched sizing
---------------

Trial 794 of the first search's 800 was the committed sizing until the search held the mismatch spread (below). It was chosen by ``odewear choose --workers 2`` on the storage of ``make size JOBS=2``. It has 22 units below tap_n, 3 in the offset, 2 in the switched group and 27 above tap_p, and its mirrors are single units of L = 20 um, whose lower gm/I brings their share of the sigma down where the first sizing's L = 8 um mirrors did not. Its area estimate is 4640 um2, against 5408 um2 for the first sizing. The table gives the equations' trips, ngspice's windowed sweep from the released state and the specification's trip bench, all three from that run.

.. csv-table::
   :header: corner, fall_v equations, fall_v window, fall_v bench, rise_v equations, rise_v window, rise_v bench
   :widths: 10, 10, 10, 10, 10, 10, 10

   tt_27, 2.7097, 2.7096, 2.7115, 2.8052, 2.8050, 2.8056
   tt_m40, 2.7417, 2.7417, 2.7427, 2.8381, 2.8380, 2.8394
   tt_125, 2.6683, 2.6681, 2.6674, 2.7620, 2.7617, 2.7627
   ss_27, 2.7598, 2.7597, 2.7609, 2.8573, 2.8573, 2.8589
   ss_m40, 2.7942, 2.7943, 2.7947, 2.8927, 2.8927, 2.8940
   ss_125, 2.7139, 2.7138, 2.7131, 2.8096, 2.8095, 2.8108
   ff_27, 2.6633, 2.6631, 2.6647, 2.7566, 2.7564, 2.7575
   ff_m40, 2.6921, 2.6920, 2.6920, 2.7863, 2.7862, 2.7861
   ff_125, 2.6275, 2.6271, 2.6270, 2.7192, 2.7188, 2.7193
   sf_27, 2.6608, 2.6605, 2.6621, 2.7558, 2.7554, 2.7562
   sf_m40, 2.6812, 2.6811, 2.6816, 2.7770, 2.7768, 2.7783
   sf_125, 2.6275, 2.6269, 2.6270, 2.7209, 2.7202, 2.7223
   fs_27, 2.7328, 2.7329, 2.7336, 2.8262, 2.8263, 2.8277
   fs_m40, 2.7699, 2.7700, 2.7700, 2.8624, 2.8625, 2.8628
   fs_125, 2.6887, 2.6888, 2.6882, 2.7812, 2.7813, 2.7822

The equations and the windowed sweep agree within 0.7 mV on every trip, and the trip bench agrees with the sweep within 2.1 mV. The falling trip spans 2.6270 V (ff_125 and sf_125) to 2.7947 V (ss_m40) in the trip bench, 77 mV above the window's lower limit and 55 mV below its upper one. The same run met every row of the brownout, glitch, both ramp and iq benches at all fifteen corners, with the brownout detected in 14.1 us at ss_m40 the closest to its limit and the supply current at most 3.86 uA (fs_125).

The falling trip's sigma at tt_27 is 28.4 mV by the equations and 26.4 mV over the 40 fixed-seed samples of the trip bench in ``odewear choose``. ``signoff run signoff/por.toml -j 5`` on the same netlist and bench read 26.4 mV over its 40 samples, and met every other row of the schematic at the fifteen corners. On the first sizing, with the same bench before its change to Gear integration, signoff read 43.6 mV against 45.7 mV by the equations.

The three smaller candidates failed. Trial 721 (4567 um2) started the trip bench at tt_27, as it then was, from a solution of the kit's models, not of the circuit, with the NMOS cell's resistor nodes near 30 kV. The poly resistor's body resistance turns negative there, and the block fell at 2.902 V. The benches now start from 0 V (Start from 0 V, below), and from there it falls at 2.685 V. Trials 769 and 775 detect the brownout in 20.2 us and 23.5 us at ss_m40. The sixteen least-area feasible trials were run once each in the brownout bench at ss_m40, with the offsets that the search set, by a script over the search's storage that is not kept. Of those, the fifteen with three gate capacitors on the comparator's output read 18.4 us to 24.2 us, and trial 794, with two, 14.1 us. The equations then held no term for the comparator's slew, and their delay put the slowest corner at ss_125. They now hold it (Search with the mismatch spread, below), and put trial 769's detection at 19.1 us and trial 794's at 13.3 us at ss_m40.

The trip bench integrates with Gear's method. With the trapezoidal rule and 50 us steps, one of trial 794's 40 samples (seed 25) stepped at its falling trip into a solution with inner resistor nodes near -1e11 V and never released. Gear's method and a 10 us step both released it, in one ``ngspice -b`` run of that sample's deck each, which took 9.4 s and 36.7 s.

Search with the mismatch spread
-------------------------------

The committed sizing is trial 779 of a search that holds each corner's falling trip with three sigma of its mismatch inside the window (the README, Search). ``odewear search --workers 6`` ran its 800 trials in 515 s and found 81 feasible, and ``odewear choose --workers 6`` on that storage took 1409 s, together the two steps of ``make size JOBS=6``. Trial 779 passed every bench at every corner and its sampled spread, and its area estimate is 5400 um2 against trial 794's 4640 um2. Its threshold cells are longer, L = 8 um in the NMOS cell and L = 10 um in the PMOS cell against 4 um in both, which lowers the sigma and narrows the spread of the corner trips from 168 mV to 112 mV. Its ladder has 25 units below tap_n, 1 in the offset, 2 in the switched group and 31 above tap_p.

The table gives the falling trip of the trip bench at each corner, trial 794's from signoff's run in Searched sizing and trial 779's from the choice, with trial 779's equations and windowed sweep.

.. csv-table::
   :header: corner, trial 794 bench, trial 779 equations, trial 779 window, trial 779 bench
   :widths: 10, 10, 10, 10, 10

   tt_27, 2.7115, 2.6877, 2.6875, 2.6867
   tt_m40, 2.7427, 2.7058, 2.7058, 2.7048
   tt_125, 2.6674, 2.6651, 2.6649, 2.6642
   ss_27, 2.7609, 2.7286, 2.7286, 2.7275
   ss_m40, 2.7947, 2.7505, 2.7506, 2.7495
   ss_125, 2.7131, 2.6992, 2.6991, 2.6983
   ff_27, 2.6647, 2.6523, 2.6521, 2.6514
   ff_m40, 2.6920, 2.6653, 2.6652, 2.6644
   ff_125, 2.6270, 2.6386, 2.6383, 2.6377
   sf_27, 2.6621, 2.6671, 2.6667, 2.6660
   sf_m40, 2.6816, 2.6762, 2.6760, 2.6751
   sf_125, 2.6270, 2.6514, 2.6508, 2.6504
   fs_27, 2.7336, 2.6877, 2.6878, 2.6868
   fs_m40, 2.7700, 2.7094, 2.7095, 2.7085
   fs_125, 2.6882, 2.6624, 2.6626, 2.6617

The sigmas below are of 40 samples of the trip bench and of the equations. Trial 794's samples at tt_27 are seeds 1 to 40 of its choice, and those at ss_m40 and ff_125 are the seed-4242 run in Start from 0 V, kept in ``tests/fixtures``. Trial 779's are seeds 1 to 40 of its choice, at tt_27 and at the two corners that the equations rank highest and lowest, ss_125 with the resistor's coefficient restored and ff_125. A sigma of 40 samples is within about 11 % of the true one at one standard error.

.. csv-table::
   :header: sizing, corner, trip (V), samples' sigma (mV), equations' sigma (mV), trip less 3 sigma (V), trip plus 3 sigma (V)
   :widths: 10, 14, 10, 10, 10, 10, 10

   trial 794, tt_27, 2.7115, 26.4, 28.4, 2.6323, 2.7907
   trial 794, ss_m40, 2.7947, 25.4, 29.1, 2.7185, 2.8709
   trial 794, ff_125, 2.6270, 25.1, 27.9, 2.5517, 2.7023
   trial 779, tt_27, 2.6867, 20.9, 23.8, 2.6241, 2.7493
   trial 779, ss_125 restored, 2.7657, 21.2, 24.1, 2.7020, 2.8295
   trial 779, ff_125, 2.6377, 20.8, 23.4, 2.5753, 2.7002

Trial 794's trip plus three sigma at ss_m40 lies 21 mV above the window, and trial 779's spread lies inside it at each sampled corner, 25.3 mV from the lower limit at ff_125 and 20.5 mV from the upper one at ss_125 restored. The equations' sigma is 8 % to 15 % above the samples' at all six points.

``signoff run signoff/por.toml -j 6`` on trial 779 met every schematic row of the specification. Its brownout is detected in 11.54 us at ss_m40, against 11.43 us by the equations with the comparator's slew, and its supply current is at most 3.98 uA (fs_125).

``make mc JOBS=3`` ran 500 samples of the trip bench at tt_27 on trial 779's schematic, seeds 1 to 500. They fell at 2.6062 V to 2.7659 V, with a mean of 2.6873 V and a sigma of 24.7 mV, and rose with a sigma of 25.6 mV. A sigma of 500 samples is within about 3 % of the true one. The 40 samples of the choice read 20.9 mV and the equations 23.8 mV, so the first 40 seeds drew low, and the samples' sigma exceeds the equations' by a ratio of 1.04. The search now scales the equations' sigma by 1.04, as the plan asks where that ratio exceeds one. Trial 779 stays feasible with it. By the figures of ``make predict``, its highest falling trip plus three sigma reads 2.8414 V, at ss_125 restored (2.7663 V and 24.1 mV), against 2.8458 V allowed.

Halved input device
-------------------

The fault ``tests/faults/halved_input.patch`` halves the NMOS cell's single side in the template, so that trial 779's cell has one unit against twenty. The cell then balances at a tap voltage higher by about n U_T ln 2, and the ladder scales that to the supply. The equations, with ``[ncell]`` set to one unit and a ratio of 20 (``odewear predict``), put the falling trip at 2.9018 V at tt_27, 52 mV above the window, and outside it at every corner but ff_m40. The specification's trip bench on the faulted schematic (``signoff sim signoff/por.toml trip --schematic --samples 0 -j 3`` on a patched copy) agrees within 11 mV.

.. csv-table::
   :header: corner, equations (V), trip bench (V)
   :widths: 10, 10, 10

   tt_27, 2.9018, 2.8986
   ss_125, 2.9782, 2.9671
   ff_m40, 2.8375, 2.8366
   fs_m40, 2.8611, 2.8603

Fourteen of the fifteen corners fall above 2.85 V, from 2.8603 V (fs_m40) to 2.9671 V (ss_125), and signoff's ``[[fault]]`` entry must see ``trip_fall`` fail. The PMOS cell's single side has three units, which do not halve into whole units. Taking it to one unit against eighteen puts the falling trip at 2.99 V to 3.31 V by the equations, and the rising trip above 3.3 V at six corners, where the bench never releases.

Layout of the groups
--------------------

Every transistor group is drawn as a cell of its own, ``por_`` and the group's prefix, and every resistor unit in one array, ``por_resistors``, each inside its guard ring: a p+ ring for NMOS groups and an n-well with an n+ ring for PMOS groups. The schematic of each part is written from ``sizing/por.toml`` by ``odewear/templates/part.spice.j2`` (``resistors.spice.j2`` for the array), and the block's netlist stays the flat one of ``por.spice.j2``.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - drawn as
     - content
     - ports
   * - parallel
     - the units as fingers of W = 2 um on one diffusion, sources to a met1 rail below and drains through vias to a met2 rail across
     - d (met2), g, s, b (the ring)
   * - series
     - the units as gates on one diffusion with contacts only at its ends, two gates or more a row, each row's source to the next row's drain on met2
     - d, g, s, b
   * - capacitor
     - fingers with every source and drain on one met1 rail
     - g, t (the tied columns), b
   * - threshold
     - single-finger units in columns with a dummy at each end of every column, the single side placed symmetric about the centre of the N side in both directions
     - da, db (drains), g, sa, sb (sources) on met2, b
   * - array
     - every resistor unit in one row of bodies under one implant, nitride cut and marker, a dummy at each end tied to the ring, each chain's units linked in series on met2 tracks above and below the heads
     - vss, vdd, tap_n, group, tap_p, xn, en, xp, ep, flag and sense on met2, the ring on vss

The array places the units of the chains that set a ratio so that every such chain's centroid lies at their centre, so that a linear gradient of sheet resistance cancels to first order in both tap ratios and in each cell's R_c / R_d. The flag's 16 units set no ratio and stand side by side after them, so that their links are short and the flag's nodes take little of the array's coupling (Low-supply reset). Each chain's units are linked in order of position, alternately at the top and the bottom heads, and each link takes a met2 track of its channel by the left-edge rule.

A group of many units folds into rows, so that the part is about as tall as it is wide. The ring is the only tap of a part, and Magic's latch-up rules ask every diffusion within 15 um of a tap of the other type, so a part's narrower side stays within 28 um of content and a larger group is drawn longer instead. The threshold cells keep every source and drain within 14.5 um of their ring in the same way. The project's ring check reads every part.

Hand equations
--------------

For each cell, with f(V_GS, V_SB) the drain current of one unit device at V_DS = 1 V from the corner's table, m units on the single side, m N on the other, R_d and R_c the resistor units times the corner's unit resistance, and V the cell's input (tap_n for the NMOS cell, vdd less tap_p for the PMOS cell):

.. math::

   I_1 = m f(V - V_E, V_E), \quad I_2 = m N f(V - V_E - I_2 R_d, V_E + I_2 R_d), \quad V_E = (I_1 + I_2) R_c

The cell's share of the summed current is I_1 - I_2, and the trip is the vdd at which the NMOS cell's share at V = vdd a / T and the PMOS cell's share at V = vdd b / T add to zero, with T = a + d + b falling and T = a + d + s + b rising. The mirrors are taken as exact, and the hysteresis switch as a short. The estimate is 0 mV to 8 mV above the simulated trip at every corner. The largest difference, at the sf corners, is in the mirrors: the summing node sits near the gain inverter's threshold rather than at vdd / 2, so the PMOS mirror of the NMOS cell copies a little less than its input.

The search solves these equations for thousands of candidates, so ``odewear/model/fast`` solves them for many rows at once, a row being one sizing at one corner, plain or with the coefficient restored, with its own mismatch shifts. The tables of every corner and length become one spline with a fourth, piecewise constant axis that picks the table, so one call evaluates every row. Each cell's three node voltages and the ladder's two taps are found by Newton steps on all rows together, the trips by bracketed steps on all rows, and the equations themselves are those of the scalar code, unchanged. ``tests/cases/por_predicted.toml``, written by ``odewear predict sizing/por_first.toml --scalar --toml``, keeps the scalar code's figures of the first sizing, and ``tests/test_fast.py`` holds the fast code to it within 1 mV and 0.01 uA at every corner. Its largest differences are 34 nV on the falling trip, 49 pA on the supply current, 20 nV on the hold margin and under 1 nV on the sigma, read by comparing ``odewear predict sizing/por.toml --toml`` with that file while the first sizing was the committed one.

The speed of both codes, and of the equations against ngspice on 20 candidates, is in the README with the runs that measured it.

Benches
-------

The trip bench carries both 2 pF loads, from rst_n to vss and to vdd, on one copy of the block, so that each mismatch sample measures one block. Every other bench instantiates the block twice, with 2 pF from rst_n to vss on one copy and to vdd on the other, the largest load the project states, and prints the worse copy under each figure. The bench is not the block, so its capacitors and behavioural sources are allowed. Every bench brings the block up from vdd = 0 V, all but the 10 us ramp through a step to 50 mV in the first 100 ns (Start from 0 V), takes its figures after the power-up release, and feeds the block from the corner's vdd, which signoff sets. Each also prints cell_low_v and cell_high_v, the lowest and highest voltage over the run of the threshold cells' resistor nodes en, xn, ep and xp.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - bench
     - stimulus
     - figures
   * - trip
     - vdd 0 V to 3.3 V in 100 us, 2 ms at 3.3 V, down to 2.0 V and back, at 26 mV/ms through 2.90 V to 2.50 V and 2.55 V to 3.05 V and ten times faster elsewhere
     - fall_v, rise_v, hyst_mv (rst_n through vdd / 2)
   * - iq
     - 0 V to 3.3 V in 100 us, held 2 ms, current over the last 500 us
     - idd_ua, negative if a copy has not released
   * - ramp_10us, ramp_10ms
     - 0 V to 3.3 V in 10 us or 10 ms, held 200 us or 2 ms
     - glitch_v and release_v as locked, and low_to_2v55, the highest rst_n from vdd = 1.0 V until vdd reaches 2.55 V
   * - brownout
     - 0 V to 3.3 V in 100 us, 200 us at 3.3 V, to 2.0 V with 1 us edges, 100 us low, 300 us at 3.3 V
     - detect_us from vdd falling through 2.85 V, release_us from vdd rising through 2.55 V
   * - glitch
     - 0 V to 3.3 V in 100 us, 200 us at 3.3 V, to 2.0 V with 10 ns edges, 300 ns low, 150 us at 3.3 V
     - rst_min_ratio, the least rst_n / vdd from the start of the dip until 100 us after vdd is back at 3.3 V

A sweep of 1 ms each way, as the plan had it, would count the slow node's delay as hysteresis. The trip bench sweeps at 1.3 V in 50 ms, 26 uV per microsecond, so the few microseconds of the slow node move a trip by well under 1 mV. It sweeps that slowly only through a window round each trip, 2.90 V to 2.50 V falling and 2.55 V to 3.05 V rising. Each window holds the specification's range of its trip and 50 mV more at each end, and outside them the supply moves ten times faster, where a trip would read further outside its range, not inside it. A whole run simulates 44 ms in place of 104 ms. ``odewear slope`` runs the trip bench at 50 ms and 100 ms for the 1.3 V at tt_27, ss_m40 and ff_125 and fails if either trip moves by more than 2 mV. Its run on trial 794 (``make slope`` on 2 workers) moved the falling trip by +0.5 mV to +0.7 mV and the rising trip by -0.6 mV to -0.7 mV.

.. csv-table::
   :header: corner, fall_v 50 ms, fall_v 100 ms, rise_v 50 ms, rise_v 100 ms
   :widths: 12, 12, 12, 12, 12

   tt_27, 2.7087, 2.7093, 2.8069, 2.8062
   ss_m40, 2.7931, 2.7938, 2.8946, 2.8939
   ff_125, 2.6267, 2.6272, 2.7207, 2.7201

``odewear figures`` reads the ramp benches' logs that signoff leaves and fails where low_to_2v55 exceeds 0.3 V, since that figure is the project's own and has no row in the specification.

Start from 0 V
--------------

The trip, brownout and glitch benches used to solve their operating point with vdd already at 3.3 V. The poly resistor's model has solutions far outside the rails there, where a unit's body resistance turns negative some 230 V across it, and an operating point can land in one. Trial 721 did at tt_27, with the NMOS cell's resistor nodes near 30 kV. So did sample 42420015 of ``signoff sim signoff/por.toml trip --schematic --samples 40 --corner tt_27,ss_m40,ff_125 --seed 4242 -j 4`` at ss_m40, with the PMOS cell's resistor chains between -785 V and +371 V, and rst_n held at 0 V for the whole run. All three benches now ramp vdd from 0 V to 3.3 V in 100 us, where the operating point is all nodes at 0 V, and let the block settle released before their event. Every measure starts after the ramp and the settling.

Two checks read what the runs did. ``odewear figures``, which ``make figures`` and CI run on signoff's output, reads every run folder of every bench, corner and sample. A run fails, by name, when a node of its initial transient solution lies more than 1 V outside 0 V to the corner's vdd, or when cell_low_v or cell_high_v does, and a run it cannot read fails too. ``odewear choose`` applies the same check to every bench run it makes. It reads the cells' resistor nodes at their chain ends only, while the initial solution lists every node.

A start from 0 V alone did not keep sample 42420015. From the ramp it released, then stepped near its falling trip into a solution with xn at 19 kV. The step there was 50 us, and with ngspice's default tolerances the trips also moved with the step history: at fs_125 the falling trip read 2.6882 V from the start at 3.3 V and 2.6900 V from 0 V. The trip bench therefore also sets ``reltol=1e-4`` and ``trtol=1``, which shorten the step where the loop regenerates at a trip and leave it long on the slow sweep. With them the trips at the fifteen corners agree within 1 uV with a run of the same deck at a 10 us bound, ``reltol=1e-5`` and ``trtol=1``, composed as signoff composes it, and the bench took 22.3 s a run against 14.5 s with the defaults, averaged over the fifteen corners, both decks run side by side with three runs each at a time on an 8-core machine that a mismatch run also loaded.

The table gives signoff's CI figures before the change (``signoff run signoff/por.toml --only spec -j 6`` on 71348af) and after it (``signoff sim signoff/por.toml trip brownout glitch --schematic --samples 0 -j 6``), on trial 794. The brownout and glitch figures stay within 0.06 us and 1e-6 of ratio. The falling trip moved by -2.80 mV to -0.05 mV and the hysteresis by +0.6 mV to +4.0 mV, more than the 0.5 mV that the repair allowed. The figures before were not converged in the time step, and those after agree with the finer run, so the change is the earlier figures' error. It is a listed miss, ``odewear:miss:trip_moved``.

With the benches as now, the seed-4242 run above gave a trip for every one of its 120 samples, and ``python -m odewear.design.figures`` found none of its 123 runs outside the rails. At ss_m40 the 40 samples fell at 2.7413 V to 2.8436 V with a sigma of 25.4 mV, at tt_27 at 2.6557 V to 2.7606 V (24.9 mV) and at ff_125 at 2.5723 V to 2.6804 V (25.1 mV). Sample 42420015 falls at 2.741327 V and rises at 2.840929 V, the lowest fall of the 40, and ``tests/test_search.py`` keeps it as a slow test of the trip bench on a copy of trial 794 in ``tests/cases``.

That run did not hold signoff's own 40 samples at tt_27, seeds 1 to 40. In sample 34 the first Newton step of the operating point at vdd = 0 V, from the devices' initial junction voltages, overflowed a poly resistor's model. ngspice logged an error, recovered by gmin stepping, and signoff voided the run, so the trip sigma was not measured. Every bench now sets ``noopiter``, which goes straight to gmin stepping for that operating point. With it, sample 34 falls at 2.653198 V as the recovered run did.

Near 0 V the hot corners are slow to solve. In ``signoff run signoff/por.toml -j 6`` on trial 779, the brownout run at fs_125 took 421 s and the glitch run there 332 s, against at most 50 s and 64 s at the other corners. Most of that went on vdd below 4 mV in the first 100 ns, with steps of a few picoseconds and about 25 Newton iterations a step, where the internal body nodes of the units whose drain and source sit at vss swung by tens of nanovolts. Which corner and bench stall moves with the step history: starting without an operating point (``uic``) or with backward Euler steps below 0.1 V each mended some runs and slowed others. The trip, iq, brownout, glitch and 10 ms ramp benches therefore step vdd to 50 mV in the first 100 ns and ramp from there, where no device conducts. The five decks at the fifteen corners on trial 779, run eight at a time by a script that is not kept, then took at most 49 s a run, and their figures moved from signoff's run by at most 0.001 us, 1e-6 uA and nothing on the trips and the least ratio. The 10 ms ramp's glitch_v moved by +0.052 V at ss_27, a point on the release edge as in Time steps. The 10 us ramp passes 50 mV after 150 ns anyway and keeps its plain ramp, since with the step its runs at fs_125 and ff_125 took 51 s and 53 s against 21 s.

.. csv-table::
   :header: corner, fall_v before, fall_v after, hyst_mv before, hyst_mv after, detect_us before, detect_us after, release_us before, release_us after, rst_min_ratio before, rst_min_ratio after
   :widths: 10, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9

   tt_27, 2.7115, 2.7087, 94.1, 98.2, 6.43, 6.39, 4.67, 4.67, 0.740, 0.740
   tt_m40, 2.7427, 2.7407, 96.7, 99.1, 10.62, 10.61, 4.58, 4.58, 0.758, 0.758
   tt_125, 2.6674, 2.6674, 95.3, 96.3, 5.06, 5.07, 4.79, 4.79, 0.722, 0.722
   ss_27, 2.7609, 2.7586, 98.0, 100.6, 7.59, 7.60, 5.58, 5.58, 0.730, 0.730
   ss_m40, 2.7947, 2.7931, 99.3, 101.5, 14.14, 14.14, 5.67, 5.67, 0.747, 0.747
   ss_125, 2.7131, 2.7129, 97.7, 98.6, 5.64, 5.66, 5.53, 5.53, 0.713, 0.713
   ff_27, 2.6647, 2.6624, 92.8, 95.8, 5.44, 5.46, 3.87, 3.88, 0.750, 0.750
   ff_m40, 2.6920, 2.6911, 94.1, 96.7, 8.14, 8.14, 3.73, 3.73, 0.769, 0.769
   ff_125, 2.6270, 2.6267, 92.3, 94.0, 4.60, 4.59, 4.18, 4.18, 0.731, 0.731
   sf_27, 2.6621, 2.6597, 94.1, 97.7, 7.78, 7.81, 4.17, 4.17, 0.732, 0.732
   sf_m40, 2.6816, 2.6801, 96.7, 98.6, 12.58, 12.58, 4.05, 4.05, 0.749, 0.749
   sf_125, 2.6270, 2.6265, 95.3, 95.9, 6.04, 6.04, 4.38, 4.38, 0.715, 0.715
   fs_27, 2.7336, 2.7318, 94.1, 96.2, 5.54, 5.58, 5.08, 5.08, 0.747, 0.747
   fs_m40, 2.7700, 2.7689, 92.8, 95.3, 8.94, 8.94, 5.08, 5.08, 0.767, 0.767
   fs_125, 2.6882, 2.6879, 94.1, 95.2, 4.51, 4.46, 5.19, 5.19, 0.728, 0.728

Brown-out and glitch figures from ``signoff sim signoff/por.toml brownout glitch --schematic --samples 0 -j 2``, with a largest step of 200 ns in both decks. The brown-out deck now bounds the step at 100 ns, and a sign-off run of the project's CI script with it read detection times of 4.31 us to 9.11 us and release times of 4.14 us to 6.10 us.

.. csv-table::
   :header: corner, detect_us, release_us, rst_min_ratio
   :widths: 12, 12, 12, 12

   tt_27, 5.62, 5.16, 0.813
   tt_m40, 7.48, 4.99, 0.828
   tt_125, 4.77, 5.28, 0.790
   ss_27, 6.52, 6.06, 0.802
   ss_m40, 9.09, 5.97, 0.819
   ss_125, 5.38, 6.12, 0.778
   ff_27, 4.89, 4.32, 0.822
   ff_m40, 6.09, 4.18, 0.838
   ff_125, 4.34, 4.61, 0.801
   sf_27, 6.52, 5.03, 0.805
   sf_m40, 8.89, 4.91, 0.820
   sf_125, 5.54, 5.19, 0.778
   fs_27, 4.98, 5.01, 0.820
   fs_m40, 6.29, 4.68, 0.837
   fs_125, 4.25, 5.22, 0.799

The least rst_n / vdd comes from the copy with 2 pF to vss, whose rst_n lags vdd's 10 ns return to 3.3 V through the two PMOS output units. It does not come from a reset.

Ramp figures from ``signoff sim signoff/por.toml ramp_10us ramp_10ms --schematic --samples 0 -j 2``, with the decks as committed with this note (largest step 50 ns and 20 us). ``python -m odewear.design.figures``, now ``odewear figures``, on that run found low_to_2v55 met at every corner.

.. csv-table::
   :header: corner, 10 us glitch_v, 10 us low_to_2v55, 10 us release_v, 10 ms glitch_v, 10 ms low_to_2v55, 10 ms release_v
   :widths: 10, 12, 12, 12, 12, 12, 12

   tt_27, 0.075, 0.000, 3.300, 0.000, 0.000, 2.769
   tt_m40, 0.008, 0.001, 3.160, 0.000, 0.000, 2.789
   tt_125, 0.114, 0.000, 3.300, 0.000, 0.000, 2.731
   ss_27, 0.009, 0.001, 3.300, 0.000, 0.000, 2.821
   ss_m40, 0.075, 0.075, 3.253, 0.000, 0.000, 2.841
   ss_125, 0.010, 0.000, 3.300, 0.000, 0.000, 2.776
   ff_27, 0.014, 0.000, 3.300, 0.000, 0.000, 2.723
   ff_m40, 0.112, 0.000, 3.125, 0.000, 0.000, 2.742
   ff_125, 0.124, 0.000, 3.300, 0.000, 0.000, 2.697
   sf_27, 0.050, 0.000, 3.300, 0.000, 0.000, 2.769
   sf_m40, 0.015, 0.000, 2.997, 0.000, 0.000, 2.789
   sf_125, 0.046, 0.000, 3.300, 0.000, 0.000, 2.737
   fs_27, 0.014, 0.001, 3.300, 0.000, 0.000, 2.749
   fs_m40, 0.096, 0.096, 3.139, 0.000, 0.000, 2.768
   fs_125, 0.028, 0.001, 3.300, 0.000, 0.000, 2.710

On the 10 us ramp the block releases after vdd has reached 3.3 V at most corners, since the slow node and the cells take several microseconds. The highest rst_n before release, 0.12 V at ff_125, is the same on both copies. At ss_m40 and fs_m40 the copy with 2 pF to vdd reads 0.075 V and 0.096 V, the other one 2 mV or less. With a largest step of 10 ns, an earlier run of the same netlist read 0.132 V and 0.160 V there.


Time steps
----------

Each bench bounds its time step only round the edges that it measures, by the supply's own corners, by breakpoints of a pulse source in a window, or by tighter truncation tolerances that shorten the step where the block moves. Elsewhere the step is free up to the largest step in the table. Every bench sets ``noopiter`` and brings the block up with ``trtol=1``, the 10 us ramp bench with ``reltol=1e-4`` as well. At ngspice's defaults the power-up left the block in states that no circuit reaches: cmp at -0.38 V and the block in reset in two of 80 trip-bench samples, a mirror node at -0.74 V in one brownout copy at ss_125, and a copy of the 10 ms ramp that never released in two of eight samples at ss_27.

.. list-table::
   :header-rows: 1
   :widths: 12 58 15 15

   * - bench
     - where the step is bounded
     - largest step
     - corner held finer
   * - trip
     - the two slow windows, by the 50 us bound, and the trips by ``reltol=1e-4`` and ``trtol=1`` after the power-up
     - 50 us
     - ss_m40, ff_125
   * - brownout
     - the power-up with Gear's method and ``trtol=1``, and the dip with the trapezoidal rule at ``reltol=1e-4`` and ``trtol=1``
     - 10 us
     - ss_m40
   * - glitch
     - the power-up with Gear's method and ``trtol=1``, and a breakpoint every 1 us from vdd's return to the end of the 100 us watch, so that a 1 us false reset cannot fall between two steps
     - 10 us
     - ss_125
   * - ramp_10us
     - the whole run at ``reltol=1e-4`` and ``trtol=1``, a breakpoint at vdd = 1.0 V, and one every 50 ns while vdd passes 2.55 V to 3.05 V
     - 10 us
     - fs_m40
   * - ramp_10ms
     - ``trtol=1``, and a breakpoint every 25 us while vdd passes 2.55 V to 3.05 V, where the block releases
     - 200 us
     - ff_125
   * - iq
     - the power-up at ``trtol=1``, and the hold at the defaults
     - 500 us
     - fs_125

``tests/test_trip_steps.py``, ``tests/test_bench_dips.py`` and ``tests/test_bench_steps.py`` run each bench at the corner that bounds its row and again with every bound ten times finer, on a copy of trial 794, and fail where a figure moves by more than its stand-in test reads to: 2 mV on a trip, 0.02 us on a delay, 0.005 on the least ratio, 0.02 V on rst_n while held, 0.01 V on a release and 1 % on the current. The 10 us ramp's glitch_v ends where the release edge rises through 0.15 V, so on a clean release it reads whichever point the step puts on that edge, up to 0.16 V as the stand-in test allows.

Against signoff's runs before the change, on trial 794 at the fifteen corners, the trips and the least ratio moved by 1 uV or less, the supply current by 1e-5 of itself, and the 10 ms ramp's release by 3.6 mV (tt_27). The brownout delays moved by up to +0.060 us (detect_us, ss_m40) and +0.028 us (release_us, ff_m40), past the 0.02 us of their stand-in test. A run of the brownout bench with a 1 us bound and ``reltol=1e-5`` agrees with the new delays within 0.0035 us at the nine corners where they moved more than 0.02 us or nearly so, and the old 100 ns bound was the error. That is a listed miss, ``odewear:miss:brownout_moved``. The 10 us ramp's low_to_2v55 rose from 0.052 V to 0.116 V at fs_m40 and from 0.058 V to 0.117 V at ss_m40, which mends its step miss: a run ten times finer reads 0.115 V. Its glitch_v moved by up to 0.15 V where it reads a point on the release edge.

In the CI run given in the README, the runs of each bench took on average 9.8 s (trip), 16.5 s (brownout), 11.9 s (glitch), 8.3 s (ramp_10us), 6.5 s (ramp_10ms) and 5.8 s (iq) of a core, against 18 s, 84 s, 19 s, 81 s, 23 s and 9 s in the clean-clone run of 71348af on 2 cores that the README also gives.

Mismatch
--------

A first mismatch run, ``signoff sim signoff/por.toml trip --schematic --samples 10 --corner tt_27``, gave a falling-trip sigma of 38.1 mV for the copy with 2 pF to vss and 32.2 mV for the copy with 2 pF to vdd, over 10 samples, against 40 mV allowed over 40. The printed fall_v, which takes the copy farther from 2.70 V in each sample, read 51.9 mV, since the two copies draw their mismatch independently and the pick widens the spread. The hysteresis sigma was 1.5 mV. The cells multiply the offset of their pair and of their mirror by 1 + 2 R_c / R_d, 4.6 for the NMOS cell and 5.8 for the PMOS cell, and the mirrors are single units. This is the row most at risk.

The equations shift each group through the full cell equations rather than use either factor. ``tests/test_mismatch_shift.py`` holds their falling-trip change for a 1 mV threshold shift of the NMOS cell's single side and of each mirror to ngspice's change for the same delvto on every unit of the group, a DC sweep of the block at tt_27 with rst_n forced high, within 20 %. The kit's delvto lowers a PMOS threshold's magnitude, so the PMOS groups take -1 mV in the equations. Figures from ``.venv/bin/pytest -q -s -m slow tests/test_mismatch_shift.py``, which prints them, on the first sizing's block, whose unshifted falling trip is 2.68193 V in ngspice and 2.68166 V in the equations.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - group shifted by 1 mV
     - ngspice (mV)
     - equations (mV)
     - ratio
   * - mna, the NMOS cell's single side (4 units)
     - +5.850
     - +5.830
     - 0.997
   * - mpl, the NMOS cell's mirror diode
     - +7.667
     - +7.502
     - 0.979
   * - mpm, the NMOS cell's mirror output
     - -7.719
     - -7.552
     - 0.978
   * - mnl, the PMOS cell's mirror diode
     - +9.030
     - +8.999
     - 0.997
   * - mnm, the PMOS cell's mirror output
     - -8.936
     - -8.906
     - 0.997

A mirror moves the trip by 1.3 to 1.5 times what the single side does, as design review finding T2 found.

Timing and charge
-----------------

Three equations size the slow node, the output stage and the hold capacitors, as the design review of the plan asks in findings T1 and T3. They take currents from the device tables and gate capacitance from the kit's thick-oxide cards, epsrox times the vacuum permittivity over toxe (2.98 fF/um2 NMOS, 2.94 fF/um2 PMOS), times the drawn gate area. Overlap, fringe and junction terms are left out.

The slow node's delay is counted from the gain stage's switch, taken as instant, at the glitch's low supply V_L = 2.0 V. The PMOS stack's channel then gives half its charge to the slow node, which starts above the supply and falls to the hold inverter's switching point V_M through the NMOS stack:

.. math::

   t = \int_{V_M}^{V_0} \frac{C_{slow}\, dV}{I_{sn}(V) - I_{sp}(V)}, \qquad V_0 = V_L + \frac{C_{sp} (V_L - V_{T,sp})}{2 C_{slow}}

with C_slow the ten gate capacitors and the hold inverter's gates (625 fF) and C_sp the PMOS stack's gates (470 fF). The search holds the least delay over the corners above the 300 ns dip and the largest below the 20 us detection.

The hold gate on the glitch's return edge obeys

.. math::

   (C_h + C_g) \frac{dV_h}{dt} = C_h \frac{dV_{dd}}{dt} + I_{o1p}(V_{dd} - V_s, V_{dd} - V_h) - I_{o1n}(V_s, V_h)

with C_h the hold capacitors and the output PMOS gates (946 fF), C_g the hold device's own gate (48 fF) and V_s the slow node. After the 300 ns dip the slow node still sits above the dipped supply, since only the PMOS stack, conducting backwards, discharges it. It lags vdd on the edge, so the hold inverter's PMOS pulls the gate up too. The peak is held below the hold device's threshold at every corner.

On the 10 us ramp the same gate equation gives the hold gate, with the slow node at the few percent of vdd that the hold inverter's PMOS gate couples into it, and rst_n follows vdd through its 2 pF until the hold device sinks the 0.66 uA that the load couples, C_L dV_rst/dt = C_L dV_dd/dt - I_o2n(V_h, V_rst). rst_n at vdd = 1.0 V is held at or below 0.3 V at ss_m40 and fs_m40. The static sink at that gate, 10.3 uA at rst_n = 0.3 V and 0.66 uA at rst_n = 3.6 mV at fs_m40, says little about the ramp, where rst_n is still coming down from vdd at 1.0 V.

Each equation was held to a short bench of one copy of the first sizing's block at one point, and the ramp at ss_m40 as well. A factor of 1.5 either way is allowed, which fails a factor of 2 and leaves room for the terms left out. Figures from ``python -m odewear.design.timing sizing/por.toml --compare``, now ``odewear timing``, on ``cells/por.spice`` as committed with this note (equations 7.9 s for fifteen corners with the tables' loading, benches 30.2 s with two ngspice runs at a time, on a shared machine).

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 8 28

   * - figure
     - corner
     - equation
     - bench
     - ratio
     - stimulus
   * - slow node delay, gain at vdd / 2 to the slow node at V_M
     - ff_m40
     - 414 ns
     - 644 ns
     - 0.64
     - brown-out to 2.0 V with 1 us edges, 20 us low
   * - hold gate peak on the return edge
     - ff_27
     - 316 mV
     - 367 mV
     - 0.86
     - glitch, 2 pF from rst_n to vdd
   * - rst_n at vdd = 1.0 V
     - fs_m40
     - 160 mV
     - 170 mV
     - 0.94
     - 10 us ramp, 2 pF from rst_n to vdd
   * - rst_n at vdd = 1.0 V
     - ss_m40
     - 2.4 mV
     - 141 mV
     - 0.02
     - 10 us ramp, 2 pF from rst_n to vdd

The delay misses the factor, on the safe side for the dip. At ff_m40 the gain node takes about 0.6 us to rise, as the cells slew cmp through its threshold, and counted from the gain node at 0.9 vdd the bench reads 412 ns. The ramp at ss_m40 misses as well, optimistically. There the hold gate lags vdd by 64 mV in the bench against 36 mV in the equation, since the hold capacitors near zero bias have less than their oxide capacitance, and rst_n at 1.0 V lies on a steep edge where that lag moves it by two orders of magnitude. The slow node after the dip reads 2.75 V in the equation against 2.43 V in the bench, because the stack's drain junction is left out.

``odewear timing sizing/por.toml`` on the committed sizing gives, over the fifteen corners, the least delay at ff_m40 (391 ns), the largest at ss_125 (762 ns), the least hold margin at sf_125 (a peak of 0.274 V against a threshold of 0.589 V) and the highest rst_n at 1.0 V at fs_m40 (0.097 V). It also prints the peak with the slow node at the low supply when vdd returns, the most that a dip shorter than the detection can give, which exceeds the hold device's threshold at tt_125, ff_125 and fs_125. No bench holds that figure. The release direction (brownout_release) and the extracted netlist were not run.

The ramp equation takes the hold capacitors and the hold device's gate at their capacitance at bias, and the slow node where the kill device sinks what the hold inverter's gate couples from vdd. The detection adds the comparator's slew (Search with the mismatch spread). ``odewear timing sizing/por.toml --compare`` on ``cells/por.spice`` as committed with this note reads rst_n at vdd = 1.0 V as 1.5 mV against 1.8 mV in the bench at ss_m40 and 96.7 mV against 115.2 mV at fs_m40, the detection as 9.3 us against 9.3 us at ss_m40, and the slow node's delay as 391 ns against 653 ns at ff_m40, still the listed miss.
