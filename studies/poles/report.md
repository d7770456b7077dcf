# Pole study

Written by `python -m restia poles` (restia/poles.py), 2026-12-22, at commit f0e7067.

tia10's amplifier and Rf behind 7 pF with Cf of 45 fF, at tt. restia takes each stage's small-signal values from ngspice's operating point of the same netlist, with PSP's non-reciprocal cdg in the drain rows, so that the comparison tests the model and not the tables.

restia's Nyquist count finds AB unstable from 153.80 fF and Z unstable from 169.43 fF. Over the window, its ends left out by 5 %, the decay rate is least sensitive to gm1 at C = 154.58 fF, where d ln(decay)/d ln(gm1) = -12.40 (window.csv). There AB has P = 2 right-half-plane poles and encircles -1 2 times counter-clockwise over the whole axis, so Z is stable.

| | restia, ngspice's operating point | ngspice step | ratio |
|---|---|---|---|
| damped frequency | 77.284 MHz | 77.304 MHz | 1.0003 |
| decay rate | 1.18e+07 /s | 1.162e+07 /s | 0.9841 |

The fit starts half a period after the step and spans 224 periods, with a residual of 0.34 % of the ringing (step.png).

The loop gain simulated after thesis Figure A.3 turns 1 + AB by 2 pi from 1 kHz to 10 GHz, as restia's AB for the same break does (2 pi). With Z stable, as the step shows, that is the number of AB's right-half-plane poles, so the simulation also finds AB unstable (nyquist.png).

With the same operating point but reciprocal stages, cdg set equal to cgd as in the thesis's model, restia's pair at this C has a decay rate of 3.425e+07 /s (2.949 times the step's) and 78.464 MHz. This run is reported and not judged.

With the tables' values, their cdg and cdd in the drain rows, restia's window is 153.84 to 169.48 fF, and at C = 154.58 fF it predicts a decay rate of 1.184e+07 /s (1.020 times the step's) and 77.281 MHz, with P = 2. This run is reported and not judged.

The study passes when both figures are within 20 % and the verdicts below hold:

- damped frequency within 20 %: yes
- decay rate within 20 %: yes
- restia: AB unstable: yes
- restia: Z stable: yes
- simulated AB unstable, as restia finds: yes

Verdict: pass.
