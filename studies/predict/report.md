# restia's prediction against signoff

Written by `restia predict --against` (restia/against.py), 2026-12-22, at commit 6976be8. This file is generated, and every figure it compares is in compared.csv beside it.

The design is design/tia10/sizes.toml. restia's figures are read from studies/predict/predicted.csv and studies/predict/states.csv. signoff's figures come from make predict at 6976be8, 2026-12-22, at the 63 points of studies/predict/crossings.toml, and are read from build/predict/signoff/spec/values.csv and build/predict/states.csv.

The comparison holds transimpedance within 0.5 dB, bandwidth within 10 %, bandwidth_lit within 10 %, peaking within 0.2 dB above 0.1 dB, peaking_lit within 0.2 dB above 0.1 dB, noise within 10 %, noise_input within 10 %, supply_current within 10 %, offset_corners within 0.5 mV, offset within 25 %, every one at every point. The figures of each light state are held in the same way, the transimpedance within 0.5 dB, the bandwidth within 10 % and the peaking within 0.2 dB where either figure is above 0.1 dB. The offset is held by its 3 sigma, which signoff gives as half the span from mean - 3 sigma to mean + 3 sigma. A percentage is of signoff's figure. noise_stretch, stability and decision_swing are held at their worst point alone, and their error is shown as a percentage unless they are in dB.

Each row's worst point is the point of least margin to its bounds, found apart on each side, and the first of equal figures wins in the order of the corners. A row with both bounds is worst where it lies farthest from their middle. The worst points pass when they are the same, or when signoff's figure at restia's worst point is within 2 % of signoff's worst. The light states are also searched as one set of points and states (every light level), the dark bounded by the rows bandwidth and peaking and the lit states by bandwidth_lit and peaking_lit, and held in the same way. The worst point of each single state is shown and not held.

Verdict: miss. 0 of 2458 figures lie outside their tolerance, and 2 of 16 worst points lie apart.

## Rows

| Row | Limit | Tolerance | Largest error | Where | Worst, restia | Worst, signoff | signoff at restia's worst | Worst point | Result |
|---|---|---|---|---|---|---|---|---|---|
| transimpedance | at least 80 dBOhm | 0.5 dB | -0.03312 dB | x_sf_132_t85_bcs | x_ss_108_m40_bcs (93.649 dBOhm) | x_ss_108_m40_bcs (93.679 dBOhm) | 93.679 dBOhm | same point | pass |
| bandwidth | at least 10 MHz | 10 % | -0.56 % | x_ss_108_m40_bcs | x_ff_132_t85_wcs (14.464 MHz) | x_ff_132_t85_wcs (14.453 MHz) | 14.453 MHz | same point | pass |
| peaking | at most 1 dB | 0.2 dB above 0.1 dB | +0.05061 dB | x_ss_108_m40_bcs | x_ss_108_m40_bcs (0.1199 dB) | x_ss_108_m40_bcs (0.06929 dB) | 0.06929 dB | same point | pass |
| noise | at most 20 nA | 10 % | -4.27 % | x_ff_132_m40_wcs | x_ss_108_t85_bcs (18.322 nA) | x_ss_108_t85_bcs (18.567 nA) | 18.567 nA | same point | pass |
| noise_input | at most 20 nA | 10 % | -4.38 % | x_ff_132_m40_wcs | x_ss_108_t85_bcs (18.569 nA) | x_ss_108_t85_bcs (18.877 nA) | 18.877 nA | same point | pass |
| noise_stretch (stretch) | at most 12 nA | none | -4.27 % | x_ff_132_m40_wcs | x_ss_108_t85_bcs (18.322 nA) | x_ss_108_t85_bcs (18.567 nA) | 18.567 nA | same point | pass |
| offset | at least -20, at most 20 mV | 25 % | +1.11 % | tt | tt (3.7059 mV) | tt (3.6653 mV) | 3.6653 mV | same point | pass |
| offset_corners | at least -20, at most 20 mV | 0.5 mV | +0.1262 mV | x_sf_132_t85_wcs | x_sf_132_t85_typ (1.1102e-12 mV) | x_sf_132_t85_wcs (-0.12619 mV) | -0.12253 mV | beyond 2 % | miss |
| supply_current | at most 1.5 mA | 10 % | +2.03 % | ff_cold | ff_cold (1.3587 mA) | ff_cold (1.3317 mA) | 1.3317 mA | same point | pass |
| stability | at most 1 % | none | -100.00 % | tt | tt (4.4891e-71 %) | x_ss_108_m40_typ (3.4321e-07 %) | 1.7457e-07 % | beyond 2 % | miss |
| area | at most 20000 um2 | | not predicted | | | | | | |
| bandwidth_lit | at least 10 MHz | 10 % | -0.51 % | x_sf_132_m40_bcs | x_ff_108_t85_wcs (12.151 MHz) | x_ff_108_t85_wcs (12.104 MHz) | 12.104 MHz | same point | pass |
| peaking_lit | at most 1 dB | 0.2 dB above 0.1 dB | +0.1037 dB | x_ss_108_m40_bcs | x_ss_108_m40_bcs (0.78708 dB) | x_ss_108_m40_bcs (0.68341 dB) | 0.68341 dB | same point | pass |
| decision_swing | at least 40 mV | none | -0.38 % | x_fs_132_t85_bcs | x_ss_108_m40_bcs (48.122 mV) | x_ss_108_m40_bcs (48.291 mV) | 48.291 mV | same point | pass |

