* brownout: vdd from 0 V up to 3.3 V and settled, then to 2.0 V with 1 us edges, 100 us low, then 3.3 V for 300 us

.param rise=100u settle=200u low=2.0 edge=1u dip=100u after=300u
.param start={rise+settle}
.csparam begin={rise+settle}
* vdd steps to 50 mV in the first 100 ns and ramps from there. Near 0 V at 125 C ngspice's Newton steps
* stalled at the units whose drain and source sit at one voltage, and a run of trial 779 at fs_125 took 420 s
* there where the other corners took 50 s or less. No device conducts below 50 mV.
.param lift=50m lift_time=100n
vsup vdd 0 pwl(0 0 {lift_time} {lift} {rise} {vdd} {start} {vdd} {start+edge} {low} {start+edge+dip} {low} {start+2*edge+dip} {vdd}
+ {start+2*edge+dip+after} {vdd})

* largest load on rst_n, to vss on one copy and to vdd on the other
xlow vdd 0 rst_low por
cl rst_low 0 2p
xhigh vdd 0 rst_high por
ch rst_high vdd 2p

* rst_n less half of vdd
blow half_low 0 v=v(rst_low)-v(vdd)/2
bhigh half_high 0 v=v(rst_high)-v(vdd)/2

* The operating point at vdd = 0 V goes straight to gmin stepping, since a Newton step from the devices' initial
* junction voltages can overflow a poly resistor's model there, which ngspice logs as an error.
.option method=gear trtol=1 noopiter
.tran 1u {start+2*edge+dip+after} 0 10u
.control

* The block comes up with Gear's method and trtol=1, and the dip runs with the trapezoidal rule and a tighter reltol
* and trtol, which shorten the step where the block switches. With the trapezoidal rule and long steps the ramp left
* the slow inverter's nmos stack nodes near 5 V at most corners, and with the default tolerances on the ramp one copy
* came up at ss_125 with a mirror node at -0.74 V and never released. At the default tolerances the detection at
* ss_m40 read 0.4 us early.
stop when time > $&begin
run
delete all
option method=trap reltol=1e-4 trtol=1
resume

* the edges of the dip, after the power-up release
meas tran falling when v(vdd)=2.85 fall=1 td=$&begin
meas tran rising when v(vdd)=2.55 rise=1 td=$&begin
meas tran detect_low when v(half_low)=0 fall=1 td=$&begin
meas tran detect_high when v(half_high)=0 fall=1 td=$&begin
meas tran release_low when v(half_low)=0 rise=1 td=$&begin
meas tran release_high when v(half_high)=0 rise=1 td=$&begin

* the worse copy is the slower one
let detect_us = 1e6 * (max(detect_low, detect_high) - falling)
let release_us = 1e6 * (max(release_low, release_high) - rising)

* the threshold cells' resistor nodes over the run
let cell_low_v = min(vecmin(min(min(v(xlow.en), v(xlow.xn)), min(v(xlow.ep), v(xlow.xp)))),
+ vecmin(min(min(v(xhigh.en), v(xhigh.xn)), min(v(xhigh.ep), v(xhigh.xp)))))
let cell_high_v = max(vecmax(max(max(v(xlow.en), v(xlow.xn)), max(v(xlow.ep), v(xlow.xp)))),
+ vecmax(max(max(v(xhigh.en), v(xhigh.xn)), max(v(xhigh.ep), v(xhigh.xp)))))
print detect_us release_us cell_low_v cell_high_v
.endc
.end
