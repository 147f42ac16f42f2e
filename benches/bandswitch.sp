Errtank band change while oscillating

.include ../spice/errtank.spice
.include fixture.spice
.param band=1 vtune=0.9 ibias=100u tune_r=10k
.csparam supply={vdd}
VENIN enin 0 {vdd}

* BAND falls at 150 ns and rises again at 300 ns; the bank's own BAND buffer gives real edges.
.control
set wr_singlescale
set wr_vecnames
save v(xvco.tp) v(xvco.tn) xvco.xbank.sw1 xvco.xbank.sw2 band
let high = supply
alter @vbandin[pwl] = [ 0 $&high 150n $&high 150.2n 0 300n 0 300.2n $&high 450n $&high ]
tran 5p 450n 0 5p
let vd = v(xvco.tp) - v(xvco.tn)
let sw1 = v(xvco.xbank.sw1)
let sw2 = v(xvco.xbank.sw2)
wrdata bandswitch.txt vd sw1 sw2 band
.endc
.end
