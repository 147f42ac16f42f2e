* A four-finger pair and a shorted dummy, as Magic writes them (written for tests/test_fingers.py)
.subckt pair A B G VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=40 ps=200
+ w=5 l=0.15
X1 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X2 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X3 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 A B sky130_fd_pr__cap_mim_m3_1 l=18 w=18
C0 A VSS 1.5e-15
.ends pair
