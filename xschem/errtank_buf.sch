v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -400 0 0 0.4 0.4 {}
T {INPUT COUPLING} -160 -400 0 0 0.4 0.4 {}
T {MIM 12 x 12 um, about 0.3 pF, nine times
the first stage's gate capacitance. GATE
keeps 85% of the tank swing and IN loads
the tank with about 45 fF} -140 -200 0 0 0.25 0.25 {}
T {high-po 0.35 x 60 um, about 60 kOhm.
The bias loop crosses over at 60 to 80 MHz,
far below the carrier. With CC it lets OUT
swing 1.2 Vpp 10 to 25 ns after enable.
The stage's own Miller load dominates the
input loss, so a longer resistor buys little} 40 120 0 0 0.25 0.25 {}
T {SELF-BIASED FIRST STAGE} 320 -400 0 0 0.4 0.4 {}
T {12 and 24 um in six fingers each.
At ss_cold the stage trips in weak inversion,
so width buys the gain at 2.75 GHz. Wider
stages push IN past 50 fF and gain little} 460 -220 0 0 0.25 0.25 {}
T {24 um, twice MN1, so the switch drops
about 11 mV and the trip point barely moves} 460 300 0 0 0.25 0.25 {}
T {SECOND STAGE} 820 -400 0 0 0.4 0.4 {}
T {4 and 8 um with a footer in the same
ratio as the first stage, so both trip
points track over the corners. Drives
12 fF of clock pin and wire rail to rail} 960 -220 0 0 0.25 0.25 {}
T {8 um, twice MN2} 960 300 0 0 0.25 0.25 {}
T {DISABLE} 1320 -400 0 0 0.4 0.4 {}
T {With EN low the header and footer cut the
first stage and the keeper holds GATE, and
through RF also MIDDLE, near VDD/2, so the
tank's common-mode step at enable lands
inside the rails. MU2 holds OUT at VDD} 1320 -220 0 0 0.25 0.25 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p2 lab=EN}
C {iopin.sym} -380 -260 0 0 {name=p3 lab=IN}
C {iopin.sym} -380 -220 0 0 {name=p4 lab=OUT}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -280 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} -140 -310 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -140 -250 0 0 {name=l2 lab=GATE}
C {sky130_fd_pr/res_high_po.sym} 40 40 0 0 {name=RF W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 10 0 0 {name=l3 lab=MIDDLE}
C {lab_pin.sym} 40 70 0 0 {name=l4 lab=GATE}
C {lab_pin.sym} 20 40 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP1 L=0.15 W=24 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 0 {name=l6 lab=HEAD}
C {lab_pin.sym} 380 -100 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 420 -70 0 0 {name=l8 lab=MIDDLE}
C {lab_pin.sym} 420 -100 0 0 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN1 L=0.15 W=12 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 70 0 0 {name=l10 lab=MIDDLE}
C {lab_pin.sym} 380 100 0 0 {name=l11 lab=GATE}
C {lab_pin.sym} 420 130 0 0 {name=l12 lab=FIRST_FOOT}
C {lab_pin.sym} 420 100 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MF1 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 220 0 0 {name=l14 lab=FIRST_FOOT}
C {lab_pin.sym} 380 250 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 420 280 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MP2 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -130 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l19 lab=MIDDLE}
C {lab_pin.sym} 920 -70 0 0 {name=l20 lab=OUT}
C {lab_pin.sym} 920 -100 0 0 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN2 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 70 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 880 100 0 0 {name=l23 lab=MIDDLE}
C {lab_pin.sym} 920 130 0 0 {name=l24 lab=SECOND_FOOT}
C {lab_pin.sym} 920 100 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MF2 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 220 0 0 {name=l26 lab=SECOND_FOOT}
C {lab_pin.sym} 880 250 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 920 280 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 920 250 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -100 0 0 {name=MU2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 -130 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1500 -100 0 0 {name=l35 lab=EN}
C {lab_pin.sym} 1540 -70 0 0 {name=l36 lab=OUT}
C {lab_pin.sym} 1540 -100 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MH L=0.15 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -230 0 0 {name=lMHd lab=HEAD}
C {lab_pin.sym} 380 -260 0 0 {name=lMHg lab=ENB}
C {lab_pin.sym} 420 -290 0 0 {name=lMHs lab=VDD}
C {lab_pin.sym} 420 -260 0 0 {name=lMHb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -100 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -70 0 0 {name=lMEPd lab=ENB}
C {lab_pin.sym} 1320 -100 0 0 {name=lMEPg lab=EN}
C {lab_pin.sym} 1360 -130 0 0 {name=lMEPs lab=VDD}
C {lab_pin.sym} 1360 -100 0 0 {name=lMEPb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 100 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 70 0 0 {name=lMENd lab=ENB}
C {lab_pin.sym} 1320 100 0 0 {name=lMENg lab=EN}
C {lab_pin.sym} 1360 130 0 0 {name=lMENs lab=VSS}
C {lab_pin.sym} 1360 100 0 0 {name=lMENb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MKP L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -70 0 0 {name=lMKPd lab=GATE}
C {lab_pin.sym} 1680 -100 0 0 {name=lMKPg lab=GATE}
C {lab_pin.sym} 1720 -130 0 0 {name=lMKPs lab=VDD}
C {lab_pin.sym} 1720 -100 0 0 {name=lMKPb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MKN L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 70 0 0 {name=lMKNd lab=GATE}
C {lab_pin.sym} 1680 100 0 0 {name=lMKNg lab=GATE}
C {lab_pin.sym} 1720 130 0 0 {name=lMKNs lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=lMKNb lab=VSS}
T {48 um header, twice MP1} 460 -300 0 0 0.25 0.25 {}
T {KEEPER} 1660 -400 0 0 0.4 0.4 {}
T {0.42/8 um self-biased pair, under 1 uA:
far weaker than RF's loop once enabled} 1660 -220 0 0 0.25 0.25 {}
