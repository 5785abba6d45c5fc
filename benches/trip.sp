* trip: vdd from 0 V up to 3.3 V and settled, then down to 2.0 V and back, 50 ms each way
* a slope this slow keeps the slow node's delay out of the hysteresis, and a run at half the slope shows it

.param rise=100u settle=2m sweep=50m low=2.0
.csparam begin={rise+settle}
vsup vdd 0 pwl(0 0 {rise} {vdd} {rise+settle} {vdd} {rise+settle+sweep} {low} {rise+settle+sweep+1m} {low}
+ {rise+settle+2*sweep+1m} {vdd} {rise+2*settle+2*sweep+1m} {vdd})

* both loads on one copy, so that each mismatch sample measures one block
xdut vdd 0 rst por
cl rst 0 2p
ch rst vdd 2p

* rst_n less half of vdd
bhalf half 0 v=v(rst)-v(vdd)/2

* Gear integration, because with the trapezoidal rule and 50 us steps ngspice once stepped into a solution of the
* poly resistor's model far outside the rails at a falling trip, and the block never released. The tighter reltol
* and trtol shorten the step where the loop regenerates at a trip: at the defaults the trips moved by up to 2.8 mV
* with the step history, and a seed-4242 sample at ss_m40 stepped into the spurious solution near its falling trip.
.option method=gear reltol=1e-4 trtol=1
.tran 10u {rise+2*settle+2*sweep+1m} 0 50u
.control
run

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
