* flag: vdd up to 3.3 V in 10 us and settled, then down to 0.5 V in 2 ms, with the low-supply reset's flag read on the way

.param rise=10u settle=90u fall=2m bottom=0.5 glitch=2.0
.param start={rise+settle}
.csparam start={rise+settle}
.csparam level={glitch}
.csparam glitch_time={rise+settle+(vdd-glitch)*fall/(vdd-bottom)}
vsup vdd 0 pwl(0 0 {rise} {vdd} {start} {vdd} {start+fall} {bottom})

xblock vdd 0 rst_n por

* the flag less half of vdd
bflag half 0 v=v(xblock.flag)-v(vdd)/2

* The operating point at vdd = 0 V goes straight to gmin stepping, as in the ramp benches.
.option method=gear reltol=1e-4 trtol=1 noopiter
.tran 10n {start+fall} 0 2u
.control
run

* vdd where the flag rises through half of it, and the flag over vdd at the glitch's low supply
meas tran rising when v(half)=0 rise=1 td=$&start
meas tran flag_v find v(vdd) at=rising
meas tran flag_glitch find v(xblock.flag) at=$&glitch_time
let flag_ratio = flag_glitch / $&level
print flag_v flag_ratio
.endc
.end
