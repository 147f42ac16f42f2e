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

The core, the varactors and the band bank are drawn in Magic and every figure marked extracted is
taken on their extraction (capacitance only). The tail and the buffers are simulated as
schematics, and the spiral as a lumped two-port model. The tank wiring between the blocks is an
estimate of met4 resistance and capacitance.

## Pins

| pin | direction | level | function | capacitance or load |
|---|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of core, tail and buffers | see Start-up and current |
| VSS | supply | 0 V | ground and substrate | |
| EN | input | CMOS, VSS to VDD | 1 runs the VCO and both buffers, 0 stops them. A static level | gates of 0.15 um transistors, 34 um wide in each buffer (its footers, pull-up and inverter) and 5 um in the tail, with the tail's 300 um poly delay resistor; not simulated as a pin capacitance |
| BAND | input | CMOS, VSS to VDD | 1 switches the bank in (low band, band 1), 0 gives the high band (band 0). May change while the VCO runs | gates of the bank's first inverter, 1 um pfet and 0.5 um nfet at 0.15 um; not simulated as a pin capacitance |
| VTUNE | analog input | 0.2 to 1.6 V | tune voltage from the loop filter. A higher VTUNE gives a lower frequency | 20 pF of MIM (four 50 x 50 um cap_mim_m3_1) to VSS on chip, plus the varactors' source, drain and well |
| IBIAS | current input | 0.33 V (ss_cold) to 0.71 V (ff_cold), 0.61 V at tt | 100 uA drawn out of the pin, which sets the core current (24:1) | a pfet diode to VDD (80/1 um) behind the pin |
| OUTP, OUTN | output | VSS to VDD | buffered differential clock | one sky130_fd_sc_hd__dfxtp_1 clock pin and 10 fF of wire each |

The IBIAS pin voltages are from the osc bench in the sign-off run on commit 24c210e.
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

The rows are held at six corners, except the supply current and the whole VCO at typical (tt
only) and the span of band 1 (ff_cold only):

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 125 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ff_hot | ff | 1.62 V | 125 C | high |

ff_hot is the project's own corner, added because the tank swings least there. The frequency plan's
rows (lowest and highest frequency, overlap) are also held at two more corners of the
specification's range in `signoff/errtank_cover.toml`: ff_hot_low_1v98 (ff, 1.98 V, 125 C, low),
where band 1's bottom is highest, and ss_hot_1v98 (ss, 1.98 V, 125 C, high), where band 0's top is
lowest.

## Performance

Each figure is the worst over corners, bands and the two tune ends. Extracted figures are from the
sign-off run on commit 24c210e (core, varactor and bank extracted, their parallel fingers merged),
with the frequency plan's rows at the two more corners of `signoff/errtank_cover.toml` in the same
run. Model figures are from the model bench at each corner on commit 38267b1, whose circuits and
benches are those of 24c210e. The specification gives phase noise and the frequency agreement to the
model and every other row to the transistors, and a dash marks the column that a row has no figure in.

| row | limit | worst extracted | worst model | state |
|---|---|---|---|---|
| lowest frequency of both bands | at most 2.400 GHz | 2.389 GHz (ff_hot_low) | - | met |
| highest frequency of both bands | at least 2.4835 GHz | 2.498 GHz (ff_hot) | - | met |
| band overlap | at least 15 MHz | 23.4 MHz (ff_hot) | - | met |
| differential tank swing | at least 0.8 Vpp | 1.27 Vpp (ff_hot, band 1, 1.6 V) | - | met |
| whole VCO at tt | at least 0.8 Vpp | 2.07 Vpp (tt, band 1, 1.6 V) | - | met |
| EN to 90% of final tank swing | at most 100 ns | 13.6 ns (ss_cold, band 1, 1.6 V) | - | met |
| buffer output swing | at least 1.2 Vpp | 1.7 Vpp (ff_hot, band 1, 1.6 V) | - | met |
| buffer output swing, 8 mismatch samples | at least 1.2 Vpp | 1.95 Vpp (tt, band 0, 1.6 V, sample 7) | - | met |
| buffer bias loop phase margin | at least 45 deg | 79.9 deg (ss_cold) | - | met |
| EN to 1.2 Vpp on both outputs | at most 100 ns | 13.2 ns (ss_cold, band 1, 1.6 V) | - | met |
| phase noise at 1 MHz, worst band (estimate from .noise) | at most -108 dBc/Hz | - | -109.9 dBc/Hz (ff_cold, band 0, 0.30 V) | met |
| supply current at tt | at most 8 mA | 3.77 mA (tt, band 0, 0.2 V) | - | met |
| model frequency against the transistors | within 1% | - | 0.68% (tt, band 0) | met |
| phase noise at 1 MHz, stretch | at most -115 dBc/Hz | - | -109.9 dBc/Hz (ff_cold, band 0, 0.30 V) | missed (stretch) |
| core current, stretch | at most 2.5 mA | 2.38 mA (ff_cold, band 1, 1.6 V) | - | met |

