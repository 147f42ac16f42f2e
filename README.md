# Errtank

Errtank is a two-band 2.4 GHz complementary LC VCO hard macro on SKY130 for the synthesizer of an
industrial sensor-node radio. It covers 2.400 to 2.4835 GHz in two bands over process, 1.62 to
1.98 V and -40 to 125 C, from a 0.2 to 1.6 V tune voltage and a 100 uA bias current, and drives a
sky130_fd_sc_hd flip-flop from each of its two buffered outputs. The tank inductor is an octagonal
met5 spiral whose underpass is met4 and met3 in parallel.

This release has the whole circuit as schematics, with the core, the varactors and the band bank
drawn in Magic and every figure taken on their extraction, and a Python model of the frequency and
an estimate of the phase noise built from the blocks. The spiral is a lumped model and is not drawn.
`doc/datasheet.md` is the datasheet; what is still open stands in `signoff/pending`.

## Block diagram

```
                 VDD                    IBIAS (100 uA drawn out of the pin)
                  |                       |
      EN ---> errtank_tail: pfet diode -> RC filter (bypassed for 200 ns after every EN rise)
                  |          -> 24:1 pfet tail -> EN series switch -> TOP (2.4 mA)
                  |          -> replica of the pairs -> 700 kOhm, 20 pF -> VB
                 TOP
                  |
   +--------------+-----------------------------------------------+
   | errtank_core: AC-coupled pfet pair on TOP, gates biased at VB  |   drawn
   |               DC cross-coupled nfet pair on VSS                |
   +------ TP -------------------------------------- TN -----------+
           |   spiral: met5, 5.1 nH, met4 + met3 underpass     |   model
           |   errtank_var: two lvt varactor segments a side    |   drawn
   BAND -> |   errtank_bank: fixed MIM + switched MIM, NAND     |   drawn
           |                                                   |
      errtank_buf -> OUTP                        errtank_buf -> OUTN
```

## Results

Every row holds at six corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, res and cap high), ss_cold
(1.62 V, -40 C, res and cap high), ff_cold (1.98 V, -40 C, res and cap low), ff_hot_low (1.62 V,
125 C, res and cap low) and the project's own ff_hot (1.62 V, 125 C, res and cap high), where the
tank swings least. The frequency plan's three rows also hold at ff_hot_low_1v98 and ss_hot_1v98, the
same corners at 1.98 V (`signoff/errtank_cover.toml`). The figures come from `signoff run` of each
configuration on 8 cores on commit 24c210e, with the core, varactor and bank extracted (Magic,
capacitance only, parallel fingers merged) and the tank wiring between blocks and the spiral
estimated; the phase-noise and model rows come from the model bench on commit 38267b1, whose
circuits and benches are those of 24c210e (`signoff sim signoff/errtank.toml model --corner C` at
each corner), since in the run on 24c210e the model stopped at two corners with its injections at
4 ps steps. Each cell gives the worst value over corners, bands, the two tune ends and the
mismatch samples, and where it fell. In the run on 24c210e every row but band 1's span at ff_cold
(on the pending list) was met where the model ran, the tail-filter fault was caught, and the
varactor fault was refused before its row; since commit 38267b1 the model runs at every corner
and the varactor fault reaches its row. The run of `.ci/run` on d64d384 ends the sign-off of the VCO
in SIGNOFF OPEN, with the same figures, only band 1's span failing (pending) and both planted
faults caught.

