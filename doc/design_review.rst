Design review
=============

The table holds every finding against the plan and the block, one row each. R1 to R10 come from the Design review of the plan, R11 to R14 from its section on the first block review, R15 to R19 from its second review of the plan, R20 to R25 from its second block review, R26 to R30 from its review of the doubler's draft, R31 to R35 from its review of the doubler's specification and R36 to R38 from its third block review. The project found B1 and B2 itself in the plan and the specification, B3 and B4 in the thesis while coding its models, B5 in the C sweep, B6 in the pole study, and B7 and B8 while running the benches in both senses of photocurrent. Each row names the test or run that must show the finding stays fixed, and the state names the run it rests on, where there is one, by command and date.

The Design review gives no severity for R1 to R10, and B1 to B6 are the project's own, so theirs were judged here from the failing case, as high where a row would be missed or a failure would pass CI and as medium where a check cannot tell right from wrong or fails openly.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - R1
     - The thesis's input-referred noise credits the negative capacitance with lower front-end noise. At 50 pF and 12 MHz ngspice gives 10.37, 10.40 and 10.48 nA for C of 0, 160 and 320 fF.
     - medium
     - A complete two-port noise model, with the thesis's forms kept as named variants. C in tia10 is set for bandwidth.
     - the C sweep, both noise figures, both cases
     - The complete model is built, with the thesis's forms as named variants (restia noise). On the thesis's Table 4.1 case at C = 70 fF the thesis's form gives 13 times too little of stage one's noise at 10 MHz, and the complete form equals ngspice .noise on the same small-signal circuit to 1e-4 (tests/test_noise.py, 2026-12-22). In the C sweep on the mended sizes the complete form is within 7.2 % of ngspice in both noise figures behind 50 pF and 14.3 % behind 7 pF, while equation 3.40 misses the in-band noise behind 7 pF by up to 50 % and puts its least value at 160 fF behind 50 pF, where ngspice's lies at 0 fF (C sweep report, ``make sweep`` at caede6b, 2026-12-22). The run at 281a510 on the sizes before B8 gave 7.2 % and 9.4 %, and up to 62 %. The first cut's schematic sweep gave 15.3, 16.2 and 17.1 nA at ss_hot for 0, 60 and 120 fF (benches run directly in ngspice, 2026-12-21).
   * - R2
     - PSP reports overlap capacitance apart. For sg13_lv_nmos 1/0.13 um at 0.6 V the instance gives cgg of 0.36 fF and an AC run 1.60 fF.
     - high
     - The tables add cgsol and cgdol.
     - a table test against an AC run at one point
     - Met. At tt, L = 0.13 um, 2 um fingers and VGS = VDS = 0.6 V, with two and with three fingers, the table's cgg, cgd, cdg and cdd + cdb agree with the terminal currents of an ngspice AC run within 2 % for both devices, cdg once the lag of the kit's gate resistance (gm·rg·cgg) is added (tests/test_gmid.py, 2026-12-22).
   * - R3
     - At 50 pF the window of unstable loop gain and stable transimpedance is a few tens of fF wide, and closed when Cf is small.
     - medium
     - The pole study runs its own case at 7 pF with Cf of 30 fF, 45 fF since Rf was shortened (B8). Cf is always drawn.
     - the pole study
     - Met. Behind 7 pF with Cf = 45 fF and the drawn Rf the window is 153.8 to 169.4 fF on ngspice's operating point. At 154.6 fF restia's dominant pair (77.28 MHz, 1.180e7 /s) agrees with a fitted ngspice step (77.30 MHz, 1.162e7 /s), AB has two right-half-plane poles, Z none, and the Figure A.3 simulation counts 2 as restia does (Pole study report, ``make poles`` at caede6b, 2026-12-22). With Cf of 30 fF and the shorter Rf the window closes, Z turning unstable at 121.5 fF before AB at 153.5 fF. The first run, with Rf of 20 um segments and Cf of 30 fF, agreed as closely (61.79 against 61.85 MHz, 1.573e7 against 1.572e7 /s, at 77b7636).
   * - R4
     - An ac analysis shows an unstable circuit as flat. With C of 2 pF or 4 pF .ac prints 0 dB of peaking while the transient swings rail to rail.
     - high
     - The ac bench kicks each state in a transient run and prints peaking_db = 99 where the kick does not die away. double_c is also declared against stability where 2C is unstable.
     - tests/test_ac_bench.py with C of about 4 pF (tests/cases/unstable_sizes.toml), the double_c fault
     - The test passes, and each of the nine states of the ac bench is made unstable in turn (tests/test_ac_bench.py, 2026-12-22). On the sizes of 2026-12-21 double_c was caught by the peaking row, 1.221 dB at x_ss_108_m40_bcs. On the sizes mended for both senses of photocurrent (B8) 2C peaks by about 0.30 dB in the states that the peaking row reads and by 1.12 dB under 2 uA drawn out of in, so double_c is declared against peaking_lit (ac bench on the extracted netlist with C doubled, 2026-12-22; Planted faults).
   * - R5
     - Supply current is not worst at ff_cold for short channels. At L = 0.13 um a design of 0.7 mA at tt draws 2.2 mA at ff_hot.
     - high
     - Sizing takes the largest current of all seven corners.
     - the supply_current row at every corner, a sizing test
     - At L = 1 um ff_cold draws most, 1.332 mA against 1.136 mA at ff_hot, and no crossing draws more (``make`` in ``.ci/run`` on a clean clone of af1d10e, 2026-12-21; ``make crossings``, 2026-12-21). The sizing test is not built (restia:sizing).
   * - R6
     - The noise row binds at ss_hot, where flicker noise is a large part of the in-band noise.
     - high
     - Sizing evaluates noise, flicker included, at every corner.
     - the noise row at every corner, a sizing test
     - Binds at ss, 1.08 V, 85 °C, bcs with 18.57 nA for the noise row and 18.88 nA for the noise_input row, and lies within 10 % of 20 nA on both figures at ss_hot and at ss, 1.08 V, 85 °C, typ, all three corners of the configuration. Before the mend of B8 the same point gave 18.16 and 18.84 nA (``make crossings``, 2026-12-22, Crossings of the specification's ranges). The sizing test is not built (restia:sizing).
   * - R7
     - The offset is not set by stage one and the replica alone. Stage two at another L shifts out − ref by 12 to 33 mV at the corners before any mismatch.
     - high
     - All stages use stage one's unit and length. Sizing adds the systematic offset at every corner and stage two's mismatch over A1.
     - the offset_corners row, the offset row
     - Met. Without mismatch at most 0.18 mV at any corner, and 3.74 mV at mean + 3 sigma of 30 samples (``make`` in ``.ci/run`` on a clean clone of af1d10e, 2026-12-21).
   * - R8
     - With a low-gain design the C sweep cannot tell a right model from a wrong one. With A1·A2 near 12 the (1 + A)·C fault moves the input capacitance by 8 %, inside the 20 % band.
     - medium
     - The sweep also runs at the thesis's scale of 7 pF.
     - the miller_plus_one fault on both cases
     - Met. tia10's A1·A2 is near 80, and the fault fails the study on both cases: restia's bandwidth is 23 to 38 % off from 80 fF behind 50 pF and 23 to 76 % off from 40 fF behind 7 pF (``signoff run signoff/tia10.toml --only faults``, 2026-12-22).
   * - R9
     - A locked open row ``tia10:*`` lets a met row regress without failing CI. A landing that drops ss_cold bandwidth to 9 MHz adds tia10:spec:bandwidth and CI stays green.
     - high
     - After the first landing the lock names each open item, and a met item leaves it.
     - the lock check
     - Met. The locked list names each open tia10 item in place of ``tia10:*``, so a new tia10 row fails ``signoff lock`` (2026-12-21).
   * - R10
     - The README's two commands cannot set anything up on a fresh machine. Without scipy, matplotlib and pytest ``make test`` fails, and ngspice finds no .spiceinit under an empty HOME.
     - medium
     - ``make`` and ``make test`` depend on setup (virtual environment, pinned requirements, apt). Every ngspice run gets PDK and a copy of the kit's .spiceinit.
     - .ci/run with an empty HOME on a clean clone
     - Both targets depend on setup, and every ngspice run of the tests gets PDK and .spiceinit in its run folder (2026-12-21).
   * - R11
     - At ss, −40 °C and 1.08 V with rppd and cmim at bcs the peaking is 1.27 dB, dark and lit, against 1 dB. The locked corners pair slow transistors with slow passives only.
     - high
     - The crossings are run outside CI and the design is mended. Each missed or thin crossing is kept as a corner of the project's configuration.
     - ``make crossings`` (build/crossings/table.md), the added corners in CI
     - Fixed. The layout was changed and C, Cf and Rf resized (Crossings of the specification's ranges). With the benches run in both senses of photocurrent the crossings missed peaking_lit and bandwidth_lit again, and Rf, Cf and C were resized once more (B8). Every row is met at all 63 points, peaking_lit at worst 0.683 dB at this point (``make crossings``, 2026-12-22). This point and the worst points of bandwidth, dark and lit, and of noise are corners of signoff/tia10.toml.
   * - R12
     - signoff extracted C only, its default, while the specification asks for the block after RC extraction.
     - medium
     - parasitics = "rc" on the cell in signoff/tia10.toml. The review's run kept the rows met (noise 16.6 nA, current 1.335 mA).
     - ``make``
     - Fixed. parasitics = "rc" on the cell, and every row is met (``make`` in ``.ci/run`` on a clean clone of af1d10e, 2026-12-21).
   * - R13
     - signoff's DRC leaves out the antenna rules of the kit's deck.
     - medium
     - The kit's antenna deck (run_drc.py --antenna_only) as a make target in CI, with its own tests.
     - ``make antenna`` on build/tia10.gds
     - Fixed. ``make antenna`` is part of ``make`` and finds no violation on build/tia10.gds (``make`` in ``.ci/run`` on a clean clone of af1d10e, 2026-12-21). tests/test_antenna.py passes.
   * - R14
     - The kit's KLayout LVS deck is not run, since signoff's LVS uses Magic and netgen.
     - low
     - ``make kit-lvs``, part of ``make``, writes the schematic in the LVS form of the kit's symbols and runs the kit's deck on build/tia10.gds. The 'tool:' row restia:kit_lvs:tia10 stays on signoff/pending and names that run as the check that stands in.
     - ``make kit-lvs``, tests/test_kit_lvs.py
     - The deck matches the built block (``make kit-lvs``, about 4 to 6 s, 2026-12-22). A netlist with one rppd segment dropped and one with a MOS's drain and gate swapped each fail (tests/test_kit_lvs.py).
   * - R15
     - Sizing holds every row at the locked corners only, but three rows are worst at crossings. With Rf 8 % higher every locked corner passes (ss_hot 10.75 MHz), while ff, 85 °C, wcs gives 9.3 to 9.4 MHz.
     - high
     - restia reads its corners from the project's configuration and also evaluates the whole product of the ranges, with rppd and cmim values at each passive corner.
     - a sizing test over the product of the ranges, ``make crossings``
     - Sizing is not built (restia:sizing). Meanwhile ``make crossings`` runs the whole product outside CI, and three crossings are corners of the project's configuration in CI.
   * - R16
     - Sizing solves the dark operating point only, while peaking binds under 1 uA. Over 40 schematic points the dark state read 0 dB and the lit state up to 1.02 dB.
     - high
     - Sizing solves the DC point for 0 and 1 uA, holds bandwidth and peaking in both states and predicts double_c in the worse one.
     - a sizing test, the bandwidth_lit and peaking_lit rows, the double_c fault
     - Sizing is not built (restia:sizing). The ac bench holds the dark state and eight lit states, 0.5 to 2 uA in either sense, at every corner in the bandwidth_lit and peaking_lit rows (R21).
   * - R17
     - The sizing model has no wiring capacitance. C of 80 fF reads 0.58 dB lit at ss_cold on the schematic and 1.05 dB with the three extracted couplings added.
     - high
     - restia's nodal model carries the couplings and node capacitances of the last extraction, an estimate before the first layout.
     - one point of the model against the extracted netlist
     - Built for the closed loop: restia/parasitics.py reads the extraction into design/tia10/parasitics.toml (``make parasitics``), scaled as an estimate where the sizes have changed, and loop.Tia and noise.Receiver carry it (restia reference, Parasitics). At tt on the extracted netlist restia's bandwidth is 1.001 of ngspice's with the parasitics and 0.973 without, on the tables of R36 (0.952 and 0.927 on the earlier tables), and tests/test_parasitics.py holds the three figures within 3 % and the bandwidth within 1 % (2026-12-22). The predictor that would carry it over the corners is not built (restia:predict).
   * - R18
     - Once crossings and wiring are held, the layout's coupling leaves about 0.84 dB of peaking at C = 0 at the ss, bcs, cold crossing, so C falls to a few fF.
     - medium
     - The layout keeps each inverter's input and output apart, shields in and runs n2 straight to C.
     - the extracted peaking at C = 0 at the worst crossing, reported
     - Fixed. The extracted block peaked by 0.038 dB with C removed and by 0.465 dB with C of 61 fF at ss, 1.08 V, −40 °C, bcs, dark and under 1 uA (ac bench run directly in ngspice on the extracted netlist, 2026-12-21). The sizes of B8 were not run with C removed.
   * - R19
     - At 50 pF the C sweep's noise minimum is decided by restia's bandwidth error. An 8 % error at 160 fF moves ngspice's minimum from 0 to 160 fF.
     - medium
     - ngspice's curve for the minimum is re-tuned against ngspice's own bandwidth, and restia's bandwidth is compared with the first run separately. The report gives each curve's depth beside the bandwidth error.
     - the C sweep
     - Met. restia's bandwidth is at most 5.0 % off behind 50 pF and 0.8 % behind 7 pF. Behind 50 pF the in-band noise curve is 0.5 % deep with its least value at 0 fF and the equation 2.88 curve 24 % deep with its least value at 160 fF, both at an end of the sweep, and restia's least C equals ngspice's for every noise figure of both cases (C sweep report, ``make sweep`` at caede6b, 2026-12-22).
   * - R20
     - The noise row divides the band's output noise by the 10 kHz transimpedance, which falls inside the band. At tt that gives 12.5 nA against 13.6 nA for the input-referred density integrated over the band, and at x_ss_108_t85_bcs 18.2 against 18.8 nA.
     - medium
     - The row noise_input (at most 20 nA) takes irn_input_na, ngspice's inoise_total over 1 kHz to 10 MHz, which the noise bench prints beside irn_na. Its band run takes 200 points a decade, because at 50 ngspice's integral read 1 % high on a single pole at 5 MHz. Sizing will use the stricter of the two.
     - tests/test_benches.py (a single-pole stand-in whose figures have closed forms), the noise_input row at every corner, ``make crossings``
     - Met. On the stand-in both figures lie within 0.3 % of the closed forms and their ratio is 1.344 (tests/test_benches.py, 2026-12-22). On the block noise_input is at worst 18.88 nA against 18.57 nA for the noise row, at ss, 1.08 V, 85 °C, bcs (``make crossings``, 2026-12-22).
   * - R21
     - Peaking fails just above the 1 uA lit state. At x_ss_108_m40_bcs with C of 61 fF it is 0.06, 0.46, 0.85, 1.36 and 2.76 dB at 0.5, 1, 1.25, 1.5 and 2 uA, because out rises by I·Rf and stage three's diode loses drive.
     - high
     - The block is specified for photocurrents up to 2 uA in either sense. The ac bench runs 0.5, 1, 1.5 and 2 uA drawn out of in and pushed into in, each with its kick, and bandwidth_lit and peaking_lit take the worst of the eight. The step bench steps by 1 and 2 uA in each sense, and the op bench's swing takes the smaller sense. restia predict and restia size are to hold the same states.
     - tests/test_ac_bench.py (stand-ins whose worst peaking and least bandwidth lie in each of the eight states in turn), tests/test_benches.py, the bandwidth_lit and peaking_lit rows, ``make crossings``
     - Met on the bench and the block. The crossings reproduced 0.055, 0.464, 1.359 and 2.755 dB at 0.5 to 2 uA on the sizes of 2026-12-21, and found the pushed sense losing bandwidth (B8). After the mend of B8 peaking_lit is at worst 0.683 dB and bandwidth_lit 12.10 MHz (``make crossings``, 2026-12-22). Prediction and sizing are not built (restia:predict, restia:sizing).
   * - R22
     - The peaking margin that sets C has no measured error behind it. At x_ss_108_m40_bcs lit peaking is 0.26, 0.46, 0.66, 0.88 and 1.20 dB at C of 38, 61, 79, 98 and 122 fF, and double_c was caught by 0.2 dB.
     - high
     - restia predict is held to an ngspice sweep of C at the worst lit crossing on the extracted netlist, and the margin is stated in fF from ngspice's 1 dB edge.
     - restia predict's C sweep at the worst lit crossing
     - Not built (restia:predict).
   * - R23
     - The least-noise objective cannot choose C. With Rf fixed noise_input at x_ss_108_t85_bcs is 18.876, 18.870 and 18.862 nA at C of 0, 61 and 122 fF, inside the model's 7 % error.
     - medium
     - Designs within the noise error count as equal, and among them the search takes the largest C that keeps the peaking margin of R22.
     - a test of the search's rule
     - Not built (restia:sizing).
   * - R24
     - The kit's LVS deck fails on the CDL that xschem writes, because the rppd symbol writes its value as a multi-line expr_eng expression that KLayout reads as a device class.
     - medium
     - The schematic's generator gives each rppd segment its resistance as a number (the kit symbol's formula at b = 0), which the CDL carries. The checker also refuses a poly resistor without a number.
     - ``make kit-lvs``, tests/test_kit_lvs.py
     - Met. The deck matches the built block, and xschem's CDL from before the change is refused with the segment's name (tests/test_kit_lvs.py, 2026-12-22).
   * - R25
     - restia's DC solve takes 0.67 to 1.32 s a point, so predict over 63 points in several light states takes minutes per design and a search hours.
     - medium
     - The DC solve is vectorised over points and light states, reusing one transfer curve per corner. predict's time is measured against signoff's run of the same points.
     - restia predict's time in its report
     - Not built (restia:predict).
   * - R26
     - The doubler's cathode net must cross a pad to the off-chip photodiode and 1 nF, and every kit pad clamps to its iovdd. With the output at 6.4 V the cathode sat at 3.71 V and the pad drew 27 uA.
     - high
     - The bias comes from the 1.2 V supply, so that no node exceeds 2.64 V and the kit's analog pad with iovdd at 3.3 V serves. The pad is part of every doubler bench.
     - the doubler's benches
     - Not built (doubler:*).
   * - R27
     - A 50 us start-up row cannot be met, since the 1 nF charges through 100 kOhm and the pump's own output resistance, and the ripple row needs RC of at least 25 us.
     - high
     - Start-up is measured at the cathode with its RC (at most 1 ms), and the TIA's recovery after start-up is a case of the system bench.
     - the doubler's start-up bench, the system bench
     - Not built (doubler:*).
   * - R28
     - Non-overlapping plate phases break ripple, supply current and stress. Dead times of 0, 2 and 5 ns gave ripple of 15.6, 56 and 104 mV at ff, 3.63 V, −40 °C.
     - high
     - The plates are driven by complementary, edge-matched phases, and any non-overlap goes on separately driven switch gates.
     - the doubler's ripple and stress benches
     - Not built (doubler:*).
   * - R29
     - With the clock stopped and the supply ramped down, the output and a flying node held 6.28 V for seconds, past the switches' ratings.
     - high
     - The bias from the 1.2 V supply bounds every node by 2.64 V. The stress bench covers clock stop and a supply ramp down.
     - the doubler's stress bench
     - Not built (doubler:*).
   * - R30
     - The stress row as worded fails in steady state, and the loaded start-up forward-biased a PMOS drain-to-well junction. With the photodiode turned round the photocurrent flows into in and out falls, a case tia10 had never run.
     - medium
     - Stress limits per device class from the kit's ratings less 10 %, a junction row, and the output precharged or the wells switched. tia10's lit states run in both senses.
     - the doubler's stress and junction benches; for tia10 the ac, step and op benches in both senses (R21)
     - Not built for the doubler (doubler:*). For tia10 the pushed sense is run at every corner and every crossing, and it was where bandwidth_lit was missed (B8).
   * - R31
     - A raw peak-to-peak at the cathode reads the RC filter still settling: 380 uV over 1 us at 200 us from a cold start against 1.1 to 1.2 uV once a fitted line is removed.
     - high
     - bias_ripple is the peak-to-peak over the last 20 clock periods after removing the line fitted over them, from a run started at the settled voltages, with the slope printed beside it.
     - the doubler's bias_ripple bench
     - Not built (doubler:*).
   * - R32
     - Holding every transistor to 90 % of its rating fails ordinary sg13_lv plate drivers at ff: an inverter chain overshot to 1.391 V (92.7 % of 1.5 V).
     - medium
     - The 10 % margin holds for the sg13_hv switches and the cmim, and sg13_lv devices are held to the kit's 1.5 V, as tia10 is at 1.32 V, in two rows.
     - the doubler's stress bench
     - Not built (doubler:*).
   * - R33
     - The junction row names the drain, but the junctions at risk are on the flying nodes, and which diffusion is the drain is a drawing convention. With precharge alone a flying node sat 0.27 V above the output after 30 edges.
     - high
     - The row is the largest forward voltage between either diffusion of every transistor and its well or the substrate, and between every well and the substrate. The wells follow the higher node, or the plate swing ramps up.
     - the doubler's junction bench
     - Not built (doubler:*).
   * - R34
     - Ideal current loads pull the output and cathode below ground once the clock stops and vdd is gone (−0.54 V and −0.74 V at 1.6 ms), so the junction row fails every design.
     - medium
     - In the stress runs the load is a resistor drawing iload at the settled output, and the photodiode a junction diode with C_pd and iph across it. Clock stop and ramp-down run in the dark.
     - the doubler's stress and junction benches
     - Not built (doubler:*).
   * - R35
     - The transient benches as drafted cost 4 to 5 CPU hours a CI run, and the pad's rppd bodies on a floating sub! node gave a singular matrix.
     - medium
     - One start-up run of about 1.2 ms per corner prints t90, stress and junction figures, the other benches start from the settled ports and run about 30 periods, the full pad model stays in a DC and AC bench and the ramp-down, and sub! is tied to vss.
     - the doubler's CI time
     - Not built (doubler:*).
   * - R36
     - The tables stepped VDS by 0.3 V, and tia10's stages sit between two grid points where gds falls fourfold. Linear interpolation read stage one's nmos gds 27 % high at ff, 85 °C, 1.32 V, the open-loop gain and closed-loop bandwidth 16 % low, up to 54 % on gds and 25 % on bandwidth at L = 2 um, and 146 % on a pmos gds under 2 uA.
     - high
     - The drain axis runs from 0.06 V in 60 mV steps to 0.72 V and in 120 mV steps to 1.32 V, and each column is a bicubic spline of its logarithm over VDS and VGS.
     - tests/test_gmid.py at 13 off-grid points of tia10's operating points, dark and at ±2 uA, L of 0.5, 1 and 2 um (gds within 2 %); the Models against ngspice report
     - Met. The largest lookup error at those points is 0.09 % on gds (tests/test_gmid.py, 2026-12-22). At the seven corners restia is within 0.09 % of ngspice on the open-loop gain and both −3 dB frequencies for the drawn sizes and within 0.08 % with L = 2 um, and within 0.13 % and 0.42 % on the noise density, where the first run missed 3 % on 37 of 70 figures (``make models JOBS=2`` at c081a92 and at 569b4aa, 2026-12-22). Stage one's nmos gds at ff_hot reads 155.32 uS against ngspice's 155.33 uS.
   * - R37
     - The overlap per um follows a + c/ng, and tables at 2 fingers overstate the overlap by 10 to 18 % at 12 to 32 fingers, so stage one's cgd read 14 to 28 % high.
     - medium
     - The sweep runs a one-finger device beside each two-finger one, and the fingers file keeps the overlap one finger has beyond two. cgd, cdg and cdd gain overlap·(2/ng − 1) and cgg twice that. The build stops where the term moves with bias by more than 1 %.
     - tests/test_gmid.py: the off-grid points with 3, 4 and 20 fingers, the AC run with 2 and 3 fingers, the closed-form case at 1 to 21 fingers
     - Met. The capacitances at the off-grid points are within 0.13 % of ngspice, and the AC run within 2 % (tests/test_gmid.py, 2026-12-22).
   * - R38
     - The kit gives an odd finger count a larger drain junction, so tia10's 3-finger stages read cdb 21 to 23 % low.
     - medium
     - The fingers file keeps the ratio of a one-finger drain junction to a two-finger one less one, for each drain voltage, and an odd count has cdb2·(1 + junction/ng).
     - tests/test_gmid.py: the off-grid points with 3 fingers, the closed-form case
     - Met. cdb of the 3-finger points is within 0.03 % of ngspice (tests/test_gmid.py, 2026-12-22).
   * - B1
     - The bandwidth and peaking rows are dark, but under 1 uA the diode load of stage three loses drive and the crossover rises. At ss_cold on the schematic the dark state gave 15.8 MHz and 0 dB, the lit state 26.5 MHz and 0.36 dB.
     - high
     - The ac bench runs both states, prints the worse as the specification's figures and the lit state as bw_lit_mhz and peaking_lit_db. Sizing must meet both (R16).
     - the bandwidth_lit and peaking_lit rows, tests/test_ac_bench.py (worse state in both orders)
     - Met at every point of the ranges. The lit rows now take the worst of eight states (R21), peaking_lit at worst 0.683 dB at x_ss_108_m40_bcs and bandwidth_lit at least 12.10 MHz at x_ff_108_t85_wcs (``make crossings``, 2026-12-22).
   * - B2
     - ref is the dark level of out, not the decision threshold. Since the photocurrent flows one way only, a comparator against ref sees only the offset and the noise for a dark bit.
     - high
     - The port table gives ref as the dark level. The next stage sets its threshold near mid-swing, by DC restoration or by adding half the swing to ref.
     - the op bench's swing_mv, the decision_swing row (at least 40 mV, twice the offset bound)
     - Met. The swing now takes the smaller of the two senses, at least 48.3 mV at x_ss_108_m40_bcs after Rf was shortened for B8 (``make crossings``, 2026-12-22).
   * - B3
     - The thesis's output noise (equations 3.27 to 3.29, input-referred 3.40) carries only the output short-circuit noise current, so it also misses the noise that stage one drives back into the input through its gate-drain capacitance. On the thesis's Table 4.1 case at C = 0 it is up to 34 % high in the output PSD and 8 % high over the band.
     - medium
     - restia's default is the complete two-port noise model, and the thesis's forms are named variants whose results are reported, never used for a decision.
     - tests/test_noise.py, the complete form against ngspice .noise on the same small-signal circuit at C = 0 and 70 fF
     - Met. The complete form equals ngspice to 1e-4 from 0.1 to 100 MHz (tests/test_noise.py, 2026-12-22).
   * - B4
     - Five printed equations of the thesis disagree with a nodal derivation: 2.43 adds a term that must be subtracted, 3.8 multiplies the C term by Y_DPI1, 3.28 gives the resistor's noise factor the wrong sign, 3.58 has 8π² where 16π² follows from 3.55 and 3.57, and A.10 drops the sign of Z and keeps a factor that cancels in Z.
     - medium
     - restia follows the sympy derivation of Figure 2.3's circuit and says so beside each equation in restia reference and restia noise.
     - tests/test_twoport.py, tests/test_loop.py and tests/test_noise.py, each closed form held to the derivation or to ngspice
     - Met (the three test files, 2026-12-22).
   * - B5
     - Along the wider C sweep behind 50 pF, with Rf re-tuned by restia for 15 MHz, restia finds Z stable up to 1160 fF, but ngspice's step runs stop settling from 1080 fF, with tails of 2.4 to 235 % of the step over 1080 to 1160 fF. restia's closed-loop limit there lies about 100 fF too high.
     - medium
     - None yet. The sweep's gated range ends at 160 fF, far below it, and tia10 uses 61 fF. The pole study holds restia's transimpedance poles to a transient step.
     - the wider sweep of the C sweep report (reported, not gated), the pole study
     - Open. On the mended sizes 5 of 60 wider points did not settle, from 1280 fF against restia's limit of 1380 fF (``make sweep`` at caede6b, 2026-12-22), as 5 of 50 from 1080 fF did on the earlier sizes (281a510). Behind 7 pF every wider point up to restia's limit of 640 fF settled.
   * - B6
     - The thesis gives each stage one gate-drain capacitance in both its gate and its drain row, but PSP's charge model is not reciprocal: stage one's nmos has an intrinsic cgd of 1.08 fF and cdg of 106 fF. Where AB is unstable the decay rate of Z's dominant pair is very sensitive to it. In the pole study the reciprocal model gives 3.01e7 /s at the chosen C against the step's 1.572e7 /s.
     - high
     - Stage takes an optional drain-row c_dg, carried by the two-ports, the derivation, the polynomials and the noise model. The pole study feeds it from ngspice's operating point and agrees within 0.1 %. The gm/ID tables carry no cdg, so table-based predictions stay reciprocal.
     - tests/test_twoport.py, tests/test_loop.py and tests/test_noise.py with c_dg unequal to c_gd, tests/test_poles_study.py
     - Met for the pole study (``make poles`` at 77b7636, 2026-12-22) and for the tables. The tables carry cdg and cdd (R2, R36), and in the pole study the stages from the tables give a decay rate of 1.184e7 /s, 1.020 times the step's, where the tables without them gave 2.904e7 /s (``make poles`` at f0e7067 and at 750e6f8, 2026-12-22).
   * - B7
     - restia's ngspice runs copied the kit's .spiceinit, which leaves ngspice at two threads, and OMP_NUM_THREADS does not reach it. Eight ac benches side by side on eight cores had not ended after 200 s, against 45 s with one thread each, and no run was one thread as the project requires.
     - medium
     - Each run folder's .spiceinit ends with ``set num_threads=1``, and ngspice gets no stdin.
     - tests/test_benches.py (a run prints num_threads = 1)
     - Fixed (2026-12-22). The gm/ID tables and both studies were made before the fix. A rerun of ``make sweep`` after it gave the same CSV files.
   * - B8
     - Under photocurrent pushed into in, out falls by I·Rf and stage three's diode load gains current, so the loop gain falls. On the sizes of 2026-12-21 bandwidth_lit read 9.92 and 7.26 MHz under 1 and 2 uA pushed into in at ff, 1.08 V, 85 °C, wcs, and was missed at 11 of 63 points, among them ss_hot and x_ff_132_t85_wcs.
     - high
     - Rf's segments shortened from 20 to 13 um, Cf raised from 47 to 78 fF and C lowered from 61 to 30 fF, so that out moves less and the drawn peaking stays down. The decision swing row bounds how far Rf can fall. x_ff_108_t85_wcs is kept as a corner.
     - the bandwidth_lit and peaking_lit rows at every corner, ``make crossings``
     - Fixed. bandwidth_lit at least 12.10 MHz and peaking_lit at most 0.683 dB at all 63 points (``make crossings``, 2026-12-22, Crossings of the specification's ranges).
