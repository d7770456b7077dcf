Crossings of the specification's ranges
=======================================

The specification's seven corners pair slow transistors with slow passives and fast with fast, and put tt, sf and fs at 1.2 V. Its ranges allow more: five MOS processes, vdd of 1.08 and 1.32 V, −40 and 85 °C, and rppd with cmim at typ, wcs or bcs. The product is 60 points, of which four equal locked corners. ``make crossings`` adds the other 56 to a copy of the configuration, runs every spec row there with ``signoff run --only spec`` on the extracted block, and tables the figures with ``tools/crossings.py``. It runs outside CI.

A point where a row is missed, or lies within 10 % of its limit, is kept as a ``[[corner]]`` of signoff/tia10.toml, so that CI holds it. The points where peaking and bandwidth are worst are kept as well, because these two rows bind at crossings and nowhere near the locked corners.

First cut
---------

On the first cut, extracted with ``parasitics = "rc"``, the crossings gave the following worst figures. The run was ``signoff run --only spec`` on signoff/tia10.toml of commit b3c0d19 with ``parasitics = "rc"`` and the 56 points added, on 2026-12-21. The whole table is in crossings_first_cut.md beside this page.

.. list-table::
   :header-rows: 1

   * - row
     - worst points (process, vdd, temp, passives)
   * - peaking, dark and lit
     - 1.268 dB at ss, 1.08 V, −40 °C, bcs (a miss); 0.989 dB at ss, 1.08 V, −40 °C, typ
   * - bandwidth
     - 10.66 MHz at ff, 1.32 V, 85 °C, wcs; 10.69 MHz at ff, 1.08 V, 85 °C, wcs
   * - noise
     - 17.98 nA at ss, 1.08 V, 85 °C, bcs
   * - supply current
     - 1.335 mA at ff_cold

Peaking binds at slow, cold and fast passives, where the stages run on little current and their poles are low while the lower Rf and Cf raise the loop's crossover. Bandwidth binds at fast transistors, 85 °C and slow passives, where Rf is highest. Less C trades one miss for the other.

Cause
-----

The couplings between nets were summed from build/extracted/tia10.spice, which ``signoff extract signoff/tia10.toml tia10`` writes, and each was then removed from that netlist in turn. The ac bench ran directly in ngspice on each copy at ss, 1.08 V, −40 °C, bcs, on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - netlist at ss, 1.08 V, −40 °C, bcs
     - peaking (dB)
   * - first cut as extracted
     - 1.268
   * - without in to n1 (5.9 fF)
     - 1.260
   * - without n1 to n2 (3.3 fF)
     - 1.205
   * - without n2 to out (6.4 fF)
     - 0.846
   * - without all three
     - 0.776
   * - without any wiring capacitance
     - 0.437
   * - without C, wiring as extracted
     - 0.790

The coupling from n2 to out sits across stage three and is multiplied by its gain, so it lowers the pole at n2 most. It came from the n2 and out buses of stages two and three, which shared one array and ran side by side along each row, and from the n2 and out tracks that crossed the whole block to C and Cf on its far side. The coupling from in to n1 hardly matters, because 50 pF hold in still. With C removed the first cut still peaked by 0.79 dB at this point, so the wiring, not C, had used up the room for C.

Layout change
-------------

Stages two and three were given arrays of their own, each with its input strap on its left and its output strap on its right. C was placed in the gap between them, so that n2 runs from one array to the next past C's top plate, and Cf and Rf were placed right of stage three's output strap. in, which may be long, runs on Metal4 over the vss rail to the bottom plates and round Rf to its end. Stage one's n1 is strapped on the side facing stage two only. layout/tia10/README.md describes the floorplan.

.. list-table::
   :header-rows: 1

   * - coupling (fF)
     - first cut
     - mended, first-cut sizes
   * - n2 to out
     - 6.39
     - 0.99
   * - n1 to n2
     - 3.32
     - 1.01
   * - in to n1
     - 5.89
     - 5.86
   * - n2 to vdd and vss
     - 18.6
     - 15.0
   * - out to vdd and vss
     - 16.2
     - 9.3

