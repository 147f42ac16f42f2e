Errtank start-up from the EN edge

.include ../spice/errtank.spice
.include fixture.spice
.param band=0 vtune=0.9 ibias=100u tune_r=10k
.param tstop=300n tmax=4p
.csparam tstop={tstop}
.csparam tmax={tmax}

* EN rises at 5 ns, or is high from the start when VDD ramps
VENIN enin 0 pwl(0 {ramp * vdd} 5n {ramp * vdd} 5.1n {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(xvco.tp) v(xvco.tn) outp outn en vdd xvco.xtail.tg @m.xvco.xtail.xms.msky130_fd_pr__pfet_01v8[id]
+ xvco.xbufp.gate xvco.xbufp.head xvco.xbufp.middle xvco.xbufp.first_foot
+ xvco.xbufn.gate xvco.xbufn.head xvco.xbufn.middle xvco.xbufn.first_foot
+ vtune xvco.xvar.ga1 xvco.xvar.gc1 xvco.xvar.ga2 xvco.xvar.gc2
+ xvco.xcore.gp1 xvco.xcore.gp2 xvco.xtail.vr
tran 4p $&tstop 0 $&tmax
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
let gp1 = v(xvco.xcore.gp1)
let gp2 = v(xvco.xcore.gp2)
let vr = v(xvco.xtail.vr)
wrdata startup.txt vd outp outn en vdd tg icore gatep headp middlep footp gaten headn middlen footn vtune ga1 gc1 ga2 gc2 gp1
+ gp2 vr
.endc
.end
