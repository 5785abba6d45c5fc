* dips: vdd up to 3.3 V in 10 us and released, down in 1 us to a low level, held there, then back to 3.3 V at a ramp's rate

.param rise=10u settle=90u edge=1u low=0.8 dwell=200u ramp=10u hold=200u
.param fall={rise+settle} bottom={fall+edge} back={bottom+dwell} top={back+(vdd-low)*ramp/vdd}
.param passage={back+(1.0-low)*ramp/vdd}
.csparam fall={rise+settle}
.csparam passage={back+(1.0-low)*ramp/vdd}

* The return's point at vdd = 1.0 V is a breakpoint, so that a time point falls where the rows' window opens.
vsup vdd 0 pwl(0 0 {rise} {vdd} {fall} {vdd} {bottom} {low} {back} {low} {passage} 1.0 {top} {vdd} {top+hold} {vdd})

* rst_n with no load, with the largest load to vss and with it to vdd
xfree vdd 0 rst_free por
xlow vdd 0 rst_low por
cl rst_low 0 2p
xhigh vdd 0 rst_high por
ch rst_high vdd 2p

* rst_n less half of vdd
bfree half_free 0 v=v(rst_free)-v(vdd)/2
blow half_low 0 v=v(rst_low)-v(vdd)/2
bhigh half_high 0 v=v(rst_high)-v(vdd)/2

* breakpoints while the return passes 2.55 V to 3.05 V, every four hundredth of the ramp's time
.param spacing={ramp/400} first={back+(2.55-low)*ramp/vdd} last={back+(3.05-low)*ramp/vdd}
vtick tick 0 pulse(0 1 {first} {spacing} {spacing} {spacing} {3*spacing} {(last-first)/(3*spacing)})
rtick tick 0 1

* The fall and the first microseconds at the low level are taken in steps of at most 25 ns, where the nodes that
* the supply couples move.
vfine fine 0 pulse(0 1 {fall} 25n 25n 25n 75n {(edge+2u)/75n})
rfine fine 0 1

* The operating point at vdd = 0 V goes straight to gmin stepping, as in the ramp benches.
.option method=gear reltol=1e-4 trtol=1 noopiter
.tran 10n {top+hold} 0 10u
.control
run

* the block released before the fall
meas tran up_free find v(rst_free) at=$&fall
meas tran up_low find v(rst_low) at=$&fall
meas tran up_high find v(rst_high) at=$&fall
let up_ratio = min(up_free, min(up_low, up_high)) / 3.3

* Each copy is read from the return's passage through vdd = 1.0 V. A copy whose rst_n is at or above half of vdd
* there is released at 1.0 V, and its glitch is rst_n there.
foreach copy free low high
  meas tran at_$copy find v(half_$copy) at=$&passage
  if at_$copy >= 0
    meas tran release_v_$copy find v(vdd) at=$&passage
    meas tran glitch_v_$copy find v(rst_$copy) at=$&passage
  else
    meas tran release_$copy when v(half_$copy)=0 rise=1 td=$&passage
    meas tran release_v_$copy find v(vdd) at=release_$copy
    meas tran edge_$copy when v(rst_$copy)=0.15 rise=last
    if edge_$copy < $&passage
      let edge_$copy = release_$copy
    end
    meas tran glitch_v_$copy max v(rst_$copy) from=$&passage to=edge_$copy
  end
end

* the worst copy: the higher rst_n while held, the lower supply at release
let glitch_v = max(glitch_v_free, max(glitch_v_low, glitch_v_high))
let release_v = min(release_v_free, min(release_v_low, release_v_high))
print up_ratio glitch_v_free glitch_v_low glitch_v_high release_v_free release_v_low release_v_high glitch_v release_v
.endc
.end