## Frequency model and phase noise

The model (`errtank/model.py`, the `model` bench) builds the tank from its blocks at each corner:
the spiral and its wiring from an AC sweep, and the varactor (every 50 mV of VTUNE), the bank (each
band) and the core with its tail, buffers and flip-flop loads from transients that drive each block
across the tank with a sine of each amplitude. The core is driven with a third harmonic as well, so
that the tank's third harmonic, balanced at 3 f, enters its admittance at the fundamental. Frequency
and swing are where the tank's admittance vanishes. It then runs the whole VCO in both bands at 0.2,
0.9 and 1.6 V. Frequencies, model against transistors, from the model bench at each corner on
commit 38267b1 (`signoff sim signoff/errtank.toml model --corner C`):

| corner | band | 0.2 V: model / transistors (GHz) | 0.9 V | 1.6 V | largest error | model swing / transistors (Vpp), 0.9 V |
|---|---|---|---|---|---|---|
| tt | 0 | 2.6083 / 2.5908 | 2.5296 / 2.5139 | 2.4289 / 2.4147 | 0.68% | 2.04 / 2.18 |
| tt | 1 | 2.4863 / 2.4715 | 2.4174 / 2.4038 | 2.3276 / 2.3151 | 0.60% | 1.96 / 2.11 |
| ss_hot | 0 | 2.5244 / 2.5106 | 2.4323 / 2.4196 | 2.3375 / 2.3257 | 0.55% | 1.48 / 1.67 |
| ss_hot | 1 | 2.3822 / 2.3712 | 2.3015 / 2.2925 | 2.2161 / 2.2091 | 0.46% | 1.33 / 1.52 |
| ss_cold | 0 | 2.5454 / 2.5348 | 2.4873 / 2.4802 | 2.3777 / 2.3694 | 0.42% | 2.24 / 2.34 |
| ss_cold | 1 | 2.4180 / 2.4093 | 2.3668 / 2.3611 | 2.2691 / 2.2630 | 0.36% | 2.15 / 2.26 |
| ff_cold | 0 | 2.6195 / 2.6058 | 2.5507 / 2.5367 | 2.4591 / 2.4444 | 0.60% | 2.44 / 2.44 |
| ff_cold | 1 | 2.5178 / 2.5030 | 2.4564 / 2.4413 | 2.3737 / 2.3581 | 0.66% | 2.39 / 2.40 |
| ff_hot_low | 0 | 2.6535 / 2.6402 | 2.5581 / 2.5467 | 2.4967 / 2.4842 | 0.51% | 1.83 / 1.97 |
| ff_hot_low | 1 | 2.5399 / 2.5286 | 2.4546 / 2.4454 | 2.3988 / 2.3894 | 0.44% | 1.75 / 1.90 |
| ff_hot | 0 | 2.5087 / 2.4986 | 2.4048 / 2.3982 | 2.3370 / 2.3317 | 0.40% | 1.33 / 1.51 |
| ff_hot | 1 | 2.3592 / 2.3562 | 2.2711 / 2.2695 | 2.2127 / 2.2109 | 0.13% | 1.19 / 1.34 |

The phase noise is an estimate from `.noise`, not from a periodic steady-state analysis. White
sources are weighted by an impulse sensitivity measured at each corner (twelve 10 fC injections
across the tank over a cycle, in each band at 0.9 V); the core's noise is taken quasi-statically over
the cycle; the tail's current noise enters through the frequency pushing that the model finds with
IBIAS 5% either side; the FM terms take VTUNE through the loop filter's 10 kOhm and 20 pF and the
varactors' gate networks with the model's own tuning slope, and the core pfet gates' common-mode
noise through the slope of the model's frequency against the gates' mean voltage, found with 50 nA
into and out of both gates. Every tune point is evaluated and the worst is given. Breakdown at
1 MHz, in dBc/Hz, at each band's worst tune point (same runs):