| row | limit | extracted (where) | state |
|---|---|---|---|
| lowest frequency of both bands | at most 2.4 GHz | 2.389 GHz (ff_hot_low) | met |
| highest frequency of both bands | at least 2.4835 GHz | 2.498 GHz (ff_hot) | met |
| band overlap | at least 15 MHz | 23.4 MHz (ff_hot) | met |
| differential tank swing | at least 0.8 Vpp | 1.27 Vpp (ff_hot, band 1, 1.6 V) | met |
| whole VCO at typical | at least 0.8 Vpp | 2.07 Vpp (tt, band 1, 1.6 V) | met |
| EN to 90% of tank swing | at most 100 ns | 13.6 ns (ss_cold, band 1, 1.6 V) | met |
| buffer output swing | at least 1.2 Vpp | 1.7 Vpp (ff_hot, band 1, 1.6 V) | met |
| buffer output swing, 8 mismatch samples | at least 1.2 Vpp | 1.95 Vpp (tt, band 0, 1.6 V, sample 7) | met |
| buffer loop phase margin | at least 45 deg | 79.9 deg (ss_cold) | met |
| EN to 1.2 Vpp on both outputs | at most 100 ns | 13.2 ns (ss_cold, band 1, 1.6 V) | met |
| supply current | at most 8 mA | 3.77 mA (tt, band 0, 0.2 V) | met |
| phase noise at 1 MHz, model estimate from .noise | at most -108 dBc/Hz | -109.9 dBc/Hz (ff_cold, band 0, 0.30 V) | met |
| model frequency against the transistors | at most 1 % | 0.68% (tt, band 0) | met |
| phase noise at 1 MHz (stretch) | at most -115 dBc/Hz | -109.9 dBc/Hz (ff_cold) | missed (stretch) |
| core current (stretch) | at most 2.5 mA | 2.38 mA (ff_cold, band 1, 1.6 V) | met |
| core current, own | at least 2.07 and at most 2.53 mA | 2.32 to 2.38 mA | met |
| tank swing with wiring, own | at least 1.1 Vpp | 1.27 Vpp (ff_hot, band 1, 1.6 V) | met |
| tank swing, 8 mismatch samples, own | at least 1.1 Vpp | 2.13 Vpp (tt, band 0, 1.6 V, sample 7) | met |
| start-up, 8 mismatch samples, own | at most 100 ns | 3.9 ns (tt, band 0, 0.2 V, sample 1) | met |
| off bank nodes, lowest, own | at least 0 Vpp | 0.32 V (ss_cold, band 0, 0.2 V) | met |
| off bank nodes, highest, own | at most 100 % | 67 % (ff_cold, band 0, 1.6 V) | met |
| bank nodes while BAND changes, own | at least -0.3 Vpp | -0.045 V (ss_hot, band 1, 0.9 V) | met |
| core pair oxide, own | at most 100 % | 85.4 % (ss_cold, band 0, 0.2 V) | met |
| varactor oxide, steady, own | at most 100 % | 95 % (ss_cold, band 0, 1.6 V) | met |
| varactor oxide from enable, own | at most 100 % | 98.5 % (ss_cold, band 0, 1.6 V) | met |
| varactor oxide through EN-low pulses, own | at most 100 % | 98.5 % (ss_cold, band 0, 1.6 V) | met |
| buffer gate from enable, own | at most 100 % | 82.5 % (ff_cold, band 0, 0.2 V) | met |
| buffer gate through EN-low pulses, own | at most 100 % | 82.1 % (ff_cold, band 0, 1.6 V) | met |
| tail filter node after enable, own | at least -2 and at most 2 mV | -1 to -0.22 mV | met |
| core pfet gates against VR after enable, own | at least -5 and at most 5 mV | 0.78 to 4.9 mV | met |
| tail filter node after 30 and 120 ns EN-low, own | at least -2 and at most 2 mV | -0.94 to -0.21 mV | met |
| core current after EN-low pulses, lowest, own | at least 2.07 mA | 2.33 mA (ss_cold, band 0, 1.6 V) | met |
| core current after EN-low pulses, highest, own | at most 2.53 mA | 2.4 mA (ff_cold, band 0, 1.6 V) | met |
| varactor C at 1.6 V over 0.2 V, own | at least 1.6 | 1.82  (ff_hot_low) | met |
| steepest 50 mV of tuning, own | at most 250 MHz/V | 216 MHz/V (ff_hot) | met |
| band 1 span at ff_cold, own | at least 200 MHz | 145 MHz (ff_cold) | missed |
| FM noise from VTUNE at 1 MHz, own | at most -121 dBc/Hz | -122.5 dBc/Hz (ff_hot) | met |
| FM noise from the varactor gate networks, own | at most -118 dBc/Hz | -118.7 dBc/Hz (ff_hot) | met |
| divider toggles, own (stretch) | at least 1 | 0  (ss_cold, band 0, 0.2 V) | missed (stretch) |
| tail current noise into the core at 1 MHz, own | at most 50 pA/rtHz | 33.7 pA/rtHz (ff_cold) | met |

