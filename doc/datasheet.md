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
| EN | input | CMOS, VSS to VDD | 1 runs the VCO and both buffers, 0 stops them. A static level | gates of 0.15 um transistors, 34 um wide in each buffer (its footers, pull-up and inverter) and 5 um in the tail, with the tail's 300 um poly delay resistor; not simulated as a pin capacitance |
| BAND | input | CMOS, VSS to VDD | 1 switches the bank in (low band, band 1), 0 gives the high band (band 0). May change while the VCO runs | gates of the bank's first inverter, 1 um pfet and 0.5 um nfet at 0.15 um; not simulated as a pin capacitance |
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
the sign-off run of `.ci/run` on commit 8be49eb (core, varactor and bank extracted). Model figures are from the model bench in the same run. The specification gives
phase noise and the frequency agreement to the model and every other row to the transistors, and a
dash marks the column that a row has no figure in.

| row | limit | worst extracted | worst model | state |
|---|---|---|---|---|
| lowest frequency of both bands | at most 2.400 GHz | 2.390 GHz (ff_cold) | - | met |
| highest frequency of both bands | at least 2.4835 GHz | 2.499 GHz (ff_hot) | - | met |
| band overlap | at least 15 MHz | 35.0 MHz (ff_hot) | - | met |
| differential tank swing | at least 0.8 Vpp | 1.28 Vpp (ff_hot, band 1, 1.6 V) | - | met |
| whole VCO at tt | at least 0.8 Vpp | 2.06 Vpp (band 1, 1.6 V) | - | met |
| EN to 90% of final tank swing | at most 100 ns | 14.3 ns (ss_cold, band 1, 1.6 V) | - | met |
| buffer output swing | at least 1.2 Vpp | 1.71 Vpp (ff_hot, band 1, 1.6 V) | - | met |
| buffer output swing, 8 mismatch samples | at least 1.2 Vpp | 1.96 Vpp (tt, band 0, 1.6 V) | - | met |
| buffer bias loop phase margin | at least 45 deg | 79.9 deg (ss_cold) | - | met |
| EN to 1.2 Vpp on both outputs | at most 100 ns | 14.0 ns (ss_cold, band 1, 1.6 V) | - | met |
| phase noise at 1 MHz, worst band (estimate from .noise) | at most -108 dBc/Hz | - | -111.1 dBc/Hz (ff_hot, band 1, 0.9 V) | met |
| supply current at tt | at most 8 mA | 3.61 mA (band 0, 0.2 V) | - | met |
| model frequency against the transistors | within 1% | - | 0.58% (ss_hot, band 0) | met |
| phase noise at 1 MHz, stretch | at most -115 dBc/Hz | - | -111.1 dBc/Hz (ff_hot, band 1, 0.9 V) | missed (stretch) |
| core current, stretch | at most 2.5 mA | 2.38 mA (ff_cold) | - | met |

## Frequency model and phase noise

The model (`errtank/model.py`, the `model` bench) builds the tank from its blocks at each corner:
the spiral and its wiring from an AC sweep, and the varactor (every 50 mV of VTUNE), the bank (each
band) and the core with its tail, buffers and flip-flop loads from transients that drive each block
across the tank with a sine of each amplitude. The core is driven with a third harmonic as well, so
that the tank's third harmonic, balanced at 3 f, enters its admittance at the fundamental. Frequency
and swing are where the tank's admittance vanishes. It then runs the whole VCO in both bands at 0.2,
0.9 and 1.6 V. Frequencies, model against transistors, from the model bench in the sign-off run of
`.ci/run` on commit 8be49eb:

