* Errtank with its bench sources and loads

xvco vdd vss en band vtune ibias outp outn errtank

* SUPPLIES
* ramp = 1 brings VDD up from 0 V over 1 us.
.param ramp=0 late=0
VSUPPLY vdd 0 pwl(0 {(1 - ramp) * vdd} 1u {vdd})
VGROUND vss 0 0

* EN AND BAND THROUGH KIT BUFFERS
xbufen enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2
VBANDIN bandin 0 pwl(0 {band*vdd} 1 {band*vdd})
xbufband bandin vss vss vdd vdd band sky130_fd_sc_hd__buf_2

* LOOP FILTER SOURCE
* tune_r = 10k is the loop filter's source; the tuning bench drives the pin directly.
VTUNESRC tunesrc 0 pwl(0 {vtune} 1 {vtune}) ac 1
RTUNE tunesrc vtune {tune_r}
CTUNE vtune vss 20p

* BIAS CURRENT SINK
* late = 1 holds IBIAS off until the EN edge at 5 ns.
IBIAS ibias vss pwl(0 {(1 - late) * ibias} 5n {(1 - late) * ibias} 5.1n {ibias})
RBIAS ibias vss 1meg
CBIAS ibias vss 0.2p

* DIVIDER FLIP-FLOPS AND WIRE
* Each output clocks a dfxtp_1 wired as a toggle (D from Q through an inv_1), the first stage of a divider.
xflopp outp dp vss vss vdd vdd qp sky130_fd_sc_hd__dfxtp_1
xinvp qp vss vss vdd vdd dp sky130_fd_sc_hd__inv_1
xflopn outn dn vss vss vdd vdd qn sky130_fd_sc_hd__dfxtp_1
xinvn qn vss vss vdd vdd dn sky130_fd_sc_hd__inv_1
CWIREP outp vss 10f
CWIREN outn vss 10f

* START-UP KICK
* Tank thermal noise: 6 pA/rtHz for 470 Ohm over the 50 GHz bandwidth of 10 ps samples. Each sample
* is a breakpoint: the benches step at most 4 ps, since at 5 ps the steps fall to 2 ps on average.
IKICK xvco.tp xvco.tn dc 0 trrandom(2 10p 0 1.3u 0)