The model rows were run on the extracted blocks only. Its breakdown, its frequencies against the
transistors and its phase noise at each corner are in `doc/datasheet.md`. The worst phase noise is
-109.9 dBc/Hz at ff_cold, band 0, 0.30 V, where the core is voltage-limited and the tail's noise
through the frequency pushing and the core pfet gates' bias noise through its slope (about
-281 MHz/V) are about -114 dBc/Hz each; it meets the specification's -108 and misses the plan's
-110 dBc/Hz budget for ff_cold by 0.1 dB. The spiral model's Q at 2.44 GHz is printed by the spiral
bench at each corner.

The three drawn blocks pass their own sign-off (Magic and KLayout DRC, LVS, extraction, one row each
at their five corners), except the varactor's Q row:

| block | row | limit | extracted (worst) | area | verdict |
|---|---|---|---|---|---|
| errtank_core | differential negative conductance at 2.44 GHz | at least 7.4 mS | 7.82 mS (ff_hot) | 5520 um2 | SIGNOFF PASS, planted missing contact caught by LVS |
| errtank_var | Q at 2.44 GHz, VTUNE 0.2 and 1.6 V | at least 40 | 5.0 (ff_cold, 0.2 V) to 31.7 | 21432 um2 | SIGNOFF OPEN (Q listed) |
| errtank_bank | switched-in Q at 2.44 GHz | at least 40 | 44.4 (ss_hot) | 3709 um2 | SIGNOFF PASS |

Block figures are from the same runs (`signoff run signoff/CELL.toml` on 24c210e).

![Tuning curves at the six corners, extracted](doc/tuning.png)

![Large-signal C-V of the extracted varactor block](doc/varactor_cv.png)

![Phase noise at the worst corner, model estimate from .noise](doc/phase_noise.png)

`doc/tuning.png` is written by `doc/plot_tuning.py` from the tuning curves of the run on 24c210e,
`doc/phase_noise.png` by `doc/plot_phase_noise.py` from the model's tables at the worst corner
(ff_cold, commit 38267b1), and `doc/varactor_cv.png` by `doc/plot_cv.py` from `signoff sim
signoff/errtank.toml varcv --corner C --at amp=A` on commit 38267b1 (extracted varactor) at each
corner's mean tank swing a side in the run on 24c210e. The layouts below are drawn by
`doc/plot_layout.py` from the GDS that `signoff extract` writes.

| errtank_core | errtank_var | errtank_bank |
|---|---|---|
| ![core](doc/errtank_core.png) | ![varactor](doc/errtank_var.png) | ![bank](doc/errtank_bank.png) |

Every bench loads each output with the specification's load, a sky130_fd_sc_hd__dfxtp_1 wired as a
toggle, and the osc bench reads its division: it divides by two at tt, ff_cold, ff_hot_low and
ff_hot at both band edges, but not at ss_cold or at three of the four points at ss_hot (run on
24c210e). Its clock-to-Q is close to the period there, so a product that divides these outputs
needs a faster first divider than the one named.

The core pfet gates sit 0.8 to 4.9 mV from VR 280 to 300 ns after EN, the highest at ff_cold, band
0, 1.6 V, against the project's own limit of 5 mV.

Still open, and listed in `signoff/pending`: band 1 spans 145 MHz at ff_cold against the plan's
200 MHz; the varactor's Q is under the plan's 40; the flattest 0.35 V tune step carries under 10% of
a band's span at the hot and cold corners; the stretch phase noise of -115 dBc/Hz; the divider at
the slow corners; two behaviours of the outputs that no row reads yet (an excursion past the rails
at ff_cold and a short low pulse just after enable); and the drawn spiral.

## Design

The core is a complementary cross-coupled pair under a PMOS tail. The nfet pair (120/0.15 um) is DC
cross-coupled, and the pfet pair (120/0.15 um, wells on TOP) is AC-coupled through MIM capacitors
and biased through 21 kOhm gate resistors from VB. The pairs are wide so that they run at low
overdrive: at ff, 125 C and 1.62 V their output conductance doubles, and narrower pairs left the
tank at 0.86 Vpp there. The tail mirrors IBIAS 24:1 through 80/1 um units behind a 410 kOhm and
20 pF filter, for 2.4 mA. The filter's resistor is bypassed while EN is low and for about 200 ns
after each EN rise; an nfet empties the hold's delay node within a few ns of EN falling, so the
hold re-arms however short the EN-low time.

