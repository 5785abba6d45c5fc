* trip: vdd from 0 V up to 3.3 V and settled, then down to 2.0 V and back, slowly through a window round each trip
* The supply moves 1.3 V in each sweep's time through the windows, slow enough to keep the slow node's delay out of
* the hysteresis, and ten times faster outside them. Each window holds the specification's range of its trip and
* 50 mV more at each end, so that a trip outside the range is still read as outside it.

.param rise=100u settle=2m sweep=50m low=2.0 hold=1m quick=10
.param fall_top=2.90 fall_bottom=2.50 rise_bottom=2.55 rise_top=3.05
.param slow={(vdd-low)/sweep} fast={quick*(vdd-low)/sweep}
.param at_fall_top={rise+settle+(vdd-fall_top)/fast} at_fall_bottom={at_fall_top+(fall_top-fall_bottom)/slow}
.param at_low={at_fall_bottom+(fall_bottom-low)/fast} at_rise_bottom={at_low+hold+(rise_bottom-low)/fast}
.param at_rise_top={at_rise_bottom+(rise_top-rise_bottom)/slow} at_end={at_rise_top+(vdd-rise_top)/fast}
.csparam begin={rise+settle}
* vdd steps to 50 mV in the first 100 ns and ramps from there. Near 0 V at 125 C ngspice's Newton steps
* stalled at the units whose drain and source sit at one voltage, and a run of trial 779 at fs_125 took 420 s
* there where the other corners took 50 s or less. No device conducts below 50 mV.
.param lift=50m lift_time=100n
vsup vdd 0 pwl(0 0 {lift_time} {lift} {rise} {vdd} {rise+settle} {vdd} {at_fall_top} {fall_top} {at_fall_bottom} {fall_bottom}
+ {at_low} {low} {at_low+hold} {low} {at_rise_bottom} {rise_bottom} {at_rise_top} {rise_top} {at_end} {vdd})

* both loads on one copy, so that each mismatch sample measures one block
xdut vdd 0 rst por
cl rst 0 2p
ch rst vdd 2p

* rst_n less half of vdd
bhalf half 0 v=v(rst)-v(vdd)/2

* Gear integration, because with the trapezoidal rule and 50 us steps ngspice once stepped into a solution of the
* poly resistor's model far outside the rails at a falling trip, and the block never released. trtol=1 holds from
* the start, since at the defaults the power-up left cmp at -0.38 V and the block in reset in two of 80 samples.
* The operating point at vdd = 0 V goes straight to gmin stepping, because a Newton step from the devices' initial
* junction voltages overflowed a poly resistor's model there in one sample (seed 34 at tt_27), and ngspice logged it
* as an error.
.option method=gear trtol=1 noopiter
.tran 10u {at_end} 0 50u
.control

* The sweeps run with a tighter reltol as well, which shortens the step where the loop regenerates at a trip. At the
* defaults the trips moved by up to 2.8 mV with the step history, and a seed-4242 sample at ss_m40 stepped into the
* spurious solution near its falling trip.
stop when time > $&begin
run
delete all
option reltol=1e-4
resume

* the trips after the power-up release
meas tran fall_v find v(vdd) when v(half)=0 fall=1 td=$&begin
meas tran rise_v find v(vdd) when v(half)=0 rise=1 td=$&begin
let hyst_mv = 1000*(rise_v - fall_v)

* the threshold cells' resistor nodes over the run
let cell_low_v = vecmin(min(min(v(xdut.en), v(xdut.xn)), min(v(xdut.ep), v(xdut.xp))))
let cell_high_v = vecmax(max(max(v(xdut.en), v(xdut.xn)), max(v(xdut.ep), v(xdut.xp))))
print fall_v rise_v hyst_mv cell_low_v cell_high_v
.endc
.end
