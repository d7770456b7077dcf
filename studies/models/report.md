# Models against ngspice

Written by `python -m restia models design/tia10/sizes.toml build/tia10.spice tests/cases/sizes/tia10_l2.toml build/models/tia10_l2/tia10.spice --limits signoff/tia10.limits.toml --jobs 2` (restia/models.py), 2026-12-22, at commit 569b4aa. restia's figures come from the gm/ID tables at that commit (tables/ last changed at 7385548).

Each sizes file is run at every corner of the specification's [[corner]] tables. The open loop is restia's equation 3.2 on the table values (restia.openloop.predict) against ngspice .ac of the same three-inverter amplifier with C (restia.openloop.simulate), loaded by the corner's cload. The closed loop is restia's Z-method and complete two-port noise model (restia.closedloop.predict) against ngspice .ac and .noise of the schematic netlist in the ac bench's setting (restia.closedloop.simulate). A figure passes when restia over ngspice lies within 0.97 to 1.03. The gain's ratio is 10^(difference in dB/20), and the noise is compared as a density in V/sqrt(Hz), so its power ratio is the square. The study reports and is not a gate.

The study took 13 s with 2 workers, one ngspice run folder each. Every figure is in models.csv.

Stage one's nmos gds for design/tia10/sizes.toml at ff_hot: the tables give 197.62 uS at restia's operating point (in 0.5730 V, n1 0.5730 V), ngspice's .op gives 155.33 uS (xdut.xmn1, in 0.5728 V, n1 0.5728 V), a ratio of 1.2723. The tables at ngspice's voltages give 197.76 uS.

## design/tia10/sizes.toml

