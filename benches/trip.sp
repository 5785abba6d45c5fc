* trip: vdd from 3.3 V down to 2.0 V and back, 50 ms each way
* a slope this slow keeps the slow node's delay out of the hysteresis, and a run at half the slope shows it

.param vdd=3.3 sweep=50m low=2.0 settle=2m
vsup vdd 0 pwl(0 {vdd} {settle} {vdd} {settle+sweep} {low} {settle+sweep+1m} {low} {settle+2*sweep+1m} {vdd} {2*settle+2*sweep+1m} {vdd})

* largest load on rst_n, to vss on one copy and to vdd on the other
xlow vdd 0 rst_low por
cl rst_low 0 2p
xhigh vdd 0 rst_high por
ch rst_high vdd 2p

* rst_n less half of vdd
blow half_low 0 v=v(rst_low)-v(vdd)/2
bhigh half_high 0 v=v(rst_high)-v(vdd)/2

.tran 10u {2*settle+2*sweep+1m} 0 50u
.control
run
meas tran fall_low find v(vdd) when v(half_low)=0 fall=1
meas tran rise_low find v(vdd) when v(half_low)=0 rise=1
meas tran fall_high find v(vdd) when v(half_high)=0 fall=1
meas tran rise_high find v(vdd) when v(half_high)=0 rise=1
let hyst_low = 1000*(rise_low - fall_low)
let hyst_high = 1000*(rise_high - fall_high)

* the worse copy is the one farther from the middle of the window, 2.70 V and 100 mV
let pick = abs(fall_low - 2.7) gt abs(fall_high - 2.7)
let fall_v = pick * fall_low + (1 - pick) * fall_high
let pick = abs(rise_low - 2.8) gt abs(rise_high - 2.8)
let rise_v = pick * rise_low + (1 - pick) * rise_high
let pick = abs(hyst_low - 100) gt abs(hyst_high - 100)
let hyst_mv = pick * hyst_low + (1 - pick) * hyst_high
print fall_v rise_v hyst_mv fall_low fall_high hyst_low hyst_high
.endc
.end
