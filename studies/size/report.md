# restia size on tia10

restia size chooses every size of tia10 from design/tia10/spec.toml: the photodiode capacitance (50 pF), the bandwidth (10 MHz), the current budget (1.5 mA), the load (100 fF), the supply and temperature ranges and photocurrents of up to 2 uA in either sense. The rows, their limits and the points come from signoff/tia10.toml. The spec is checked against the points of the configuration, and the bandwidth and supply rows are held to the stricter of their own limit and the spec's value. Every figure is restia predict's, with the wiring of design/tia10/parasitics.toml scaled to the candidate's sizes and marked as an estimate.

The run below is `restia size design/tia10/spec.toml --out build/size/sizes.toml` at 40302b7 (2026-12-23) on the full grid, with two worker processes and one BLAS thread each (OMP_NUM_THREADS=1, OPENBLAS_NUM_THREADS=1). design/tia10/sizes.toml was left as it is.

## Variables

| Variable | Range searched |
|---|---|
| L | 0.13, 0.25, 0.5, 1 and 2 um, the tables' lengths |
| nmos, pmos and diode finger widths | 1, 2 and 4 um each, the tables' widths |
| stage one fingers | 4 to 40, even |
| replica fingers | 1 to 3 |
| stage two and stage three fingers | 1 to 5 each |
| rppd width and segments | 0.5 and 1 um, 4, 8 and 12 segments |
| rppd segment length | 1 to 40 um in 0.25 um steps |
| C and Cf | square cap_cmim of 2 to 30 um in 0.05 um steps, the range of the kit's Magic generator |

Every stage, the replica included, is built from one unit finger (L and the three widths), so 135 units times the finger counts and the passives make the space.

## Margins

Each row keeps a margin equal to the largest error of restia predict for that row in the comparison with signoff's crossings run at 5d93ac2 (restia's prediction against signoff, table Rows). An error in % is taken of the row's bound. The stability row's error is given there as 100 % of a tail of 1.7e-7 %, so its margin is that difference in the row's own unit. C keeps a further 6.2 fF below restia's 1 dB edge of peaking at the worst lit crossing, the largest distance of restia's edge from ngspice's in the same comparison (Peaking against C at the worst lit crossing).

| Row | Limit | Error | Margin |
|---|---|---|---|
| transimpedance | at least 80 dBOhm | 0.0331 dB | 0.0331 dB |
| bandwidth | at least 10 MHz | 0.559 % | 0.0559 MHz |
| bandwidth_lit | at least 10 MHz | 0.511 % | 0.0511 MHz |
| peaking | at most 1 dB | 0.0506 dB | 0.0506 dB |
| peaking_lit | at most 1 dB | 0.104 dB | 0.104 dB |
| noise | at most 20 nA | 4.27 % | 0.854 nA |
| noise_input | at most 20 nA | 4.38 % | 0.875 nA |
| offset (3 sigma) | within 20 mV | 1.11 % | 0.221 mV |
| offset_corners | within 20 mV | 0.126 mV | 0.126 mV |
| supply_current | at most 1.5 mA | 2.03 % | 0.0304 mA |
| stability | at most 1 % | 1.7e-7 % | 1.7e-7 % |
| decision_swing | at least 40 mV | 0.382 % | 0.153 mV |

noise_stretch is a stretch row and area is measured on the layout, so neither is held.

## Strategy

The search spends its evaluations where the noise can be low, and solves the passives of each discrete choice instead of searching them.

1. **Current per finger.** Each unit is self-biased from the tables at all 63 points. In the dark every stage of tia10 sits at that point, so the block draws its total finger count times the current of the unit's worst point. The budget less the supply row's margin gives each unit's largest finger count. This step calls no evaluation.
2. **Noise screen.** For each unit within the budget, stage one takes the largest even count left beside one finger each of the replica and stages two and three, and the two even counts below it. Each pair of unit and stage one is evaluated once at six points (x_ss_108_t85_bcs, ff_cold, x_ff_108_t85_wcs, x_ss_108_m40_bcs, x_ff_132_t85_wcs and tt), with Rf of 8 × 0.5 × 10 um and the least C and Cf, since the input-referred noise behind 50 pF hardly depends on the passives.
3. **Solve.** The 10 quietest pairs are solved, each with the four splits of replica, stage two and stage three that draw the least current within the budget, with rppd of 0.5 um in 8 segments. Cf is the least side that keeps the margins of peaking, peaking_lit and stability with the least C, and the segment length the longest that keeps the margins of both bandwidth rows. Both are solved twice in turn. C is then found as the largest side at which the peaking rows stay inside their limits (the edge), and C is taken as the largest side whose capacitance at the worst lit point lies 6.2 fF below the edge's and that keeps the dB margins. Each solve is a bisection on the step grid at the six points.
4. **rppd.** The three quietest solved designs are solved again with every other rppd width and segment count.
5. **Confirm.** The three quietest groups of L and stage one, up to three designs each, are evaluated at all 63 points. A design that misses a row there is solved again with the missing point added to its six.
6. **Pick.** The design of least noise_input at its worst point is found, and every design within 4.38 % of it (the noise error) counts as equal. Among these the largest C at the worst lit crossing is taken. The next best is found by the same rule among the confirmed designs that differ in L or stage-one fingers.

## Cost

| Step | Designs | Evaluations | Points evaluated |
|---|---|---|---|
| current per finger | 135 units | none | 63 per unit, self-bias only |
| noise screen | 357 pairs | 357 | 2142 |
| solve and rppd | 49 | 2598 | 15588 |
| confirm | 7 | 7 | 441 |

