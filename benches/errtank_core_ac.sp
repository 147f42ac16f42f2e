Errtank core differential admittance at 2.44 GHz

* SUPPLIES
VSUPPLY vdd 0 {vdd}
VGROUND vss 0 0

* CORE CURRENT
* The resistor gives TOP a finite source impedance, as the tail transistor does.
ICORE vdd top dc 2.3m
RCORE vdd top 100k

* GATE BIAS
* The tail's replica of the core's common mode and pfet threshold, fed by its 80 uA, sets VB.
IREPLICA vdd x dc 80u
XMXN x x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMRP vb vb x x sky130_fd_pr__pfet_01v8 L=0.15 W=480 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5
XMSK vb x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

XDUT vdd top tp tn vb vss errtank_core

* DIFFERENTIAL DRIVE THROUGH DC BLOCKING
VDRIVEP drivep 0 dc 0 ac 0.5
VDRIVEN driven 0 dc 0 ac 0.5 180
CBLOCKP drivep tp 1u
CBLOCKN driven tn 1u

.control
set num_threads=1
save v(tp) v(tn) v(top) i(vdrivep) i(vdriven)
ac lin 1 2.44e9 2.44e9
let ydiff = (i(vdriven) - i(vdrivep)) / 2 / (v(tp) - v(tn))
let neg_conductance_ms = -real(ydiff) * 1e3
print neg_conductance_ms
.endc

.end
