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

Figures of the mended block
---------------------------

The sizes of the first cut are kept but for the passives: C is cap_cmim of 6.32 µm square (61.0 fF), Cf of 5.54 µm square (46.9 fF), and Rf has 8 rppd segments of 0.5 µm by 20 µm. The figures below come from ``make`` in ``.ci/run`` on a clean clone of commit af1d10e, on 2026-12-21, on the extracted netlist with ``parasitics = "rc"``. Mean + 3 sigma of the offset over 30 mismatch samples at tt is 3.74 mV, and the drawn area is 3214 µm².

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
   * - transimpedance (dBΩ)
     - 98.31
     - 99.21
     - 99.05
     - 97.50
     - 97.34
     - 98.31
     - 98.31
     - 97.49
     - 97.34
     - 99.21
   * - bandwidth (MHz)
     - 16.46
     - 13.80
     - 17.21
     - 15.66
     - 20.47
     - 16.12
     - 16.68
     - 18.28
     - 23.04
     - 11.64
   * - peaking (dB)
     - 0
     - 0
     - 0.008
     - 0
     - 0
     - 0
     - 0
     - 0.068
     - 0.465
     - 0
   * - noise (nA)
     - 12.51
     - 16.93
     - 12.76
     - 13.28
     - 9.26
     - 12.51
     - 12.49
     - 18.15
     - 13.45
     - 12.40
   * - offset at corners (mV)
     - −0.073
     - −0.039
     - −0.026
     - −0.162
     - −0.102
     - −0.099
     - −0.051
     - −0.038
     - −0.026
     - −0.175
   * - supply current (mA)
     - 0.651
     - 0.314
     - 0.250
     - 1.136
     - 1.332
     - 0.656
     - 0.649
     - 0.314
     - 0.250
     - 1.136
   * - stability (%)
     - 1.5e-7
     - 4.7e-8
     - 6.1e-8
     - 8.3e-8
     - 9.7e-8
     - 7.6e-8
     - 1.4e-7
     - 1.9e-7
     - 1.7e-7
     - 6.7e-8
   * - bandwidth under 1 uA (MHz)
     - 20.08
     - 18.57
     - 25.78
     - 17.52
     - 22.89
     - 19.62
     - 20.40
     - 22.52
     - 30.10
     - 13.15
   * - peaking under 1 uA (dB)
     - 0
     - 0
     - 0.008
     - 0
     - 0
     - 0
     - 0
     - 0.068
     - 0.465
     - 0
   * - swing under 1 uA (mV)
     - 82.4
     - 91.4
     - 89.7
     - 75.0
     - 73.6
     - 82.3
     - 82.4
     - 75.0
     - 73.6
     - 91.4