## Light states

| Figure | State | Tolerance | Largest error | Where | Worst, restia | Worst, signoff | signoff at restia's worst | Worst point | Result |
|---|---|---|---|---|---|---|---|---|---|
| zt_dbohm | dark | 0.5 dB | -0.03312 dB | x_sf_132_t85_bcs, dark | x_ss_108_m40_bcs (93.649 dBOhm) | x_ss_108_m40_bcs (93.679 dBOhm) | 93.679 dBOhm | same point | pass |
| zt_dbohm | drawn_0u5 | 0.5 dB | -0.03314 dB | x_sf_132_t85_bcs, drawn_0u5 | x_ss_108_m40_bcs (93.65 dBOhm) | x_ss_108_m40_bcs (93.681 dBOhm) | 93.681 dBOhm | same point | pass |
| zt_dbohm | drawn_1u0 | 0.5 dB | -0.03312 dB | x_tt_132_t85_bcs, drawn_1u0 | x_ss_108_m40_bcs (93.652 dBOhm) | x_ss_108_m40_bcs (93.683 dBOhm) | 93.683 dBOhm | same point | pass |
| zt_dbohm | drawn_1u5 | 0.5 dB | -0.03312 dB | x_tt_132_t85_bcs, drawn_1u5 | x_sf_108_m40_bcs (93.654 dBOhm) | x_sf_108_m40_bcs (93.684 dBOhm) | 93.684 dBOhm | same point | pass |
| zt_dbohm | drawn_2u0 | 0.5 dB | -0.03311 dB | x_tt_132_t85_bcs, drawn_2u0 | x_sf_108_m40_bcs (93.655 dBOhm) | x_sf_108_m40_bcs (93.686 dBOhm) | 93.686 dBOhm | same point | pass |
| zt_dbohm | pushed_0u5 | 0.5 dB | -0.03313 dB | x_tt_108_t85_bcs, pushed_0u5 | x_ss_108_m40_bcs (93.647 dBOhm) | x_ss_108_m40_bcs (93.677 dBOhm) | 93.677 dBOhm | same point | pass |
| zt_dbohm | pushed_1u0 | 0.5 dB | -0.03316 dB | x_tt_132_t85_bcs, pushed_1u0 | x_ss_108_m40_bcs (93.645 dBOhm) | x_ss_108_m40_bcs (93.676 dBOhm) | 93.676 dBOhm | same point | pass |
| zt_dbohm | pushed_1u5 | 0.5 dB | -0.03314 dB | x_tt_132_t85_bcs, pushed_1u5 | x_ss_108_m40_bcs (93.644 dBOhm) | x_ss_108_m40_bcs (93.675 dBOhm) | 93.675 dBOhm | same point | pass |
| zt_dbohm | pushed_2u0 | 0.5 dB | -0.03317 dB | x_sf_108_t85_bcs, pushed_2u0 | x_ss_108_m40_bcs (93.643 dBOhm) | x_ss_108_m40_bcs (93.674 dBOhm) | 93.674 dBOhm | same point | pass |
| zt_dbohm | every light level | 0.5 dB | -0.03317 dB | x_sf_108_t85_bcs, pushed_2u0 | x_ss_108_m40_bcs, pushed_2u0 (93.643 dBOhm) | x_ss_108_m40_bcs, pushed_2u0 (93.674 dBOhm) | 93.674 dBOhm | same point | pass |
| bw_mhz | dark | 10 % | -0.56 % | x_ss_108_m40_bcs, dark | x_ff_132_t85_wcs (14.464 MHz) | x_ff_132_t85_wcs (14.453 MHz) | 14.453 MHz | same point | pass |
| bw_mhz | drawn_0u5 | 10 % | -0.79 % | x_ss_108_m40_bcs, drawn_0u5 | x_ff_132_t85_wcs (14.945 MHz) | x_ff_132_t85_wcs (14.93 MHz) | 14.93 MHz | same point | pass |
| bw_mhz | drawn_1u0 | 10 % | -1.02 % | x_ss_108_m40_bcs, drawn_1u0 | x_ff_132_t85_wcs (15.461 MHz) | x_ff_132_t85_wcs (15.439 MHz) | 15.439 MHz | same point | pass |
| bw_mhz | drawn_1u5 | 10 % | -1.29 % | x_ss_108_m40_bcs, drawn_1u5 | x_ff_132_t85_wcs (16.012 MHz) | x_ff_132_t85_wcs (15.982 MHz) | 15.982 MHz | same point | pass |
| bw_mhz | drawn_2u0 | 10 % | -1.55 % | x_ss_108_m40_bcs, drawn_2u0 | x_ff_132_t85_wcs (16.602 MHz) | x_ff_132_t85_wcs (16.561 MHz) | 16.561 MHz | same point | pass |
| bw_mhz | pushed_0u5 | 10 % | +0.43 % | x_fs_108_t85_wcs, pushed_0u5 | x_ff_132_t85_wcs (14.005 MHz) | x_ff_132_t85_wcs (13.999 MHz) | 13.999 MHz | same point | pass |
| bw_mhz | pushed_1u0 | 10 % | -0.46 % | x_tt_132_m40_bcs, pushed_1u0 | x_ff_108_t85_wcs (13.473 MHz) | x_ff_108_t85_wcs (13.432 MHz) | 13.432 MHz | same point | pass |
| bw_mhz | pushed_1u5 | 10 % | -0.49 % | x_sf_132_m40_bcs, pushed_1u5 | x_ff_108_t85_wcs (12.843 MHz) | x_ff_108_t85_wcs (12.805 MHz) | 12.805 MHz | same point | pass |
| bw_mhz | pushed_2u0 | 10 % | -0.51 % | x_sf_132_m40_bcs, pushed_2u0 | x_ff_108_t85_wcs (12.151 MHz) | x_ff_108_t85_wcs (12.104 MHz) | 12.104 MHz | same point | pass |
| bw_mhz | every light level | 10 % | -1.55 % | x_ss_108_m40_bcs, drawn_2u0 | x_ff_108_t85_wcs, pushed_2u0 (12.151 MHz) | x_ff_108_t85_wcs, pushed_2u0 (12.104 MHz) | 12.104 MHz | same point | pass |
| peaking_db | dark | 0.2 dB above 0.1 dB | +0 dB | tt, dark | tt (0 dB) | tt (0 dB) | 0 dB | same point | pass |
| peaking_db | drawn_0u5 | 0.2 dB above 0.1 dB | +0.009829 dB | x_ss_108_m40_bcs, drawn_0u5 | x_ss_108_m40_bcs (0.0098588 dB) | x_ss_108_m40_bcs (3e-05 dB) | 3e-05 dB | same point | pass |
| peaking_db | drawn_1u0 | 0.2 dB above 0.1 dB | +0.05061 dB | x_ss_108_m40_bcs, drawn_1u0 | x_ss_108_m40_bcs (0.1199 dB) | x_ss_108_m40_bcs (0.06929 dB) | 0.06929 dB | same point | pass |
| peaking_db | drawn_1u5 | 0.2 dB above 0.1 dB | +0.08254 dB | x_ss_108_m40_bcs, drawn_1u5 | x_ss_108_m40_bcs (0.37338 dB) | x_ss_108_m40_bcs (0.29084 dB) | 0.29084 dB | same point | pass |
| peaking_db | drawn_2u0 | 0.2 dB above 0.1 dB | +0.1037 dB | x_ss_108_m40_bcs, drawn_2u0 | x_ss_108_m40_bcs (0.78708 dB) | x_ss_108_m40_bcs (0.68341 dB) | 0.68341 dB | same point | pass |
| peaking_db | pushed_0u5 | 0.2 dB above 0.1 dB | +0 dB | tt, pushed_0u5 | tt (0 dB) | tt (0 dB) | 0 dB | same point | pass |
| peaking_db | pushed_1u0 | 0.2 dB above 0.1 dB | +0 dB | tt, pushed_1u0 | tt (0 dB) | tt (0 dB) | 0 dB | same point | pass |
| peaking_db | pushed_1u5 | 0.2 dB above 0.1 dB | +0 dB | tt, pushed_1u5 | tt (0 dB) | tt (0 dB) | 0 dB | same point | pass |
| peaking_db | pushed_2u0 | 0.2 dB above 0.1 dB | +0 dB | tt, pushed_2u0 | tt (0 dB) | tt (0 dB) | 0 dB | same point | pass |
| peaking_db | every light level | 0.2 dB above 0.1 dB | +0.1037 dB | x_ss_108_m40_bcs, drawn_2u0 | x_ss_108_m40_bcs, drawn_2u0 (0.78708 dB) | x_ss_108_m40_bcs, drawn_2u0 (0.68341 dB) | 0.68341 dB | same point | pass |