At the first-cut sizes the mended layout peaked by 0.776 dB at ss, 1.08 V, −40 °C, bcs and by 0.355 dB with C removed. Its bandwidth at ff, 1.32 V, 85 °C, wcs fell from 10.66 to 10.45 MHz.

Sizing C, Cf and Rf
-------------------

C, Cf and the length of Rf's segments were swept on the extracted netlist of the mended layout, with the values of the cap_cmim and rppd instances changed in that netlist. cap_cmim is 1.5 fF/µm² and 0.04 fF/µm of perimeter, and the sweep took a square side of the square root of the value over 1.5 fF/µm², so that each value below is about 2 % low. The ac bench ran directly in ngspice at the points where peaking and bandwidth bind, and the noise bench at the point where noise binds, on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - C (fF)
     - Cf (fF)
     - segment (µm)
     - peaking at ss, 1.08 V, −40 °C, bcs (dB)
     - bandwidth at ff, 1.32 V, 85 °C, wcs (MHz)
     - noise at ss, 1.08 V, 85 °C, bcs (nA)
   * - 0
     - 30
     - 24
     - 0.371
     - 9.78
     -
   * - 40
     - 30
     - 24
     - 0.799
     - 10.48
     - 17.68
   * - 40
     - 30
     - 22
     - 0.895
     - 11.59
     -
   * - 30
     - 30
     - 22
     - 0.769
     - 11.37
     -
   * - 30
     - 38
     - 22
     - 0.381
     - 10.61
     -
   * - 40
     - 38
     - 20
     - 0.613
     - 12.05
     - 18.18
   * - 60
     - 46
     - 20
     - 0.468
     - 11.65
     - 18.15
   * - 60
     - 46
     - 19
     - 0.560
     - 12.37
     - 18.35
   * - 80
     - 54
     - 18
     -
     -
     - 18.54

A larger Cf damps the loop and a shorter Rf buys the bandwidth back, and at equal bandwidth this pair peaks less than a larger C alone. Each 2 µm off the segments gave about 10 % more bandwidth. The price is noise, since the wider closed-loop response lets more of the amplifier's rising input-referred noise into the 10 MHz band. C of 6.32 µm square (61.0 fF), Cf of 5.54 µm square (46.9 fF) and segments of 20 µm (about 83 kΩ at typ) were chosen. They leave 16 % on bandwidth and more than half the peaking row, with noise 9 % under its limit. The transimpedance falls by 1.6 dB to about 97.3 dBΩ, far above its row.

With these sizes the extracted block peaks by 0.465 dB at ss, 1.08 V, −40 °C, bcs, and by 0.038 dB with C removed (ac bench run directly in ngspice on build/extracted/tia10.spice, 2026-12-21). The layout therefore leaves nearly the whole peaking row to C.

After the change
----------------

``make crossings`` on the mended block (the design of commit 4685a22, run before its three corners were added to the configuration) met every row at all 63 points, on 2026-12-21. The whole table is in crossings_mended.md beside this page.

.. list-table::
   :header-rows: 1

   * - row
     - first cut
     - mended
   * - peaking
     - 1.268 dB at ss, 1.08 V, −40 °C, bcs
     - 0.465 dB at ss, 1.08 V, −40 °C, bcs
   * - bandwidth
     - 10.66 MHz at ff, 1.32 V, 85 °C, wcs
     - 11.64 MHz at ff, 1.32 V, 85 °C, wcs
   * - noise
     - 17.98 nA at ss, 1.08 V, 85 °C, bcs
     - 18.15 nA at ss, 1.08 V, 85 °C, bcs (within 10 %)
   * - supply current
     - 1.335 mA at ff_cold
     - 1.332 mA at ff_cold
   * - transimpedance
     - 98.89 dBΩ at ss, 1.08 V, −40 °C, bcs
     - 97.34 dBΩ at ss, 1.08 V, −40 °C, bcs
   * - decision swing
     - 88.1 mV at sf, 1.08 V, −40 °C, bcs
     - 73.6 mV at sf, 1.08 V, −40 °C, bcs

