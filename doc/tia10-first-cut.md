# tia10 first cut

The first sizing of tia10 was made before restia exists, from schematic runs of the block at all seven corners. This page gives the reasoning and the figures of those runs, with C extraction only. The crossings of the specification's ranges later showed a miss of the peaking row, and the layout, C, Cf and Rf were changed (Crossings of the specification's ranges, in this folder). The sizes and figures below are those of the first cut.

## Sizes

Every stage is built from one unit finger at L = 1 um: an sg13_lv_nmos finger of 2 um, an sg13_lv_pmos finger of 4 um and a diode-connected sg13_lv_pmos finger of 1 um. The stages differ only in finger count.

| part | fingers or size | note |
|---|---|---|
| stage one | 20 | sets the front-end noise |
| replica | 2 | one tenth of stage one's current |
| stages two and three | 3 each | |
| Rf | 8 rppd segments, 0.5 um x 24 um | 384 squares, about 100 kOhm |
| C | cap_cmim 5.16 um x 5.16 um | about 40 fF, in to the output of stage two |
| Cf | cap_cmim 4.5 um x 4.5 um | about 30 fF, out to in |

design/tia10/sizes.toml holds these values, and the schematic and the layout parameters are written from it.

## Reasoning

All stages share the unit and its channel length, so the three trip points and the replica's agree at every corner. A schematic run of the plan's starting point, with stages two and three at 0.3 um under a stage one at 1 um, lost 12 to 15 mV of offset to the trip-point difference (design review, R7). With one length the offset without mismatch stays under 0.1 mV at every corner.

The supply current is largest at ff_cold for L = 1 um (design review, R5). The plan's first design of 20 + 4 + 4 + 4 fingers drew 1.55 mA there, over the 1.5 mA row. The replica was cut to 2 fingers and stages two and three to 3, which brings ff_cold to 1.36 mA and tt to 0.66 mA. The replica's mismatch still gives only 3.8 mV at 3 sigma.

The noise row binds at ss_hot (design review, R6), where stage one's flicker noise is highest. Stage one keeps 20 fingers of 1 um length, which gives 16.2 nA there against the 20 nA row. The 12 nA stretch row is missed at ss_hot and ss_cold and met elsewhere. Rf's own noise is about 0.4 nA over the band, so raising Rf does not help, and the amplifier's noise referred through the 50 pF photodiode dominates.

C is set for bandwidth, not for in-band noise (design review, R1). A sweep of C at schematic level gave, at the worst corner of each row:

| C (fF) | bandwidth at ss_hot (MHz) | peaking at ss_cold (dB) | noise at ss_hot (nA) |
|---|---|---|---|
| 0 | 10.76 | 0.00 | 15.31 |
| 60 | 12.40 | 0.36 | 16.15 |
| 120 | 14.04 | 1.14 | 17.10 |
| 200 | 15.57 | 2.60 | 18.60 |

The peaking row binds at ss_cold under 1 uA of photocurrent, where stage three's diode load loses drive and the loop's crossover rises. On the schematic, 60 fF kept the peaking at 0.36 dB. The extracted layout raised it to 1.00 dB, over the row. The wiring adds coupling across each inverter (5.9 fF from in to n1, 3.3 fF from n1 to n2 and 6.4 fF from n2 to out) on top of the devices' own gate-drain capacitance. C was therefore cut to 40 fF, which gives 0.75 dB at ss_cold and 12.4 MHz at ss_hot after extraction. With C of 30 fF the extracted peaking is still 0.64 dB, so most of what remains comes from the wiring and not from C. The ac bench on the extracted netlist of 40 fF at ss_cold, run directly in ngspice, gave 0.75 dB as extracted, 0.32 dB with those three couplings taken out, and 0.11 dB with every wiring capacitor taken out. A layout that keeps the inputs and outputs of the inverters further apart would buy back peaking margin for C. The in-band noise rises slightly with C, as design review R1 expects.

## Figures

Both tables come from `signoff run signoff/tia10.toml` on 2026-12-21 with the sizes above. The schematic figures are from a run with the schematic netlist as the cell and no layout (`--only spec`), the extracted ones from `make`, which runs signoff on the netlist that Magic extracts from build/tia10.gds. The offset row gave 3.79 mV on the schematic and 3.47 mV extracted (mean + 3 sigma of 30 mismatch samples at tt), and the drawn area is 3374 um2.

On the schematic:

| row | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| transimpedance (dBOhm) | 99.86 | 100.8 | 100.6 | 99.04 | 98.88 | 99.86 | 99.86 |
| bandwidth (MHz) | 14.32 | 11.84 | 15.05 | 13.46 | 18.12 | 13.99 | 14.53 |
| peaking (dB) | 0 | 0 | 0.18 | 0 | 0 | 0 | 0 |
| noise (nA) | 11.79 | 15.86 | 12.10 | 12.45 | 8.69 | 11.77 | 11.77 |
| offset at corners (mV) | -0.022 | -0.007 | -0.004 | -0.078 | -0.050 | -0.042 | -0.004 |
| supply current (mA) | 0.659 | 0.316 | 0.252 | 1.152 | 1.359 | 0.663 | 0.656 |
| stability (%) | 5e-8 | 9.7e-7 | 2.0e-7 | 2.5e-7 | 9.6e-7 | 1.3e-7 | 5.6e-7 |
| bandwidth under 1 uA (MHz) | 18.81 | 17.84 | 25.97 | 15.58 | 21.15 | 18.32 | 19.15 |
| peaking under 1 uA (dB) | 0 | 0 | 0.18 | 0 | 0 | 0 | 0 |
| swing under 1 uA (mV) | 98.4 | 109.2 | 107.2 | 89.5 | 87.9 | 98.4 | 98.4 |

Extracted:

| row | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| transimpedance (dBOhm) | 99.86 | 100.8 | 100.6 | 99.04 | 98.88 | 99.86 | 99.86 |
| bandwidth (MHz) | 15.05 | 12.44 | 15.76 | 14.05 | 18.92 | 14.70 | 15.28 |
| peaking (dB) | 0 | 0.06 | 0.75 | 0 | 0 | 0 | 0 |
| noise (nA) | 11.98 | 16.31 | 12.42 | 12.62 | 8.76 | 11.96 | 11.96 |
| offset at corners (mV) | -0.021 | -0.006 | -0.004 | -0.070 | -0.047 | -0.039 | -0.004 |
| supply current (mA) | 0.659 | 0.316 | 0.252 | 1.152 | 1.359 | 0.663 | 0.656 |
| stability (%) | 8.9e-7 | 7.9e-8 | 3.7e-8 | 1.8e-7 | 8.1e-7 | 3.3e-7 | 2.0e-7 |
| bandwidth under 1 uA (MHz) | 19.75 | 17.93 | 24.92 | 16.35 | 22.21 | 19.25 | 20.10 |
| peaking under 1 uA (dB) | 0 | 0.06 | 0.75 | 0 | 0 | 0 | 0 |
| swing under 1 uA (mV) | 98.4 | 109.2 | 107.2 | 89.5 | 87.9 | 98.4 | 98.4 |

The noise stretch row (12 nA) is missed at ss_hot, ss_cold and ff_hot. The C sweep in the reasoning above came from the same benches run directly in ngspice at each corner, with the first-cut finger counts and C of 0 to 200 fF on the schematic.
