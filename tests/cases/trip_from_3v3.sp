* trip from 3.3 V: the trip bench as it was before the benches started from 0 V, kept as a case of the rail check
* ngspice solves its operating point with vdd already at 3.3 V, where it can land in a solution of the poly resistor's
* model
* a slope this slow keeps the slow node's delay out of the hysteresis, and a run at half the slope shows it

.param vdd=3.3 sweep=50m low=2.0 settle=2m
vsup vdd 0 pwl(0 {vdd} {settle} {vdd} {settle+sweep} {low} {settle+sweep+1m} {low} {settle+2*sweep+1m} {vdd} {2*settle+2*sweep+1m} {vdd})

* both loads on one copy, so that each mismatch sample measures one block
xdut vdd 0 rst por
cl rst 0 2p
ch rst vdd 2p

* rst_n less half of vdd
bhalf half 0 v=v(rst)-v(vdd)/2

* Gear integration, because with the trapezoidal rule and 50 us steps ngspice once stepped into a solution of the
* poly resistor's model far outside the rails at a falling trip, and the block never released.
.option method=gear
.tran 10u {2*settle+2*sweep+1m} 0 50u
.control
run
meas tran fall_v find v(vdd) when v(half)=0 fall=1
meas tran rise_v find v(vdd) when v(half)=0 rise=1
let hyst_mv = 1000*(rise_v - fall_v)
print fall_v rise_v hyst_mv
.endc
.end
