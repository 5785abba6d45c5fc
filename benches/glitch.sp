* glitch: vdd from 3.3 V to 2.0 V with 10 ns edges, 300 ns low, then 3.3 V for 150 us
* rst_min_ratio is taken from the start of the dip until 100 us after vdd is back at 3.3 V, since a false reset
* can come after the dip

.param vdd=3.3 low=2.0 edge=10n dip=300n start=20u after=150u watch=100u
vsup vdd 0 pwl(0 {vdd} {start} {vdd} {start+edge} {low} {start+edge+dip} {low} {start+2*edge+dip} {vdd} {start+2*edge+dip+after} {vdd})

* largest load on rst_n, to vss on one copy and to vdd on the other
xlow vdd 0 rst_low por
cl rst_low 0 2p
xhigh vdd 0 rst_high por
ch rst_high vdd 2p

* rst_n / vdd inside the window, 1 outside it
blow ratio_low 0 v=(time >= {start} && time <= {start+2*edge+dip+watch}) ? v(rst_low)/v(vdd) : 1
bhigh ratio_high 0 v=(time >= {start} && time <= {start+2*edge+dip+watch}) ? v(rst_high)/v(vdd) : 1

.tran 20n {start+2*edge+dip+after} 0 200n
.control
run
meas tran ratio_min_low min v(ratio_low)
meas tran ratio_min_high min v(ratio_high)
let rst_min_ratio = min(ratio_min_low, ratio_min_high)
print rst_min_ratio
.endc
.end
