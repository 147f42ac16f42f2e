# Errtank datasheet

Errtank is a two-band 2.4 GHz LC VCO hard macro on SKY130 for the synthesizer of an industrial
sensor-node radio. A complementary cross-coupled pair under a PMOS tail drives a tank of a met5
spiral, inversion-mode pfet varactors and a one-bit MIM band bank, and two self-biased inverter
buffers give a differential clock, each output sized for the clock pin of one sky130_fd_sc_hd
flip-flop. The two bands together cover 2.400 to 2.4835 GHz over a 0.2 to 1.6 V tune voltage, from
1.62 to 1.98 V and -40 to 125 C. The spiral's underpass is met4 and met3 in parallel, stacked to
lower its series resistance.

Only a sign-off run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF
OPEN met every row except those on the pending list (`signoff/pending`), and those rows are not
signed off. Phase-noise figures are estimates from the small-signal noise densities of `.noise`,
put together by the Python model. ngspice has no periodic steady-state or periodic noise analysis,
so no phase-noise figure here comes from one.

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

The core, the varactors and the band bank are drawn in Magic and every figure marked extracted is
taken on their extraction (capacitance only). The tail and the buffers are simulated as
schematics, and the spiral as a lumped two-port model. The tank wiring between the blocks is an
estimate of met4 resistance and capacitance.

## Pins

| pin | direction | level | function | capacitance or load |
|---|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of core, tail and buffers | see Start-up and current |
| VSS | supply | 0 V | ground and substrate | |
| EN | input | CMOS, VSS to VDD | 1 runs the VCO and both buffers, 0 stops them. A static level | gates of the tail's and buffers' enable logic, (to fill) fF |
| BAND | input | CMOS, VSS to VDD | 1 switches the bank in (low band, band 1), 0 gives the high band (band 0). May change while the VCO runs | gates of the bank's inverter, (to fill) fF |
| VTUNE | analog input | 0.2 to 1.6 V | tune voltage from the loop filter. A higher VTUNE gives a lower frequency | 20 pF of MIM (four 50 x 50 um cap_mim_m3_1) to VSS on chip, plus the varactors' source, drain and well |
| IBIAS | current input | 0.33 V (ss_cold) to 0.71 V (ff_cold), 0.61 V at tt | 100 uA drawn out of the pin, which sets the core current (24:1) | a pfet diode to VDD (80/1 um) behind the pin |
| OUTP, OUTN | output | VSS to VDD | buffered differential clock | one sky130_fd_sc_hd__dfxtp_1 clock pin and 10 fF of wire each |

The IBIAS pin voltages are from the osc bench in the sign-off run of `.ci/run` on commit a6d0d67.
EN and BAND are decoded by inverters and gates inside the tail, the bank and the buffers. The IP has
no clocked logic, so the sign-off's logic items (self-checking bench, reset test, OpenROAD flow,
logic fault) do not apply.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V | |
| temperature | -40 | 27 | 125 | C | |
| IBIAS | | 100 | | uA | drawn out of the pin. Benches use a source with 1 MOhm and 0.2 pF in parallel |
| IBIAS before EN rises | 1 | | | us | the tail filter charges while EN is low |
| VTUNE | 0.2 | | 1.6 | V | benches drive it through 10 kOhm with 20 pF to VSS at the pin |
| EN, BAND | | | | | static levels, driven by a sky130_fd_sc_hd__buf_2 in every bench |
| load on OUTP, OUTN | | | | | one dfxtp_1 clock pin and 10 fF each |

The rows are held at five corners, except the supply current and the whole VCO at typical (tt
only) and the span of band 1 (ff_cold only):

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 125 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.62 V | 125 C | high |

ff_hot is the project's own corner, added because the tank swings least there.

## Performance

Each figure is the worst over corners, bands and the two tune ends. Extracted figures are from
(to fill: run and commit). Model figures are from (to fill: run and commit). The specification gives
phase noise and the frequency agreement to the model and every other row to the transistors, and a
dash marks the column that a row has no figure in.

| row | limit | worst extracted | worst model | state |
|---|---|---|---|---|
| lowest frequency of both bands | at most 2.400 GHz | (to fill) | - | (to fill) |
| highest frequency of both bands | at least 2.4835 GHz | (to fill) | - | (to fill) |
| band overlap | at least 15 MHz | (to fill) | - | (to fill) |
| differential tank swing | at least 0.8 Vpp | (to fill) | - | (to fill) |
| whole VCO at tt | at least 0.8 Vpp | (to fill) | - | (to fill) |
| EN to 90% of final tank swing | at most 100 ns | (to fill) | - | (to fill) |
| buffer output swing | at least 1.2 Vpp | (to fill) | - | (to fill) |
| buffer output swing, 8 mismatch samples | at least 1.2 Vpp | (to fill) | - | (to fill) |
| buffer bias loop phase margin | at least 45 deg | (to fill) | - | (to fill) |
| EN to 1.2 Vpp on both outputs | at most 100 ns | (to fill) | - | (to fill) |
| phase noise at 1 MHz, worst band (estimate from .noise) | at most -108 dBc/Hz | - | (to fill) | (to fill) |
| supply current at tt | at most 8 mA | (to fill) | - | (to fill) |
| model frequency against the transistors | within 1% | - | (to fill) | (to fill) |
| phase noise at 1 MHz, stretch | at most -115 dBc/Hz | - | (to fill) | (to fill) |
| core current, stretch | at most 2.5 mA | (to fill) | - | (to fill) |

