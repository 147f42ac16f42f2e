# Corner crossings

The crossings put the transistors of one corner with the resistors and capacitors of the other, at
the supply and temperature that stress each block most. They run outside CI, on the schematic, with
the configuration `benches/crossings.toml` and `make crossings`. The figures below are from
`signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` on commit a6d0d67, when the
configuration held its own copy of the rows; it now includes `signoff/errtank.toml` and runs with
`--schematic` (bufloop at ss_cold_low gives the same 78.0 deg). osc ran at both
bands and both tune ends, startup at band 0 and VTUNE 1.6 V (the varactor's worst oxide point),
bufloop, and bandswitch at band 1 and VTUNE 0.9 V. Every row of the configuration was met.

| crossing | process, supply, temperature, res and cap | tank swing | buffer swing | core current | pair oxide | varactor oxide, steady / at enable | start-up | buffer loop margin | bank nodes while BAND changes |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | ss, 1.62 V, -40 C, low | 2.59 Vpp | 1.89 Vpp | 2.31 mA | 93.5% | 94.8% / 96.1% | 7.1 ns | 78 deg | -0.032 V |
| ss_hot_low | ss, 1.62 V, 125 C, low | 2.08 Vpp | 1.79 Vpp | 2.36 mA | 71.9% | 92.6% / 94.4% | 4.3 ns | 88 deg | -0.029 V |
| ff_cold_high | ff, 1.98 V, -40 C, high | 2.18 Vpp | 2.12 Vpp | 2.39 mA | 81.0% | 93.9% / 95.0% | 3.1 ns | 96 deg | -0.025 V |
| ff_hot_low | ff, 1.62 V, 125 C, low | 1.91 Vpp | 1.74 Vpp | 2.37 mA | 62.9% | 91.8% / 93.5% | 3.7 ns | 95 deg | -0.028 V |

Swings and currents are the worst of the four osc points; the oxide figures are shares of
max(1.95 V, VDD). The pfet pair's 1.952 V at ss, -40 C, res and cap low in the first cut is now
1.82 V (93.5%). The tail filter node moved at most 1.5 mV after enable (ss_cold_low). The EN-toggle
bench was not run at the crossings. ff, 125 C, 1.62 V with res and cap high is the sign-off corner
ff_hot, and ff_hot_low is now a corner of the locked limits, so `make crossings` no longer runs it
and its figures are in the datasheet; its line above is from the crossings run named above, on a
circuit since changed.
