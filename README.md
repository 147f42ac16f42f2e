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

Every row holds at five corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, res and cap high), ss_cold
(1.62 V, -40 C, res and cap high), ff_cold (1.98 V, -40 C, res and cap low) and the project's own
ff_hot (1.62 V, 125 C, res and cap high), where the tank swings least. The extracted figures come
from the sign-off run of `.ci/run` on commit 8be49eb, on a clean clone with an empty HOME, with
the core, varactor and bank extracted (Magic, capacitance only) and the tank wiring between blocks
and the spiral estimated; the phase-noise and model rows are the model bench's, in the same run.
The schematic figures come from `signoff sim signoff/errtank.toml BENCH --schematic --samples 0`
for every bench but the model on commit b0891d2, whose circuits and benches are those of 8be49eb.
The fixed bank MIM is sized for the extracted blocks, which add about 0.23 pF a side, so the
schematic tunes about 7% higher and misses cover_low; only the extracted figures are signed off.
Each cell gives the worst value over corners, bands and the two tune ends, and where it fell. The
last line of the run is SIGNOFF OPEN: what failed (band 1's span) is on the pending list, and both
planted faults were caught.

| row | limit | schematic | extracted (where) | state |
|---|---|---|---|---|
| lowest frequency of both bands | at most 2.400 GHz | 2.555 GHz | 2.390 GHz (ff_cold) | met |
| highest frequency of both bands | at least 2.4835 GHz | 2.736 GHz | 2.499 GHz (ff_hot) | met |
| band overlap | at least 15 MHz | 33 MHz | 35 MHz (ff_hot) | met |
| differential tank swing | at least 0.8 Vpp | 1.43 Vpp | 1.28 Vpp (ff_hot, band 1, 1.6 V) | met |
| whole VCO at typical | at least 0.8 Vpp | 2.14 Vpp | 2.06 Vpp (tt, band 1, 1.6 V) | met |
| EN to 90% of tank swing | at most 100 ns | 9.3 ns (ss_cold) | 14.3 ns (ss_cold, band 1, 1.6 V) | met |
| buffer output swing | at least 1.2 Vpp | 1.72 Vpp | 1.71 Vpp (ff_hot, band 1, 1.6 V) | met |
| buffer swing, 8 mismatch samples | at least 1.2 Vpp | not run | 1.96 Vpp (tt, band 0, 1.6 V) | met |
| buffer loop phase margin | at least 45 deg | 79.9 deg (ss_cold) | 79.9 deg (ss_cold) | met |
| EN to 1.2 Vpp on both outputs | at most 100 ns | 9.1 ns (ss_cold) | 14.0 ns (ss_cold, band 1, 1.6 V) | met |
| supply current | at most 8 mA | 3.66 mA | 3.61 mA (tt, band 0, 0.2 V) | met |
| phase noise at 1 MHz, model estimate from .noise | at most -108 dBc/Hz | not run | -111.1 dBc/Hz (ff_hot, band 1, 0.9 V) | met |
| model frequency against the transistors | at most 1% | not run | 0.58% (ss_hot, band 0) | met |
| phase noise at 1 MHz (stretch) | at most -115 dBc/Hz | not run | -111.1 dBc/Hz (ff_hot) | missed |
| core current (stretch) | at most 2.5 mA | 2.38 mA | 2.38 mA (ff_cold) | met |
| core current, own | 2.07 to 2.53 mA, design 2.3 mA | 2.32 to 2.38 mA | 2.33 to 2.38 mA | met |
| tank swing with wiring, own | at least 1.1 Vpp | 1.43 Vpp | 1.28 Vpp (ff_hot, band 1, 1.6 V) | met |
| tank swing, 8 mismatch samples, own | at least 1.1 Vpp | not run | 2.10 Vpp (tt, band 0, 1.6 V) | met |
| start-up, 8 mismatch samples, own | at most 100 ns | not run | 3.7 ns (tt, band 0, 0.2 V) | met |
| off bank nodes, lowest, own | at least 0 V | 0.25 V | 0.33 V (ss_cold, band 0) | met |
| off bank nodes, highest, own | at most 100% of max(1.95 V, VDD) | 70% | 66% (ff_cold, band 0) | met |
| bank nodes while BAND changes, own | at least -0.3 V | -0.032 V (ss_hot) | -0.028 V (ss_hot) | met |
| core pair oxide, own | at most 100% | 89% | 86% (ss_cold, band 0, 0.2 V) | met |
| varactor oxide, steady, own | at most 100% | 95% | 95% (ss_cold, band 0, 1.6 V) | met |
| varactor oxide from enable, own | at most 100% | 99.7% (ff_cold) | 98.3% (ss_cold, band 0, 1.6 V) | met |
| varactor oxide through EN-low pulses, own | at most 100% | 97.7% | 98.3% (ss_cold) | met |
| buffer gate from enable, own | at most 100% | 84% | 82% (ff_cold, band 0, 0.2 V) | met |
| buffer gate through EN-low pulses, own | at most 100% | 84% | 82% (ff_cold) | met |
| tail filter node after enable, own | within 2 mV | -0.86 mV | -0.86 mV (ff_cold) | met |
| tail filter node after 30 and 120 ns EN-low, own | within 2 mV | -0.69 mV | -0.69 mV (ff_cold) | met |
| core current after EN-low pulses, own | 2.07 to 2.53 mA | 2.32 to 2.40 mA | 2.33 to 2.40 mA | met |
| varactor C at 1.6 V over 0.2 V, own | at least 1.6 | 2.06 | 1.88 (ff_hot) | met |
| steepest 50 mV of tuning, own | at most 250 MHz/V | 245 MHz/V | 202 MHz/V (ff_hot) | met |
| band 1 span at ff_cold, own | at least 200 MHz | 178 MHz | 139 MHz | missed |
| FM noise from VTUNE at 1 MHz, own | at most -121 dBc/Hz | -121.1 | -123.0 (ff_hot) | met |
| FM noise from the gate network, own | at most -118 dBc/Hz | -117.4 (missed) | -119.0 (ff_hot) | met |
| divider toggles, own (stretch) | 1 | 0 at ss_hot and ss_cold | 0 at ss_hot and ss_cold | printed |
| tail current noise into the core at 1 MHz, own | at most 50 pA/rtHz | 33.9 pA/rtHz (ff_cold) | 33.9 pA/rtHz (ff_cold) | met |

The model rows have no schematic figure: the model was run on the extracted blocks only. The gate
networks' FM term misses its own -118 dBc/Hz on the schematic at ff_hot, where the schematic's
steeper tuning (245 against 202 MHz/V) raises it; on the extraction it is met. The FM terms together
are -117.6 dBc/Hz at worst (ff_hot), inside the plan's -116 dBc/Hz. The model's phase noise, its
breakdown and its frequencies against the transistors at each corner are in `doc/datasheet.md`.
The spiral model's Q at 2.44 GHz is printed by the spiral bench at each corner.

The three drawn blocks pass their own sign-off (Magic and KLayout DRC, LVS, extraction, one row each
at the five corners), except the varactor's Q row:

| block | row | limit | schematic | extracted (worst) | area | verdict |
|---|---|---|---|---|---|---|
| errtank_core | differential negative conductance at 2.44 GHz | at least 7.4 mS | 7.86 mS | 7.86 mS (ff_hot) | 5520 um2 | SIGNOFF PASS, planted missing contact caught by LVS |
| errtank_var | Q at 2.44 GHz, VTUNE 0.2 and 1.6 V | at least 40 | 3.4 to 25 | 5.0 (ff_cold, 0.2 V) to 31.6 | 21459 um2 | SIGNOFF OPEN (Q listed) |
| errtank_bank | switched-in Q at 2.44 GHz | at least 40 | not run | 44.7 (ff_hot) | 3736 um2 | SIGNOFF PASS |

Block figures are from the same CI run (`signoff run signoff/CELL.toml`); the varactor's schematic
range is from its first sign-off on the earlier gate-resistor sizing.

![Tuning curves at the five corners, extracted](doc/tuning.png)

![Large-signal C-V of the extracted varactor block](doc/varactor_cv.png)

![Phase noise at the worst corner, model estimate from .noise](doc/phase_noise.png)

`doc/tuning.png` is written by `doc/plot_tuning.py` from the run's tuning curves,
`doc/phase_noise.png` by `doc/plot_phase_noise.py` from the run's model tables at the worst corner
(ff_hot), and
`doc/varactor_cv.png` by `doc/plot_cv.py` from `signoff sim signoff/errtank.toml varcv --corner C
--at amp=A` on commit a6d0d67 (extracted varactor) at each corner's tank amplitude a side. The C-V is
flattest at ff_cold (199 fF/V at its steepest) and steepest at ff_hot (281 fF/V), where segment A's
step falls early. The layouts below are drawn by `doc/plot_layout.py` from
the GDS that `signoff extract` writes.

| errtank_core | errtank_var | errtank_bank |
|---|---|---|
| ![core](doc/errtank_core.png) | ![varactor](doc/errtank_var.png) | ![bank](doc/errtank_bank.png) |

The specification's flip-flop load, a sky130_fd_sc_hd__dfxtp_1 wired as a toggle on each output,
divides by two at tt, ff_cold and ff_hot at both band edges, but not at ss_hot (it divides by 3 to 4)
or ss_cold (it does not toggle) (divider bench, same run). Its clock-to-Q is close to the period
there, so a product that divides these outputs needs a faster first divider than the one named.

Still open, and listed in `signoff/pending`: band 1 spans 139 MHz at ff_cold against the plan's
200 MHz; the varactor's Q is under the plan's 40; the 0.2 to 0.55 V step carries less than 10% of a
band's span at the hot and cold corners, and at ss_cold the curve turns back by a few MHz/V below
0.3 V, where segment A starts to accumulate; the stretch phase noise of -115 dBc/Hz (-111.1 at
ff_hot); the divider at the slow corners; two behaviours of the outputs that no row reads yet (an
excursion past the rails at ff_cold and a short low pulse just after enable); and the drawn spiral.


## Design

The core is a complementary cross-coupled pair under a PMOS tail. The nfet pair (120/0.15 um) is DC
cross-coupled, and the pfet pair (120/0.15 um, wells on TOP) is AC-coupled through MIM capacitors
and biased at VB, one short-channel pfet threshold below the tank common mode, from a replica pfet
in weak inversion. The pairs are wide so that they run at low overdrive: at ff, 125 C and 1.62 V
their output conductance doubles, and narrower pairs left the tank at 0.86 Vpp there. The tail
mirrors IBIAS 24:1 through 80/1 um units behind a 410 kOhm and 20 pF filter, for 2.4 mA. The
filter's resistor is bypassed while EN is low and for about 200 ns after each EN rise; an nfet
empties the hold's delay node within a few ns of EN falling, so the hold re-arms however short the
EN-low time.

The varactors are inversion-mode lvt pfets with source and drain on VTUNE, in two segments a side.
Each gate is AC-coupled to the tank by a MIM and held through 2.5 kOhm. Segment A has its gate at
VSS and its well on VTUNE, and steps from about 0.2 to 0.9 V of VTUNE; segment C (0.7 of A) has its
gate at 0.3 VDD and its well on VDD, and the body effect and the higher gate move its step to about
0.8 to 1.6 V. The gate swings about 0.6 of the tank around its bias, so every gate stays within
max(1.95 V, VDD) of source, drain and well at every corner, and neither segment accumulates. The
two staggered steps keep the tuning slope under about 200 MHz/V over corners. A 20 pF MIM on
VTUNE filters the loop filter's noise. Frequency falls as VTUNE rises.

The bank holds a fixed 0.35 pF MIM a side and a switched 0.18 pF MIM a side with a 90 um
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
10 fC charge is injected across the tank at twelve phases of the cycle, 5 ns apart, and the phase
steps against a run without it give h(theta) in rad/C. The core's noise across the tank is taken
quasi-statically from `.noise` with the tank held at each differential voltage of the cycle, with
its tail and with an ideal one; the tank's loss is 4kT times the passive blocks' conductance. The
terms are: tank loss, core (white), tail through the core (white), core flicker through the
sensitivity's mean, the tail's current noise at the offset through the frequency pushing that the
model finds with IBIAS 5% either side, and the FM terms of VTUNE (10 kOhm, 20 pF) and of the varactor
gate networks through the model's own tuning slope. Every tune point from 0.2 to 1.6 V is evaluated,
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
- `make layout` draws the core, varactor and bank in Magic (`build/layout`).
- `make signoff` runs the whole sign-off of the VCO; `make tuning` and `make startup` run single
  benches at `CORNER` (default tt).
- `make crossings` runs the benches at the corner crossings, outside CI (`doc/crossings.md`).
- `signoff sim signoff/errtank.toml model --corner C` runs the model at one corner (about 20
  minutes on one core) and leaves its curves, phase-noise tables and impulse sensitivity in
  `build/signoff/errtank.sim.model/spec/model/C/`.

`.ci/run` on a clean clone with an empty HOME took 96 minutes on 8 cores (commit 8be49eb), over the 30-minute aim: the model bench (about 20 minutes a corner on one core, and again for its planted fault), the EN-toggle bench (1 us), the tuning ramps and the divider bench on extracted netlists take most of it. Longer sweeps are make targets (`make crossings`).

| folder | contents |
|---|---|
| `xschem/` | leaf cells: errtank_core, errtank_tail, errtank_var (written by `errtank_var.py`), errtank_bank, errtank_buf |
| `layout/` | Magic Tcl scripts of the drawn blocks |
| `spice/` | the top level with its wiring estimates, and the spiral model |
| `benches/` | ngspice benches, their fixture, and the crossings configuration |
| `errtank/` | measurement code, the spiral Q bench and the frequency and phase-noise model |
| `signoff/` | the locked limits, the sign-off configurations and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | datasheet, design review table, design notes, crossings table, plots and their scripts |