| corner | band | 0.2 V: model / transistors (GHz) | 0.9 V | 1.6 V | largest error | model swing / transistors (Vpp), 0.9 V |
|---|---|---|---|---|---|---|
| tt | 0 | 2.6013 / 2.5945 | 2.5302 / 2.5233 | 2.4393 / 2.4318 | 0.31% | 2.13 / 2.15 |
| tt | 1 | 2.5021 / 2.4954 | 2.4383 / 2.4312 | 2.3554 / 2.3479 | 0.32% | 2.07 / 2.09 |
| ss_hot | 0 | 2.5243 / 2.5102 | 2.4396 / 2.4255 | 2.3536 / 2.3404 | 0.58% | 1.57 / 1.62 |
| ss_hot | 1 | 2.4072 / 2.3947 | 2.3327 / 2.3197 | 2.2546 / 2.2427 | 0.56% | 1.45 / 1.50 |
| ss_cold | 0 | 2.5398 / 2.5352 | 2.4876 / 2.4841 | 2.3880 / 2.3819 | 0.26% | 2.30 / 2.31 |
| ss_cold | 1 | 2.4366 / 2.4306 | 2.3897 / 2.3844 | 2.2991 / 2.2922 | 0.30% | 2.23 / 2.24 |
| ff_cold | 0 | 2.6155 / 2.6148 | 2.5534 / 2.5499 | 2.4697 / 2.4648 | 0.20% | 2.48 / 2.40 |
| ff_cold | 1 | 2.5327 / 2.5294 | 2.4761 / 2.4703 | 2.3992 / 2.3923 | 0.29% | 2.44 / 2.38 |
| ff_hot | 0 | 2.5103 / 2.4998 | 2.4166 / 2.4061 | 2.3550 / 2.3464 | 0.44% | 1.38 / 1.45 |
| ff_hot | 1 | 2.3883 / 2.3814 | 2.3044 / 2.2985 | 2.2500 / 2.2449 | 0.29% | 1.26 / 1.32 |

The phase noise is an estimate from `.noise`, not from a periodic steady-state analysis. White
sources are weighted by an impulse sensitivity measured at each corner (twelve 10 fC injections
across the tank over a cycle, in each band at 0.9 V); the core's noise is taken quasi-statically over
the cycle; the tail's current noise enters through the frequency pushing that the model finds with
IBIAS 5% either side; the FM terms take VTUNE through the loop filter's 10 kOhm and 20 pF and the
varactors' gate networks, with the model's own tuning slope. Every tune point is evaluated and the
worst is given. Breakdown at 1 MHz, in dBc/Hz, at each band's worst tune point (same run):

| corner | band | worst tune | total | tank loss | core | tail at 2 f | core flicker | tail pushing | FM, VTUNE | FM, gates |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.40 V | -113.7 | -123.4 | -118.6 | -124.8 | -154.5 | -117.5 | -129.1 | -126.5 |
| tt | 1 | 0.45 V | -114.5 | -123.7 | -119.1 | -125.5 | -137.0 | -119.2 | -129.0 | -126.4 |
| ss_hot | 0 | 1.10 V | -111.9 | -119.0 | -115.4 | -122.8 | -139.3 | -130.6 | -123.2 | -119.3 |
| ss_hot | 1 | 1.10 V | -112.1 | -118.7 | -115.4 | -122.9 | -135.9 | -139.6 | -124.0 | -120.1 |
| ss_cold | 0 | 0.55 V | -114.0 | -125.4 | -120.4 | -125.9 | -139.2 | -116.3 | -132.7 | -129.3 |
| ss_cold | 1 | 0.60 V | -115.3 | -125.9 | -121.0 | -126.6 | -142.2 | -118.3 | -132.1 | -128.7 |
| ff_cold | 0 | 0.35 V | -111.7 | -125.2 | -118.7 | -124.4 | -140.4 | -113.3 | -132.6 | -131.2 |
| ff_cold | 1 | 0.30 V | -112.6 | -125.9 | -119.6 | -125.4 | -159.1 | -114.2 | -135.4 | -134.1 |
| ff_hot | 0 | 0.90 V | -111.3 | -118.3 | -114.5 | -123.2 | -134.6 | -139.2 | -122.5 | -118.5 |
| ff_hot | 1 | 0.90 V | -111.1 | -117.7 | -114.2 | -123.1 | -132.1 | -149.3 | -123.3 | -119.4 |

The worst is -111.1 dBc/Hz (ff_hot, band 1, 0.9 V), 3 dB inside the specification's -108 and 3.9 dB
short of the stretch -115. At the hot corners the spiral's Q of 3.8 and a swing of 1.2 to 1.5 Vpp
make the core's white noise and the tank's loss the largest terms, with the gate networks' FM next;
at tt, ss_cold and ff_cold the tail's current noise (28 to 34 pA/rtHz at 1 MHz) through a pushing of
up to 91 MHz/mA leads. The model's error against the transistors is at most 0.58% (ss_hot); its swing
reads 3 to 5% under the transistors' at the hot corners and up to 3% over at ff_cold. A tail filter resistor drawn a hundred
times short (the planted fault) puts about 150 pA/rtHz into the core and takes the model to -103.2
dBc/Hz at tt, -102.1 at ss_cold and -99.5 at ff_cold, where the pushing is largest (the fault's run
in the same sign-off).

