restia reference
================

restia predicts the small-signal behaviour of the three-inverter amplifier from gm/ID tables that it builds itself, and evaluates the models of Negative capacitances in TIA applications on them. This page covers the tables, the operating point and the amplifier models. The loop gain, the stability limits and the noise follow in later modules.

gm/ID tables
------------

``python -m restia tables`` (``make tables``) sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice and writes tables/DEVICE_CORNER.csv for the MOS corners tt, ss, ff, sf and fs. Each ngspice run covers one device, corner, temperature and channel length, has a run folder of its own with a copy of the kit's .spiceinit, and runs on one thread. The runs are spread over the cores.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - values
   * - temp
     - −40, 27 and 85 °C
   * - l
     - 0.13, 0.25, 0.5, 1.0 and 2.0 um
   * - w
     - finger width 1, 2 and 4 um
   * - vds
     - 0.3, 0.6, 0.9 and 1.2 V
   * - vgs
     - 0 to 1.32 V in 24 mV steps

Each device is simulated as two fingers of width w that share a drain (ng = 2), and every column is given per um of total width: id, gm, gds, cgg, cgs, cgd, cdb (the drain junction), sid (thermal drain noise) and sfl (flicker noise at 1 Hz). The PSP model reports the overlap capacitances apart, so cgg, cgs and cgd include cgsol and cgdol (design review R2). For the pmos, vgs and vds are VSG and VSD. Values are stored to four significant digits in uA, uS, fF and (pA)²/Hz per um, and the first lines of each file name the generator, the kit's version (read from the kit's changelog), the device, the corner and the units.

Finger width is a key because the kit's devices do not scale with it. At L = 1 um and tt a pmos finger at VSG = VSD = 0.684 V carries 5.10, 4.81 and 4.61 uA/um at 1, 2 and 4 um, and an nmos finger at 0.516 V carries 11.3, 11.8 and 12.7 uA/um. Tables of one 1 um finger predicted the open-loop gain of the drawn amplifier 12 % high and its −3 dB frequency 11 % low. A lone finger also has twice the drain junction per um of a device whose fingers share drains.

The full set is 8.1 MB and was rebuilt from nothing in 13.4 s on 8 cores (``make tables``, 2026-12-22), byte for byte equal to the committed files.

Lookup
------

``gmid.lookup(device, corner, column, l=, w=, vds=, temp=, vgs=)`` or ``gmid=`` in place of ``vgs=`` returns one column in SI units per um of width. It interpolates linearly in VGS along each curve, then linearly between the neighbouring temperatures, lengths, finger widths and drain voltages. A gm/ID is inverted on the falling tail of each neighbouring curve, from its peak in weak inversion to strong inversion, where gm/ID falls strictly with VGS. A point outside the table, an unknown device, corner or column, and a missing or garbled file stop the lookup with a message that names the input.

Operating point
---------------

restia/bias.py reads the stages from a sizes file and finds their DC point with the tables. Each stage is an nmos and a pmos with a common gate and a diode-connected pmos load. A stage's output is found by bisection on the sum of currents into its output node, and the closed loop of the dark amplifier by bisection on out − in, which falls as in rises because the three stages invert. Both bisections stop after 60 halvings. The outputs are kept within the tables' drain voltages (0.3 V to vdd − 0.3 V), and a solution at that edge stops with a message.

At the operating point each stage gives gm (nmos plus pmos), g_out (both gds and the diode's gm and gds), c_gs and c_gd (cgg − cgd and cgd of both devices) and c_out (the three drain junctions and the diode's cgg − cgd). The diode's cgd joins its gate to its own drain and is left out. Equation 2.34 of the thesis counts it, and ``twoport.inverter`` keeps that form for the thesis's Table 4.1.

cmim capacitance is taken from the kit's model: cap_carea of the cornerCAP.lib section times the area, plus 40 aF/um of perimeter.

Amplifier models
----------------

restia/twoport.py holds the models of chapters 2 and 3 of the thesis as functions of the complex frequency on numpy arrays.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - function
     - equations
     - model
   * - first_order, second_order
     - 2.18 to 2.25
     - resistively and RC-loaded three-stage amplifier
   * - three_inverter
     - 2.41 to 2.44
     - full two-port with C and the gate-drain capacitances
   * - simplified
     - 2.49 to 2.52
     - two-port without gate-drain capacitances
   * - open_loop_gain, simplified_open_loop_gain
     - 3.2 to 3.5
     - open-loop voltage gain
   * - stage_gains
     - 3.8 to 3.11
     - gains of the three stages with the output open
   * - rc_chain, rc_chain_transfer
     - 2.57 to 2.62
     - rppd as a chain of N RC segments
   * - gain_minimum_frequency
     - 4.1
     - frequency of the dip of the second stage's gain

restia/derive.py builds the nodal matrix of the circuit of Figure 2.3 (rebuilt from equations 2.35 to 2.40, since the figure is missing from the text) in sympy and eliminates the two inner nodes. The tests hold every closed form to that derivation at random complex frequencies to a relative 1e-9. Two printed equations disagree with it, and the code follows the derivation:

- Equation 2.43 adds its last term, while the derivation and the special case 2.49 subtract it.
- Equation 3.8 multiplies the C term by Y_DPI1, which is not dimensionally sound. The DC values are unchanged, so the thesis's figures below hold either way.

With the thesis's Table 4.1 values the stage gains give A1·A2 = 84.31 and A0 = −316.9 (thesis: 84.4 and −316), and equation 4.1 gives 4.594 GHz for C = 70 fF (thesis: 4.59 GHz). These values are in tests/cases/twoport/table_4_1.toml.

Open-loop gain against ngspice
------------------------------

``python -m restia openloop design/tia10/sizes.toml`` predicts the open-loop gain of tia10's amplifier with equation 3.2 at the tables' operating point, and runs ngspice .ac on the same three stages with C as a cap_cmim, 100 fF on out, and out tied to in through an inductor that opens above DC. The gain is read at 1 kHz and the −3 dB frequency is the first one above it where the gain has fallen by 3 dB.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - at tt, 27 °C, 1.2 V
     - gain at 1 kHz
     - −3 dB frequency
     - in
   * - restia
     - 52.04 dB
     - 43.64 MHz
     - 0.5163 V
   * - ngspice
     - 52.53 dB
     - 45.20 MHz
     - 0.5162 V
   * - ratio
     - 0.946
     - 0.966
     -

The figures are from ``python -m restia openloop design/tia10/sizes.toml`` (2026-12-22). tests/test_openloop.py holds both ratios within 10 % and each node voltage within 10 mV.