| corner | band | worst tune | total | tank loss | core | tail at 2 f | core flicker | tail pushing | FM, VTUNE | FM, varactor gates | FM, core gates |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.35 V | -111.7 | -123.4 | -118.6 | -124.9 | -143.4 | -118.4 | -129.2 | -126.9 | -115.5 |
| tt | 1 | 0.35 V | -113.2 | -123.9 | -119.3 | -125.7 | -139.7 | -120.3 | -130.4 | -128.0 | -117.6 |
| ss_hot | 0 | 1.10 V | -111.8 | -119.3 | -115.7 | -123.2 | -142.0 | -133.0 | -122.3 | -118.6 | -125.3 |
| ss_hot | 1 | 1.15 V | -111.3 | -118.7 | -115.4 | -123.2 | -147.8 | -139.1 | -123.3 | -119.6 | -119.3 |
| ss_cold | 0 | 0.55 V | -112.6 | -125.5 | -120.5 | -126.0 | -140.3 | -117.0 | -131.7 | -128.5 | -117.4 |
| ss_cold | 1 | 0.60 V | -115.1 | -126.0 | -121.3 | -126.9 | -136.9 | -121.0 | -131.3 | -128.1 | -120.9 |
| ff_cold | 0 | 0.30 V | -109.9 | -125.4 | -119.1 | -125.1 | -159.5 | -113.8 | -133.7 | -132.5 | -113.9 |
| ff_cold | 1 | 0.30 V | -111.0 | -125.8 | -119.8 | -125.8 | -139.4 | -115.0 | -134.7 | -133.6 | -115.2 |
| ff_hot_low | 0 | 0.20 V | -111.9 | -121.4 | -116.5 | -124.4 | -160.2 | -119.0 | -125.3 | -123.8 | -119.4 |
| ff_hot_low | 1 | 0.85 V | -113.4 | -121.9 | -117.2 | -125.2 | -147.6 | -126.1 | -123.4 | -121.7 | -125.2 |
| ff_hot | 0 | 0.95 V | -110.6 | -118.4 | -114.6 | -123.4 | -154.6 | -147.6 | -121.7 | -117.9 | -119.7 |
| ff_hot | 1 | 0.95 V | -110.4 | -117.7 | -114.2 | -123.4 | -135.4 | -166.3 | -122.7 | -119.0 | -118.7 |

The worst is -109.9 dBc/Hz (ff_cold, band 0, 0.30 V), 1.9 dB inside the specification's -108 and
5.1 dB short of the stretch -115. It also misses the plan's -110 dBc/Hz budget for ff_cold by
0.1 dB. At ff_cold, where the core is voltage-limited, the two largest terms are the tail's current
noise (34 pA/rtHz at 1 MHz) through a frequency pushing of up to 86 MHz/mA and the noise of the core
pfet gates' bias (10.2 nV/rtHz at 1 MHz, the 21 kOhm gate resistors' own) through a slope of
-281 MHz/V, each about -114 dBc/Hz. At the hot corners the spiral's Q of 3.8 and a swing of 1.2 to
1.5 Vpp make the core's white noise and the tank's loss the largest terms, with the varactor gate
networks' FM next. The model's frequency is within 0.68% of the transistors' (tt, band 0); its
swing reads 4 to 13% under the transistors' at the hot corners and tt (the most at ff_hot), which
makes its phase noise there pessimistic, and agrees within 1% at ff_cold.

A tail filter resistor drawn a hundred times short (the planted fault) puts about 150 pA/rtHz into
the core; the sign-off catches it on the tail-noise row (at most 50 pA/rtHz). It took the model to
-103.2 dBc/Hz at tt and -99.5 at ff_cold when the phase-noise row was the fault's catch (its run in
the sign-off of `.ci/run` on commit 8be49eb).

## Results at each corner

The tables below give every row of the sign-off configuration, the specification's and the
project's own, at each corner for each run.

<!-- corner table begin -->

Written by `doc/corner_table.py` from these runs:

- extracted: the sign-off run on commit 24c210e (8 cores), core, varactor and bank extracted with their parallel fingers merged; the model rows from `signoff sim signoff/errtank.toml model --corner C` at each corner on commit 38267b1, whose circuits and benches are those of 24c210e

