Errtank tail current noise into the core at the operating point

.include ../spice/errtank.spice
.include fixture.spice
.param band=0 vtune=0.9 ibias=100u tune_r=10k
VENIN enin 0 {vdd}

* TAIL COPY
* TOP has no current sense inside the VCO, so a second tail with its own bias sink gives the noise
* current into a short held at the VCO's TOP voltage. The VCO's impedance at TOP and the tail's
* output admittance then give the part of that current that enters the core.
xtail vdd copy_bias en copy_top copy_vb vss errtank_tail
ICOPY copy_bias vss {ibias}
RCOPY copy_bias vss 1meg
CCOPY copy_bias vss 0.2p
VSENSE copy_top held 0
VHOLD held 0 dc 0 ac 0
HSENSE sense 0 VSENSE 1

* TOP IMPEDANCE PROBE
IPROBE 0 xvco.top dc 0 ac 0

* ngspice's KLU solver, which the sign-off sets for the transients, has no noise analysis.
.option sparse

.control
set num_threads=1

* OPERATING POINT
op
alter @vhold[dc] = v(xvco.top)
op
let icore_dc_ma = 1e3 * @m.xvco.xtail.xms.msky130_fd_pr__pfet_01v8[id]
print icore_dc_ma

* NOISE INTO A SHORT AT TOP
* Every sweep has a third point between 1 MHz and 4.9 GHz because ac lin 2 drops its last point.
noise v(sense) vhold lin 3 1meg 4.9g 1
setplot previous
let short = onoise_spectrum
let resistor = sqrt(onoise_r.xtail.xrf.rbody^2 + onoise_r.xtail.xrf.rhead^2)
set noise_plot = $curplot

* IMPEDANCE AT THE VCO'S TOP
alter @iprobe[acmag] = 1
ac lin 3 1meg 4.9g
let impedance = v(xvco.top)
set top_plot = $curplot
alter @iprobe[acmag] = 0

* TAIL OUTPUT ADMITTANCE
alter @vhold[acmag] = 1
ac lin 3 1meg 4.9g
let admittance = -i(vsense)

* SHARE INTO THE CORE
let into_core = mag(1 - admittance * {$top_plot}.impedance)
let density = 1e12 * {$noise_plot}.short * into_core
let tail_noise_pa = density[0]
let tail_noise_2f0_pa = density[2]
let tail_noise_rf_share_pct = 100 * ({$noise_plot}.resistor[0] / {$noise_plot}.short[0])^2
print tail_noise_pa tail_noise_rf_share_pct tail_noise_2f0_pa
.endc
.end
