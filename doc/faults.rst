Planted faults
==============

Each fault of the block is a patch in tests/faults/ with an entry in signoff/tia10.toml. signoff's faults check applies the patch to a copy of the project, runs the entry's build there, and passes only when the named check or command fails on the copy while it passes on a clean one. The first lines of every patch say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 16 34 16 14 20

   * - fault
     - change
     - build
     - must fail
     - caught by
   * - halve_stage1_nmos
     - stage one's NMOS finger width in design/tia10/sizes.toml from 2.0 to 1.0 um, the replica left at 2.0 um
     - ``make schematic layout``
     - spec:offset
     - offset of 69.3 mV at tt, mean + 3 sigma of 30 samples
   * - double_c
     - C in design/tia10/sizes.toml from 4.42 x 4.42 um (30.0 fF) to 8.89 x 4.42 um (60.0 fF)
     - ``make schematic layout``
     - spec:peaking_lit
     - peaking under 2 uA drawn out of in of 1.120 dB at x_ss_108_m40_bcs
   * - open_rf
     - the layout generator leaves out the joint between the fourth and fifth rppd segment
     - ``make layout``
     - lvs
     - lvs, two rppd pieces in the layout against one in the schematic
   * - miller_plus_one
     - the sign of the C term of Y11 in restia's full amplifier model (equation 2.43) changed, so that C adds about (1 + A1·A2)·C to the input capacitance instead of (1 − A1·A2)·C
     - none
     - the C sweep study's test
     - the study's test, "2 failed": restia's bandwidth 23 to 38 % off at 80 to 160 fF behind 50 pF, and 23 to 76 % off at 40 to 160 fF behind 7 pF
   * - no_guard_ring
     - the layout generator draws neither the p+ nor the n+ guard ring in any array
     - ``make layout``
     - ``make layout-check``
     - the layout check, "p+ ring around the nmos rows: not closed"

The figures come from the faults check of ``make`` at commit 6633415 on 2026-12-22, when all five took 462 s on 8 cores.

Doubled C
---------

C is doubled by its width alone, so that the plate still fits under the n2 straps. The capacitance follows the kit's 1.5 fF/um² with 0.04 fF/um of perimeter.

The sizes were mended so that the lit rows hold with photocurrent in either sense (design review B8): Rf of 13 um segments, Cf of 78 fF and C of 30 fF. With them 2C no longer breaks the peaking row, which reads the dark state and 1 uA drawn out of in. On the extracted netlist with C doubled, the ac bench at x_ss_108_m40_bcs gave 0.30 dB there and 1.12 dB under 2 uA drawn out of in (ngspice through restia's bench runner, 2026-12-22). double_c is therefore declared against peaking_lit, which the faults check found missed at x_ss_108_m40_bcs alone, by 0.12 dB, and met at the other eleven corners of the configuration. C was not moved to catch the fault. It was set by the peaking margin of the mended block, 0.683 dB at worst over the crossings.

An ac analysis shows an unstable amplifier as flat (design review R4), so the ac bench kicks every state in a transient run and prints 99 dB where the kick does not die away. peaking_lit of 2C, the worst of its eight lit states, read at most 1.12 dB and never 99 at the twelve corners of the faults run, and its dark state read 0.30 dB or less at x_ss_108_m40_bcs, ss_cold and x_ss_108_m40_typ (ac bench on the extracted netlist with C doubled, 2026-12-22). 2C is therefore taken as stable, and double_c has no second entry against the stability row. The step bench was not run on 2C. On the sizes before the mend the same held, with a step tail of at most 1.7e-6 % on the schematic at ten corners.

The kick runs at a step of 2 ns to 0.6 us and reads its tail from 0.5 to 0.6 us. On 2C at x_ss_108_m40_bcs under 2 uA drawn out of in, the kick response swings 2.84 mV above its level and rings back to 0.56 mV below it, 19.7 % of the first swing, against 18.9 % with the earlier step of 0.5 ns and window to 1.2 us (ngspice on the faults run's netlist of 2C at commit c0f1621). The ringing has died away into the solver's noise, below 1e-7 of the first swing, in the tail window of either kick. peaking_lit read 1.12048 dB in both.