VB comes from the tail. An nfet diode of the pair's length, fed 80 uA from the filtered tail gate,
copies the core's common mode, and a wide short-channel pfet in deep weak inversion below it, sunk
by a mirror of the diode, gives VR one pfet threshold lower: near VSS at the cold corners and about
0.2 V at the hot ones, where the pfet pair must stay saturated. This bias reads no tank node, so it
is the same at the operating point and under oscillation. VR reaches VB through 700 kOhm with 20 pF
on VB, a pole near 11 kHz, so that at 1 MHz the gates carry only their own resistors' noise: the
gates' common mode moves TOP, TOP sets the swing where the core is voltage-limited, and the swing
moves the frequency (about -280 MHz/V of gate voltage at ff_cold). The hold shorts the 700 kOhm
resistor while EN is low and after each EN rise, so VB follows VR at enable and the common-mode step
that the coupling MIMs put on the gates drains within the hold.

The varactors are inversion-mode lvt pfets with source and drain on VTUNE, in two segments a side.
Each gate is AC-coupled to the tank by a MIM and held through 2.3 kOhm. Segment A has its gate at
VSS and its well on VTUNE, and steps from about 0.2 to 0.9 V of VTUNE; segment C (0.7 of A) has its
gate at 0.3 VDD and its well on VDD, and the body effect and the higher gate move its step to about
0.8 to 1.6 V. The gate swings about 0.6 of the tank around its bias, so every gate stays within
max(1.95 V, VDD) of source, drain and well at every corner, and neither segment accumulates. The
two staggered steps keep the tuning slope under about 200 MHz/V over corners. A 20 pF MIM on
VTUNE filters the loop filter's noise. Frequency falls as VTUNE rises.

The bank holds a fixed 0.37 pF MIM a side and a switched 0.22 pF MIM a side with a 105 um
differential nfet switch. The switch nodes are biased from BAND's complement through equal
resistors: VDD/2 when the switch is off, 0 V when it is on. The switch's gate is a NAND of BAND's
complement and a 25 ns delayed copy, so it opens only once the switch nodes have risen towards
VDD/2, and the tank swing can't pull them below VSS when BAND falls.

Each buffer is an AC-coupled inverter self-biased by a 60 kOhm resistor, followed by a second
inverter. EN cuts the first stage with a header and a footer and the second with a footer, and a
0.42/8 um keeper holds the first stage's input near VDD/2 while EN is low, so the tank's
common-mode step at enable lands inside the rails.

The spiral is a lumped two-port model (`spice/spiral.spice`): L from the modified Wheeler formula,
series loss from the kit's met5, met4 and met3 resistor models (so sheet resistance, corner and
temperature coefficient are the kit's), a skin-effect and current-crowding ladder, oxide and
underpass capacitance from the kit's extraction data and substrate elements. The top level
(`spice/errtank.spice`) carries the met4 tank wiring between the blocks as kit metal resistors with
their capacitance, and the MIM bottom-plate capacitance of the blocks still simulated as schematics.

## Model

`errtank/model.py` (the `model` bench) rebuilds the tank from its parts at each corner and checks
itself against the transistors. The spiral with its wiring comes from an AC sweep; the varactor
branch at each 50 mV of VTUNE, the bank in either band, and the core with its tail, buffers and
flip-flop loads come from short transients that drive each block across the tank with a sine of
each amplitude, read as an admittance at the fundamental (a describing function). The core is also
driven with a third harmonic in phase and in quadrature, so that its third-harmonic current can be
balanced against the passive tank at 3 f; that harmonic lowers the frequency by about 1% at tt,
where the tank's third harmonic is 5% of its fundamental. The frequency and the swing are where the
tank's differential admittance vanishes. The model then runs the whole VCO in both bands at 0.2,
0.9 and 1.6 V and prints the largest frequency error.