## Results at each corner

The tables below give every row of the sign-off configuration, the specification's and the
project's own, at each corner for each run.

<!-- corner table begin -->

Written by `doc/corner_table.py` from these runs:

- extracted: the sign-off run of .ci/run on commit 8be49eb, core, varactor and bank extracted; the model rows are the model bench's in that run (`build/signoff/errtank`)
- schematic: signoff sim signoff/errtank.toml BENCH --schematic --samples 0 on commit b0891d2, every bench but the model (`build/signoff/schematic`)

Each cell gives the worst figure at that corner over bands, tune points and mismatch samples: the lowest for a row with a lower limit, the highest for a row with an upper limit, and the range for a row with both limits or none. A corner at which the run has no figure reads "not run".

### tuning bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency of both bands over the tune range (`cover_low`) | extracted | 2.347 | 2.2424 | 2.2928 | 2.3897 | 2.2444 | at most 2.4 | GHz |
|  | schematic | 2.5044 | 2.3994 | 2.4386 | 2.5551 | 2.4027 |  |  |
| Highest frequency of both bands over the tune range (`cover_high`) | extracted | 2.5939 | 2.5095 | 2.5358 | 2.6144 | 2.4991 | at least 2.4835 | GHz |
|  | schematic | 2.8311 | 2.7467 | 2.7581 | 2.8586 | 2.7357 |  |  |
| Overlap of the two bands (`band_overlap`) | extracted | 64 | 54.023 | 49.272 | 66.842 | 34.972 | at least 15 | MHz |
|  | schematic | 71.824 | 57.488 | 53.89 | 75.109 | 33.126 |  |  |
| Steepest 50 mV of either band's tuning curve (review F3, V5) (`tuning_slope`) | extracted | 170.63 | 191.35 | 156.65 | 165.81 | 202.19 | at most 250 | MHz/V |
|  | schematic | 212.94 | 231.75 | 206.64 | 212.4 | 244.77 |  |  |
| Span of band 1 (bank in) at ff_cold, the narrowest corner (review V4) (`band1_span_ff_cold`), held at ff_cold only | extracted | not run | not run | not run | 139.28 | not run | at least 200 | MHz |
|  | schematic | not run | not run | not run | 177.89 | not run |  |  |
| FM noise at 1 MHz from VTUNE with the loop filter's 10 kOhm and 20 pF, at each band's steepest point (review F3, V5) (`fm_noise_vtune`) | extracted | -125.29 | -123.49 | -127.57 | -126.23 | -123 | at most -121 | dBc/Hz |
|  | schematic | -123.16 | -121.62 | -124.86 | -123.86 | -121.14 |  |  |
| FM noise at 1 MHz from the varactor gate and bias networks, at each band's steepest point (review F3, V5) (`fm_noise_gates`) | extracted | -122.55 | -119.57 | -123.98 | -124.66 | -119.03 | at most -118 | dBc/Hz |
|  | schematic | -120.63 | -117.91 | -121.58 | -122.51 | -117.37 |  |  |