Each cell gives the worst figure at that corner over bands, tune points and mismatch samples: the lowest for a row with a lower limit, the highest for a row with an upper limit, and the range for a row with both limits or none. A corner at which the run has no figure reads "not run".

### tuning bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Lowest frequency of both bands over the tune range (`cover_low`) | extracted | 2.3149 | 2.2102 | 2.2636 | 2.3578 | 2.3892 | 2.2117 | at most 2.4 | GHz |
| Highest frequency of both bands over the tune range (`cover_high`) | extracted | 2.591 | 2.5104 | 2.5362 | 2.606 | 2.6402 | 2.4984 | at least 2.4835 | GHz |
| Overlap of the two bands (`band_overlap`) | extracted | 57.358 | 44.081 | 40.976 | 59.048 | 44.702 | 23.433 | at least 15 | MHz |
| Steepest 50 mV of either band's tuning curve (review F3, V5) (`tuning_slope`) | extracted | 183.63 | 200.66 | 169.81 | 177.71 | 187.97 | 215.77 | at most 250 | MHz/V |
| Span of band 1 (bank in) at ff_cold, the narrowest corner (review V4) (`band1_span_ff_cold`), held at ff_cold only | extracted | not run | not run | not run | 145.3 | not run | not run | at least 200 | MHz |
| FM noise at 1 MHz from VTUNE with the loop filter's 10 kOhm and 20 pF, at each band's steepest point (review F3, V5) (`fm_noise_vtune`) | extracted | -124.68 | -123.08 | -126.89 | -125.66 | -122.82 | -122.46 | at most -121 | dBc/Hz |
| FM noise at 1 MHz from the varactor gate and bias networks, at each band's steepest point (review F3, V5) (`fm_noise_gates`) | extracted | -122.14 | -119.39 | -123.5 | -124.28 | -121.12 | -118.69 | at most -118 | dBc/Hz |

### osc bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Differential tank swing, peak to peak (`tank_swing`) | extracted | 2.0715 | 1.4245 | 2.2136 | 2.3995 | 1.8736 | 1.273 | at least 0.8 | V |
| Whole VCO oscillating at typical, differential tank swing (`function_typical`), held at tt only | extracted | 2.0715 | not run | not run | not run | not run | not run | at least 0.8 | V |
| Each buffered output, peak to peak, into a sky130_fd_sc_hd flip-flop clock pin (`buffer_swing`) | extracted | 1.9493 | 1.7431 | 1.8537 | 2.1236 | 1.7325 | 1.7033 | at least 1.2 | V |
| Each buffered output over mismatch, peak to peak (`buffer_swing_mismatch`) | extracted | 1.9516 | not run | not run | not run | not run | not run | at least 1.2 | V |
| Total supply current, enabled (`supply_current`), held at tt only | extracted | 3.7674 | not run | not run | not run | not run | not run | at most 8 | mA |
| Core (tail) current (stretch) (`core_current_stretch`) | extracted | 2.3706 | 2.3599 | 2.326 | 2.3765 | 2.3631 | 2.3704 | at most 2.5 (stretch) | mA |
| Core current within 10% of its 2.3 mA design value (review R1) (`core_current`) | extracted | 2.3674 to 2.3706 | 2.3586 to 2.3599 | 2.3211 to 2.326 | 2.3748 to 2.3765 | 2.3597 to 2.3631 | 2.3694 to 2.3704 | 2.07 to 2.53 | mA |
| Differential tank swing with the tank wiring's resistance, for the phase-noise budget (review F6, V3) (`tank_swing_wired`) | extracted | 2.0715 | 1.4245 | 2.2136 | 2.3995 | 1.8736 | 1.273 | at least 1.1 | V |
| Differential tank swing over mismatch (`tank_swing_mismatch`) | extracted | 2.1307 | not run | not run | not run | not run | not run | at least 1.1 | V |
| Off bank switch nodes never below VSS (review R7) (`bank_node_floor`) | extracted | 0.45784 | 0.43369 | 0.32352 | 0.51848 | 0.41437 | 0.47116 | at least 0 | V |
| Off bank switch nodes within max(1.95 V, VDD) (review S2) (`bank_node_ceiling`) | extracted | 60.981 | 52.818 | 57.77 | 66.718 | 54.285 | 52.664 | at most 100 | % |
| Largest gate-to-terminal voltage of the core pairs, as a share of max(1.95 V, VDD) (review A3, F7) (`pair_oxide`) | extracted | 75.312 | 63.832 | 85.397 | 81.317 | 59.463 | 54.861 | at most 100 | % |
| Largest gate-to-terminal voltage of the varactors, as a share of max(1.95 V, VDD) (review A3, F2) (`varactor_oxide`) | extracted | 93.458 | 91.32 | 95.035 | 94.029 | 91.687 | 90.433 | at most 100 | % |
| Each output clocking a dfxtp_1 wired as a toggle divides by two (1) or not (0), at the band edges (review F8) (`divider_toggle`) | extracted | 1 | 0 | 0 | 1 | 1 | 1 | at least 1 (stretch) |  |

