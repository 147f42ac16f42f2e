# Design notes

Each entry is a failure met while designing Errtank, with its cause and the fix. Figures name the
bench and corner that showed them.

## Tail mirror lost up to 30% of its current at ss_cold

The first tail used 10/0.5 um units, then 80/0.25 um units. With 1.1 to 1.4 V across the diode and
0.3 V across the tail at ss_cold, channel-length modulation left the 20:1 mirror at 1.4 to 1.8 mA
instead of 2.0 mA (a DC sweep of diode and tail at ss, 1.62 V, -40 C). A wider short-channel tail
made it worse. We moved to 80/1 um units, which hold 1.92 mA with 0.3 V on the tail. The diode then
needs 1.29 V, so the IBIAS pin sits near 0.33 V at ss_cold. The first EN series switch (80 um)
also dropped 0.12 V there and was widened to 300 um.

## First whole-circuit tuning was 7% high

With the spiral model and the buffers in place the VCO tuned 2.38 to 2.84 GHz at tt (tuning bench,
first cut). The spiral's substrate capacitance is about half the 0.15 pF a side of the early
estimate. The fixed bank MIM went from 20 x 20 um to 22 x 22 um and the switched MIM from 10 x 10 um
to 9.5 x 9.5 um, which gave 2.28 to 2.67 GHz at tt with a band step of 5.2%.

## No oscillation at ss_hot

At ss_hot the tank stayed at microvolts in every band and tune point (tuning bench, ss_hot). With
the pfet gates biased at VSS the pfets are saturated only while the tank common mode (the nfet's
Vgs) stays below |Vtp|. At 125 C |Vtp| of the 0.15 um pfet falls to 0.62 V while the nfet needs
0.88 V, so the pfets sat in triode (gds 4.1 mS against gm 2.9 mS at the operating point of the
tuning deck at ss_hot) and loaded
the tank instead of feeding it. Wider nfets alone (90 um) gave only 0.68 Vpp (osc deck at ss_hot,
band 1, 1.6 V). The fix biases the pfet
gates from VB, one short-channel pfet threshold below the tank common mode, taken from a replica
pfet in weak inversion. With the final replica (below) VB is 0.07 V at ss_cold and 0.30 V at ss_hot
(operating point of the osc deck, band 1, 1.6 V). The
nfets were widened to 60 um to lower the common mode. The first replica used a 2/1 um device, whose
threshold (0.85 V) is far above the pair's, and left VB at 40 mV; a 1/0.15 um replica tracks the
pair.

## Buffer gain at ss_cold

The first buffer (stage 1 at 4/8 um, EN footer on stage 1 only) gave 0.37 to 0.66 Vpp at ss_cold
for a 0.2 V input (buf_drive bench, run by hand): the self-biased stage sits in weak inversion at 14 uA and has a gain near 1 at
2.75 GHz, and stage 2's trip point sat above stage 1's. Stage 1 went to 12/24 um, the coupling MIM
to 12 x 12 um, and stage 2 got a footer in the same ratio so that both trip points track. Going to
16/32 um pushed the input capacitance to 60 fF, over its budget, so 12/24 um stays. A 14 kOhm
feedback resistor loaded the tank with 0.31 mS through its Miller-reduced impedance; 60 kOhm gives
0.24 mS (same bench).

## Model bin with negative mobility

nfet_01v8 at W = 6 um with nf = 8, and at W = 6 um with nf = 2 in the ff corner, falls into a bin
of the kit's model whose mobility goes negative, and ngspice aborts. The buffer avoids those sizes.

## Spiral model

ngspice has no built-in pi, so the model defines its own. The kit's models set `.option scale=1.0u`,
so the metal resistors take lengths and widths as bare micrometres; a `u` suffix scales them twice.
The first skin-effect ladder added its own inductance to the coil and raised the low-frequency L
by 0.17 nH; the series inductor is now the Wheeler value less the ladder's.

## Tail current 24% high for microseconds after every enable

