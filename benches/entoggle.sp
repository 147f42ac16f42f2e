Errtank enable toggled while oscillating

.include ../spice/errtank.spice
.include fixture.spice
.param band=0 vtune=1.6 ibias=100u tune_r=10k

* EN rises at 5 ns, falls for 30 ns at 60 ns and for 120 ns at 390 ns. Each return is read 280 to
* 300 ns after it, once the 200 ns bypass hold has ended and the tail has settled.
VENIN enin 0 pwl(0 0 5n 0 5.1n {vdd} 60n {vdd} 60.1n 0 90n 0 90.1n {vdd}
+ 390n {vdd} 390.1n 0 510n 0 510.1n {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(xvco.tp) v(xvco.tn) en vdd xvco.xtail.tg @m.xvco.xtail.xms.msky130_fd_pr__pfet_01v8[id]
+ xvco.xbufp.gate xvco.xbufp.head xvco.xbufp.middle xvco.xbufp.first_foot
+ xvco.xbufn.gate xvco.xbufn.head xvco.xbufn.middle xvco.xbufn.first_foot
+ vtune xvco.xvar.ga1 xvco.xvar.gc1 xvco.xvar.ga2 xvco.xvar.gc2
tran 4p 810n 0 4p
let vd = v(xvco.tp) - v(xvco.tn)
let tg = v(xvco.xtail.tg)
let icore = @m.xvco.xtail.xms.msky130_fd_pr__pfet_01v8[id]
let gatep = v(xvco.xbufp.gate)
let headp = v(xvco.xbufp.head)
let middlep = v(xvco.xbufp.middle)
let footp = v(xvco.xbufp.first_foot)
let gaten = v(xvco.xbufn.gate)
let headn = v(xvco.xbufn.head)
let middlen = v(xvco.xbufn.middle)
let footn = v(xvco.xbufn.first_foot)
let ga1 = v(xvco.xvar.ga1)
let gc1 = v(xvco.xvar.gc1)
let ga2 = v(xvco.xvar.ga2)
let gc2 = v(xvco.xvar.gc2)
wrdata entoggle.txt vd en vdd tg icore gatep headp middlep footp gaten headn middlen footn vtune ga1 gc1 ga2 gc2
.endc
.end
