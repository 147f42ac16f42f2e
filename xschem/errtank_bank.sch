v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -400 0 0 0.4 0.4 {}
T {FIXED TANK CAPACITANCE} 0 -400 0 0 0.4 0.4 {}
T {13.4x13.4 um MIM a side (0.37 pF),
always in: centres both bands near 2.44 GHz} 0 -360 0 0 0.25 0.25 {}
T {SWITCHED BAND CAPACITANCE} 400 -400 0 0 0.4 0.4 {}
T {10.45x10.45 um MIM a side: a step of
about 4.6% of f at tt} 400 -360 0 0 0.25 0.25 {}
T {105 um differential switch: Ron about 9 Ohm,
switched-in Q above 40 at ss_hot} 400 -320 0 0 0.25 0.25 {}
T {SWITCH NODE BIAS} 400 160 0 0 0.4 0.4 {}
T {equal 47 kOhm pairs: VDD/2 when off, so the nodes
stay inside the rails on the tank swing, 0 V when on} 400 200 0 0 0.25 0.25 {}
T {BAND LOGIC} 1000 -400 0 0 0.4 0.4 {}
T {BANDG = NAND(BANDB, delayed BANDB): the switch opens
about 25 ns after BANDB rises, once the bias resistors
have lifted the switch nodes towards VDD/2, so the tank
swing cannot pull them below VSS; it closes at once} 1000 -360 0 0 0.25 0.25 {}
T {200 kOhm and 0.2 pF} 1400 160 0 0 0.25 0.25 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p2 lab=BAND}
C {iopin.sym} -380 -260 0 0 {name=p3 lab=TP}
C {iopin.sym} -380 -220 0 0 {name=p4 lab=TN}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -200 0 0 {name=CF1 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -230 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 40 -170 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -200 0 0 {name=CF2 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -230 0 0 {name=l3 lab=TN}
C {lab_pin.sym} 160 -170 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -200 0 0 {name=CS1 model=cap_mim_m3_1 W=10.45 L=10.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -230 0 0 {name=l5 lab=TP}
C {lab_pin.sym} 440 -170 0 0 {name=l6 lab=SW1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -200 0 0 {name=CS2 model=cap_mim_m3_1 W=10.45 L=10.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -230 0 0 {name=l7 lab=TN}
C {lab_pin.sym} 760 -170 0 0 {name=l8 lab=SW2}
C {sky130_fd_pr/nfet_01v8.sym} 580 -50 0 0 {name=MSW L=0.15 W=105.3 nf=18 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -80 0 0 {name=l9 lab=SW1}
C {lab_pin.sym} 560 -50 0 0 {name=l10 lab=BANDG}
C {lab_pin.sym} 600 -20 0 0 {name=l11 lab=SW2}
C {lab_pin.sym} 600 -50 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 300 0 0 {name=RH1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 270 0 0 {name=l13 lab=BANDB}
C {lab_pin.sym} 440 330 0 0 {name=l14 lab=SW1}
C {lab_pin.sym} 420 300 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 300 0 0 {name=RL1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 270 0 0 {name=l16 lab=SW1}
C {lab_pin.sym} 560 330 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 540 300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 680 300 0 0 {name=RH2 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 270 0 0 {name=l19 lab=BANDB}
C {lab_pin.sym} 680 330 0 0 {name=l20 lab=SW2}
C {lab_pin.sym} 660 300 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RL2 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l22 lab=SW2}
C {lab_pin.sym} 800 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1060 -200 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l27 lab=BAND}
C {lab_pin.sym} 1060 -170 0 0 {name=l28 lab=BANDB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l29 lab=BANDB}
C {lab_pin.sym} 1020 0 0 0 {name=l30 lab=BAND}
C {lab_pin.sym} 1060 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1260 -200 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l35 lab=BANDB}
C {lab_pin.sym} 1260 -170 0 0 {name=l36 lab=BANDG}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MI2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 -30 0 0 {name=l37 lab=BANDG}
C {lab_pin.sym} 1220 0 0 0 {name=l38 lab=BANDB}
C {lab_pin.sym} 1260 30 0 0 {name=l39 lab=NX}
C {lab_pin.sym} 1260 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -200 0 0 {name=MI3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1460 -200 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1420 -200 0 0 {name=l43 lab=BD}
C {lab_pin.sym} 1460 -170 0 0 {name=l44 lab=BANDG}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MI3N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -30 0 0 {name=l45 lab=NX}
C {lab_pin.sym} 1420 0 0 0 {name=l46 lab=BD}
C {lab_pin.sym} 1460 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 260 0 0 {name=RD W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 230 0 0 {name=l49 lab=BD}
C {lab_pin.sym} 1440 290 0 0 {name=l50 lab=BANDB}
C {lab_pin.sym} 1420 260 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 260 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l52 lab=BD}
C {lab_pin.sym} 1600 290 0 0 {name=l53 lab=VSS}