While EN is low the tail sits in deep triode with its drain at VDD. When EN closes the series
switch the tail moves into saturation and about 0.9 pC of its gate charge lands on the filter node,
which stepped 25 mV at tt; with the bypass already open only the 410 kOhm resistor could restore
it, over 12 to 16 us. The core ran at 2.46 mA instead of 2.0 mA at 100 ns and still at 590 ns after
EN (a 600 ns start-up run at tt). The benches that start with EN high at their operating point
could not see it. The bypass now stays closed until HOLD falls, about 200 ns after EN (a 300 kOhm
and 1 pF delay into a NAND), and the bypass switches went from 2 um to 10 um so that the diode
returns the charge within about 60 ns. The start-up bench now runs 300 ns and prints the filter
node's shift (under 0.7 mV at every corner) and the core current at the end (1.93 to 2.00 mA).

## Replica bias slow to let go

The 300 kOhm sink under the replica discharged VB with a time constant near 0.8 us, so VB held its
start-up peak (0.24 V at 100 ns and 0.12 V at 590 ns at tt) and TOP and the frequency drifted after
enable. A 30 kOhm sink with a 10 um replica let VB follow the common mode, but it also dropped the
peak-held VB that the benches had been reading at ss_hot, and the swing there fell from 0.99 to
0.85 Vpp (sign-off run, band 1, 1.6 V). The sink is now 60 kOhm and the replica 40 um wide: a lower
current density puts VB higher under the common mode, and the swing at ss_hot is back near 1.0 Vpp
with VB settling within about 100 ns.

## Varactor oxide over its rating every cycle

The first varactor held its gates at VSS through 5.2 kOhm with the well on VDD, so gate to well was
VDD plus the gate's share of the tank swing: 2.61 V at ff_cold. With VTUNE on source and drain the
well has to leave VDD. Three layouts of the C-V were tried on a large-signal varactor bench (one
block a tune point, each driven by a 2.44 GHz sine of the corner's tank amplitude), scored by the
steepest dC/dV over all corners against the span at ff_cold, where the C-V is flattest:

- One lvt segment, gate at VSS, well on VTUNE: no accumulation and no body effect, but its step sits
  at 0.2 to 0.9 V and is steep at the hot corners, so a 200 MHz span at ff_cold would need about
  400 MHz/V at ff_hot.
- An lvt segment with a second, standard-threshold segment whose well sat at 0.8 VDD (no
  accumulation, its step moved up by the body effect): the peak slope fell by a fifth, but ss_cold
  still peaked at 1.5 times the ff_cold average.
- Three segments (the two above and a third with its gate at 0.3 VDD and its well at 0.9 VDD)
  spread the C-V best, but the middle segment's gate, 0.53 V below VSS at ff_cold, sat 2.13 V from
  its well at 1.58 V (startup bench, ff_cold, band 0, 0.2 V). A well at a fixed share of VDD can't
  both keep the junction off at 1.62 V and 125 C and stay within 1.98 V of a swinging gate at 1.98 V.

The varactor now has two lvt segments a side: A with its gate at VSS and its well on VTUNE, and C
with its gate at 0.3 VDD and its well on VDD. Every gate stays within max(1.95 V, VDD) of its
terminals (at most 95% steady and 98.3% from enable, at ss_cold), and the steepest 50 mV of either
band is at most 202 MHz/V, at ff_hot (sign-off run on a6d0d67, extracted). Band 1 at ff_cold spans
139 MHz, short of the 200 MHz that the plan asks for; a larger MIM on segment A gave 167 MHz but
overstressed its oxide at enable (below), and a wider varactor brings the gate network's FM term
past -118 dBc/Hz at ff_hot. Below 0.3 V at ss_cold the curve still turns back by about 13 MHz/V,
where segment A starts to accumulate.

## Gate resistors set the FM noise, and the Q with them

At 5 kOhm per gate the gate network's FM term was -115.0 dBc/Hz at ff_hot and -115.4 at ss_hot
(tuning bench, .noise at 1 MHz, bounded by the largest segment's term), against -118. The term
scales with R, while the varactor's Q at 2.44 GHz scales with R too: 9.5 at 0.2 V and 40 at 1.6 V
at ss_hot with 5 kOhm, 5.3 and 25 with 2.5 kOhm (a small-signal AC bench of the block alone). The
spiral's Q of 4 to 6 sets the tank loss, so the gates now sit on 2.5 kOhm.

## Least swing at ff_hot

With the pairs at 60 um the least swing of all corners was 0.857 Vpp at ff, 125 C, 1.62 V, res and
cap high, where the pairs' output conductance doubles. Pairs of 120 um at lower overdrive and a
2.4 mA tail give 1.28 Vpp there with the tank wiring's resistance (sign-off run on a6d0d67, ff_hot,
band 1, 1.6 V, extracted).

## Coverage moved with the varactor, then with the extraction

Each varactor change moved the whole tuning range: the two-segment block at first tuned 2.19 to
2.48 GHz at ff_hot, 8 MHz short of 2.4835 GHz, while ff_cold reached 2.369 GHz (tuning bench). The
drawn core, varactor and bank then added about 0.23 pF a side: the tt frequency at band 0, 0.9 V
fell from 2.498 to 2.335 GHz on the extracted blocks (osc bench). The fixed MIM went from 17.0 um
to 13.8 um a side to bring the range back, with about 10 MHz left at each end (ff_cold at 2.400 GHz
and ff_hot at 2.4835 GHz).

## The C bias node set the gate network's noise

With the gates on 2.5 kOhm the FM term fell by only 0.7 dB: segment C's bias node, from a
14.4 kOhm divider, moves both halves at once and its 8.6 nV/rtHz at ss_hot outweighed the gate
resistors (tuning bench, .noise at 1 MHz). The divider is now 3.6 kOhm (0.5 mA), and the gate
network's term is -119.3 dBc/Hz at ss_hot and -119.0 at ff_hot (tuning bench, extracted).

## Varactor oxide at enable

The tank's amplitude overshoots for about 100 ns after enable at ss_cold, while the replica bias
settles: 2.71 Vpp at 20 ns against 2.26 Vpp steady (startup bench, ss_cold, band 0, 1.6 V). Segment
A's gate then dips 0.38 V below VSS with VTUNE at 1.6 V, 102% of the 1.95 V rating, although the
steady state holds 98%. Segment A's MIM went from 16.7 to 13.5 um, which left 100.4% at the same
point, and then to 12 um. Its share of the span went with it, so segment C's MIM went from 13.9 to
15.5 um, and the fixed MIM took back the rest of the capacitance.

## Bank switch Q under 40

The 40/0.15 um bank switch has 22.5 Ohm on at tt, not the 12 Ohm first estimated, and the switched
branch's Q was 19 to 31 at ss_hot, ff_hot, tt and ss_cold (bank block's AC bench, extracted). A 90 um
switch in 18 fingers gives at least 44.7 (ff_hot); its larger off capacitance is in the fixed MIM's
sizing.