The whole command took 354 s on 2 cores (5 min 56 s with Python's start). 128 of the 135 units had a self-bias point at every point and room for a design within the budget. 23 of the 49 solved designs met every row at the six points, and all 7 confirmed designs met every row at all 63 points, so none was solved again.

## Confirmed designs

| L | Widths n/p/diode | Fingers 1, replica, 2, 3 | Rf | C, Cf side | noise_input | C at x_ss_108_m40_bcs |
|---|---|---|---|---|---|---|
| 1 um | 4/4/1 um | 18, 1, 2, 1 | 4 × 0.5 × 35.5 um | 2.15, 5.7 um | 15.931 nA | 6.6 fF |
| 1 um | 4/4/1 um | 18, 1, 2, 1 | 8 × 0.5 × 17.5 um | 2.05, 5.7 um | 15.931 nA | 6.0 fF |
| 1 um | 4/4/1 um | 18, 1, 2, 1 | 12 × 0.5 × 11.5 um | 2.15, 5.75 um | 15.932 nA | 6.6 fF |
| 2 um | 4/4/1 um | 38, 1, 2, 1 | 8 × 0.5 × 13.75 um | 3.9, 11 um | 16.307 nA | 21.2 fF |
| 2 um | 4/4/1 um | 38, 1, 2, 1 | 12 × 1 × 18.5 um | 3.55, 11.1 um | 16.307 nA | 17.6 fF |
| 2 um | 4/4/1 um | 36, 1, 2, 1 | 8 × 0.5 × 13.75 um | 3.95, 11.05 um | 16.574 nA | 21.7 fF |
| 2 um | 4/4/1 um | 36, 1, 2, 1 | 12 × 1 × 18.25 um | 3.6, 11.2 um | 16.577 nA | 18.1 fF |

The quietest design has 15.931 nA, so every design up to 16.628 nA counts as equal. All seven do, and the pick is the one of the largest C.

## The pick

L of 2 um, fingers of 4, 4 and 1 um (nmos, pmos, diode), 36 fingers in stage one, 1 in the replica, 2 in stage two and 1 in stage three. Rf is 8 segments of 0.5 × 13.75 um, C a cap_cmim of 3.95 × 3.95 um (21.7 fF at cap_bcs, 6.4 fF below restia's 1 dB edge at x_ss_108_m40_bcs) and Cf 11.05 × 11.05 um. The sizes file is build/size/sizes.toml of the run, and restia predict on it gives the same worst points and figures.

| Row | Worst point | Predicted | Room to the limit | Margin | Left |
|---|---|---|---|---|---|
| transimpedance | x_ss_108_m40_bcs | 94.125 dBOhm | 14.13 dB | 0.0331 dB | 14.09 dB |
| bandwidth | x_ff_132_t85_wcs | 11.855 MHz | 1.855 MHz | 0.0559 MHz | 1.800 MHz |
| peaking | x_ss_108_t85_bcs | 0.574 dB | 0.426 dB | 0.0506 dB | 0.375 dB |
| noise | x_ss_108_t85_bcs | 17.254 nA | 2.746 nA | 0.854 nA | 1.891 nA |
| noise_input | x_ss_108_t85_bcs | 16.574 nA | 3.426 nA | 0.875 nA | 2.550 nA |
| offset (3 sigma) | tt | 2.839 mV | 17.16 mV | 0.221 mV | 16.94 mV |
| offset_corners | x_fs_132_t85_typ | 0.000 mV | 20 mV | 0.126 mV | 19.87 mV |
| supply_current | ff_cold | 1.3853 mA | 0.1147 mA | 0.0304 mA | 0.0843 mA |
| stability | tt | 4e-51 % | 1 % | 1.7e-7 % | 1 % |
| bandwidth_lit | x_ff_132_t85_wcs | 10.835 MHz | 0.835 MHz | 0.0511 MHz | 0.784 MHz |
| peaking_lit | x_ss_108_m40_bcs | 0.811 dB | 0.189 dB | 0.104 dB | 0.086 dB |
| decision_swing | x_ss_108_m40_bcs | 50.844 mV | 10.84 mV | 0.153 mV | 10.69 mV |

noise_stretch reads 17.254 nA against its stretch limit of 12 nA.

## The next best

The next best that differs in L or stage-one fingers has 38 fingers in stage one, with the same unit and the same other stages. Rf is 8 × 0.5 × 13.75 um, C 3.9 um (21.2 fF, 6.3 fF below the edge) and Cf 11 um. Its noise_input is 16.307 nA at x_ss_108_t85_bcs, 1.6 % below the pick's and inside the noise error, and its supply current 1.4546 mA at ff_cold, 0.015 mA inside the budget's margin. Its other worst points are the pick's, with bandwidth 11.923 MHz, bandwidth_lit 10.882 MHz, peaking 0.570 dB and peaking_lit 0.810 dB. The quietest group (L of 1 um with 18 fingers, 15.931 nA) is passed over by the rule on C, because its peaking leaves room for only 6.0 to 6.6 fF.

## Limits of this run

- The wiring is the extraction of the drawn sizes (L of 1 um, 28 fingers in all) scaled to each candidate. The pick has 40 fingers at L of 2 um, so its couplings are scaled by 40/28 and are an estimate until the block is drawn and extracted.
- Only the ten quietest pairs of unit and stage one are solved, with at most four splits of the other stages each, so a design whose noise screen ranks lower is not seen. The screen's noise is taken with the least of the other stages and the screen's passives.
- The pick and the next best differ by 0.5 fF in C and 1.6 % in noise, both inside their errors. The choice between them follows the rule of the noise error, and the quietest design lies inside the same band.
- The peaking margin in fF was measured on the drawn sizes at x_ss_108_m40_bcs, and restia's edge for other sizes has no measured error behind it.
