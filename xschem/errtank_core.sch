v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -400 0 0 0.4 0.4 {}
T {CROSS-COUPLED NFET PAIR} 0 -400 0 0 0.4 0.4 {}
T {120 um each: low overdrive keeps the pair
saturated at ff_hot, where the output
conductance doubles, so the swing holds} 0 -360 0 0 0.25 0.25 {}
T {AC-COUPLED PFET PAIR} 400 -400 0 0 0.4 0.4 {}
T {120 um each, wells on TOP. TOP settles at
VB plus Vsg of the pair, which leaves the tail
its headroom at ss_cold} 400 -360 0 0 0.25 0.25 {}
T {coupling MIM 18x18 um (0.66 pF),
about 3x the pfet's gate capacitance} 400 180 0 0 0.25 0.25 {}
T {gate bias 65 squares of high-po (21 kOhm)
from VB: corner about 10 MHz, loads the tank
less than 1/50 of its own loss. VB comes
filtered from errtank_tail} 700 180 0 0 0.25 0.25 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p2 lab=TOP}
C {iopin.sym} -380 -260 0 0 {name=p3 lab=TP}
C {iopin.sym} -380 -220 0 0 {name=p4 lab=TN}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=VB}
C {iopin.sym} -380 -140 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 0 {name=MN1 L=0.15 W=120 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 60 -30 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=TN}
C {lab_pin.sym} 60 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MN2 L=0.15 W=120 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=TN}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=TP}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=MP1 L=0.15 W=120 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -170 0 0 {name=l9 lab=TP}
C {lab_pin.sym} 420 -200 0 0 {name=l10 lab=GP1}
C {lab_pin.sym} 460 -230 0 0 {name=l11 lab=TOP}
C {lab_pin.sym} 460 -200 0 0 {name=l12 lab=TOP}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MP2 L=0.15 W=120 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -170 0 0 {name=l13 lab=TN}
C {lab_pin.sym} 620 -200 0 0 {name=l14 lab=GP2}
C {lab_pin.sym} 660 -230 0 0 {name=l15 lab=TOP}
C {lab_pin.sym} 660 -200 0 0 {name=l16 lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 100 0 0 {name=CC1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l17 lab=TN}
C {lab_pin.sym} 440 130 0 0 {name=l18 lab=GP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 100 0 0 {name=CC2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 70 0 0 {name=l19 lab=TP}
C {lab_pin.sym} 560 130 0 0 {name=l20 lab=GP2}
C {sky130_fd_pr/res_high_po.sym} 760 100 0 0 {name=RB1 W=0.69 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 70 0 0 {name=l21 lab=GP1}
C {lab_pin.sym} 760 130 0 0 {name=l22 lab=VB}
C {lab_pin.sym} 740 100 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 100 0 0 {name=RB2 W=0.69 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 70 0 0 {name=l24 lab=GP2}
C {lab_pin.sym} 880 130 0 0 {name=l25 lab=VB}
C {lab_pin.sym} 860 100 0 0 {name=l26 lab=VSS}
T {VB DECOUPLING} 0 500 0 0 0.4 0.4 {}
T {0.8 pF at the gate resistors' common end} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 620 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 590 0 0 {name=l40 lab=VB}
C {lab_pin.sym} 40 650 0 0 {name=l41 lab=VSS}