## EN-toggle bench read a return while EN was low

The first EN-toggle bench read each return to EN high 40 ns before the next rise, and once the
pulses moved that window fell inside the 120 ns EN-low pulse: 3 to 8 mV and no core current at
every corner (EN-toggle bench on the extracted blocks). Each return is now read over the 20 ns
before the next fall, and a test holds the windows.

## Model frequency 1.1 to 1.4% high, then 1.2% low

The model's first cut drove each block with a pure sine across the tank and summed the admittances
at the fundamental. It read 1.1 to 1.4% above the whole VCO at tt (2.632 against 2.594 GHz, band 0,
0.2 V). The transistors' tank voltage carries a third harmonic of 5.2% of the fundamental (osc
record, tt, band 0, 0.2 V), and the core's current at the fundamental moves with it: a drive with
that third harmonic added raised the core's susceptance by 0.25 mS, about 1.1% of frequency. A
Groszkowski correction from the third harmonic of the core's current under a pure sine overshot to
1.2% low, since that current falls once the tank's third-harmonic voltage is there. The model now
solves the third harmonic too: the core's response to a third-harmonic voltage in phase and in
quadrature balances its own third-harmonic current against the passive tank at 3 f, and the
fundamental admittance takes that voltage. A window of four fundamental periods for the third
harmonic's phasor had left 14% of the fundamental in it; twelve periods of the third fix that. The
model then reads 0.17 to 0.24% above the transistors at tt in both bands.