### startup bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Enable to 90% of final tank swing (`startup`) | extracted | 4.3534 | 9.5797 | 13.557 | 3.0446 | 4.5511 | 6.3008 | at most 100 | ns |
| Enable to each buffered output swinging 1.2 Vpp (`buffer_startup`) | extracted | 4.195 | 8.9944 | 13.216 | 2.665 | 4.1925 | 5.9086 | at most 100 | ns |
| Enable to 90% of final tank swing over mismatch, in 100 ns records (`startup_mismatch`) | extracted | 3.9327 | not run | not run | not run | not run | not run | at most 100 | ns |
| Varactor gate-to-terminal voltage from the EN edge on, as a share of max(1.95 V, VDD) (review F2) (`varactor_oxide_enable`) | extracted | 95.36 | 95.683 | 98.518 | 97.647 | 93.682 | 93.92 | at most 100 | % |
| Buffer first-stage gate to any terminal from the EN edge on, as a share of max(1.95 V, VDD) (review F4) (`buffer_gate_enable`) | extracted | 77.859 | 66.296 | 75.058 | 82.535 | 69.458 | 66.568 | at most 100 | % |
| Tail filter node 280 to 300 ns after EN against its level before EN (review A2) (`tail_bias_after_enable`) | extracted | -0.46351 to -0.46294 | -0.33264 to -0.32988 | -0.26432 to -0.26363 | -0.66762 to -0.66665 | -1.0014 to -1.0001 | -0.22458 to -0.22354 | -2 to 2 | mV |
| Core pfet gates 280 to 300 ns after EN against VR, the bias that their filtered VB settles to (review G1) (`gate_bias_after_enable`) | extracted | 2.6654 to 3.8953 | 2.7918 to 4.3524 | 0.81828 to 3.2918 | 3.5696 to 4.9157 | 2.4538 to 2.8469 | 0.78407 to 1.2741 | -5 to 5 | mV |

### bufloop bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Phase margin of each buffer's self-bias feedback loop (`buffer_loop_stability`) | extracted | 93.059 | 89.775 | 79.869 | 95.892 | 95.178 | 95.711 | at least 45 | deg |

### model bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Phase noise at 1 MHz offset, worst band (model estimate from .noise) (`phase_noise`) | extracted | -111.69 | -111.28 | -112.65 | -109.93 | -111.9 | -110.4 | at most -108 | dBc/Hz |
| Largest model-to-transistor frequency error over both bands (`model_frequency`) | extracted | 0.67603 | 0.54946 | 0.41913 | 0.6614 | 0.50711 | 0.40484 | at most 1 | % |
| Phase noise at 1 MHz offset, worst band (stretch) (`phase_noise_stretch`) | extracted | -111.69 | -111.28 | -112.65 | -109.93 | -111.9 | -110.4 | at most -115 (stretch) | dBc/Hz |

### spiral bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Tank spiral Q at 2.44 GHz, 2(Z11-Z12), met4 parallel met3 underpass (plan: 5 to 6 at tt, about 3.5 at ss_hot) (`spiral_q_stacked`) | extracted | 5.6778 | 3.7952 | 6.0915 | 8.8135 | 5.5196 | 3.7952 | none |  |
| Tank spiral Q at 2.44 GHz, 2(Z11-Z12), met4 underpass alone (`spiral_q_single`) | extracted | 5.6155 | 3.753 | 6.0294 | 8.7144 | 5.4521 | 3.753 | none |  |
| Tank spiral effective inductance at 2.44 GHz, Im(Zdiff)/omega, stacked underpass (plan: about 5.1 nH) (`spiral_l_nh`) | extracted | 5.0946 | 5.1207 | 5.0882 | 5.0601 | 5.0973 | 5.1207 | none | nH |