Phase noise at 1 MHz is an estimate from `.noise`, not from a periodic steady-state analysis. Each
white source is weighted by an impulse sensitivity measured at the corner: at 0.9 V in each band, a
10 fC charge is injected across the tank at twelve phases of the cycle, 4 ns apart, and the phase
steps against a run without it give h(theta) in rad/C. The core's noise across the tank is taken
quasi-statically from `.noise` with the tank held at each differential voltage of the cycle, with
its tail and with an ideal one; the tank's loss is 4kT times the passive blocks' conductance. The
terms are: tank loss, core (white), tail through the core (white), core flicker through the
sensitivity's mean, the tail's current noise at the offset through the frequency pushing that the
model finds with IBIAS 5% either side, the FM terms of VTUNE (10 kOhm, 20 pF) and of the varactor
gate networks through the model's own tuning slope, and the FM term of the core pfet gates' bias: the
gates' common-mode noise from `.noise` at the operating point, through the slope of the model's
frequency against the gates' mean voltage, found with 50 nA into and out of both gates. Every tune point from 0.2 to 1.6 V is evaluated,
and `model.pn_dbc_hz` is the worse band at its worst point. The model reads no other bench's output.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | 1 runs the VCO and buffers. Apply IBIAS at least 1 us before EN rises |
| BAND | input | 1 switches the bank in (low band, band 1), 0 gives the high band (band 0) |
| VTUNE | analog input | 0.2 to 1.6 V, higher is lower frequency. About 20 pF to VSS on chip (the filter MIM) plus the varactors' junctions |
| IBIAS | current input | 100 uA drawn out of the pin. The pin sits at 0.33 V at ss_cold and 0.61 V at tt |
| OUTP, OUTN | outputs | buffered clocks, each for one flip-flop clock pin and 10 fF of wire |

EN and BAND are static levels decoded by gates inside the tail, bank and buffers. BAND may change
while the VCO runs. The IP has no clocked logic, so the sign-off's logic items (self-checking
bench, reset test, OpenROAD flow, logic fault) do not apply.

## Using it

The project needs ngspice, xschem, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`,
Python 3 with venv, and `signoff`, the project's sign-off command. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

- `make` installs the Python packages of `requirements.txt` into `build/venv`, netlists the leaf
  cells and runs the whole VCO at tt without mismatch: the osc bench (both bands, both tune ends)
  and the start-up bench, printing their figures.
- `make test` does the same set-up and runs the tests (`.ci/run` calls it).
- `make layout` draws the core, varactor and bank in Magic (`build/layout`); `make extract`
  extracts them (`layout/extract.tcl`, capacitance only) and writes the netlists that the sign-off
  of the VCO simulates, with each block's parallel fingers as one device (`errtank/fingers.py`,
  `build/merged`).
- `make signoff` runs the whole sign-off of the VCO; `make tuning` and `make startup` run single
  benches at `CORNER` (default tt).
- `make crossings` runs the benches at the corner crossings, outside CI (`doc/crossings.md`).
- `signoff sim signoff/errtank.toml model --corner C` runs the model at one corner (about 10
  minutes on one core) and leaves its curves, phase-noise tables and impulse sensitivity in
  `build/signoff/errtank.sim.model/spec/model/C/`.

`.ci/run` on a clean clone of commit d64d384 with an empty HOME passed in 1774 s on 8 cores, with
about 184 core-minutes of simulation, against an aim of 30 minutes on 8 cores and 200 core-minutes,
so that a 2-core machine finishes within CI's 120 minutes; it reproduced every figure of the
sign-off of the VCO named above to the last digit (`doc/design_notes.md`, "The sign-off outgrew
CI's time", with the time table). Longer sweeps are make targets (`make crossings`).

| folder | contents |
|---|---|
| `xschem/` | leaf cells: errtank_core, errtank_tail, errtank_var (written by `errtank_var.py`), errtank_bank, errtank_buf |
| `layout/` | Magic Tcl scripts of the drawn blocks |
| `spice/` | the top level with its wiring estimates, and the spiral model |
| `benches/` | ngspice benches, their fixture, and the crossings configuration |
| `errtank/` | measurement code, the spiral Q bench, the frequency and phase-noise model, and the finger merge of the extractions |
| `signoff/` | the locked limits, the sign-off configurations and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | datasheet, design review table, design notes, crossings table, plots and their scripts |
