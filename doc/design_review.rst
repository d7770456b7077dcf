Design review
=============

The table holds every finding against the plan and the block, one row each. R1 to R10 come from the Design review of the plan, R11 to R14 from its section on the first block review, R15 to R19 from its second review of the plan, R20 to R25 from its second block review, R26 to R30 from its review of the doubler's draft, R31 to R35 from its review of the doubler's specification and R36 to R38 from its third block review. The project found B1 and B2 itself in the plan and the specification, B3 and B4 in the thesis while coding its models, B5 in the C sweep, B6 in the pole study, B7 and B8 while running the benches in both senses of photocurrent, and B9 in the README's account of the block's use. Each row names the test or run that must show the finding stays fixed. The state gives today's result and the run that made it, by command and date, and the history of each finding is kept in the study reports and the commit log.

The Design review gives no severity for R1 to R10, and B1 to B9 are the project's own, so theirs were judged here from the failing case, as high where a row would be missed or a failure would pass CI and as medium where a check cannot tell right from wrong, fails openly, or a document leaves out a condition of use.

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
     - Met. The complete form is within 0.3 % of ngspice in both noise figures behind 50 pF and 1.7 % behind 7 pF (C sweep report, ``make sweep`` at 5d93ac2, 2026-12-22).
   * - R2
     - PSP reports overlap capacitance apart. For sg13_lv_nmos 1/0.13 um at 0.6 V the instance gives cgg of 0.36 fF and an AC run 1.60 fF.
     - high
     - The tables add cgsol and cgdol.
     - a table test against an AC run at one point
     - Met. cgg, cgd, cdg and cdd + cdb agree with an ngspice AC run within 2 % for both devices at two and three fingers (tests/test_gmid.py, 2026-12-22).
   * - R3
     - At 50 pF the window of unstable loop gain and stable transimpedance is a few tens of fF wide, and closed when Cf is small.
     - medium
     - The pole study runs its own case at 7 pF with Cf of 45 fF. Cf is always drawn.
     - the pole study
     - Met. Behind 7 pF the window is 153.8 to 169.4 fF, and restia's dominant pair (77.28 MHz, 1.180e7 /s) agrees with a fitted ngspice step (77.30 MHz, 1.162e7 /s) (Pole study report, ``make poles`` at caede6b, 2026-12-22).
   * - R4
     - An ac analysis shows an unstable circuit as flat. With C of 2 pF or 4 pF .ac prints 0 dB of peaking while the transient swings rail to rail.
     - high
     - The ac bench kicks each state in a transient run and prints peaking_db = 99 where the kick does not die away. double_c is declared against peaking_lit.
     - tests/test_ac_bench.py with C of about 4 pF (tests/cases/unstable_sizes.toml), the double_c fault
     - Met. Each of the nine states of the ac bench is made unstable in turn and caught (tests/test_ac_bench.py, 2026-12-22), and double_c peaks by 1.12 dB under 2 uA drawn out of in (ac bench on the extracted netlist with C doubled, 2026-12-22).
   * - R5
     - Supply current is not worst at ff_cold for short channels. At L = 0.13 um a design of 0.7 mA at tt draws 2.2 mA at ff_hot.
     - high
     - Sizing takes the largest current of all seven corners.
     - the supply_current row at every corner, a sizing test
     - At L = 1 um ff_cold draws most, 1.332 mA (``make signoff`` at 8cb7f0d, 2026-12-22), and no crossing draws more (``make crossings``, 2026-12-22). The sizing test is not built (restia:sizing).
   * - R6
     - The noise row binds at ss_hot, where flicker noise is a large part of the in-band noise.
     - high
     - Sizing evaluates noise, flicker included, at every corner.
     - the noise row at every corner, a sizing test
     - The rows bind at x_ss_108_t85_bcs, 18.57 nA for noise and 18.88 nA for noise_input (``make crossings``, 2026-12-22). The sizing test is not built (restia:sizing).
   * - R7
     - The offset is not set by stage one and the replica alone. Stage two at another L shifts out − ref by 12 to 33 mV at the corners before any mismatch.
     - high
     - All stages use stage one's unit and length. Sizing adds the systematic offset at every corner and stage two's mismatch over A1.
     - the offset_corners row, the offset row
     - Met. At most 0.13 mV without mismatch at any corner, and mean − 3 sigma of 30 samples at −3.85 mV (``make signoff`` at 8cb7f0d, 2026-12-22).
   * - R8
     - With a low-gain design the C sweep cannot tell a right model from a wrong one. With A1·A2 near 12 the (1 + A)·C fault moves the input capacitance by 8 %, inside the 20 % band.
     - medium
     - The sweep also runs at the thesis's scale of 7 pF.
     - the miller_plus_one fault on both cases
     - Met. The fault puts restia's bandwidth 23 to 38 % off behind 50 pF and 23 to 76 % off behind 7 pF, and fails the study (``signoff run signoff/tia10.toml --only faults``, 2026-12-22).
   * - R9
     - A locked open row ``tia10:*`` lets a met row regress without failing CI. A landing that drops ss_cold bandwidth to 9 MHz adds tia10:spec:bandwidth and CI stays green.
     - high
     - After the first landing the lock names each open item, and a met item leaves it.
     - the lock check
     - Met. The locked list names each open tia10 item, so a new tia10 row fails ``signoff lock`` (2026-12-21).
   * - R10
     - The README's two commands cannot set anything up on a fresh machine. Without scipy, matplotlib and pytest ``make test`` fails, and ngspice finds no .spiceinit under an empty HOME.
     - medium
     - ``make`` and ``make test`` depend on setup (virtual environment, pinned requirements, apt). Every ngspice run gets PDK and a copy of the kit's .spiceinit.
     - .ci/run with an empty HOME on a clean clone
     - Met. .ci/run passes with an empty HOME on a clean clone (2026-12-22).
   * - R11
     - At ss, −40 °C and 1.08 V with rppd and cmim at bcs the peaking is 1.27 dB, dark and lit, against 1 dB. The locked corners pair slow transistors with slow passives only.
     - high
     - The crossings are run outside CI and the design is mended. Each missed or thin crossing is kept as a corner of the project's configuration.
     - ``make crossings``, the added corners in CI
     - Fixed. Every row is met at all 63 points, peaking_lit at worst 0.683 dB at this point, which is a corner of signoff/tia10.toml (``make crossings``, 2026-12-22).
   * - R12
     - signoff extracted C only, its default, while the specification asks for the block after RC extraction.
     - medium
     - parasitics = "rc" on the cell in signoff/tia10.toml.
     - ``make``
     - Fixed. Every row is met on the RC-extracted block (``make signoff`` at 8cb7f0d, 2026-12-22).
   * - R13
     - signoff's DRC leaves out the antenna rules of the kit's deck.
     - medium
     - The kit's antenna deck (run_drc.py --antenna_only) as a make target in CI, with its own tests.
     - ``make antenna``, tests/test_antenna.py
     - Fixed. ``make antenna`` finds no violation on build/tia10.gds (``.ci/run`` on a clean clone of 8cb7f0d, 2026-12-22).
   * - R14
     - The kit's KLayout LVS deck is not run, since signoff's LVS uses Magic and netgen.
     - low
     - ``make kit-lvs`` runs the kit's deck on build/tia10.gds, and the 'tool:' row restia:kit_lvs:tia10 stays on signoff/pending naming it.
     - ``make kit-lvs``, tests/test_kit_lvs.py
     - The deck matches the built block, and a netlist with one rppd segment dropped or a drain and gate swapped fails (tests/test_kit_lvs.py, 2026-12-22).
   * - R15
     - Sizing holds every row at the locked corners only, but three rows are worst at crossings. With Rf 8 % higher every locked corner passes, while ff, 85 °C, wcs gives 9.3 to 9.4 MHz.
     - high
     - restia reads its corners from the project's configuration and also evaluates the whole product of the ranges, with the passives at their own corners.
     - a sizing test over the product of the ranges, ``make crossings``
     - restia predict evaluates all 63 points of the product, and every figure lies within its tolerance of the crossings run at 5d93ac2 (tests/test_predict_study.py, 2026-12-22). Sizing is not built (restia:sizing).
   * - R16
     - Sizing solves the dark operating point only, while peaking binds under 1 uA. Over 40 schematic points the dark state read 0 dB and the lit state up to 1.02 dB.
     - high
     - Sizing solves the DC point in the dark and lit, holds bandwidth and peaking in every state and predicts double_c in the worst.
     - a sizing test, the bandwidth_lit and peaking_lit rows, the double_c fault
     - restia predict solves the dark and the eight lit states at every point, and its worst light level of each ac figure is signoff's (tests/test_predict_study.py, 2026-12-22). Sizing is not built (restia:sizing).
   * - R17
     - The sizing model has no wiring capacitance. C of 80 fF reads 0.58 dB lit at ss_cold on the schematic and 1.05 dB with the three extracted couplings added.
     - high
     - restia's nodal model carries the couplings and node capacitances of the last extraction, scaled as an estimate where the sizes have changed.
     - one point of the model against the extracted netlist
     - Met for prediction. With the parasitics restia's bandwidth is within 1.6 % of the extracted block at every point and light state (tests/test_predict_study.py, 2026-12-22).
   * - R18
     - Once crossings and wiring are held, the layout's coupling leaves about 0.84 dB of peaking at C = 0 at the ss, bcs, cold crossing, so C falls to a few fF.
     - medium
     - The layout keeps each inverter's input and output apart, shields in and runs n2 straight to C.
     - the extracted peaking at C = 0 at the worst crossing, reported
     - Fixed on the sizes before B8, which peaked by 0.038 dB with C removed (ac bench on the extracted netlist, 2026-12-21). The sizes of B8 were not run with C removed.
   * - R19
     - At 50 pF the C sweep's noise minimum is decided by restia's bandwidth error. An 8 % error at 160 fF moves ngspice's minimum from 0 to 160 fF.
     - medium
     - ngspice's curve for the minimum is re-tuned against ngspice's own bandwidth, and the report gives each curve's depth beside the bandwidth error.
     - the C sweep
     - Met. restia's bandwidth is at most 0.2 % off, and restia's least C equals ngspice's for every noise figure of both cases (C sweep report, ``make sweep`` at 5d93ac2, 2026-12-22).
   * - R20
     - The noise row divides the band's output noise by the 10 kHz transimpedance, which falls inside the band. At x_ss_108_t85_bcs that gives 18.2 nA against 18.8 nA for the input-referred density integrated over the band.
     - medium
     - The row noise_input takes irn_input_na, ngspice's inoise_total over 1 kHz to 10 MHz at 200 points a decade. Sizing uses the stricter of the two.
     - tests/test_benches.py (a single-pole stand-in with closed forms), the noise_input row, ``make crossings``
     - Met. Both figures lie within 0.3 % of the closed forms (tests/test_benches.py, 2026-12-22), and noise_input is at worst 18.88 nA (``make crossings``, 2026-12-22).
   * - R21
     - Peaking fails just above the 1 uA lit state. At x_ss_108_m40_bcs with C of 61 fF it is 0.06, 0.46, 0.85, 1.36 and 2.76 dB at 0.5, 1, 1.25, 1.5 and 2 uA.
     - high
     - The ac bench runs 0.5 to 2 uA in either sense, each with its kick, and the lit rows take the worst of the eight. The step and op benches run both senses.
     - tests/test_ac_bench.py, tests/test_benches.py, the bandwidth_lit and peaking_lit rows, ``make crossings``
     - Met. peaking_lit is at worst 0.683 dB and bandwidth_lit at least 12.10 MHz (``make crossings``, 2026-12-22). Prediction and sizing are not built (restia:predict, restia:sizing).
   * - R22
     - The peaking margin that sets C has no measured error behind it. At x_ss_108_m40_bcs lit peaking is 0.26, 0.46, 0.66, 0.88 and 1.20 dB at C of 38, 61, 79, 98 and 122 fF.
     - high
     - restia predict is held to an ngspice sweep of C at the worst lit crossing on the extracted netlist, and the margin is stated in fF from ngspice's 1 dB edge.
     - restia predict's C sweep at the worst lit crossing
     - Met. restia's 1 dB edges lie 3.8 to 6.2 fF below ngspice's at x_ss_108_m40_bcs, and both find that 2C breaks peaking_lit (``make cedge`` at 52bb6dd, restia at fd46e38, 2026-12-22).
   * - R23
     - The least-noise objective cannot choose C. With Rf fixed noise_input at x_ss_108_t85_bcs is 18.876, 18.870 and 18.862 nA at C of 0, 61 and 122 fF, inside the model's 7 % error.
     - medium
     - Designs within the noise error count as equal, and among them the search takes the largest C that keeps the peaking margin of R22.
     - a test of the search's rule
     - Not built (restia:sizing).
   * - R24
     - The kit's LVS deck fails on the CDL that xschem writes, because the rppd symbol writes its value as a multi-line expression that KLayout reads as a device class.
     - medium
     - The schematic's generator gives each rppd segment its resistance as a number, and the checker refuses a poly resistor without one.
     - ``make kit-lvs``, tests/test_kit_lvs.py
     - Met. The deck matches the built block, and the earlier CDL is refused with the segment's name (tests/test_kit_lvs.py, 2026-12-22).
   * - R25
     - restia's DC solve takes 0.67 to 1.32 s a point, so predict over 63 points in several light states takes minutes per design and a search hours.
     - medium
     - The DC solve is vectorised over points and light states, and predict's time is measured against signoff's run of the same points.
     - restia predict's time in its report
     - Met. restia predict took 5.0 s over 63 points and nine states against 1512 s for signoff's spec run of the same points, both on one core (``make predict`` at 6976be8, 2026-12-22).
   * - R26
     - The doubler's cathode net must cross a pad to the off-chip photodiode and 1 nF, and every kit pad clamps to its iovdd. With the output at 6.4 V the cathode sat at 3.71 V and the pad drew 27 uA.
     - high
     - The bias comes from the 1.2 V supply, so that no node exceeds 2.64 V and the kit's analog pad at 3.3 V serves. The pad is part of every doubler bench.
     - the doubler's benches
     - Not built (``doubler:*``).
   * - R27
     - A 50 us start-up row cannot be met, since the 1 nF charges through 100 kOhm and the pump's own output resistance.
     - high
     - Start-up is measured at the cathode with its RC (at most 1 ms), and the TIA's recovery after start-up is a case of the system bench.
     - the doubler's start-up bench, the system bench
     - Not built (``doubler:*``).
   * - R28
     - Non-overlapping plate phases break ripple, supply current and stress. Dead times of 0, 2 and 5 ns gave ripple of 15.6, 56 and 104 mV at ff, 3.63 V, −40 °C.
     - high
     - The plates are driven by complementary, edge-matched phases, and any non-overlap goes on separately driven switch gates.
     - the doubler's ripple and stress benches
     - Not built (``doubler:*``).
   * - R29
     - With the clock stopped and the supply ramped down, the output and a flying node held 6.28 V for seconds, past the switches' ratings.
     - high
     - The bias from the 1.2 V supply bounds every node by 2.64 V. The stress bench covers clock stop and a supply ramp down.
     - the doubler's stress bench
     - Not built (``doubler:*``).
   * - R30
     - The stress row as worded fails in steady state, and the loaded start-up forward-biased a PMOS drain-to-well junction. With the photodiode turned round tia10's out falls, a case it had never run.
     - medium
     - Stress limits per device class from the kit's ratings less 10 %, a junction row, and the output precharged or the wells switched. tia10's lit states run in both senses.
     - the doubler's stress and junction benches, tia10's benches in both senses
     - Not built for the doubler (``doubler:*``). tia10 runs the pushed sense at every corner and crossing (B8).
   * - R31
     - A raw peak-to-peak at the cathode reads the RC filter still settling: 380 uV over 1 us at 200 us from a cold start against 1.1 to 1.2 uV once a fitted line is removed.
     - high
     - bias_ripple is the peak-to-peak over the last 20 clock periods less a fitted line, from a run started at the settled voltages.
     - the doubler's bias_ripple bench
     - Not built (``doubler:*``).
   * - R32
     - Holding every transistor to 90 % of its rating fails ordinary sg13_lv plate drivers at ff, where an inverter chain overshot to 1.391 V.
     - medium
     - The 10 % margin holds for the sg13_hv switches and the cmim, and sg13_lv devices are held to the kit's 1.5 V, in two rows.
     - the doubler's stress bench
     - Not built (``doubler:*``).
   * - R33
     - The junction row names the drain, but the junctions at risk are on the flying nodes. With precharge alone a flying node sat 0.27 V above the output after 30 edges.
     - high
     - The row is the largest forward voltage of every diffusion to its well or the substrate and of every well to the substrate. The wells follow the higher node, or the plate swing ramps up.
     - the doubler's junction bench
     - Not built (``doubler:*``).
   * - R34
     - Ideal current loads pull the output and cathode below ground once the clock stops and vdd is gone, so the junction row fails every design.
     - medium
     - In the stress runs the load is a resistor and the photodiode a junction diode with C_pd and iph across it.
     - the doubler's stress and junction benches
     - Not built (``doubler:*``).
   * - R35
     - The transient benches as drafted cost 4 to 5 CPU hours a CI run, and the pad's rppd bodies on a floating sub! node gave a singular matrix.
     - medium
     - One start-up run per corner prints t90, stress and junction figures, the other benches start from the settled ports, and sub! is tied to vss.
     - the doubler's CI time
     - Not built (``doubler:*``).
   * - R36
     - The tables stepped VDS by 0.3 V, and linear interpolation read stage one's nmos gds 27 % high at ff, 85 °C, 1.32 V and the closed-loop bandwidth 16 % low.
     - high
     - The drain axis steps 60 mV to 0.72 V and 120 mV to 1.32 V, and each column is a bicubic spline of its logarithm.
     - tests/test_gmid.py at 13 off-grid points of tia10's operating points, the Models against ngspice report
     - Met. The largest lookup error at those points is 0.09 % on gds (tests/test_gmid.py, 2026-12-22), and restia is within 0.42 % of ngspice on every figure at the seven corners (``make models JOBS=2`` at 569b4aa, 2026-12-22).
   * - R37
     - The overlap per um follows a + c/ng, and tables at 2 fingers overstate it by 10 to 18 % at 12 to 32 fingers, so stage one's cgd read 14 to 28 % high.
     - medium
     - The sweep runs a one-finger device beside each two-finger one, and cgd, cdg and cdd gain overlap·(2/ng − 1). The build stops where the term moves with bias by more than 1 %.
     - tests/test_gmid.py: off-grid points with 3, 4 and 20 fingers, the AC run, the closed-form case
     - Met. The capacitances at the off-grid points are within 0.13 % of ngspice (tests/test_gmid.py, 2026-12-22).
   * - R38
     - The kit gives an odd finger count a larger drain junction, so tia10's 3-finger stages read cdb 21 to 23 % low.
     - medium
     - The fingers file keeps the one-finger junction's excess per drain voltage, and an odd count has cdb2·(1 + junction/ng).
     - tests/test_gmid.py: off-grid points with 3 fingers, the closed-form case
     - Met. cdb of the 3-finger points is within 0.03 % of ngspice (tests/test_gmid.py, 2026-12-22).
   * - B1
     - The bandwidth and peaking rows are dark, but under 1 uA stage three's diode load loses drive and the crossover rises. At ss_cold the lit state gave 26.5 MHz and 0.36 dB against 15.8 MHz and 0 dB dark.
     - high
     - The ac bench prints the worse state as the specification's figures and the lit states as bw_lit_mhz and peaking_lit_db.
     - the bandwidth_lit and peaking_lit rows, tests/test_ac_bench.py
     - Met. peaking_lit is at worst 0.683 dB and bandwidth_lit at least 12.10 MHz over the ranges (``make crossings``, 2026-12-22).
   * - B2
     - ref is the dark level of out, not the decision threshold, so a comparator against ref sees only the offset and the noise for a dark bit.
     - high
     - The port table gives ref as the dark level, and the next stage sets its threshold near mid-swing.
     - the op bench's swing_mv, the decision_swing row
     - Met. The swing is at least 48.3 mV at x_ss_108_m40_bcs (``make crossings``, 2026-12-22).
   * - B3
     - The thesis's output noise (equations 3.27 to 3.29) misses the noise that stage one drives back into the input through its gate-drain capacitance, up to 34 % high in the output PSD on the thesis's Table 4.1 case.
     - medium
     - restia's default is the complete two-port noise model, and the thesis's forms are named variants that decide nothing.
     - tests/test_noise.py against ngspice .noise at C = 0 and 70 fF
     - Met. The complete form equals ngspice to 1e-4 from 0.1 to 100 MHz (tests/test_noise.py, 2026-12-22).
   * - B4
     - Five printed equations of the thesis (2.43, 3.8, 3.28, 3.58 and A.10) disagree with a nodal derivation in a sign or a factor.
     - medium
     - restia follows the sympy derivation of Figure 2.3's circuit and says so beside each equation.
     - tests/test_twoport.py, tests/test_loop.py, tests/test_noise.py
     - Met (the three test files, 2026-12-22).
   * - B5
     - Behind 50 pF restia finds Z stable up to 1160 fF, but ngspice's steps stop settling from 1080 fF, so restia's limit lies about 100 fF too high.
     - medium
     - None yet. The sweep's gated range ends at 160 fF and tia10 uses 30 fF, and the pole study holds restia's poles to a transient step.
     - the wider sweep of the C sweep report (not gated), the pole study
     - Open. With cdg and cdd in the tables 4 of 59 wider points did not settle, from 1280 fF against restia's limit of 1360 fF, so the gap narrowed from 100 to 80 fF (``make sweep`` at 5d93ac2, 2026-12-22).
   * - B6
     - PSP's charge model is not reciprocal (stage one's nmos cgd 1.08 fF, cdg 106 fF), and the reciprocal model gave Z's dominant pair a decay rate of 3.01e7 /s against the step's 1.572e7 /s.
     - high
     - Stage takes a drain-row c_dg, carried by the two-ports, the polynomials and the noise model, and the tables carry cdg and cdd.
     - tests/test_twoport.py, tests/test_loop.py, tests/test_noise.py, tests/test_poles_study.py
     - Met. The stages from the tables give a decay rate 1.020 times the step's, 1.184e7 /s (``make poles`` at 750e6f8, 2026-12-22).
   * - B7
     - restia's ngspice runs left ngspice at the two threads of the kit's .spiceinit, so eight ac benches on eight cores took over 200 s against 45 s.
     - medium
     - Each run folder's .spiceinit ends with ``set num_threads=1``, and ngspice gets no stdin.
     - tests/test_benches.py (a run prints num_threads = 1)
     - Fixed (tests/test_benches.py, 2026-12-22).
   * - B8
     - Under photocurrent pushed into in, out falls by I·Rf and the loop gain falls. bandwidth_lit read 7.26 MHz under 2 uA at ff, 1.08 V, 85 °C, wcs and was missed at 11 of 63 points.
     - high
     - Rf's segments shortened from 20 to 13 um, Cf raised from 47 to 78 fF and C lowered from 61 to 30 fF, and x_ff_108_t85_wcs kept as a corner.
     - the bandwidth_lit and peaking_lit rows, ``make crossings``
     - Fixed. bandwidth_lit is at least 12.10 MHz and peaking_lit at most 0.683 dB at all 63 points (``make crossings``, 2026-12-22).
   * - B9
     - The README gave vdd as 1.2 V alone and the noise rows without their 10 MHz band limit.
     - medium
     - The README states both conditions.
     - ``make``'s irn_wide_na for the noise; no project run covers vdd
     - Fixed in the README, figures from ``make`` at 186f388, 2026-12-23.
