v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -400 0 0 0.4 0.4 {}
T {BIAS DIODE AND NOISE FILTER} 0 -400 0 0 0.4 0.4 {}
T {one unit, 80/1 um: long L so the 20:1 mirror
holds within 5% with 0.3 V on the tail at ss_cold} 0 -360 0 0 0.25 0.25 {}
T {1250 squares of high-po (about 410 kOhm) and 20 pF:
pole near 20 kHz, so the resistor's own noise
stays below the tail's at 1 MHz} 0 160 0 0 0.25 0.25 {}
T {bypass gate, 10 um: shorts the resistor while EN = 0
and for about 200 ns after EN rises, so the filter
is charged before EN and the tail's gate charge,
dumped on the filter when the EN switch closes,
is returned through the diode before the bypass opens} 0 330 0 0 0.25 0.25 {}
T {TAIL AND EN SWITCH} 500 -400 0 0 0.4 0.4 {}
T {24 units of 80/1 um, 2.4 mA from 100 uA} 500 -360 0 0 0.25 0.25 {}
T {300 um switch: under 50 mV at 2 mA, ss_cold.
In series so EN leaves the filter node alone} 500 -330 0 0 0.25 0.25 {}
T {1.8 pF on TOP for the 2f0 ripple} 800 160 0 0 0.25 0.25 {}
T {EN INVERTER} 1000 -400 0 0 0.4 0.4 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p2 lab=IBIAS}
C {iopin.sym} -380 -260 0 0 {name=p3 lab=EN}
C {iopin.sym} -380 -220 0 0 {name=p4 lab=TOP}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=VB}
C {iopin.sym} -380 -140 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -200 0 0 {name=MD L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 60 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 60 -200 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 60 -170 0 0 {name=l4 lab=IBIAS}
C {sky130_fd_pr/res_high_po.sym} 40 100 0 0 {name=RF W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 70 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 40 130 0 0 {name=l6 lab=TG}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 100 0 0 {name=CF model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l8 lab=TG}
C {lab_pin.sym} 240 130 0 0 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 280 0 0 {name=MBN L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 60 250 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 20 280 0 0 {name=l11 lab=HOLD}
C {lab_pin.sym} 60 310 0 0 {name=l12 lab=TG}
C {lab_pin.sym} 60 280 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 280 0 0 {name=MBP L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 250 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 220 280 0 0 {name=l15 lab=HOLDB}
C {lab_pin.sym} 260 310 0 0 {name=l16 lab=TG}
C {lab_pin.sym} 260 280 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=MT L=1 W=80 nf=8 mult=24 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 560 -230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 560 -200 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 520 -200 0 0 {name=l20 lab=TG}
C {lab_pin.sym} 560 -170 0 0 {name=l21 lab=TD}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MS L=0.15 W=300 nf=30 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 560 -30 0 0 {name=l22 lab=TD}
C {lab_pin.sym} 560 0 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 560 30 0 0 {name=l25 lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 100 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l26 lab=TOP}
C {lab_pin.sym} 840 130 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -230 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1060 -200 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1060 -170 0 0 {name=l31 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 1020 0 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 1060 30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l35 lab=VSS}
T {BYPASS HOLD} 1000 160 0 0 0.4 0.4 {}
T {300 kOhm and 1 pF: HOLD falls about 200 ns after EN,
three time constants of the filter node on the diode.
MED empties END within a few ns of EN falling, so the
hold re-arms however short the EN-low time} 1000 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1040 320 0 0 {name=RD W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 290 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 1040 350 0 0 {name=l37 lab=END}
C {lab_pin.sym} 1020 320 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 320 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=l39 lab=END}
C {lab_pin.sym} 1160 350 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 300 0 0 {name=MHP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1360 300 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1320 300 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 1360 330 0 0 {name=l44 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 300 0 0 {name=MHP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 270 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1560 300 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1520 300 0 0 {name=l47 lab=END}
C {lab_pin.sym} 1560 330 0 0 {name=l48 lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 440 0 0 {name=MHN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 410 0 0 {name=l49 lab=HOLD}
C {lab_pin.sym} 1320 440 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1360 470 0 0 {name=l51 lab=NANDX}
C {lab_pin.sym} 1360 440 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 560 0 0 {name=MHN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 530 0 0 {name=l53 lab=NANDX}
C {lab_pin.sym} 1320 560 0 0 {name=l54 lab=END}
C {lab_pin.sym} 1360 590 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1360 560 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 300 0 0 {name=MHP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 270 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1760 300 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1720 300 0 0 {name=l59 lab=HOLD}
C {lab_pin.sym} 1760 330 0 0 {name=l60 lab=HOLDB}
C {sky130_fd_pr/nfet_01v8.sym} 1740 440 0 0 {name=MHN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 410 0 0 {name=l61 lab=HOLDB}
C {lab_pin.sym} 1720 440 0 0 {name=l62 lab=HOLD}
C {lab_pin.sym} 1760 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1760 440 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 500 0 0 {name=MED L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 470 0 0 {name=l90 lab=END}
C {lab_pin.sym} 1120 500 0 0 {name=l91 lab=ENB}
C {lab_pin.sym} 1160 530 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1160 500 0 0 {name=l93 lab=VSS}
T {PFET GATE BIAS} 2000 -400 0 0 0.4 0.4 {}
T {A copy of the core's common mode (MXN, an nfet of the pair's length at
about 1 uA/um) and one short pfet threshold under it (MRP, like the pair,
in deep weak inversion) give VR, where the core's pfet gates must sit: high
enough at ss_hot for the pairs to stay saturated, near VSS at the cold
corners. It reads no tank node, so its level is the same at the operating
point and under oscillation. MSK mirrors MXN as MRP's sink; near VSS it is
in triode and holds VR at a few kOhm, so that VR can take back the charge
that the gates dump on VB at enable within the hold} 2000 -360 0 0 0.25 0.25 {}
T {64/1 um: 80 uA from the filtered tail gate} 2000 -200 0 0 0.25 0.25 {}
T {VB FILTER} 2000 200 0 0 0.4 0.4 {}
T {700 um of high-po (about 700 kOhm) and 20 pF: pole near 11 kHz, so at
1 MHz VB carries under 2 nV/rtHz and the gates' bias noise is that of
the core's own gate resistors. The HOLD switch shorts the resistor while
EN = 0 and for about 200 ns after EN rises, so the filter follows VR at
enable and takes the gates' common-mode step at start-up} 2000 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -120 0 0 {name=MVX L=1 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2060 -150 0 0 {name=lMVXd lab=VDD}
C {lab_pin.sym} 2020 -120 0 0 {name=lMVXg lab=TG}
C {lab_pin.sym} 2060 -90 0 0 {name=lMVXs lab=X}
C {lab_pin.sym} 2060 -120 0 0 {name=lMVXb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2040 60 0 0 {name=MXN L=0.15 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2060 30 0 0 {name=lMXNd lab=X}
C {lab_pin.sym} 2020 60 0 0 {name=lMXNg lab=X}
C {lab_pin.sym} 2060 90 0 0 {name=lMXNs lab=VSS}
C {lab_pin.sym} 2060 60 0 0 {name=lMXNb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -20 0 0 {name=MRP L=0.15 W=480 nf=48 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 -50 0 0 {name=lMRPd lab=X}
C {lab_pin.sym} 2220 -20 0 0 {name=lMRPg lab=VR}
C {lab_pin.sym} 2260 10 0 0 {name=lMRPs lab=VR}
C {lab_pin.sym} 2260 -20 0 0 {name=lMRPb lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 60 0 0 {name=MSK L=0.15 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2460 30 0 0 {name=lMSKd lab=VR}
C {lab_pin.sym} 2420 60 0 0 {name=lMSKg lab=X}
C {lab_pin.sym} 2460 90 0 0 {name=lMSKs lab=VSS}
C {lab_pin.sym} 2460 60 0 0 {name=lMSKb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2040 420 0 0 {name=RVB W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 390 0 0 {name=lRVBa lab=VR}
C {lab_pin.sym} 2040 450 0 0 {name=lRVBb lab=VB}
C {lab_pin.sym} 2020 420 0 0 {name=lRVBs lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 420 0 0 {name=CVB model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X m=11}
C {lab_pin.sym} 2240 390 0 0 {name=lCVBa lab=VB}
C {lab_pin.sym} 2240 450 0 0 {name=lCVBb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 420 0 0 {name=MBV L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2460 390 0 0 {name=lMBVd lab=VR}
C {lab_pin.sym} 2420 420 0 0 {name=lMBVg lab=HOLD}
C {lab_pin.sym} 2460 450 0 0 {name=lMBVs lab=VB}
C {lab_pin.sym} 2460 420 0 0 {name=lMBVb lab=VSS}
