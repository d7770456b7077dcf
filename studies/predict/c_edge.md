## Peaking against C at x_ss_108_m40_bcs

Written by `python -m restia cedge build/cedge/extracted/tia10.spice --sizes design/tia10/sizes.toml --config signoff/tia10.toml --point x_ss_108_m40_bcs --jobs 2` (restia/cedge.py), 2026-12-22, at commit 52bb6dd. The netlist is signoff's RC extraction of the drawn layout, which `make cedge` writes into build/cedge and which is not committed. Only C is changed in it, as a square cap_cmim whose capacitance at cap_bcs is the point's C, and it is left out at 0 fF. The ac bench runs at x_ss_108_m40_bcs (mos_ss, vdd 1.08 V, -40 °C, res_bcs, cap_bcs, C_PD 50 pF, load 100 fF). The edge is the C at which a state's peaking first rises past 1 dB, interpolated linearly between the 20 fF steps. Every figure is in c_edge.csv.

| state | 0 fF | 20 fF | 40 fF | 60 fF | 80 fF | 100 fF | 120 fF | 140 fF | 160 fF | 1 dB edge |
|---|---|---|---|---|---|---|---|---|---|---|
| dark | 0.00 | 0.00 | 0.00 | 0.04 | 0.16 | 0.36 | 0.60 | 0.87 | 1.17 | 148.4 fF |
| drawn_0u5 | 0.00 | 0.00 | 0.03 | 0.14 | 0.33 | 0.57 | 0.85 | 1.15 | 1.48 | 130.0 fF |
| drawn_1u0 | 0.00 | 0.03 | 0.16 | 0.36 | 0.60 | 0.89 | 1.21 | 1.54 | 1.90 | 106.9 fF |
| drawn_1u5 | 0.07 | 0.22 | 0.44 | 0.70 | 1.01 | 1.35 | 1.71 | 2.08 | 2.48 | 79.4 fF |
| drawn_2u0 | 0.34 | 0.58 | 0.88 | 1.21 | 1.58 | 1.97 | 2.37 | 2.80 | 3.24 | 47.3 fF |
| pushed_0u5 | 0.00 | 0.00 | 0.00 | 0.00 | 0.07 | 0.22 | 0.43 | 0.68 | 0.96 | above 160 fF |
| pushed_1u0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.02 | 0.14 | 0.32 | 0.55 | 0.82 | above 160 fF |
| pushed_1u5 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.09 | 0.25 | 0.47 | 0.72 | above 160 fF |
| pushed_2u0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.07 | 0.21 | 0.42 | 0.67 | above 160 fF |

Peaking in dB of each state along C.

The drawn C (4.42 x 4.42 um) is 27.08 fF at cap_bcs. Twice that, 54.16 fF as a square plate, is run beside it.

| state | peaking, drawn C | peaking, 2C | bandwidth, drawn C | bandwidth, 2C |
|---|---|---|---|---|
| dark | 0.000 dB | 0.015 dB | 29.39 MHz | 30.44 MHz |
| drawn_0u5 | 0.000 dB | 0.101 dB | 31.65 MHz | 32.57 MHz |
| drawn_1u0 | 0.069 dB | 0.293 dB | 34.15 MHz | 34.89 MHz |
| drawn_1u5 | 0.291 dB | 0.622 dB | 36.75 MHz | 37.28 MHz |
| drawn_2u0 | 0.683 dB | 1.110 dB | 39.29 MHz | 39.61 MHz |
| pushed_0u5 | 0.000 dB | 0.000 dB | 27.43 MHz | 28.58 MHz |
| pushed_1u0 | 0.000 dB | 0.000 dB | 25.79 MHz | 26.99 MHz |
| pushed_1u5 | 0.000 dB | 0.000 dB | 24.45 MHz | 25.69 MHz |
| pushed_2u0 | 0.000 dB | 0.000 dB | 23.40 MHz | 24.65 MHz |

| row | limit | drawn C | 2C | 2C's margin |
|---|---|---|---|---|
| peaking | 1 dB | 0.069 dB | 0.293 dB | +0.707 dB |
| peaking_lit | 1 dB | 0.683 dB | 1.110 dB | -0.110 dB |

At this point 2C breaks peaking_lit by 0.110 dB.

The 11 ac bench runs took 56 s, 2 at a time with one thread each.