Three points are kept as corners of signoff/tia10.toml: x_ss_108_t85_bcs, whose noise lies within 10 % of its limit, and x_ss_108_m40_bcs and x_ff_132_t85_wcs, where peaking and bandwidth are worst. The noise stretch row (12 nA) is missed at most points, at worst by 18.15 nA at x_ss_108_t85_bcs.

The crossings must be run again after any change to the layout or the sizes, because the locked corners alone do not show where peaking and bandwidth bind.

Photocurrents in either sense
-----------------------------

The block is specified for photocurrents of up to 2 µA, drawn out of in (out rises) or pushed into in by a photodiode turned round (out falls). The ac bench runs the dark state and 0.5, 1, 1.5 and 2 µA in each sense, each with its kick, and prints every state's transimpedance, bandwidth and peaking. bandwidth_lit and peaking_lit take the worst of the eight lit states, while the specification's bandwidth and peaking rows keep the worse of the dark state and 1 µA drawn out of in. The step bench steps by 1 and 2 µA in each sense and the stability row takes the worst tail. The noise bench also prints irn_input_na, the input-referred density integrated over the band. ``tools/crossings.py states`` tables every light state at every point from the ac bench's run logs.

``make crossings`` with these benches on the block of the previous section missed two rows (the design of commit 0fd820f, benches of commit 5911ffa, on 2026-12-22). Both tables are in crossings_lit_first.md beside this page.

.. list-table::
   :header-rows: 1

   * - row
     - worst figure
     - where
   * - peaking_lit
     - 2.755 dB under 2 µA drawn out of in (0.055, 0.464, 1.359 and 2.755 dB at 0.5, 1, 1.5 and 2 µA)
     - ss, 1.08 V, −40 °C, bcs
   * - bandwidth_lit
     - 7.26 MHz under 2 µA pushed into in (10.79, 9.92, 8.91 and 7.26 MHz at 0.5, 1, 1.5 and 2 µA)
     - ff, 1.08 V, 85 °C, wcs
   * - noise_input
     - 18.85 nA, against 16.94 nA for the noise row there
     - ss_hot

bandwidth_lit was missed at 11 points, among them ss_hot (9.40 MHz) and x_ff_132_t85_wcs (8.47 MHz), both corners of the configuration, and peaking_lit at 3 (ss_cold, x_ss_108_m40_bcs and x_ss_108_m40_typ). The cause is stage three's diode load. At ff, 1.08 V, 85 °C, wcs out lies at 0.464 V in the dark, at 0.282 V under 2 µA pushed into in and at 0.647 V under 2 µA drawn out of it, since Rf is about 91 kΩ there. The diode's gm follows its source-gate voltage, vdd − out, and went from 78 µS in the dark to 115 µS and 38 µS, so stage three's gain (gm of its nmos and pmos over the diode's gm) went from 9.0 to 5.9 and 18 (operating point of the schematic in ngspice, 2026-12-22). The loop gain falls with out, so the bandwidth falls when the photocurrent pushes out down and the peaking rises when it pulls out up.

The swing I·Rf sets how far stage three moves, and the transimpedance row leaves room (97.3 dBΩ at worst against 80). Rf's segments, Cf and C were swept on the extracted netlist with the rppd and cap_cmim values changed in it, running the ac bench at the two binding points and the op bench at the point of the least decision swing (ngspice through restia's bench runner, 2026-12-22).