### osc bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Differential tank swing, peak to peak (`tank_swing`) | extracted | 2.0578 | 1.4399 | 2.2015 | 2.3723 | 1.2778 | at least 0.8 | V |
|  | schematic | 2.1446 | 1.587 | 2.2803 | 2.4321 | 1.4314 |  |  |
| Whole VCO oscillating at typical, differential tank swing (`function_typical`), held at tt only | extracted | 2.0578 | not run | not run | not run | not run | at least 0.8 | V |
|  | schematic | 2.1446 | not run | not run | not run | not run |  |  |
| Each buffered output, peak to peak, into a sky130_fd_sc_hd flip-flop clock pin (`buffer_swing`) | extracted | 1.9529 | 1.7464 | 1.8607 | 2.1279 | 1.7056 | at least 1.2 | V |
|  | schematic | 1.963 | 1.758 | 1.8706 | 2.137 | 1.717 |  |  |
| Each buffered output over mismatch, peak to peak (`buffer_swing_mismatch`) | extracted | 1.9558 | not run | not run | not run | not run | at least 1.2 | V |
|  | schematic | not run | not run | not run | not run | not run |  |  |
| Total supply current, enabled (`supply_current`), held at tt only | extracted | 3.6124 | not run | not run | not run | not run | at most 8 | mA |
|  | schematic | 3.658 | not run | not run | not run | not run |  |  |
| Core (tail) current (stretch) (`core_current_stretch`) | extracted | 2.3771 | 2.3674 | 2.3335 | 2.3805 | 2.3754 | at most 2.5 (stretch) | mA |
|  | schematic | 2.3741 | 2.3667 | 2.3302 | 2.3774 | 2.3744 |  |  |
| Core current within 10% of its 2.3 mA design value (review R1) (`core_current`) | extracted | 2.3742 to 2.3771 | 2.3668 to 2.3674 | 2.3295 to 2.3335 | 2.379 to 2.3805 | 2.3748 to 2.3754 | 2.07 to 2.53 | mA |
|  | schematic | 2.3704 to 2.3741 | 2.3642 to 2.3667 | 2.3249 to 2.3302 | 2.3759 to 2.3774 | 2.3729 to 2.3744 |  |  |
| Differential tank swing with the tank wiring's resistance, for the phase-noise budget (review F6, V3) (`tank_swing_wired`) | extracted | 2.0578 | 1.4399 | 2.2015 | 2.3723 | 1.2778 | at least 1.1 | V |
|  | schematic | 2.1446 | 1.587 | 2.2803 | 2.4321 | 1.4314 |  |  |
| Differential tank swing over mismatch (`tank_swing_mismatch`) | extracted | 2.1035 | not run | not run | not run | not run | at least 1.1 | V |
|  | schematic | not run | not run | not run | not run | not run |  |  |
| Off bank switch nodes never below VSS (review R7) (`bank_node_floor`) | extracted | 0.46687 | 0.44816 | 0.33429 | 0.5282 | 0.48656 | at least 0 | V |
|  | schematic | 0.37944 | 0.36795 | 0.25126 | 0.42945 | 0.4037 |  |  |
| Off bank switch nodes within max(1.95 V, VDD) (review S2) (`bank_node_ceiling`) | extracted | 60.252 | 52.152 | 57.013 | 65.89 | 51.895 | at most 100 | % |
|  | schematic | 63.977 | 55.508 | 60.696 | 70.036 | 55.279 |  |  |
| Largest gate-to-terminal voltage of the core pairs, as a share of max(1.95 V, VDD) (review A3, F7) (`pair_oxide`) | extracted | 75.819 | 64.213 | 86.284 | 81.86 | 55.091 | at most 100 | % |
|  | schematic | 78.473 | 67.296 | 89.013 | 84.692 | 58.47 |  |  |
| Largest gate-to-terminal voltage of the varactors, as a share of max(1.95 V, VDD) (review A3, F2) (`varactor_oxide`) | extracted | 93.357 | 91.166 | 94.954 | 93.781 | 90.204 | at most 100 | % |
|  | schematic | 93.795 | 92.073 | 95.4 | 95.24 | 91.203 |  |  |