Ratios of restia over ngspice (the gain's as 10^(difference/20)); a figure outside 0.97 to 1.03 is marked.

| corner | open-loop gain at 1 kHz | open-loop -3 dB frequency | transimpedance at 10 kHz | closed-loop -3 dB frequency | output noise density at 1 MHz |
|---|---|---|---|---|---|
| tt | **0.9456** miss | **0.9616** miss | 0.9999 | **0.9526** miss | 1.0043 |
| ss_hot | **0.9616** miss | **0.9620** miss | 0.9999 | **0.9582** miss | 1.0047 |
| ss_cold | 0.9869 | **0.9566** miss | 1.0000 | 0.9858 | 1.0040 |
| ff_hot | **0.8355** miss | 0.9872 | 0.9994 | **0.8444** miss | 1.0090 |
| ff_cold | **0.9450** miss | **0.9581** miss | 0.9999 | **0.9592** miss | 1.0028 |
| sf | **0.9593** miss | **0.9585** miss | 0.9999 | **0.9649** miss | 1.0037 |
| fs | **0.9351** miss | **0.9640** miss | 0.9998 | **0.9432** miss | 1.0048 |

| corner | figure | unit | restia | ngspice | ratio | within 3 % |
|---|---|---|---|---|---|---|
| tt | open-loop gain at 1 kHz | dB | 52.04 | 52.53 | 0.9456 | no |
| tt | open-loop -3 dB frequency | MHz | 46.676 | 48.539 | 0.9616 | no |
| tt | transimpedance at 10 kHz | kohm | 53.776 | 53.784 | 0.9999 | yes |
| tt | closed-loop -3 dB frequency | MHz | 18.897 | 19.837 | 0.9526 | no |
| tt | output noise density at 1 MHz | nV/rtHz | 61.797 | 61.534 | 1.0043 | yes |
| ss_hot | open-loop gain at 1 kHz | dB | 50.98 | 51.33 | 0.9616 | no |
| ss_hot | open-loop -3 dB frequency | MHz | 29.301 | 30.459 | 0.9620 | no |
| ss_hot | transimpedance at 10 kHz | kohm | 59.592 | 59.600 | 0.9999 | yes |
| ss_hot | closed-loop -3 dB frequency | MHz | 16.125 | 16.829 | 0.9582 | no |
| ss_hot | output noise density at 1 MHz | nV/rtHz | 82.728 | 82.339 | 1.0047 | yes |
| ss_cold | open-loop gain at 1 kHz | dB | 53.06 | 53.18 | 0.9869 | yes |
| ss_cold | open-loop -3 dB frequency | MHz | 31.875 | 33.320 | 0.9566 | no |
| ss_cold | transimpedance at 10 kHz | kohm | 58.568 | 58.569 | 1.0000 | yes |
| ss_cold | closed-loop -3 dB frequency | MHz | 19.919 | 20.206 | 0.9858 | yes |
| ss_cold | output noise density at 1 MHz | nV/rtHz | 60.454 | 60.214 | 1.0040 | yes |
| ff_hot | open-loop gain at 1 kHz | dB | 49.72 | 51.28 | 0.8355 | no |
| ff_hot | open-loop -3 dB frequency | MHz | 57.741 | 58.490 | 0.9872 | yes |
| ff_hot | transimpedance at 10 kHz | kohm | 48.940 | 48.968 | 0.9994 | yes |
| ff_hot | closed-loop -3 dB frequency | MHz | 16.732 | 19.816 | 0.8444 | no |
| ff_hot | output noise density at 1 MHz | nV/rtHz | 64.886 | 64.310 | 1.0090 | yes |
| ff_cold | open-loop gain at 1 kHz | dB | 53.51 | 54.00 | 0.9450 | no |
| ff_cold | open-loop -3 dB frequency | MHz | 72.685 | 75.864 | 0.9581 | no |
| ff_cold | transimpedance at 10 kHz | kohm | 48.154 | 48.159 | 0.9999 | yes |
| ff_cold | closed-loop -3 dB frequency | MHz | 23.365 | 24.360 | 0.9592 | no |
| ff_cold | output noise density at 1 MHz | nV/rtHz | 46.343 | 46.212 | 1.0028 | yes |
| sf | open-loop gain at 1 kHz | dB | 51.99 | 52.35 | 0.9593 | no |
| sf | open-loop -3 dB frequency | MHz | 46.706 | 48.729 | 0.9585 | no |
| sf | transimpedance at 10 kHz | kohm | 53.775 | 53.781 | 0.9999 | yes |
| sf | closed-loop -3 dB frequency | MHz | 18.810 | 19.493 | 0.9649 | no |
| sf | output noise density at 1 MHz | nV/rtHz | 61.993 | 61.766 | 1.0037 | yes |
| fs | open-loop gain at 1 kHz | dB | 52.06 | 52.65 | 0.9351 | no |
| fs | open-loop -3 dB frequency | MHz | 46.819 | 48.566 | 0.9640 | no |
| fs | transimpedance at 10 kHz | kohm | 53.776 | 53.786 | 0.9998 | yes |
| fs | closed-loop -3 dB frequency | MHz | 18.910 | 20.050 | 0.9432 | no |
| fs | output noise density at 1 MHz | nV/rtHz | 61.579 | 61.286 | 1.0048 | yes |

Verdict for design/tia10/sizes.toml: fail, 18 of 35 figures miss 3 %; the worst is the open-loop gain at 1 kHz at ff_hot (ratio 0.8355).

## tests/cases/sizes/tia10_l2.toml

Ratios of restia over ngspice (the gain's as 10^(difference/20)); a figure outside 0.97 to 1.03 is marked.

| corner | open-loop gain at 1 kHz | open-loop -3 dB frequency | transimpedance at 10 kHz | closed-loop -3 dB frequency | output noise density at 1 MHz |
|---|---|---|---|---|---|
| tt | **0.9437** miss | **0.9462** miss | 0.9999 | **0.9257** miss | 1.0071 |
| ss_hot | **0.9621** miss | **0.9469** miss | 0.9999 | **0.9423** miss | 1.0073 |
| ss_cold | 0.9859 | **0.9436** miss | 1.0000 | **0.9520** miss | 1.0060 |
| ff_hot | **0.7576** miss | 0.9818 | 0.9991 | **0.7947** miss | 1.0181 |
| ff_cold | **0.9395** miss | **0.9426** miss | 0.9999 | **0.9169** miss | 1.0051 |
| sf | **0.9545** miss | **0.9442** miss | 0.9999 | **0.9319** miss | 1.0065 |
| fs | **0.9364** miss | **0.9475** miss | 0.9998 | **0.9215** miss | 1.0076 |

| corner | figure | unit | restia | ngspice | ratio | within 3 % |
|---|---|---|---|---|---|---|
| tt | open-loop gain at 1 kHz | dB | 53.21 | 53.72 | 0.9437 | no |
| tt | open-loop -3 dB frequency | MHz | 15.820 | 16.719 | 0.9462 | no |
| tt | transimpedance at 10 kHz | kohm | 53.777 | 53.785 | 0.9999 | yes |
| tt | closed-loop -3 dB frequency | MHz | 24.112 | 26.047 | 0.9257 | no |
| tt | output noise density at 1 MHz | nV/rtHz | 65.152 | 64.693 | 1.0071 | yes |
| ss_hot | open-loop gain at 1 kHz | dB | 52.08 | 52.41 | 0.9621 | no |
| ss_hot | open-loop -3 dB frequency | MHz | 10.192 | 10.764 | 0.9469 | no |
| ss_hot | transimpedance at 10 kHz | kohm | 59.582 | 59.589 | 0.9999 | yes |
| ss_hot | closed-loop -3 dB frequency | MHz | 16.817 | 17.846 | 0.9423 | no |
| ss_hot | output noise density at 1 MHz | nV/rtHz | 93.790 | 93.111 | 1.0073 | yes |
| ss_cold | open-loop gain at 1 kHz | dB | 54.23 | 54.35 | 0.9859 | yes |
| ss_cold | open-loop -3 dB frequency | MHz | 11.695 | 12.394 | 0.9436 | no |
| ss_cold | transimpedance at 10 kHz | kohm | 58.565 | 58.567 | 1.0000 | yes |
| ss_cold | closed-loop -3 dB frequency | MHz | 21.262 | 22.333 | 0.9520 | no |
| ss_cold | output noise density at 1 MHz | nV/rtHz | 66.220 | 65.825 | 1.0060 | yes |
| ff_hot | open-loop gain at 1 kHz | dB | 50.29 | 52.70 | 0.7576 | no |
| ff_hot | open-loop -3 dB frequency | MHz | 18.840 | 19.190 | 0.9818 | yes |
| ff_hot | transimpedance at 10 kHz | kohm | 48.930 | 48.973 | 0.9991 | yes |
| ff_hot | closed-loop -3 dB frequency | MHz | 21.577 | 27.150 | 0.7947 | no |
| ff_hot | output noise density at 1 MHz | nV/rtHz | 66.613 | 65.432 | 1.0181 | yes |
| ff_cold | open-loop gain at 1 kHz | dB | 54.99 | 55.53 | 0.9395 | no |
| ff_cold | open-loop -3 dB frequency | MHz | 24.016 | 25.479 | 0.9426 | no |
| ff_cold | transimpedance at 10 kHz | kohm | 48.162 | 48.167 | 0.9999 | yes |
| ff_cold | closed-loop -3 dB frequency | MHz | 34.993 | 38.163 | 0.9169 | no |
| ff_cold | output noise density at 1 MHz | nV/rtHz | 45.454 | 45.223 | 1.0051 | yes |
| sf | open-loop gain at 1 kHz | dB | 53.15 | 53.55 | 0.9545 | no |
| sf | open-loop -3 dB frequency | MHz | 15.854 | 16.792 | 0.9442 | no |
| sf | transimpedance at 10 kHz | kohm | 53.776 | 53.782 | 0.9999 | yes |
| sf | closed-loop -3 dB frequency | MHz | 24.031 | 25.788 | 0.9319 | no |
| sf | output noise density at 1 MHz | nV/rtHz | 65.300 | 64.880 | 1.0065 | yes |
| fs | open-loop gain at 1 kHz | dB | 53.27 | 53.84 | 0.9364 | no |
| fs | open-loop -3 dB frequency | MHz | 15.831 | 16.708 | 0.9475 | no |
| fs | transimpedance at 10 kHz | kohm | 53.778 | 53.786 | 0.9998 | yes |
| fs | closed-loop -3 dB frequency | MHz | 24.202 | 26.264 | 0.9215 | no |
| fs | output noise density at 1 MHz | nV/rtHz | 64.962 | 64.470 | 1.0076 | yes |

Verdict for tests/cases/sizes/tia10_l2.toml: fail, 19 of 35 figures miss 3 %; the worst is the open-loop gain at 1 kHz at ff_hot (ratio 0.7576).

Verdict for the study: fail, 37 of 70 figures miss 3 %; the worst is the open-loop gain at 1 kHz at ff_hot (ratio 0.7576).
