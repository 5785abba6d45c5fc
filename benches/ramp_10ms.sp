* ramp_10ms: vdd from 0 V to 3.3 V in 10 ms, then held 2 ms

.param rise=10m hold=2m
* vdd steps to 50 mV in the first 100 ns and ramps from there. Near 0 V at 125 C ngspice's Newton steps
* stalled at the units whose drain and source sit at one voltage, and a run of trial 779 at fs_125 took 420 s
* there where the other corners took 50 s or less. No device conducts below 50 mV.
.param lift=50m lift_time=100n
vsup vdd 0 pwl(0 0 {lift_time} {lift} {rise} {vdd} {rise+hold} {vdd})

* largest load on rst_n, to vss on one copy and to vdd on the other
xlow vdd 0 rst_low por
cl rst_low 0 2p
xhigh vdd 0 rst_high por
ch rst_high vdd 2p

* rst_n less half of vdd
blow half_low 0 v=v(rst_low)-v(vdd)/2
bhigh half_high 0 v=v(rst_high)-v(vdd)/2

* breakpoints every 25 us while vdd passes 2.55 V to 3.05 V
* The block releases there, and with steps of 12 us it released 6 mV early at ff_125. The step is free elsewhere.
.param spacing=25u bottom=2.55 top=3.05
vtick tick 0 pulse(0 1 {bottom*rise/vdd} {spacing} {spacing} {spacing} {3*spacing} {(top-bottom)*rise/vdd/(3*spacing)})
rtick tick 0 1

* trtol=1 shortens the step where the block moves, since with ngspice's default tolerances and steps up to 1 ms
* a copy came up in a state that no circuit reaches and never released, in two of eight samples at ss_27.
* The operating point at vdd = 0 V goes straight to gmin stepping, since a Newton step from the devices' initial
* junction voltages can overflow a poly resistor's model there, which ngspice logs as an error.
.option trtol=1 noopiter
.tran 1u {rise+hold} 0 200u
.control
run
meas tran start when v(vdd)=1.0 rise=1
meas tran supply when v(vdd)=2.55 rise=1
meas tran release_low when v(half_low)=0 rise=last
meas tran release_high when v(half_high)=0 rise=last
meas tran edge_low when v(rst_low)=0.15 rise=last
meas tran edge_high when v(rst_high)=0.15 rise=last
meas tran release_v_low find v(vdd) at=release_low
meas tran release_v_high find v(vdd) at=release_high
meas tran glitch_v_low max v(rst_low) from=start to=edge_low
meas tran glitch_v_high max v(rst_high) from=start to=edge_high
meas tran low_to_2v55_low max v(rst_low) from=start to=supply
meas tran low_to_2v55_high max v(rst_high) from=start to=supply

* the worse copy: the higher rst_n while held, the lower supply at release
let glitch_v = max(glitch_v_low, glitch_v_high)
let low_to_2v55 = max(low_to_2v55_low, low_to_2v55_high)
let release_v = min(release_v_low, release_v_high)

* the threshold cells' resistor nodes over the run
let cell_low_v = min(vecmin(min(min(v(xlow.en), v(xlow.xn)), min(v(xlow.ep), v(xlow.xp)))),
+ vecmin(min(min(v(xhigh.en), v(xhigh.xn)), min(v(xhigh.ep), v(xhigh.xp)))))
let cell_high_v = max(vecmax(max(max(v(xlow.en), v(xlow.xn)), max(v(xlow.ep), v(xlow.xp)))),
+ vecmax(max(max(v(xhigh.en), v(xhigh.xn)), max(v(xhigh.ep), v(xhigh.xp)))))
print glitch_v release_v low_to_2v55 cell_low_v cell_high_v
.endc
.end
