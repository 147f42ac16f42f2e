Errtank band change while oscillating

.include ../spice/errtank.spice
.include fixture.spice
.param band=1 vtune=0.9 ibias=100u tune_r=10k
.csparam supply={vdd}
VENIN enin 0 {vdd}

* BAND falls at 40 ns and rises again at 160 ns; the bank's own BAND buffer gives real edges. The
* off switch nodes settle within about 100 ns of the fall and 50 ns of the rise.
.control
set wr_singlescale
set wr_vecnames
save v(xvco.tp) v(xvco.tn) xvco.xbank.sw1 xvco.xbank.sw2 band
let high = supply
alter @vbandin[pwl] = [ 0 $&high 40n $&high 40.2n 0 160n 0 160.2n $&high 220n $&high ]
tran 4p 220n 0 4p
let vd = v(xvco.tp) - v(xvco.tn)
let sw1 = v(xvco.xbank.sw1)
let sw2 = v(xvco.xbank.sw2)
wrdata bandswitch.txt vd sw1 sw2 band
.endc
.end
