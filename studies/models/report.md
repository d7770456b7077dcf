# Models against ngspice

Written by `python -m restia models design/tia10/sizes.toml build/tia10.spice tests/cases/sizes/tia10_l2.toml build/models/tia10_l2/tia10.spice --limits signoff/tia10.limits.toml --jobs 2` (restia/models.py), 2026-12-22, at commit c081a92. restia's figures come from the gm/ID tables at that commit (tables/ last changed at 39f9ecd).

Each sizes file is run at every corner of the specification's [[corner]] tables. The open loop is restia's equation 3.2 on the table values (restia.openloop.predict) against ngspice .ac of the same three-inverter amplifier with C (restia.openloop.simulate), loaded by the corner's cload. The closed loop is restia's Z-method and complete two-port noise model (restia.closedloop.predict) against ngspice .ac and .noise of the schematic netlist in the ac bench's setting (restia.closedloop.simulate). A figure passes when restia over ngspice lies within 0.97 to 1.03. The gain's ratio is 10^(difference in dB/20), and the noise is compared as a density in V/sqrt(Hz), so its power ratio is the square. The study reports and is not a gate.

The study took 20 s with 2 workers, one ngspice run folder each. Every figure is in models.csv.

Stage one's nmos gds for design/tia10/sizes.toml at ff_hot: the tables give 155.32 uS at restia's operating point (in 0.5728 V, n1 0.5728 V), ngspice's .op gives 155.33 uS (xdut.xmn1, in 0.5728 V, n1 0.5728 V), a ratio of 0.9999. The tables at ngspice's voltages give 155.33 uS.

## design/tia10/sizes.toml

