Errtank band bank switched-in quality factor at 2.44 GHz

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* BAND THROUGH A KIT BUFFER
* The DC value sets BAND for each AC analysis: high first, then low.
VBANDIN bandin 0 dc {vdd} pulse(0 {vdd} 1n 50p 50p 1 2)
XBAND bandin vss vss vdd vdd band sky130_fd_sc_hd__buf_2

* DIFFERENTIAL TANK DRIVE
VCM tank_cm 0 {vdd / 2}
VTP tp tank_cm dc 0 ac 0.5
VTN tank_cm tn dc 0 ac 0.5

XDUT vdd band tp tn vss errtank_bank

.control
set num_threads=1
let f_tank = 2.44e9

* BAND HIGH
ac lin 1 $&f_tank $&f_tank
let y_on = (-i(vtp) - i(vtn)) / 2
let across_on = 1 - (v(xdut.sw1) - v(xdut.sw2))

* BAND LOW
alter vbandin dc = 0
ac lin 1 $&f_tank $&f_tank
let y_off = (-i(vtp) - i(vtn)) / 2
let across_off = 1 - (v(xdut.sw1) - v(xdut.sw2))

* SWITCHED BRANCH
* The branch draws its current through CS1 and CS2, which are linear and the same in both states,
* so its off-state admittance is its on-state one times the ratio of the voltages across them.
* With the fixed MIMs unchanged, the step between the states then gives the branch's own
* admittance.
let y_branch = (ac1.y_on - y_off) / (1 - across_off / ac1.across_on)
let q_on = imag(y_branch) / real(y_branch)
let q_bank = imag(ac1.y_on) / real(ac1.y_on)
echo "q_on = $&q_on"
echo "q_bank = $&q_bank"
.endc

.end
