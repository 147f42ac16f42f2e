Errtank steady oscillation at one band and tune voltage

.include ../spice/errtank.spice
.include fixture.spice
.param band=0 vtune=0.9 ibias=100u tune_r=10k
VENIN enin 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xvco.tp) v(xvco.tn) outp outn i(vsupply) @m.xvco.xtail.xms.msky130_fd_pr__pfet_01v8[id] xvco.top xvco.xtail.td xvco.xbank.sw1 xvco.xbank.sw2 vdd ibias vtune xvco.xvar.ga1 xvco.xvar.gc1 xvco.xvar.ga2 xvco.xvar.gc2 xvco.xcore.gp1 xvco.xcore.gp2 qp qn
tran 4p 60n 30n 4p
let vd = v(xvco.tp) - v(xvco.tn)
let idd = -i(vsupply)
let icore = @m.xvco.xtail.xms.msky130_fd_pr__pfet_01v8[id]
let top = v(xvco.top)
let td = v(xvco.xtail.td)
let sw1 = v(xvco.xbank.sw1)
let sw2 = v(xvco.xbank.sw2)
let tp = v(xvco.tp)
let tn = v(xvco.tn)
let ga1 = v(xvco.xvar.ga1)
let gc1 = v(xvco.xvar.gc1)
let ga2 = v(xvco.xvar.ga2)
let gc2 = v(xvco.xvar.gc2)
let gp1 = v(xvco.xcore.gp1)
let gp2 = v(xvco.xcore.gp2)
wrdata osc.txt vd outp outn idd icore top td sw1 sw2 vdd ibias vtune tp tn ga1 gc1 ga2 gc2 gp1 gp2 qp qn
.endc
.end