Ratios of restia over ngspice (the gain's as 10^(difference/20)); a figure outside 0.97 to 1.03 is marked.

| corner | open-loop gain at 1 kHz | open-loop -3 dB frequency | transimpedance at 10 kHz | closed-loop -3 dB frequency | output noise density at 1 MHz |
|---|---|---|---|---|---|
| tt | 0.9997 | 1.0006 | 1.0000 | 0.9997 | 1.0009 |
| ss_hot | 0.9994 | 1.0009 | 1.0000 | 0.9993 | 1.0012 |
| ss_cold | 0.9995 | 1.0006 | 1.0000 | 0.9993 | 1.0013 |
| ff_hot | 0.9999 | 1.0005 | 1.0000 | 1.0000 | 1.0006 |
| ff_cold | 0.9997 | 1.0005 | 1.0000 | 0.9997 | 1.0005 |
| sf | 0.9998 | 1.0006 | 1.0000 | 0.9998 | 1.0008 |
| fs | 1.0006 | 1.0003 | 1.0000 | 1.0005 | 1.0008 |

| corner | figure | unit | restia | ngspice | ratio | within 3 % |
|---|---|---|---|---|---|---|
| tt | open-loop gain at 1 kHz | dB | 52.53 | 52.53 | 0.9997 | yes |
| tt | open-loop -3 dB frequency | MHz | 48.570 | 48.539 | 1.0006 | yes |
| tt | transimpedance at 10 kHz | kohm | 53.784 | 53.784 | 1.0000 | yes |
| tt | closed-loop -3 dB frequency | MHz | 19.832 | 19.837 | 0.9997 | yes |
| tt | output noise density at 1 MHz | nV/rtHz | 61.589 | 61.534 | 1.0009 | yes |
| ss_hot | open-loop gain at 1 kHz | dB | 51.32 | 51.33 | 0.9994 | yes |
| ss_hot | open-loop -3 dB frequency | MHz | 30.486 | 30.459 | 1.0009 | yes |
| ss_hot | transimpedance at 10 kHz | kohm | 59.600 | 59.600 | 1.0000 | yes |
| ss_hot | closed-loop -3 dB frequency | MHz | 16.818 | 16.829 | 0.9993 | yes |
| ss_hot | output noise density at 1 MHz | nV/rtHz | 82.439 | 82.339 | 1.0012 | yes |
| ss_cold | open-loop gain at 1 kHz | dB | 53.18 | 53.18 | 0.9995 | yes |
| ss_cold | open-loop -3 dB frequency | MHz | 33.340 | 33.320 | 1.0006 | yes |
| ss_cold | transimpedance at 10 kHz | kohm | 58.570 | 58.569 | 1.0000 | yes |
| ss_cold | closed-loop -3 dB frequency | MHz | 20.192 | 20.206 | 0.9993 | yes |
| ss_cold | output noise density at 1 MHz | nV/rtHz | 60.292 | 60.214 | 1.0013 | yes |
| ff_hot | open-loop gain at 1 kHz | dB | 51.28 | 51.28 | 0.9999 | yes |
| ff_hot | open-loop -3 dB frequency | MHz | 58.518 | 58.490 | 1.0005 | yes |
| ff_hot | transimpedance at 10 kHz | kohm | 48.969 | 48.968 | 1.0000 | yes |
| ff_hot | closed-loop -3 dB frequency | MHz | 19.816 | 19.816 | 1.0000 | yes |
| ff_hot | output noise density at 1 MHz | nV/rtHz | 64.346 | 64.310 | 1.0006 | yes |
| ff_cold | open-loop gain at 1 kHz | dB | 54.00 | 54.00 | 0.9997 | yes |
| ff_cold | open-loop -3 dB frequency | MHz | 75.902 | 75.864 | 1.0005 | yes |
| ff_cold | transimpedance at 10 kHz | kohm | 48.160 | 48.159 | 1.0000 | yes |
| ff_cold | closed-loop -3 dB frequency | MHz | 24.353 | 24.360 | 0.9997 | yes |
| ff_cold | output noise density at 1 MHz | nV/rtHz | 46.235 | 46.212 | 1.0005 | yes |
| sf | open-loop gain at 1 kHz | dB | 52.35 | 52.35 | 0.9998 | yes |
| sf | open-loop -3 dB frequency | MHz | 48.761 | 48.729 | 1.0006 | yes |
| sf | transimpedance at 10 kHz | kohm | 53.781 | 53.781 | 1.0000 | yes |
| sf | closed-loop -3 dB frequency | MHz | 19.490 | 19.493 | 0.9998 | yes |
| sf | output noise density at 1 MHz | nV/rtHz | 61.814 | 61.766 | 1.0008 | yes |
| fs | open-loop gain at 1 kHz | dB | 52.65 | 52.65 | 1.0006 | yes |
| fs | open-loop -3 dB frequency | MHz | 48.581 | 48.566 | 1.0003 | yes |
| fs | transimpedance at 10 kHz | kohm | 53.786 | 53.786 | 1.0000 | yes |
| fs | closed-loop -3 dB frequency | MHz | 20.060 | 20.050 | 1.0005 | yes |
| fs | output noise density at 1 MHz | nV/rtHz | 61.337 | 61.286 | 1.0008 | yes |

Verdict for design/tia10/sizes.toml: pass, every figure is within 3 % of ngspice; the worst is the output noise density at 1 MHz at ss_cold (ratio 1.0013).

## tests/cases/sizes/tia10_l2.toml

Ratios of restia over ngspice (the gain's as 10^(difference/20)); a figure outside 0.97 to 1.03 is marked.

| corner | open-loop gain at 1 kHz | open-loop -3 dB frequency | transimpedance at 10 kHz | closed-loop -3 dB frequency | output noise density at 1 MHz |
|---|---|---|---|---|---|
| tt | 1.0004 | 1.0007 | 1.0000 | 1.0004 | 1.0035 |
| ss_hot | 0.9999 | 1.0007 | 1.0000 | 1.0002 | 1.0042 |
| ss_cold | 0.9999 | 1.0008 | 1.0000 | 1.0003 | 1.0040 |
| ff_hot | 0.9999 | 1.0006 | 1.0000 | 1.0001 | 1.0027 |
| ff_cold | 1.0001 | 1.0007 | 1.0000 | 1.0002 | 1.0022 |
| sf | 1.0002 | 1.0006 | 1.0000 | 1.0003 | 1.0035 |
| fs | 0.9999 | 1.0007 | 1.0000 | 1.0002 | 1.0035 |

| corner | figure | unit | restia | ngspice | ratio | within 3 % |
|---|---|---|---|---|---|---|
| tt | open-loop gain at 1 kHz | dB | 53.72 | 53.72 | 1.0004 | yes |
| tt | open-loop -3 dB frequency | MHz | 16.730 | 16.719 | 1.0007 | yes |
| tt | transimpedance at 10 kHz | kohm | 53.785 | 53.785 | 1.0000 | yes |
| tt | closed-loop -3 dB frequency | MHz | 26.058 | 26.047 | 1.0004 | yes |
| tt | output noise density at 1 MHz | nV/rtHz | 64.916 | 64.693 | 1.0035 | yes |
| ss_hot | open-loop gain at 1 kHz | dB | 52.41 | 52.41 | 0.9999 | yes |
| ss_hot | open-loop -3 dB frequency | MHz | 10.772 | 10.764 | 1.0007 | yes |
| ss_hot | transimpedance at 10 kHz | kohm | 59.590 | 59.589 | 1.0000 | yes |
| ss_hot | closed-loop -3 dB frequency | MHz | 17.850 | 17.846 | 1.0002 | yes |
| ss_hot | output noise density at 1 MHz | nV/rtHz | 93.502 | 93.111 | 1.0042 | yes |
| ss_cold | open-loop gain at 1 kHz | dB | 54.35 | 54.35 | 0.9999 | yes |
| ss_cold | open-loop -3 dB frequency | MHz | 12.403 | 12.394 | 1.0008 | yes |
| ss_cold | transimpedance at 10 kHz | kohm | 58.568 | 58.567 | 1.0000 | yes |
| ss_cold | closed-loop -3 dB frequency | MHz | 22.340 | 22.333 | 1.0003 | yes |
| ss_cold | output noise density at 1 MHz | nV/rtHz | 66.092 | 65.825 | 1.0040 | yes |
| ff_hot | open-loop gain at 1 kHz | dB | 52.70 | 52.70 | 0.9999 | yes |
| ff_hot | open-loop -3 dB frequency | MHz | 19.203 | 19.190 | 1.0006 | yes |
| ff_hot | transimpedance at 10 kHz | kohm | 48.974 | 48.973 | 1.0000 | yes |
| ff_hot | closed-loop -3 dB frequency | MHz | 27.154 | 27.150 | 1.0001 | yes |
| ff_hot | output noise density at 1 MHz | nV/rtHz | 65.608 | 65.432 | 1.0027 | yes |
| ff_cold | open-loop gain at 1 kHz | dB | 55.54 | 55.53 | 1.0001 | yes |
| ff_cold | open-loop -3 dB frequency | MHz | 25.497 | 25.479 | 1.0007 | yes |
| ff_cold | transimpedance at 10 kHz | kohm | 48.168 | 48.167 | 1.0000 | yes |
| ff_cold | closed-loop -3 dB frequency | MHz | 38.170 | 38.163 | 1.0002 | yes |
| ff_cold | output noise density at 1 MHz | nV/rtHz | 45.324 | 45.223 | 1.0022 | yes |
| sf | open-loop gain at 1 kHz | dB | 53.55 | 53.55 | 1.0002 | yes |
| sf | open-loop -3 dB frequency | MHz | 16.802 | 16.792 | 1.0006 | yes |
| sf | transimpedance at 10 kHz | kohm | 53.783 | 53.782 | 1.0000 | yes |
| sf | closed-loop -3 dB frequency | MHz | 25.795 | 25.788 | 1.0003 | yes |
| sf | output noise density at 1 MHz | nV/rtHz | 65.108 | 64.880 | 1.0035 | yes |
| fs | open-loop gain at 1 kHz | dB | 53.84 | 53.84 | 0.9999 | yes |
| fs | open-loop -3 dB frequency | MHz | 16.719 | 16.708 | 1.0007 | yes |
| fs | transimpedance at 10 kHz | kohm | 53.787 | 53.786 | 1.0000 | yes |
| fs | closed-loop -3 dB frequency | MHz | 26.269 | 26.264 | 1.0002 | yes |
| fs | output noise density at 1 MHz | nV/rtHz | 64.693 | 64.470 | 1.0035 | yes |

Verdict for tests/cases/sizes/tia10_l2.toml: pass, every figure is within 3 % of ngspice; the worst is the output noise density at 1 MHz at ss_hot (ratio 1.0042).

Verdict for the study: pass, every figure is within 3 % of ngspice; the worst is the output noise density at 1 MHz at ss_hot (ratio 1.0042).