### startup bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Enable to 90% of final tank swing (`startup`) | extracted | 4.2581 | 6.3385 | 14.3 | 3.0261 | 5.559 | at most 100 | ns |
|  | schematic | 3.8542 | 5.5179 | 9.2651 | 2.5945 | 4.4093 |  |  |
| Enable to each buffered output swinging 1.2 Vpp (`buffer_startup`) | extracted | 4.1014 | 6.4183 | 13.977 | 2.6498 | 5.397 | at most 100 | ns |
|  | schematic | 3.7054 | 5.3815 | 9.1478 | 2.6367 | 4.4659 |  |  |
| Enable to 90% of final tank swing over mismatch (`startup_mismatch`) | extracted | 3.6916 | not run | not run | not run | not run | at most 100 | ns |
|  | schematic | not run | not run | not run | not run | not run |  |  |
| Varactor gate-to-terminal voltage from the EN edge on, as a share of max(1.95 V, VDD) (review F2) (`varactor_oxide_enable`) | extracted | 95.268 | 94.578 | 98.32 | 97.905 | 93.354 | at most 100 | % |
|  | schematic | 95.682 | 94.21 | 97.793 | 99.717 | 93.416 |  |  |
| Buffer first-stage gate to any terminal from the EN edge on, as a share of max(1.95 V, VDD) (review F4) (`buffer_gate_enable`) | extracted | 77.386 | 68.913 | 75.914 | 82.403 | 64.294 | at most 100 | % |
|  | schematic | 80.155 | 71.587 | 75.905 | 84.184 | 67.257 |  |  |
| Tail filter node 280 to 300 ns after EN against its level before EN (review A2) (`tail_bias_after_enable`) | extracted | -0.56564 to -0.55788 | -0.34433 to -0.34098 | -0.45958 to -0.43349 | -0.85881 to -0.8485 | -0.22403 to -0.2224 | -2 to 2 | mV |
|  | schematic | -0.56562 to -0.55708 | -0.34576 to -0.34041 | -0.43141 to -0.40235 | -0.86153 to -0.85156 | -0.22514 to -0.2225 |  |  |

### bufloop bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Phase margin of each buffer's self-bias feedback loop (`buffer_loop_stability`) | extracted | 93.059 | 89.775 | 79.869 | 95.892 | 95.711 | at least 45 | deg |
|  | schematic | 93.059 | 89.775 | 79.869 | 95.892 | 95.711 |  |  |

### model bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Phase noise at 1 MHz offset, worst band (model estimate from .noise) (`phase_noise`) | extracted | -113.68 | -111.91 | -114.03 | -111.66 | -111.14 | at most -108 | dBc/Hz |
|  | schematic | not run | not run | not run | not run | not run |  |  |
| Largest model-to-transistor frequency error over both bands (`model_frequency`) | extracted | 0.32177 | 0.57929 | 0.30031 | 0.28884 | 0.43747 | at most 1 | % |
|  | schematic | not run | not run | not run | not run | not run |  |  |
| Phase noise at 1 MHz offset, worst band (stretch) (`phase_noise_stretch`) | extracted | -113.68 | -111.91 | -114.03 | -111.66 | -111.14 | at most -115 (stretch) | dBc/Hz |
|  | schematic | not run | not run | not run | not run | not run |  |  |

### spiral bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Tank spiral Q at 2.44 GHz, 2(Z11-Z12), met4 parallel met3 underpass (plan: 5 to 6 at tt, about 3.5 at ss_hot) (`spiral_q_stacked`) | extracted | 5.6778 | 3.7952 | 6.0915 | 8.8135 | 3.7952 | none |  |
|  | schematic | 5.6778 | 3.7952 | 6.0915 | 8.8135 | 3.7952 |  |  |
| Tank spiral Q at 2.44 GHz, 2(Z11-Z12), met4 underpass alone (`spiral_q_single`) | extracted | 5.6155 | 3.753 | 6.0294 | 8.7144 | 3.753 | none |  |
|  | schematic | 5.6155 | 3.753 | 6.0294 | 8.7144 | 3.753 |  |  |
| Tank spiral effective inductance at 2.44 GHz, Im(Zdiff)/omega, stacked underpass (plan: about 5.1 nH) (`spiral_l_nh`) | extracted | 5.0946 | 5.1207 | 5.0882 | 5.0601 | 5.1207 | none | nH |
|  | schematic | 5.0946 | 5.1207 | 5.0882 | 5.0601 | 5.1207 |  |  |

### bandswitch bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Bank switch nodes while BAND changes 1 to 0 and back under oscillation (review F5) (`bank_node_band_change`) | extracted | -0.025698 | -0.028172 | -0.027632 | -0.023247 | -0.023927 | at least -0.3 | V |
|  | schematic | -0.028284 | -0.031813 | -0.030992 | -0.026819 | -0.028947 |  |  |