## Not compared

- area (3204.6 um2 at the bounding box of tia10) is measured on the layout and not predicted, so it is not compared.

## Misses

- worst point of offset_corners: restia's is x_sf_132_t85_typ, where signoff gives -0.12253 mV, and signoff's is x_sf_132_t85_wcs at -0.12619 mV, more than 2 % apart
- worst point of stability: restia's is tt, where signoff gives 1.7457e-07 %, and signoff's is x_ss_108_m40_typ at 3.4321e-07 %, more than 2 % apart

## Time

restia predict took 5.0 s over 63 points and 9 light states, the DC solve 0.46 s of it, and signoff's spec run over the same points took 1512 s by its own count (build/predict/signoff.log), so restia took 0.0033 of signoff's time. Both ran in the same `make predict`, one after the other, each on one core.

## Peaking against C at the worst lit crossing

restia's peaking of every state at x_ss_108_m40_bcs along C from 0 to 160 fF in 2 fF steps, with only C changed, against ngspice's sweep in studies/predict/c_edge.csv (the ac bench on the RC-extracted netlist). The edge is the C at which a state's peaking first rises past 1 dB.

| state | ngspice's edge | restia's edge | restia less ngspice |
|---|---|---|---|
| dark | 148.4 fF | 144.6 fF | -3.8 fF |
| drawn_0u5 | 130.0 fF | 125.6 fF | -4.4 fF |
| drawn_1u0 | 106.9 fF | 101.9 fF | -5.0 fF |
| drawn_1u5 | 79.4 fF | 73.6 fF | -5.8 fF |
| drawn_2u0 | 47.3 fF | 41.1 fF | -6.2 fF |
| pushed_0u5 | above 160 fF | 159.1 fF |  |
| pushed_1u0 | above 160 fF | above 160 fF |  |
| pushed_1u5 | above 160 fF | above 160 fF |  |
| pushed_2u0 | above 160 fF | above 160 fF |  |

Where both edges lie in the sweep restia's is -6.2 to -3.8 fF from ngspice's, at most 6.2 fF.

Twice the drawn C is 54.16 fF at cap_bcs. ngspice's figures there are interpolated between the sweep's steps.

| row | limit | restia at 2C | ngspice at 2C |
|---|---|---|---|
| peaking | 1 dB | 0.366 dB | 0.299 dB |
| peaking_lit | 1 dB | 1.214 dB | 1.115 dB |

restia predicts that 2C breaks peaking_lit, and ngspice's sweep breaks peaking_lit: the same.