.. list-table::
   :header-rows: 1

   * - segment (µm)
     - Cf (fF)
     - C (fF)
     - bandwidth_lit at ff, 1.08 V, 85 °C, wcs (MHz)
     - peaking_lit at ss, 1.08 V, −40 °C, bcs (dB)
     - decision swing at ss, 1.08 V, −40 °C, bcs (mV)
   * - 20
     - 47
     - 61
     - 7.26
     - 2.76
     - 73.6
   * - 15
     - 47
     - 61
     - 12.55
     - 2.81
     - 55.5
   * - 15
     - 63
     - 30
     - 10.65
     - 1.17
     - 55.5
   * - 13
     - 72
     - 30
     - 12.55
     - 0.96
     - 48.3
   * - 13
     - 78
     - 30
     - 12.12
     - 0.69
     - 48.3
   * - 12.5
     - 78
     - 40
     - 13.08
     - 0.92
     - 46.5
   * - 12
     - 78
     - 30
     - 13.60
     - 0.87
     - 44.7
   * - 10
     - 94
     - 30
     - 16.01
     - 0.72
     - 37.5

Shorter segments buy bandwidth in the pushed states and lower the swing, while a larger Cf and a smaller C bring the drawn peaking back. Segments of 13 µm (Rf about 55 kΩ at typ), Cf of 7.16 µm square (78 fF) and C of 4.42 µm square (30 fF) were chosen, with about 20 % left on bandwidth_lit and the decision swing and 0.3 dB on peaking_lit. A larger C would eat that peaking margin, and the decision swing row stops Rf from falling further. The noise figures hardly move, since the input-referred noise behind 50 pF is set by the amplifier and not by Rf. The transimpedance falls to about 95 dBΩ.

``make crossings`` on the rebuilt block met every row at all 63 points (the sizes of commit 56c084b, 2026-12-22). Both tables are in crossings_lit_mended.md beside this page.

.. list-table::
   :header-rows: 1

   * - row
     - before
     - after
   * - peaking
     - 0.464 dB at ss, 1.08 V, −40 °C, bcs
     - 0.069 dB at ss, 1.08 V, −40 °C, bcs
   * - peaking_lit
     - 2.755 dB at ss, 1.08 V, −40 °C, bcs (a miss)
     - 0.683 dB at ss, 1.08 V, −40 °C, bcs
   * - bandwidth
     - 11.63 MHz at ff, 1.32 V, 85 °C, wcs
     - 14.45 MHz at ff, 1.32 V, 85 °C, wcs
   * - bandwidth_lit
     - 7.26 MHz at ff, 1.08 V, 85 °C, wcs (a miss)
     - 12.10 MHz at ff, 1.08 V, 85 °C, wcs
   * - noise
     - 18.16 nA at ss, 1.08 V, 85 °C, bcs (within 10 %)
     - 18.57 nA at ss, 1.08 V, 85 °C, bcs (within 10 %)
   * - noise_input
     - 18.85 nA at ss_hot (within 10 %)
     - 18.88 nA at ss, 1.08 V, 85 °C, bcs (within 10 %)
   * - transimpedance
     - 97.34 dBΩ at ss, 1.08 V, −40 °C, bcs
     - 93.68 dBΩ at ss, 1.08 V, −40 °C, bcs
   * - decision swing
     - 73.57 mV at ss, 1.08 V, −40 °C, bcs
     - 48.29 mV at ss, 1.08 V, −40 °C, bcs
   * - supply current
     - 1.332 mA at ff_cold
     - 1.332 mA at ff_cold
   * - stability
     - 2.3e-7 % at ss, 1.08 V, 85 °C, bcs
     - 2.7e-7 % at ss, 1.08 V, −40 °C, bcs

Under light the mended block's worst states are the same as before, 2 µA drawn out of in for peaking and 2 µA pushed into in for bandwidth.

.. list-table::
   :header-rows: 1

   * - state
     - largest peaking (dB), at ss, 1.08 V, −40 °C, bcs
     - least bandwidth (MHz), at ff, 1.08 V, 85 °C, wcs
   * - dark
     - 0
     - 14.77
   * - 0.5 µA drawn out of in
     - 0.000
     - 15.55
   * - 1 µA drawn out of in
     - 0.069
     - 16.44
   * - 1.5 µA drawn out of in
     - 0.291
     - 17.46
   * - 2 µA drawn out of in
     - 0.683
     - 18.60
   * - 0.5 µA pushed into in
     - 0
     - 14.07
   * - 1 µA pushed into in
     - 0
     - 13.43
   * - 1.5 µA pushed into in
     - 0
     - 12.81
   * - 2 µA pushed into in
     - 0
     - 12.10

