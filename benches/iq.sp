* iq: vdd from 0 V to 3.3 V in 100 us, then held at 3.3 V for 2 ms; supply current over the last 500 us

.param rise=100u hold=2m
* vdd steps to 50 mV in the first 100 ns and ramps from there. Near 0 V at 125 C ngspice's Newton steps
* stalled at the units whose drain and source sit at one voltage, and a run of trial 779 at fs_125 took 420 s
* there where the other corners took 50 s or less. No device conducts below 50 mV.
.param lift=50m lift_time=100n
vlow supply_low 0 pwl(0 0 {lift_time} {lift} {rise} {vdd} {rise+hold} {vdd})
vhigh supply_high 0 pwl(0 0 {lift_time} {lift} {rise} {vdd} {rise+hold} {vdd})

* largest load on rst_n, to vss on one copy and to vdd on the other, each with a supply of its own
xlow supply_low 0 rst_low por
cl rst_low 0 2p
xhigh supply_high 0 rst_high por
ch rst_high supply_high 2p

* The block comes up with trtol=1, since at the default tolerances a copy can come up in a state that no circuit
* reaches, and the hold runs at the defaults.
* The operating point at vdd = 0 V goes straight to gmin stepping, since a Newton step from the devices' initial
* junction voltages can overflow a poly resistor's model there, which ngspice logs as an error.
.option trtol=1 noopiter
.csparam settled={rise+100u}
.tran 1u {rise+hold} 0 500u
.control
stop when time > $&settled
run
delete all
option reltol=1e-3 trtol=7
resume
let stop = time[length(time) - 1]
let begin = stop - 500u
meas tran current_low avg i(vlow) from=begin to=stop
meas tran current_high avg i(vhigh) from=begin to=stop
meas tran released_low min v(rst_low) from=begin to=stop
meas tran released_high min v(rst_high) from=begin to=stop
meas tran level min v(supply_low) from=begin to=stop

* the worse copy draws more. A copy still in reset turns the figure negative, which signoff fails against a
* lone max, so that a block that never releases cannot pass on its reset current
let idd_ua = 1e6 * max(abs(current_low), abs(current_high))
let held = (released_low lt 0.9 * level) + (released_high lt 0.9 * level)
let idd_ua = idd_ua * (1 - 2 * (held gt 0))

* the threshold cells' resistor nodes over the run
let cell_low_v = min(vecmin(min(min(v(xlow.en), v(xlow.xn)), min(v(xlow.ep), v(xlow.xp)))),
+ vecmin(min(min(v(xhigh.en), v(xhigh.xn)), min(v(xhigh.ep), v(xhigh.xp)))))
let cell_high_v = max(vecmax(max(max(v(xlow.en), v(xlow.xn)), max(v(xlow.ep), v(xlow.xp)))),
+ vecmax(max(max(v(xhigh.en), v(xhigh.xn)), max(v(xhigh.ep), v(xhigh.xp)))))
print idd_ua released_low released_high cell_low_v cell_high_v
.endc
.end
