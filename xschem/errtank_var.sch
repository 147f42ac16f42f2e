v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INVERSION-MODE LVT PFET VARACTORS, TWO SEGMENTS A SIDE} 0 -560 0 0 0.4 0.4 {}
T {Source and drain on VTUNE; each gate AC-coupled to the tank by a MIM, so
it swings about half of the tank. A's MIM is the smaller (1.3 um2 per um of
width against C's 3.2): at VTUNE 1.6 V its gate's low peak sets the oxide
margin, which must hold at enable too.
2.3 kOhm of high-po holds each gate. Its noise is the gate network's FM
term; the Q it leaves, 4 to 25 from depletion to inversion, costs the
tank little next to the spiral's Q of 4 to 6} 0 -520 0 0 0.25 0.25 {}
T {A: gate at VSS, well on VTUNE: the step from 0.2 to 0.9 V
C: gate at 0.3 VDD, well on VDD: the body effect and the
   higher gate move its step to 0.8 to 1.6 V, and the well
   stays above the gate's peak, so it never accumulates.
C is 0.7 of A, which keeps the slope flattest over corners} 1400 -520 0 0 0.25 0.25 {}
T {GATE BIAS} 0 300 0 0 0.4 0.4 {}
T {3.6 kOhm from VDD, 0.5 mA: 0.3 VDD on BC. BC moves segment C on both
sides at once, so its noise must stay under the gate resistors'} 0 340 0 0 0.25 0.25 {}
T {VTUNE FILTER} 900 300 0 0 0.4 0.4 {}
T {20 pF on chip: with the loop filter's 10 kOhm and 20 pF
the pin's noise falls 3 dB more at 1 MHz} 900 340 0 0 0.25 0.25 {}
T {This schematic is written by errtank_var.py.} 1400 300 0 0 0.25 0.25 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p2 lab=TP}
C {iopin.sym} -380 -260 0 0 {name=p3 lab=TN}
C {iopin.sym} -380 -220 0 0 {name=p4 lab=VTUNE}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=TP}
N -40 -300 640 -300 {}
C {lab_pin.sym} -40 60 0 0 {name=l2 sig_type=std_logic lab=VTUNE}
N -40 60 640 60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -220 0 0 {name=CA1 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
N 60 -250 60 -300 {}
N 60 -190 60 -120 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -120 0 0 {name=MA1 L=0.5 W=118.8 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 100 -90 100 60 {}
N 100 -150 180 -150 {}
N 180 -150 180 60 {}
N 100 -120 140 -120 {}
N 140 -120 140 60 {}
N 60 -120 20 -120 {}
C {lab_pin.sym} 20 -120 2 0 {name=l3 sig_type=std_logic lab=GA1}
N 20 -120 20 -90 {}
C {sky130_fd_pr/res_high_po.sym} 20 -60 0 0 {name=RA1 W=1.41 L=9.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -60 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -220 0 0 {name=CC1 model=cap_mim_m3_1 W=16.25 L=16.25 MF=1 spiceprefix=X}
N 420 -250 420 -300 {}
N 420 -190 420 -120 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -120 0 0 {name=MC1 L=0.5 W=83.16 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 460 -90 460 60 {}
N 460 -150 540 -150 {}
N 540 -150 540 60 {}
N 460 -120 500 -120 {}
C {lab_pin.sym} 500 -120 2 0 {name=l6 sig_type=std_logic lab=VDD}
N 420 -120 380 -120 {}
C {lab_pin.sym} 380 -120 2 0 {name=l7 sig_type=std_logic lab=GC1}
N 380 -120 380 -90 {}
C {sky130_fd_pr/res_high_po.sym} 380 -60 0 0 {name=RC1 W=1.41 L=9.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -30 3 0 {name=l8 sig_type=std_logic lab=BC}
C {lab_pin.sym} 360 -60 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -300 0 0 {name=l10 sig_type=std_logic lab=TN}
N 1360 -300 2040 -300 {}
C {lab_pin.sym} 1360 60 0 0 {name=l11 sig_type=std_logic lab=VTUNE}
N 1360 60 2040 60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -220 0 0 {name=CA2 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
N 1460 -250 1460 -300 {}
N 1460 -190 1460 -120 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -120 0 0 {name=MA2 L=0.5 W=118.8 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1500 -90 1500 60 {}
N 1500 -150 1580 -150 {}
N 1580 -150 1580 60 {}
N 1500 -120 1540 -120 {}
N 1540 -120 1540 60 {}
N 1460 -120 1420 -120 {}
C {lab_pin.sym} 1420 -120 2 0 {name=l12 sig_type=std_logic lab=GA2}
N 1420 -120 1420 -90 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -60 0 0 {name=RA2 W=1.41 L=9.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -30 3 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -60 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -220 0 0 {name=CC2 model=cap_mim_m3_1 W=16.25 L=16.25 MF=1 spiceprefix=X}
N 1820 -250 1820 -300 {}
N 1820 -190 1820 -120 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -120 0 0 {name=MC2 L=0.5 W=83.16 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1860 -90 1860 60 {}
N 1860 -150 1940 -150 {}
N 1940 -150 1940 60 {}
N 1860 -120 1900 -120 {}
C {lab_pin.sym} 1900 -120 2 0 {name=l15 sig_type=std_logic lab=VDD}
N 1820 -120 1780 -120 {}
C {lab_pin.sym} 1780 -120 2 0 {name=l16 sig_type=std_logic lab=GC2}
N 1780 -120 1780 -90 {}
C {sky130_fd_pr/res_high_po.sym} 1780 -60 0 0 {name=RC2 W=1.41 L=9.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -30 3 0 {name=l17 sig_type=std_logic lab=BC}
C {lab_pin.sym} 1760 -60 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 420 3 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 100 450 0 0 {name=R1 W=1.41 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 450 2 0 {name=l20 sig_type=std_logic lab=VSS}
N 100 480 100 540 {}
N 100 510 260 510 {}
C {lab_pin.sym} 260 510 0 0 {name=l21 sig_type=std_logic lab=BC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 540 0 0 {name=CDBC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 570 3 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 570 0 0 {name=R2 W=1.41 L=4.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 570 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 600 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 450 0 0 {name=CT model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X m=4}
C {lab_pin.sym} 1000 420 1 0 {name=l25 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1000 480 3 0 {name=l26 sig_type=std_logic lab=VSS}
