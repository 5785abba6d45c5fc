* ramp_10us: vdd from 0 V to 3.3 V in 10 us, then held 200 us

.param rise=10u hold=200u

* The supply's point at vdd = 1.0 V is a breakpoint, so a time point falls where low_to_2v55's window opens, which at
* ss_m40 and fs_m40 lies on rst_n's fall. The figure reads the first point in the window.
vsup vdd 0 pwl(0 0 {rise/vdd} 1.0 {rise} {vdd} {rise+hold} {vdd})

* largest load on rst_n, to vss on one copy and to vdd on the other
xlow vdd 0 rst_low por
cl rst_low 0 2p
xhigh vdd 0 rst_high por
ch rst_high vdd 2p

* rst_n less half of vdd
blow half_low 0 v=v(rst_low)-v(vdd)/2
bhigh half_high 0 v=v(rst_high)-v(vdd)/2

* breakpoints every 50 ns while vdd passes 2.55 V to 3.05 V
* A release there is read to 5 mV even where nothing in the block shortens the step, as with stand-in cells.
.param spacing=50n bottom=2.55 top=3.05
vtick tick 0 pulse(0 1 {bottom*rise/vdd} {spacing} {spacing} {spacing} {3*spacing} {(top-bottom)*rise/vdd/(3*spacing)})
rtick tick 0 1

* The tighter reltol and trtol shorten the step where rst_n moves. With the defaults on the ramp, low_to_2v55 read
* 0.051 V at fs_m40, against 0.116 V with these and 0.115 V with a reltol ten times tighter.
* The operating point at vdd = 0 V goes straight to gmin stepping, since a Newton step from the devices' initial
* junction voltages can overflow a poly resistor's model there, which ngspice logs as an error.
.option reltol=1e-4 trtol=1 noopiter
.tran 10n {rise+hold} 0 10u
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