### bandswitch bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Bank switch nodes while BAND changes 1 to 0 and back under oscillation (review F5) (`bank_node_band_change`) | extracted | -0.032476 | -0.044893 | -0.041367 | -0.024692 | -0.027292 | -0.034725 | at least -0.3 | V |

### entoggle bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Buffer first-stage gate to any terminal through two EN-low pulses, as a share of max(1.95 V, VDD) (review F4) (`buffer_gate_reenable`) | extracted | 76.363 | 66.093 | 74.333 | 82.055 | 68.058 | 64.228 | at most 100 | % |
| Varactor gate-to-terminal voltage through two EN-low pulses, as a share of max(1.95 V, VDD) (review F2) (`varactor_oxide_reenable`) | extracted | 95.36 | 95.683 | 98.518 | 94.151 | 93.682 | 93.92 | at most 100 | % |
| Tail filter node after EN-low pulses of 30 and 120 ns, against its level before the first EN (review F1) (`tail_bias_after_toggle`) | extracted | -0.44109 | -0.30568 | -0.24646 | -0.64725 | -0.9357 | -0.21347 | -2 to 2 | mV |
| Core current after EN-low pulses of 30 and 120 ns, lower bound (review F1) (`core_current_after_toggle_low`) | extracted | 2.3782 | 2.3582 | 2.3265 | 2.3934 | 2.3745 | 2.369 | at least 2.07 | mA |
| Core current after EN-low pulses of 30 and 120 ns, upper bound (review F1) (`core_current_after_toggle_high`) | extracted | 2.38 | 2.3599 | 2.3267 | 2.3966 | 2.3795 | 2.3708 | at most 2.53 | mA |

### varcv bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Large-signal capacitance of the varactor block at VTUNE 1.6 V over 0.2 V, 0.45 V a side (`varactor_tuning_ratio`) | extracted | 2.1786 | 2.1132 | 2.1761 | 2.1363 | 1.8207 | 1.8873 | at least 1.6 |  |

### tailnoise bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| Tail current noise into the core at 1 MHz, band 0, VTUNE 0.9 V, from .noise at the operating point (review R6) (`tail_noise`) | extracted | 30.463 | 28.015 | 27.318 | 33.744 | 32.737 | 28.19 | at most 50 | pA/rtHz |

<!-- corner table end -->

## Tank spiral

The spiral is an octagonal met5 coil, 6 um wide, with a 61.5 um inner radius and 4.5 turns. Its
lumped model takes the series loss from the kit's met5, met4 and met3 resistor models, so sheet
resistance, corner and temperature coefficient follow the kit. The spiral bench sweeps the two-port
from 0.1 to 20 GHz and reads Q and inductance from the differential impedance 2(Z11 - Z12) at
2.44 GHz.

| corner | Q, met4 underpass | Q, stacked underpass | L, stacked underpass |
|---|---|---|---|
| tt | 5.62 | 5.68 | 5.095 nH |
| ss_hot | 3.75 | 3.80 | 5.121 nH |
| ss_cold | 6.03 | 6.09 | 5.088 nH |
| ff_cold | 8.71 | 8.81 | 5.060 nH |
| ff_hot_low | 5.45 | 5.52 | 5.097 nH |
| ff_hot | 3.75 | 3.80 | 5.121 nH |

Figures are from the spiral bench in the sign-off run on commit 24c210e. The spiral depends only on
the metal corner and the temperature, so ss_hot and ff_hot agree. The stacked underpass raises Q by
1.0 to 1.2% at 2.44 GHz. At tt the stacked spiral peaks at Q = 9.3 near 6.8 GHz and self-resonates
at 17.2 GHz (`signoff sim signoff/errtank.toml spiral` on commit c60576f; the sweep beyond 2.44 GHz
was not read again since).

The spiral's Q bounds the tank's Q from above. The varactor block's Q at 2.44 GHz is 5.0 at ff_cold
and VTUNE 0.2 V and at most 31.7 (errtank_var sign-off on 24c210e), and the switched-in bank's is
44.4 at ss_hot (errtank_bank sign-off on 24c210e), so the tank's Q is lower than the spiral's where
the varactor is depleted.

## Start-up and current

