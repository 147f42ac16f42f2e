# Errtank

Errtank is a two-band 2.4 GHz complementary LC VCO hard macro on SKY130 for the synthesizer of an
industrial sensor-node radio. It covers 2.400 to 2.4835 GHz in two bands over process, 1.62 to
1.98 V and -40 to 125 C, from a 0.2 to 1.6 V tune voltage and a 100 uA bias current, and drives a
sky130_fd_sc_hd flip-flop from each of its two buffered outputs. The tank inductor is an octagonal
met5 spiral whose underpass is met4 and met3 in parallel.

This release has the whole circuit as schematics, with the core, the varactors and the band bank
drawn in Magic and every figure taken on their extraction. The spiral is a lumped model and is not
drawn, and the phase-noise model is not built, so its rows are open (see `signoff/pending`).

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

@RESULTS@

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

@CITIME@

| folder | contents |
|---|---|
| `xschem/` | leaf cells: errtank_core, errtank_tail, errtank_var (written by `errtank_var.py`), errtank_bank, errtank_buf |
| `layout/` | Magic Tcl scripts of the drawn blocks |
| `spice/` | the top level with its wiring estimates, and the spiral model |
| `benches/` | ngspice benches, their fixture, and the crossings configuration |
| `errtank/` | measurement code and the spiral Q bench |
| `signoff/` | the locked limits, the sign-off configurations and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | design review table, design notes, crossings table, plots and their scripts |
