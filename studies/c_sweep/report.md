# C sweep

Written by `python -m restia sweep` (restia/csweep.py), 2026-12-22, at commit 5d93ac2. Each step re-tunes Rf for restia's bandwidth and runs ngspice at that Rf (the figure-by-figure comparison) and again with Rf re-tuned against ngspice's own bandwidth to within the case's bandwidth tolerance (the noise minima). The study passes when, with the complete noise model, every figure is within the case's tolerance of ngspice's first run at every step and each noise figure's least C is within one step of ngspice's. The CSV files hold every figure.

The study spreads its steps over a pool of workers, so the time of each case is taken in a separate pass after its steps. One worker process, started for the pass alone, first runs restia's prediction of every step (the 40 halvings of Rf's length against restia's bandwidth, then the bandwidth and both forms of both noise figures at the length found) and then ngspice's first run of every step at restia's Rf (the deck written, .ac and .noise in one ngspice run, the output read). Each side is timed as a whole with time.perf_counter. CPU time is the worker's own and, for ngspice, that of its ngspice processes as well. The pass must reproduce each step's length and figures, and the time is reported and not judged.

## tia10_50pf

C_PD = 50 pF, load 100 fF, corner tt, bandwidth held at 15 MHz by Rf's segment length (4 to 200 um), C from 0 to 160 fF. ngspice's own bandwidth is held to within 0.5 % (the noise minima), and the case passes when every figure is within 20 % of ngspice's first run.

The complete model passes. The thesis's form (equation 3.40) would fail; it is reported and not judged.

| figure | largest error, complete | largest error, equation 3.40 | least C, restia complete | least C, restia 3.40 | least C, ngspice tuned | depth, restia | depth, ngspice tuned |
|---|---|---|---|---|---|---|---|
| bandwidth | +0.0 % | +0.0 % | | | | | |
| band noise | +0.2 % | -15.9 % | 0 fF | 160 fF | 0 fF | 0.5 % | 0.5 % |
| thesis noise | +0.3 % | -6.2 % | 160 fF | 160 fF | 160 fF | 23.8 % | 23.8 % |

restia's largest bandwidth error is +0.0 %.
ngspice's band noise curve is flat within the comparison's tolerance (0.5 % deep against 20 %) and has its least value at the end of the sweep (0 fF).
ngspice's thesis noise curve has its least value at the end of the sweep (160 fF).

Misses of the equation 3.40 form:

- least band_noise at 160 fF, ngspice's at 0 fF

### Time

| | steps | wall time | CPU time |
|---|---|---|---|
| restia | 9 | 1.31 s | 1.31 s |
| ngspice | 9 | 1.1 s | 1.1 s |

restia's time over ngspice's is 1.19, from the wall times. Both were taken serially on one worker in this run, with the machine's 1-minute load average at 6.45 when the pass began. restia's first step took 0.81 s of its time, and it includes the one-time derivation of the symbolic noise model in the new process.

### Wider sweep

From 180 to 1340 fF, Rf re-tuned by restia; the sweep stopped because restia finds Z unstable at 1360 fF, its numerical closed-loop limit along the sweep.
4 of 59 points did not settle in their ngspice step run, from 1280 fF on, with tails of 1.7 to 75 % of the step, although restia finds Z stable there.
restia finds AB unstable and Z stable from 940 fF on.
The thesis's noise (equation 2.88) has its least value at 760 fF in restia's complete model and at 780 fF in ngspice at restia's Rf, over the sweep and this wider one.

![tia10_50pf](tia10_50pf.png)

## tia10_7pf

C_PD = 7 pF, load 100 fF, corner tt, bandwidth held at 20 MHz by Rf's segment length (10 to 800 um), C from 0 to 160 fF. ngspice's own bandwidth is held to within 0.5 % (the noise minima), and the case passes when every figure is within 20 % of ngspice's first run.

The complete model passes. The thesis's form (equation 3.40) would fail; it is reported and not judged.

| figure | largest error, complete | largest error, equation 3.40 | least C, restia complete | least C, restia 3.40 | least C, ngspice tuned | depth, restia | depth, ngspice tuned |
|---|---|---|---|---|---|---|---|
| bandwidth | +0.2 % | +0.2 % | | | | | |
| band noise | +1.1 % | -49.6 % | 160 fF | 160 fF | 160 fF | 3.2 % | 3.3 % |
| thesis noise | +1.7 % | +8.0 % | 160 fF | 160 fF | 160 fF | 10.0 % | 9.8 % |

restia's largest bandwidth error is +0.2 %.
ngspice's band noise curve is flat within the comparison's tolerance (3.3 % deep against 20 %) and has its least value at the end of the sweep (160 fF).
ngspice's thesis noise curve is flat within the comparison's tolerance (9.8 % deep against 20 %) and has its least value at the end of the sweep (160 fF).

Misses of the equation 3.40 form:

- band_noise at 60 fF: 1.739e-09 against 2.286e-09 (-23.9%)
- band_noise at 80 fF: 1.545e-09 against 2.276e-09 (-32.1%)
- band_noise at 100 fF: 1.377e-09 against 2.267e-09 (-39.2%)
- band_noise at 120 fF: 1.244e-09 against 2.257e-09 (-44.9%)
- band_noise at 140 fF: 1.157e-09 against 2.248e-09 (-48.5%)
- band_noise at 160 fF: 1.127e-09 against 2.238e-09 (-49.6%)

### Time

| | steps | wall time | CPU time |
|---|---|---|---|
| restia | 9 | 1.25 s | 1.25 s |
| ngspice | 9 | 1.1 s | 1.08 s |

restia's time over ngspice's is 1.14, from the wall times. Both were taken serially on one worker in this run, with the machine's 1-minute load average at 5.34 when the pass began. restia's first step took 0.771 s of its time, and it includes the one-time derivation of the symbolic noise model in the new process.

### Wider sweep

From 180 to 620 fF, Rf re-tuned by restia; the sweep stopped because restia finds Z unstable at 640 fF, its numerical closed-loop limit along the sweep.
Every point settled in its ngspice step run (largest tail 0.013 % of the step).
restia finds AB unstable and Z stable from 180 fF on.
The thesis's noise (equation 2.88) has its least value at 520 fF in restia's complete model and at 520 fF in ngspice at restia's Rf, over the sweep and this wider one.

![tia10_7pf](tia10_7pf.png)