## Impulse-sensitivity injections bunched in phase

The twelve charge injections were 5 ns plus a twelfth of a period apart, which spreads them over the
cycle only when 5 ns is a whole number of periods; at 2.45 GHz they fell at four phases and the
Fourier fit of the sensitivity was singular. They are now a whole number of periods plus a twelfth
apart at the model's frequency, and the model stops when the phases leave a gap of more than two
twelfths of the cycle.

## Slow drift read as impulse sensitivity

The first impulse-sensitivity runs read each injection's phase step as the mean delay over the
second half of the 5 ns that followed it. At ff_cold and ss_cold in band 1 the kicked run's delay
kept moving within those windows, since the frequency itself drifts by 0.07% over the run (ff_cold,
band 1, 0.9 V), and the steps no longer summed to zero: the sensitivity's mean came out at -0.31 of
its rms, and the flicker term it multiplies at -106 dBc/Hz made band 1 at ff_cold miss at -105.3
(model bench, all corners, commit b0891d2). Each window's delays are now fitted by a line from
1.5 ns after its injection, and a step is the jump between the lines either side; the mean falls
under 0.011 of the rms at every corner and the flicker term under -132 dBc/Hz (the same records,
read again).

## Choosing the tail filter's planted slip

Five slips in the tail's filter were tried on copies of the tail with `.noise` at tt and ss_hot
(tail current noise into the core at 1 MHz, against 30.5 and 27.8 pA/rtHz): the capacitor returned
to VSS instead of VDD changes nothing, since both rails are quiet in simulation; one capacitor unit
of four gives 49 and 44; the capacitor across the resistor 72 and 75; the bypass left on 105 and
108; the resistor drawn 4.4 um long instead of 440 um 150 and 132. None moves the core current by
more than 0.1%. The short resistor moves the phase noise most, through the frequency pushing, and is
the planted fault: -103.2 dBc/Hz at tt and -99.5 at ff_cold against -108 (the fault's run in the
sign-off run of .ci/run on 8be49eb).

## Band 1 above 2.400 GHz at the fast corner at 125 C

Band 1's bottom (VTUNE 1.6 V) read 2.4245 GHz at ff, 1.62 V, 125 C with res and cap low, and
2.4223 GHz at 1.98 V (tuning bench, extracted, commit 39337fa), against at most 2.400 GHz. The
corners the bands were centred on paired the low passives only with -40 C. The passive corner alone
moves the tank by about 6% at 125 C (band 0's top 2.649 GHz with res and cap low, 2.499 GHz with
res and cap high), while temperature moves band 1's bottom in opposite directions at the two
passive corners: at -40 C the swing is largest, and the core's capacitance grows with swing once it
is voltage-limited (its describing-function capacitance rises from 311 to 379 fF between 0.7 and
1.3 V peak at ff_cold, model bench), so the cold end sits low; at the high passive corner the
spiral's loss grows with temperature and pulls the hot end down. The highest bottom (ff_hot_low)
and the lowest top (ff_hot) were then 74.5 MHz apart, 9 MHz short of the 83.5 MHz the band needs
before any margin, so no shift of the fixed MIM could serve both.

The fix widens the reach. The varactor segments are 10% wider, their MIMs 10% larger in area and
their gate resistors 10% shorter, which raises the span and the slope by 10% and keeps the varactor
block's Q (5.0 to 31.7, errtank_var sign-off) and each gate's share of the swing. The larger span
leaves room in the overlap for a larger step, which lowers band 1 alone: the switched MIM went from
9.5 to 10.45 um. Its switch then held a Q of only 38.9 at ff_hot (errtank_bank sign-off), so it went
from 90 to 105 um in 18 wider fingers (44.4 at ss_hot); 21 fingers of 5 um had put the switch's
metal3 into the VSS bar. The switch's larger off capacitance lowered band 0 by about 5 MHz, and the
fixed MIM went from 13.8 to 13.4 um to share the margins. Tuning bench, extracted, every corner of
the sign-off and of signoff/errtank_cover.toml (commit 618046d): lowest frequency 2.3891 GHz
(ff_hot_low), highest 2.4946 GHz (ff_hot), overlap at least 24.4 MHz (ff_hot), steepest 50 mV
221.7 MHz/V and gate-network FM -118.45 dBc/Hz (both ff_hot). Band 1 spans 148 MHz at ff_cold.