## Results at each corner

The tables below give every row of the sign-off configuration, the specification's and the
project's own, at each corner for each run.

<!-- corner table begin -->
(to fill by doc/corner_table.py)
<!-- corner table end -->

## Tank spiral

The spiral is an octagonal met5 coil, 6 um wide, with a 61.5 um inner radius and 4.5 turns. Its
lumped model takes the series loss from the kit's met5, met4 and met3 resistor models, so sheet
resistance, corner and temperature coefficient follow the kit. The spiral bench sweeps the two-port
from 0.1 to 20 GHz and reads Q and inductance from the differential impedance 2(Z11 - Z12) at
2.44 GHz.

| corner | Q, met4 underpass | L, met4 underpass | Q, stacked underpass | L, stacked underpass |
|---|---|---|---|---|
| tt | 5.62 | 5.095 nH | 5.68 | 5.095 nH |
| ss_hot | 3.75 | 5.120 nH | 3.80 | 5.121 nH |
| ss_cold | 6.03 | 5.088 nH | 6.09 | 5.088 nH |
| ff_cold | 8.71 | 5.060 nH | 8.81 | 5.060 nH |
| ff_hot | 3.75 | 5.120 nH | 3.80 | 5.121 nH |

Figures are from `signoff sim signoff/errtank.toml spiral` at all five corners on commit c60576f.
The spiral depends only on the metal corner and the temperature, so ss_hot and ff_hot agree. The
stacked underpass raises Q by 1.0 to 1.1% at 2.44 GHz. At tt the stacked spiral peaks at Q = 9.3
near 6.8 GHz and self-resonates at 17.2 GHz.

The spiral's Q bounds the tank's Q from above. The varactor block's Q at 2.44 GHz is 5.0 at ff_cold
and VTUNE 0.2 V and at most 31.6 (errtank_var sign-off on a6d0d67), and the switched-in bank's is
44.7 at ff_hot (errtank_bank sign-off on a6d0d67), so the tank's Q is lower than the spiral's where
the varactor is depleted.

## Start-up and current

EN starts the tail and the buffers together. The tail's noise filter is charged while EN is low,
so IBIAS must be present at least 1 us before EN rises. At ss_cold, the corner with the slowest
start-up in the sign-off run of `.ci/run` on commit a6d0d67, the tank reaches 90% of its final
swing 12.6 to 14.3 ns after the EN edge and both outputs swing 1.2 Vpp 12.3 to 14.0 ns after it,
over both bands at VTUNE 0.2 and 1.6 V (start-up bench,
`signoff sim signoff/errtank.toml startup --corner ss_cold --samples 0` on commit c60576f).

![Start-up at ss_cold, band 1, VTUNE 1.6 V](startup.png)

Note that in that run both outputs pulse low for about 1.2 ns, starting 1.2 ns after the EN edge,
at all four points, about 10 ns before the tank swings. A divider already running from OUTP or
OUTN counts that pulse as a clock.

| figure | tt | condition | run |
|---|---|---|---|
| total supply current | (to fill) | enabled, both bands, VTUNE 0.2 and 1.6 V | (to fill) |
| core current | (to fill) | IBIAS 100 uA, mirrored 24:1 for a 2.4 mA design value | (to fill) |

The core current is set by IBIAS at every corner. The rest of the supply current is the two
buffers and the bias.

## Flip-flop load

The specification's load, a sky130_fd_sc_hd__dfxtp_1 wired as a toggle on each output, divides by
two at tt, ff_cold and ff_hot at both band edges, but not at ss_hot (it divides by 3 to 4) or at
ss_cold (it does not toggle). These figures are from the divider bench in the sign-off run of
`.ci/run` on commit a6d0d67. The flip-flop's clock-to-Q is close to the period at the slow
corners, so a product that divides these outputs needs a faster first divider than the one named.

## Plots

![Phase noise at the worst corner, model estimate from .noise](phase_noise.png)

`phase_noise.png` is written by `doc/plot_phase_noise.py` from the model bench's tables of the run
(to fill: run and commit). It shows the total of each band and the terms of the worse band at the
corner whose total at 1 MHz is highest, with the specification's -108 dBc/Hz at 1 MHz marked.

![Tuning curves at the five corners, extracted](tuning.png)

`tuning.png` is written by `doc/plot_tuning.py` from the tuning curves of (to fill: run and
commit). `startup.png` is written by `doc/plot_startup.py` from the ss_cold run named above, band 1
and VTUNE 1.6 V.

The layouts below are drawn by `doc/plot_layout.py` from the GDS that `signoff extract` writes.

| errtank_core | errtank_var | errtank_bank |
|---|---|---|
| ![core](errtank_core.png) | ![varactor](errtank_var.png) | ![bank](errtank_bank.png) |

## What is not built

- The spiral is not drawn. It is a lumped model, and its Q has not been checked against a drawn
  coil.
- The tail and the buffers are not drawn and are simulated as schematics.
- Every row that is not met yet stands in `signoff/pending` with its reason, and is not signed off.