### entoggle bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Buffer first-stage gate to any terminal through two EN-low pulses, as a share of max(1.95 V, VDD) (review F4) (`buffer_gate_reenable`) | extracted | 75.876 | 66.558 | 75.217 | 81.992 | 62.154 | at most 100 | % |
|  | schematic | 78.848 | 69.898 | 74.811 | 83.85 | 65.327 |  |  |
| Varactor gate-to-terminal voltage through two EN-low pulses, as a share of max(1.95 V, VDD) (review F2) (`varactor_oxide_reenable`) | extracted | 95.311 | 94.682 | 98.32 | 94.172 | 93.354 | at most 100 | % |
|  | schematic | 95.682 | 94.793 | 97.73 | 94.481 | 93.416 |  |  |
| Tail filter node after EN-low pulses of 30 and 120 ns, against its level before the first EN (review F1) (`tail_bias_after_toggle`) | extracted | -0.45653 | -0.32061 | -0.35927 | -0.68601 | -0.21877 | -2 to 2 | mV |
|  | schematic | -0.45949 | -0.3222 | -0.34196 | -0.69349 | -0.2198 |  |  |
| Core current after EN-low pulses of 30 and 120 ns, lower bound (review F1) (`core_current_after_toggle_low`) | extracted | 2.3797 | 2.3627 | 2.3261 | 2.3969 | 2.3738 | at least 2.07 | mA |
|  | schematic | 2.3777 | 2.3619 | 2.3243 | 2.3962 | 2.373 |  |  |
| Core current after EN-low pulses of 30 and 120 ns, upper bound (review F1) (`core_current_after_toggle_high`) | extracted | 2.3803 | 2.3636 | 2.3286 | 2.4005 | 2.3738 | at most 2.53 | mA |
|  | schematic | 2.3785 | 2.3632 | 2.3265 | 2.3967 | 2.3734 |  |  |

### varcv bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Large-signal capacitance of the varactor block at VTUNE 1.6 V over 0.2 V, 0.45 V a side (`varactor_tuning_ratio`) | extracted | 2.1672 | 2.1032 | 2.1661 | 2.1257 | 1.88 | at least 1.6 |  |
|  | schematic | 2.4726 | 2.3672 | 2.4726 | 2.4272 | 2.0634 |  |  |

### divider bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Each output clocking a dfxtp_1 wired as a toggle divides by two (1) or not (0), at the band edges (review F8) (`divider_toggle`) | extracted | 1 | 0 | 0 | 1 | 1 | at least 1 (stretch) |  |
|  | schematic | 1 | 0 | 0 | 1 | 1 |  |  |

### tailnoise bench

| row | run | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|---|
| Tail current noise into the core at 1 MHz, band 0, VTUNE 0.9 V, from .noise at the operating point (review R6) (`tail_noise`) | extracted | 30.493 | 27.792 | 27.117 | 33.947 | 28.155 | at most 50 | pA/rtHz |
|  | schematic | 30.48 | 27.781 | 27.104 | 33.932 | 28.13 |  |  |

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
| total supply current | 3.53 to 3.61 mA | enabled, both bands, VTUNE 0.2 and 1.6 V | osc bench, sign-off run of `.ci/run` on 8be49eb |
| core current | 2.37 to 2.38 mA | IBIAS 100 uA, mirrored 24:1; 2.33 to 2.38 mA over the five corners | same run |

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

`phase_noise.png` is written by `doc/plot_phase_noise.py` from the model bench's tables of the
sign-off run of `.ci/run` on commit 8be49eb (ff_hot). It shows the total of each band and the terms of the worse band at the
corner whose total at 1 MHz is highest, with the specification's -108 dBc/Hz at 1 MHz marked.

![Tuning curves at the five corners, extracted](tuning.png)

`tuning.png` is written by `doc/plot_tuning.py` from the tuning curves of the same
run. `startup.png` is written by `doc/plot_startup.py` from the ss_cold run named above, band 1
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
- The model was run on the extracted blocks only, without mismatch; its rows have no schematic
  figure. Its phase noise is a sum of terms from `.noise` with a measured impulse sensitivity, not
  a periodic-noise analysis; the varactors' and bank's response to the tank's third harmonic is
  left out (the core's is in), and the model's swing reads 3 to 5% under the transistors' at the
  hot corners.
- No row reads the outputs' excursion past the rails or the short low pulse on the outputs just
  after enable (both listed in `signoff/pending`).