Two points join the corners of signoff/tia10.toml: x_ss_108_t85_typ, whose noise figures lie within 10 % of 20 nA, and x_ff_108_t85_wcs, where the lit bandwidth is least. x_ss_108_t85_bcs (both noise figures within 10 %), x_ss_108_m40_bcs (peaking, dark and lit) and x_ff_132_t85_wcs (bandwidth in the dark) stay. The noise stretch row is missed at 36 of the 63 points, at worst by 18.57 nA at x_ss_108_t85_bcs.

Figures of the mended block
---------------------------

The sizes of the first cut are kept but for the passives: C is cap_cmim of 4.42 µm square (30.0 fF), Cf of 7.16 µm square (78.0 fF), and Rf has 8 rppd segments of 0.5 µm by 13 µm. The figures below come from ``make`` at commit 6633415 on 2026-12-22, on the extracted netlist with ``parasitics = "rc"``. The offset over 30 mismatch samples at tt lies between −3.85 and 3.48 mV at mean ± 3 sigma, and the drawn area is 3205 µm².

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf
     - fs
     - x_ss_108_t85_bcs
     - x_ss_108_m40_bcs
     - x_ff_132_t85_wcs
     - x_ss_108_t85_typ
     - x_ff_108_t85_wcs
   * - transimpedance (dBΩ)
     - 94.64
     - 95.53
     - 95.38
     - 93.83
     - 93.68
     - 94.64
     - 94.64
     - 93.83
     - 93.68
     - 95.54
     - 94.72
     - 95.53
   * - bandwidth (MHz)
     - 20.39
     - 17.34
     - 20.88
     - 20.27
     - 24.93
     - 20.03
     - 20.60
     - 23.75
     - 29.39
     - 14.45
     - 20.35
     - 14.77
   * - peaking (dB)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.00327
     - 0.0693
     - 0
     - 0
     - 0
   * - noise (nA)
     - 12.89
     - 17.57
     - 12.98
     - 13.82
     - 9.48
     - 12.91
     - 12.85
     - 18.57
     - 13.56
     - 13.07
     - 18.10
     - 14.49
   * - noise referred at each frequency (nA)
     - 13.68
     - 18.87
     - 13.66
     - 14.68
     - 9.89
     - 13.73
     - 13.63
     - 18.88
     - 13.67
     - 14.67
     - 18.87
     - 16.18
   * - offset at corners (mV)
     - −0.053
     - −0.030
     - −0.020
     - −0.117
     - −0.061
     - −0.074
     - −0.036
     - −0.030
     - −0.019
     - −0.125
     - −0.030
     - −0.077
   * - supply current (mA)
     - 0.651
     - 0.314
     - 0.250
     - 1.136
     - 1.332
     - 0.655
     - 0.648
     - 0.314
     - 0.250
     - 1.136
     - 0.314
     - 0.618
   * - stability (%)
     - 1.3e−07
     - 1.1e−07
     - 1.3e−07
     - 1.2e−07
     - 1.4e−07
     - 1.6e−07
     - 1.2e−07
     - 1.4e−07
     - 2.6e−07
     - 1.1e−07
     - 2.5e−07
     - 1.1e−07
   * - least bandwidth under light (MHz)
     - 17.39
     - 13.74
     - 16.02
     - 17.86
     - 22.64
     - 17.14
     - 17.49
     - 19.64
     - 23.40
     - 12.58
     - 16.37
     - 12.10
   * - largest peaking under light (dB)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.202
     - 0.683
     - 0
     - 0.00474
     - 0
   * - decision swing (mV)
     - 54.0
     - 59.8
     - 58.7
     - 49.2
     - 48.3
     - 54.0
     - 54.0
     - 49.1
     - 48.3
     - 59.8
     - 54.4
     - 59.8
