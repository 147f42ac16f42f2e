Errtank outputs each clocking a toggle flip-flop

.include ../spice/errtank.spice
.param band=0 vtune=0.9 ibias=100u

xvco vdd vss en band vtune ibias outp outn errtank

* SUPPLIES, EN, BAND, VTUNE AND BIAS AS IN THE FIXTURE
VSUPPLY vdd 0 {vdd}
VGROUND vss 0 0
VENIN enin 0 {vdd}
xbufen enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2
VBANDIN bandin 0 {band*vdd}
xbufband bandin vss vss vdd vdd band sky130_fd_sc_hd__buf_2
VTUNESRC tunesrc 0 {vtune}
RTUNE tunesrc vtune 10k
CTUNE vtune vss 20p
IBIAS ibias vss {ibias}
RBIAS ibias vss 1meg
CBIAS ibias vss 0.2p

* TOGGLE FLIP-FLOPS
xflopp outp dp vss vss vdd vdd qp sky130_fd_sc_hd__dfxtp_1
xinvp qp vss vss vdd vdd dp sky130_fd_sc_hd__inv_1
xflopn outn dn vss vss vdd vdd qn sky130_fd_sc_hd__dfxtp_1
xinvn qn vss vss vdd vdd dn sky130_fd_sc_hd__inv_1
CWIREP outp vss 10f
CWIREN outn vss 10f

IKICK xvco.tp xvco.tn dc 0 trrandom(2 10p 0 1.3u 0)

.control
set wr_singlescale
set wr_vecnames
save outp outn qp qn vdd
tran 5p 90n 0 5p
wrdata divider.txt outp outn qp qn vdd
.endc
.end
