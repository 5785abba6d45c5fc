* glitch: vdd from 0 V up to 3.3 V and settled, then to 2.0 V with 10 ns edges, 300 ns low, then 3.3 V for 150 us
* rst_min_ratio is taken from the start of the dip until 100 us after vdd is back at 3.3 V, since a false reset
* can come after the dip

.param rise=100u settle=200u low=2.0 edge=10n dip=300n after=150u watch=100u space=1u
.param start={rise+settle} back={start+2*edge+dip}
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

* The source only marks breakpoints, one every space from vdd's return to the end of the watch. They keep each step
* there under about half of space, so that a false reset of 1 us cannot fall between two steps.
vmarks marks 0 pulse(0 1 {back} {space} {space} {space} {3*space} {watch/(3*space)+1})
rmarks marks 0 1k

* rst_n / vdd inside the window, 1 outside it
blow ratio_low 0 v=(time >= {start} && time <= {start+2*edge+dip+watch}) ? v(rst_low)/v(vdd) : 1
bhigh ratio_high 0 v=(time >= {start} && time <= {start+2*edge+dip+watch}) ? v(rst_high)/v(vdd) : 1

* ngspice drops a breakpoint that a step ends within minbreak of, by default 5e-5 of the largest step, 0.5 ns here.
* Missing the end of vdd's return by 0.1 ns read the least ratio 0.002 high, so minbreak is set far below the edges.
.option method=gear minbreak=10p
* The operating point at vdd = 0 V goes straight to gmin stepping, since a Newton step from the devices' initial
* junction voltages can overflow a poly resistor's model there, which ngspice logs as an error.
.option trtol=1 noopiter
.tran 1u {start+2*edge+dip+after} 0 10u
.control

* The block comes up with Gear's method and trtol=1. With the trapezoidal rule and long steps the ramp left the slow
* inverter's nmos stack nodes near 5 V at most corners, and at the default tolerances a copy can come up in a state
* that no circuit reaches. The dip runs with the trapezoidal rule at the default tolerances: with Gear's method the
* least ratio read 0.004 high, and tighter tolerances stop ngspice with too small a step at an ideal switch of the
* stand-in cells.
stop when time > $&begin
run
delete all
option method=trap reltol=1e-3 trtol=7
resume

meas tran ratio_min_low min v(ratio_low)
meas tran ratio_min_high min v(ratio_high)
let rst_min_ratio = min(ratio_min_low, ratio_min_high)

* the threshold cells' resistor nodes over the run
let cell_low_v = min(vecmin(min(min(v(xlow.en), v(xlow.xn)), min(v(xlow.ep), v(xlow.xp)))),
+ vecmin(min(min(v(xhigh.en), v(xhigh.xn)), min(v(xhigh.ep), v(xhigh.xp)))))
let cell_high_v = max(vecmax(max(max(v(xlow.en), v(xlow.xn)), max(v(xlow.ep), v(xlow.xp)))),
+ vecmax(max(max(v(xhigh.en), v(xhigh.xn)), max(v(xhigh.ep), v(xhigh.xp)))))
print rst_min_ratio cell_low_v cell_high_v
.endc
.end
