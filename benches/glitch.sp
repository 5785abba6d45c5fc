* glitch: vdd from 0 V up to 3.3 V and settled, then to 2.0 V with 10 ns edges, 300 ns low, then 3.3 V for 150 us
* rst_min_ratio is taken from the start of the dip until 100 us after vdd is back at 3.3 V, since a false reset
* can come after the dip

.param rise=100u settle=200u low=2.0 edge=10n dip=300n after=150u watch=100u
.param start={rise+settle}
vsup vdd 0 pwl(0 0 {rise} {vdd} {start} {vdd} {start+edge} {low} {start+edge+dip} {low} {start+2*edge+dip} {vdd}
+ {start+2*edge+dip+after} {vdd})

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

* the threshold cells' resistor nodes over the run
let cell_low_v = min(vecmin(min(min(v(xlow.en), v(xlow.xn)), min(v(xlow.ep), v(xlow.xp)))),
+ vecmin(min(min(v(xhigh.en), v(xhigh.xn)), min(v(xhigh.ep), v(xhigh.xp)))))
let cell_high_v = max(vecmax(max(max(v(xlow.en), v(xlow.xn)), max(v(xlow.ep), v(xlow.xp)))),
+ vecmax(max(max(v(xhigh.en), v(xhigh.xn)), max(v(xhigh.ep), v(xhigh.xp)))))
print rst_min_ratio cell_low_v cell_high_v
.endc
.end