## The core pfet gates' bias moved the frequency at ff_cold

The model had no term for the noise of the core pfet gates' bias. VB came from a replica pfet that
read the tank's common mode through two sense resistors, and at ff_cold, where the core is
voltage-limited, the gates' common mode sets TOP, TOP sets the swing and the swing the frequency.
With the term added (the gates' common-mode noise from `.noise` at the operating point, through the
slope of the model's frequency against the gates' mean voltage, found with a current into and out
of both gates), the model bench read -107.26 dBc/Hz in band 0 at ff_cold against at most -108
(commit ce0bd62).

Three ways were tried. Filtering the existing VB was rejected before it was built: VB at the
operating point (0.069 V) was not VB under oscillation (about 0 V at ff_cold, and 0.27 against
0.17 V at ss_hot), and a pole slow enough for 1 MHz would have held the operating-point value far
longer than any bench runs. A DC replica of 5 uA in the tail, with a 60 kOhm sink, gave a bias that
reads no tank node, but it could only source: the design review found the gates 19 to 26 mV from
their bias 300 ns after EN at ff_cold and ss_cold, decaying over about 40 us. The replica now runs
at 80 uA from the filtered tail gate, with an nfet mirror sinking VR, and VR reaches VB through
700 kOhm with 20 pF on VB, bypassed by the hold at enable. A gate current of 0.5 uA, as the model
used for its sensitivity, stopped the oscillation through the 700 kOhm; the model now steps 50 nA.

Both bands now meet -108 dBc/Hz at every corner of the sign-off, ff_cold being the worst, and the
gates sit within 5 mV of VR 280 to 300 ns after EN (row gate_bias_after_enable); the figures are in
the datasheet with the sign-off run that made them. The plan's -110 dBc/Hz budget for ff_cold is
not met: the 21 kOhm gate resistors that stay leave the gates' own term near -114 dBc/Hz there.

## The sign-off outgrew CI's time

`.ci/run` did not finish within CI's 120 minutes on a machine with 2 cores (commit ce0bd62; on 8be49eb,
with one corner fewer, it had taken 96 minutes on 8 cores). Its simulations had grown to several
hundred core-minutes, against an aim of 200. Most of it went in four ways, and each was cut without
dropping a row, a corner or a point:

- Magic writes every finger as its own transistor: the extracted core held 128 (32 of them shorted
  dummies), the varactor 48 and the bank 24, and the device models took most of each time step.
  `make extract` now extracts each block in Magic itself (`layout/extract.tcl`: flattened,
  capacitance only, the settings of the blocks' own sign-off) and `errtank/fingers.py` writes the
  fingers that share all four nets and every size as one device with m and mult, and leaves out
  the dummies, which carry neither current nor charge: 25 devices for the three blocks, and the same
  devices and sizes, with capacitance within 0.3%, as the sign-off's own extraction merged the same
  way. The kit's models divide each device's mismatch by sqrt(l w mult), as for that many fingers.
  The osc bench at tt gave the same figures to within 1e-4 and ran about twice as fast. The
  extraction is the project's own, not `signoff extract`, because that one refuses a layout that
  does not match its schematic, and the planted varactor fault must reach the C-V row; the blocks'
  own configurations check each layout against its schematic. Labels on the varactor's and the
  core's inner gate nets keep the names that the benches probe.
- The start-up kick's 10 ps noise samples are breakpoints. With at most 5 ps steps ngspice took 2 ps
  on average between them (50,005 points in 100 ns of the band-change bench at tt, 53 s), with 4 ps
  it takes 4 ps (25,053 points, 29 s). The start-up, EN-toggle and band-change benches now step 4 ps,
  as the osc and tuning benches did.
- The KLU solver gives the same figures as Sparse about a fifth sooner (osc bench, tt). It has no
  noise analysis, so the decks that run `.noise` select Sparse.
- Runs that read nothing more: the divider bench repeated the osc bench's run with toggling
  flip-flops, and the bench fixture now wires its flip-flops as toggles (the specification's load),
  so the osc bench reads the division (its check compared the toggle ratio's distance from 1/2 with
  1/N in floating point and read 38 toggles in 78 clocks as no division at tt; it now compares the
  toggles with half the clocks, the same bound in whole numbers, and a record it cannot read leaves
  out the division alone, not the osc figures); the start-up mismatch samples ran 300 ns for a start-up time
  of a few ns and now run 100 ns (the start-up time read at the end of a 60, 100 or 300 ns record is
  the same, since the envelope overshoots and settles from above); the EN-toggle bench read each
  return 390 ns after it and now 280 to 300 ns after it, once the tail has settled to within 0.1 mV;
  the band-change bench waited 150 ns at each BAND level and now 40 and 120 ns, since the off switch
  nodes settle within 100 ns; the osc bench runs 60 ns from its operating point instead of 80 and
  reads its last 50 cycles, as the model's check runs do; the model's twelve injections are 4 ns
  apart instead of 5; the tuning bench's ramps use KLU and its noise points Sparse.
- The planted tail-filter fault simulated the model at every corner to fail phase_noise; it now
  fails tail_noise, the row that reads the tail's noise itself, in seconds. The planted varactor
  fault's copy gives the sign-off the merged netlist of its layout as a plain netlist, since the
  sign-off checks an extraction against the schematic before it simulates and refused the fault
  there, before the C-V row (sign-off run on commit 24c210e); given so, the row reads 0.9997 at tt
  against at least 1.6 (`signoff sim signoff/errtank.toml varcv --corner tt` on the patched copy).

Two more cuts of the model failed and were taken back: check runs of 40 ns instead of 60, whose
envelope still moved 2 to 3.4% over the last 50 cycles at five corners (the first sign-off run of
this change, on its working tree), and injection runs at 4 ps steps instead of
2, which moved the impulse sensitivity by at most 2% at ff_cold but stopped at ss_cold with a time
step too small 54 ns into the run (sign-off run on commit 24c210e).

### Time table

CPU minutes of each bench in the run of `.ci/run` on a clean clone of commit d64d384 with an empty
HOME on 8 cores (each run's first and last file), which took 1774 s in all: 1.6 minutes to build and
test, 24.5 minutes for the sign-off of the VCO, 2.7 for the two coverage corners and under half a
minute for the three blocks. It gave the same figures, to the last digit of values.csv, as the
sign-off run on 24c210e with the model runs on 38267b1 that the datasheet names.

| configuration | bench or check | runs | minutes a run | core-minutes |
|---|---|---|---|---|
| errtank | model | 6 | 9.78 | 58.7 |
| errtank | startup, 300 ns | 24 | 1.73 | 41.4 |
| errtank | startup, mismatch samples, 100 ns | 8 | 0.62 | 5.0 |
| errtank | entoggle, 810 ns | 6 | 4.38 | 26.3 |
| errtank | tuning, two 215 ns ramps and 60 noise points | 6 | 2.37 | 14.2 |
| errtank | osc, 60 ns, with 16 mismatch samples at tt | 40 | 0.35 | 14.0 |
| errtank | bandswitch, 220 ns | 6 | 1.39 | 8.3 |
| errtank | varcv (varactor block) | 6 | 0.60 | 3.6 |
| errtank | tailnoise, bufloop, spiral | 18 | under 0.03 | 0.2 |
| errtank | faults: tail filter (tailnoise), varactor (varcv), 86 s with their builds | 12 | | 4.1 |
| errtank_cover | tuning at two more corners | 2 | 2.55 | 5.1 |
| errtank_core, _var, _bank | DRC, LVS, extraction, one AC bench at five corners | | | under 1.5 |
| .ci/run | netlists, layouts, extraction, pytest | | | about 2 |
| in all | | | | about 184 |

A machine with 2 cores would need about 92 minutes for the simulations at these speeds, within CI's
120; the model (about 10 minutes a corner) and the start-up and EN-toggle benches, which must run
300 and 810 ns to read the bias after the 200 ns hold, are most of it.
