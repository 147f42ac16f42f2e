Errtank varactor block quality factor at 2.44 GHz

.param vtune=0.9 tank_cm=0.55

* SUPPLIES AND TUNE SOURCE
VDD vdd 0 {vdd}
VTUNE tune_source 0 {vtune}
RTUNE tune_source vtune 10k

* TANK BIAS
VCM cm 0 {tank_cm}
RBIASP cm tp 100meg
RBIASN cm tn 100meg

* DIFFERENTIAL DRIVE
VDIFF tp tn dc 0 ac 1

XDUT vdd tp tn vtune 0 errtank_var

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let admittance = -i(vdiff)
let q = imag(admittance) / real(admittance)
let c_pf = imag(admittance) / (2 * pi * 2.44e9) * 1e12
print q c_pf
.endc
.end
