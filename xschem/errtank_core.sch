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
less than 1/50 of its own loss} 700 180 0 0 0.25 0.25 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p2 lab=TOP}
C {iopin.sym} -380 -260 0 0 {name=p3 lab=TP}
C {iopin.sym} -380 -220 0 0 {name=p4 lab=TN}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=VSS}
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
T {PFET GATE BIAS} 0 500 0 0 0.4 0.4 {}
T {A short-channel pfet like the pair, in weak inversion, sits about
one threshold under the tank common mode. VB keeps the pfets saturated
at ss_hot, where |Vtp| falls below the nfet's Vgs, and stays near VSS
at ss_cold, where TOP has few volts to spare} 0 540 0 0 0.25 0.25 {}
T {common-mode sense, 2 x 40 kOhm:
loads the tank under 1/100 of its loss} 0 880 0 0 0.25 0.25 {}
T {40/0.15 um: same threshold as the pair,
wide for a low current density} 300 620 0 0 0.25 0.25 {}
T {60 kOhm sink: about 4 uA at ss_hot, deep weak
inversion, and VB follows the common mode
within 100 ns once the tank swings} 560 880 0 0 0.25 0.25 {}
T {0.8 pF holds VB quiet} 800 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 40 800 0 0 {name=RCM1 W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 770 0 0 {name=l27 lab=TP}
C {lab_pin.sym} 40 830 0 0 {name=l28 lab=CM}
C {lab_pin.sym} 20 800 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 800 0 0 {name=RCM2 W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 770 0 0 {name=l30 lab=TN}
C {lab_pin.sym} 160 830 0 0 {name=l31 lab=CM}
C {lab_pin.sym} 140 800 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 700 0 0 {name=MR L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 670 0 0 {name=l33 lab=CM}
C {lab_pin.sym} 360 700 0 0 {name=l34 lab=CM}
C {lab_pin.sym} 320 700 0 0 {name=l35 lab=VB}
C {lab_pin.sym} 360 730 0 0 {name=l36 lab=VB}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RS W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l37 lab=VB}
C {lab_pin.sym} 600 830 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 800 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 770 0 0 {name=l40 lab=VB}
C {lab_pin.sym} 840 830 0 0 {name=l41 lab=VSS}