EN starts the tail and the buffers together. The tail's noise filter is charged while EN is low,
so IBIAS must be present at least 1 us before EN rises. At ss_cold, the corner with the slowest
start-up, the tank reaches 90% of its final swing 11.8 to 13.6 ns after the EN edge and both
outputs swing 1.2 Vpp 11.7 to 13.2 ns after it, over both bands at VTUNE 0.2 and 1.6 V (start-up
bench, sign-off run on commit 24c210e). The hold that bypasses the tail's filter and shorts the
core gates' 700 kOhm for about 200 ns after EN leaves the tail's filter node within 1.0 mV of its
level before EN and the core pfet gates within 4.9 mV of VR (the highest at ff_cold, band 0, 1.6 V)
280 to 300 ns after the edge, at every corner of the same run.

![Start-up at ss_cold, band 1, VTUNE 1.6 V](startup.png)

In that run both outputs are low for about a quarter of the first 5 ns after the EN edge at ss_cold,
about 8 ns before the tank swings; a divider already running from OUTP or OUTN would count that
pulse as a clock (listed in `signoff/pending`).

| figure | tt | condition | run |
|---|---|---|---|
| total supply current | 3.67 to 3.77 mA | enabled, both bands, VTUNE 0.2 and 1.6 V, the two toggle flip-flops included | osc bench, sign-off run on 24c210e |
| core current | 2.37 mA | IBIAS 100 uA, mirrored 24:1; 2.32 to 2.38 mA over the six corners | same run |

The core current is set by IBIAS at every corner. The rest of the supply current is the two
buffers, the bias (80 uA of it the core gates' bias, mirrored from the filtered tail gate) and the
flip-flops of the bench's load.

## Flip-flop load

Every bench loads each output with the specification's load, a sky130_fd_sc_hd__dfxtp_1 wired as a
toggle (D from Q through a sky130_fd_sc_hd__inv_1), and 10 fF of wire; the osc bench reads whether
each flip-flop divides by two over the last 30 ns. It does at tt, ff_cold, ff_hot_low and ff_hot at
both band edges, but not at ss_cold or at three of the four points at ss_hot (sign-off run on
commit 24c210e). The flip-flop's clock-to-Q is close to the period at the slow corners, so a product
that divides these outputs needs a faster first divider than the one named.

## Plots

![Phase noise at the worst corner, model estimate from .noise](phase_noise.png)

`phase_noise.png` is written by `doc/plot_phase_noise.py` from the model bench's tables at
ff_cold on commit 38267b1. It shows the total of each band and the terms of the worse band at the
corner whose total at 1 MHz is highest, with the specification's -108 dBc/Hz at 1 MHz marked.

![Tuning curves at the six corners, extracted](tuning.png)

`tuning.png` is written by `doc/plot_tuning.py` from the tuning curves of the sign-off run on commit
24c210e, and `startup.png` by `doc/plot_startup.py` from the ss_cold start-up run of the same run,
band 1 and VTUNE 1.6 V.

![Large-signal C-V of the extracted varactor block](varactor_cv.png)

`varactor_cv.png` is written by `doc/plot_cv.py` from `signoff sim signoff/errtank.toml varcv
--corner C --at amp=A` on commit 38267b1 at each corner, with A the corner's mean tank swing a side
over the four osc points of the sign-off run on 24c210e (0.36 V at ff_hot to 0.60 V at ff_cold).

The layouts below are drawn by `doc/plot_layout.py` from the GDS that `signoff extract` writes.

| errtank_core | errtank_var | errtank_bank |
|---|---|---|
| ![core](errtank_core.png) | ![varactor](errtank_var.png) | ![bank](errtank_bank.png) |

## What is not built

- The spiral is not drawn. It is a lumped model, and its Q has not been checked against a drawn
  coil.
- The tail and the buffers are not drawn and are simulated as schematics.
- Every row that is not met yet stands in `signoff/pending` with its reason, and is not signed off.
- The model was run on the extracted blocks only, without mismatch; its rows have no schematic
  figure. Its phase noise is a sum of terms from `.noise` with a measured impulse sensitivity, not
  a periodic-noise analysis; the varactors' and bank's response to the tank's third harmonic is
  left out (the core's is in), and the model's swing reads 4 to 13% under the transistors' at the
  hot corners and tt.
- No row reads the outputs' excursion past the rails or the short low pulse on the outputs just
  after enable (both listed in `signoff/pending`).
