Errtank varactor block, large-signal capacitance against VTUNE

.param amp=0.45 cm=0.55 f0=2.44g

* One block per tune point, each driven differentially around the tank common mode.
VSUPPLY vdd 0 {vdd}
VGROUND vss 0 0
VDRIVEP drivep 0 dc {cm} sin({cm} {amp} {f0} 0 0 0)
VDRIVEN driven 0 dc {cm} sin({cm} {amp} {f0} 0 0 180)

VTUNE0 tune0 0 0.2
VSENSE0 drivep tp0 0
VSENSEN0 driven tn0 0
xvar0 vdd tp0 tn0 tune0 vss errtank_var
VTUNE1 tune1 0 0.25
VSENSE1 drivep tp1 0
VSENSEN1 driven tn1 0
xvar1 vdd tp1 tn1 tune1 vss errtank_var
VTUNE2 tune2 0 0.3
VSENSE2 drivep tp2 0
VSENSEN2 driven tn2 0
xvar2 vdd tp2 tn2 tune2 vss errtank_var
VTUNE3 tune3 0 0.35
VSENSE3 drivep tp3 0
VSENSEN3 driven tn3 0
xvar3 vdd tp3 tn3 tune3 vss errtank_var
VTUNE4 tune4 0 0.4
VSENSE4 drivep tp4 0
VSENSEN4 driven tn4 0
xvar4 vdd tp4 tn4 tune4 vss errtank_var
VTUNE5 tune5 0 0.45
VSENSE5 drivep tp5 0
VSENSEN5 driven tn5 0
xvar5 vdd tp5 tn5 tune5 vss errtank_var
VTUNE6 tune6 0 0.5
VSENSE6 drivep tp6 0
VSENSEN6 driven tn6 0
xvar6 vdd tp6 tn6 tune6 vss errtank_var
VTUNE7 tune7 0 0.55
VSENSE7 drivep tp7 0
VSENSEN7 driven tn7 0
xvar7 vdd tp7 tn7 tune7 vss errtank_var
VTUNE8 tune8 0 0.6
VSENSE8 drivep tp8 0
VSENSEN8 driven tn8 0
xvar8 vdd tp8 tn8 tune8 vss errtank_var
VTUNE9 tune9 0 0.65
VSENSE9 drivep tp9 0
VSENSEN9 driven tn9 0
xvar9 vdd tp9 tn9 tune9 vss errtank_var
VTUNE10 tune10 0 0.7
VSENSE10 drivep tp10 0
VSENSEN10 driven tn10 0
xvar10 vdd tp10 tn10 tune10 vss errtank_var
VTUNE11 tune11 0 0.75
VSENSE11 drivep tp11 0
VSENSEN11 driven tn11 0
xvar11 vdd tp11 tn11 tune11 vss errtank_var
VTUNE12 tune12 0 0.8
VSENSE12 drivep tp12 0
VSENSEN12 driven tn12 0
xvar12 vdd tp12 tn12 tune12 vss errtank_var
VTUNE13 tune13 0 0.85
VSENSE13 drivep tp13 0
VSENSEN13 driven tn13 0
xvar13 vdd tp13 tn13 tune13 vss errtank_var
VTUNE14 tune14 0 0.9
VSENSE14 drivep tp14 0
VSENSEN14 driven tn14 0
xvar14 vdd tp14 tn14 tune14 vss errtank_var
VTUNE15 tune15 0 0.95
VSENSE15 drivep tp15 0
VSENSEN15 driven tn15 0
xvar15 vdd tp15 tn15 tune15 vss errtank_var
VTUNE16 tune16 0 1.0
VSENSE16 drivep tp16 0
VSENSEN16 driven tn16 0
xvar16 vdd tp16 tn16 tune16 vss errtank_var
VTUNE17 tune17 0 1.05
VSENSE17 drivep tp17 0
VSENSEN17 driven tn17 0
xvar17 vdd tp17 tn17 tune17 vss errtank_var
VTUNE18 tune18 0 1.1
VSENSE18 drivep tp18 0
VSENSEN18 driven tn18 0
xvar18 vdd tp18 tn18 tune18 vss errtank_var
VTUNE19 tune19 0 1.15
VSENSE19 drivep tp19 0
VSENSEN19 driven tn19 0
xvar19 vdd tp19 tn19 tune19 vss errtank_var
VTUNE20 tune20 0 1.2
VSENSE20 drivep tp20 0
VSENSEN20 driven tn20 0
xvar20 vdd tp20 tn20 tune20 vss errtank_var
VTUNE21 tune21 0 1.25
VSENSE21 drivep tp21 0
VSENSEN21 driven tn21 0
xvar21 vdd tp21 tn21 tune21 vss errtank_var
VTUNE22 tune22 0 1.3
VSENSE22 drivep tp22 0
VSENSEN22 driven tn22 0
xvar22 vdd tp22 tn22 tune22 vss errtank_var
VTUNE23 tune23 0 1.35
VSENSE23 drivep tp23 0
VSENSEN23 driven tn23 0
xvar23 vdd tp23 tn23 tune23 vss errtank_var
VTUNE24 tune24 0 1.4
VSENSE24 drivep tp24 0
VSENSEN24 driven tn24 0
xvar24 vdd tp24 tn24 tune24 vss errtank_var
VTUNE25 tune25 0 1.45
VSENSE25 drivep tp25 0
VSENSEN25 driven tn25 0
xvar25 vdd tp25 tn25 tune25 vss errtank_var
VTUNE26 tune26 0 1.5
VSENSE26 drivep tp26 0
VSENSEN26 driven tn26 0
xvar26 vdd tp26 tn26 tune26 vss errtank_var
VTUNE27 tune27 0 1.55
VSENSE27 drivep tp27 0
VSENSEN27 driven tn27 0
xvar27 vdd tp27 tn27 tune27 vss errtank_var
VTUNE28 tune28 0 1.6
VSENSE28 drivep tp28 0
VSENSEN28 driven tn28 0
xvar28 vdd tp28 tn28 tune28 vss errtank_var

.control
set wr_singlescale
set wr_vecnames
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8) i(vsense9) i(vsense10) i(vsense11) i(vsense12) i(vsense13) i(vsense14) i(vsense15) i(vsense16) i(vsense17) i(vsense18) i(vsense19) i(vsense20) i(vsense21) i(vsense22) i(vsense23) i(vsense24) i(vsense25) i(vsense26) i(vsense27) i(vsense28) drivep
* The gate bias networks settle for 60 ns before five periods are read.
tran 5p 62.05n 60n 5p
wrdata varcv.txt drivep i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8) i(vsense9) i(vsense10) i(vsense11) i(vsense12) i(vsense13) i(vsense14) i(vsense15) i(vsense16) i(vsense17) i(vsense18) i(vsense19) i(vsense20) i(vsense21) i(vsense22) i(vsense23) i(vsense24) i(vsense25) i(vsense26) i(vsense27) i(vsense28)
.endc
.end
