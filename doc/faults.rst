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
     - offset of 69.2 mV at tt, mean + 3 sigma of 30 samples
   * - double_c
     - C in design/tia10/sizes.toml from 6.32 x 6.32 um (61.0 fF) to 12.70 x 6.32 um (122.0 fF)
     - ``make schematic layout``
     - spec:peaking
     - peaking of 1.221 dB at x_ss_108_m40_bcs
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

The figures come from ``signoff run signoff/tia10.toml --only faults``, on 2026-12-21 for the first four (161 s on 8 cores) and on 2026-12-22 for miller_plus_one, when all five took 385 s.

Doubled C
---------

C is doubled by its width alone, so that the plate still fits under the n2 straps. The capacitance follows the kit's 1.5 fF/um² with the perimeter term that 61.0 fF at 6.32 um square implies.

An ac analysis shows an unstable amplifier as flat (design review R4), so whether 2C is unstable was first predicted from the schematic. With the patch applied, ``signoff sim signoff/tia10.toml ac step --schematic`` at the ten corners of the configuration gave at most 0.930 dB of peaking (x_ss_108_m40_bcs), a step tail of at most 1.7e-6 % against the stability row's 1 % (ss_cold), and at most 13.3 % overshoot. 2C is therefore stable at every corner, and double_c has no second entry against the stability row. The extracted block agrees, with a step tail of at most 2.4e-7 %.

On the extracted block 2C peaks by 1.221 dB at x_ss_108_m40_bcs, and by at most 0.462 dB at the locked corners (ss_cold). The fault is caught only because that crossing is a corner of the project's configuration (Crossings of the specification's ranges).

Halved stage one NMOS
---------------------

Stage one's trip point rises above the replica's when its NMOS is halved, and out follows stage one. On the schematic, out − ref without mismatch is 40.0 mV at x_ss_108_m40_bcs and ss_cold and up to 92.8 mV at ff_hot, so both offset rows miss at every corner (``signoff sim signoff/tia10.toml op --schematic`` with the patch applied, 2026-12-21).
