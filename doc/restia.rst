restia reference
================

restia predicts the small-signal behaviour of the three-inverter amplifier from gm/ID tables that it builds itself, and evaluates the models of Negative capacitances in TIA applications on them. This page covers the tables, the operating point, the amplifier models, the loop gain, the stability limits, the closed loop against ngspice and the parasitics of the extraction. The noise models are described in restia noise.

gm/ID tables
------------

``python -m restia tables`` (``make tables``) sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice and writes, for each of the MOS corners tt, ss, ff, sf and fs, tables/DEVICE_CORNER.csv.gz and its finger-count terms in tables/DEVICE_CORNER_fingers.csv. Each ngspice run covers one device, corner, temperature and channel length, has a run folder of its own with a copy of the kit's .spiceinit, and runs on one thread. The runs are spread over the cores.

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
     - 0.06 to 0.72 V in 60 mV steps, then 0.84 to 1.32 V in 120 mV steps
   * - vgs
     - 0, 0.12 and 0.24 V, 0.3 to 0.96 V in 60 mV steps, then 1.08, 1.2 and 1.32 V

Each device is simulated as two fingers of width w that share a drain (ng = 2), and every column is given per um of total width: id, gm, gds, cgg, cgd, cdg, cdd, cdb, sid (thermal drain noise) and sfl (flicker noise at 1 Hz). PSP's charge model is not reciprocal, so the gate row's coupling to the drain (cgd) and the drain row's coupling to the gate (cdg) are both kept, with the drain row's own capacitance cdd beside them (design review B6). The model reports the overlaps apart, so cgg carries cgsol and cgdol, and cgd, cdg and cdd carry cgdol (design review R2). cdb is the drain junction. For the pmos, vgs and vds are VSG and VSD. Values are stored to four significant digits in uA, uS, fF and (pA)²/Hz per um, and the first lines of each file name the generator, the kit's version (read from the kit's changelog), the device, the corner and the units. The tables are gzip-compressed CSV, written without a time stamp, so that a rebuild gives the same bytes.

The drain axis reaches vdd's +10 % and is finest where tia10's stages sit (0.36 to 0.8 V, dark and with 2 uA either way). A step of 0.3 V read the gds of stage one's nmos 27 % high at ff, 85 °C, 1.32 V (design review R36). The gate axis is coarse in deep subthreshold and strong inversion, where the logarithm of every column is smooth. The grid was chosen on a finer ngspice sweep in 12 mV steps of VGS and 20 mV of VDS (tt, 27 °C, L of 0.5, 1 and 2 um, 2 um fingers, both devices), with the lookup run on the grid's points of it (a one-off comparison, 2026-12-22, not kept in the repository). For VGS of 0.3 to 0.9 V, VDS of 0.25 to 1.1 V and VDS ≥ VGS − 0.3 V it left at most 0.25 % on id, 0.5 % on gm, 2.3 % on gds and 2.7 % on the capacitances, and where VDS ≥ VGS − 0.15 V under 0.9 % on every column. The errors are largest at the edge of saturation.

The overlap and the drain junction per um depend on the finger count (design review R37, R38). The sweep runs a one-finger device beside each two-finger one, and the fingers file keeps, for each temperature, length, width and drain voltage, the overlap that one finger has beyond two (per side) and the ratio of their drain junctions less one. The overlap per um follows a + c/ng, so at ng fingers cgd, cdg and cdd gain overlap·(2/ng − 1) and cgg twice that. An odd count adds a drain at one end, and cdb is cdb2·(1 + junction/ng), while every even count has cdb2. id, gm, gds and the noise do not depend on the finger count. The build stops where the overlap moves with bias by more than 1 % or the junction ratio with the gate voltage, and neither did over the whole grid.

Finger width is a key because the kit's devices do not scale with it. At L = 1 um and tt a pmos finger at VSG = VSD = 0.684 V carries 5.10, 4.81 and 4.61 uA/um at 1, 2 and 4 um, and an nmos finger at 0.516 V carries 11.3, 11.8 and 12.7 uA/um. Lengths and widths are therefore read only where they were swept.

The full set is 4.1 MB (8.1 MB for the earlier four drain voltages) and was rebuilt from nothing in 17.8 s with three workers (``make tables``, 2026-12-22).

Lookup
------

``gmid.lookup(device, corner, column, l=, w=, vds=, temp=, vgs=, fingers=2)`` or ``gmid=`` in place of ``vgs=`` returns one column in SI units per um of total width at that finger count. Each column is a bicubic interpolating spline of its logarithm over VDS and VGS, built on first use, and linear between the two neighbouring temperatures. L and w must be among the swept ones. Gate-induced leakage makes gm negative at VGS = 0 in some curves, and such leading points are continued log-linearly from the two above them for the spline, while the file keeps the simulated value. A gm/ID is inverted on the falling tail of the curve, from its peak in weak inversion to strong inversion, where gm/ID falls strictly with VGS. A point outside the table, a length or width that was not swept, a finger count that is not a whole number of at least 1, an unknown device, corner or column, and a missing or garbled table or fingers file stop the lookup with a message that names the input.

tests/test_gmid.py holds the lookup to ngspice's operating point at 13 points off the grid (tests/cases/gmid/points.toml): tia10's nodes at tt, ff and ss, 85 °C and −40 °C, 1.08 to 1.32 V, dark and with 2 uA drawn from in or pushed into it, for the drawn sizes and at L of 0.5 and 2 um, with 3, 4 and 20 fingers. Each bound is about three times the largest error at these points, so that a finger-count term 0.5 % off, in the fingers files or in the lookup, fails on cdd or on an odd count's cdb. The bounds hold at these 13 points only. They are not the accuracy of the grid, which is given above from the finer sweep and is larger near the edge of saturation.

.. list-table:: Lookup against ngspice at the off-grid points (largest errors of a run at 5015517, 2026-12-22)
   :header-rows: 1
   :widths: 40 30 30

   * - column
     - largest error
     - bound
   * - id
     - 0.035 %
     - 0.12 %
   * - gm
     - 0.038 %
     - 0.12 %
   * - gds
     - 0.089 %
     - 0.3 %
   * - cgg
     - 0.128 %
     - 0.4 %
   * - cgd
     - 0.043 %
     - 0.13 %
   * - cdg
     - 0.134 %
     - 0.4 %
   * - cdd
     - 0.030 %
     - 0.09 %
   * - cdb, even finger count
     - 0.021 %
     - 0.06 %
   * - cdb, odd finger count
     - 0.028 %
     - 0.09 %

The test of design review R2 holds cgg, cgd, cdg and cdd + cdb to the terminal currents of an ngspice AC run at one point, with two and three fingers, within 2 %. The kit's gate resistance makes the drain current lag, and the run reads gm·rg·cgg more cdg than the charge model gives (0.12 fF, 4.8 % for the 4 um nmos), so the test adds it from the run's own rg and gm.

Sizes
-----

restia/sizes.py is the one reader of a sizes file such as design/tia10/sizes.toml. ``sizes.read(path)`` returns a ``Sizes`` record of the four inverters (stage1, replica, stage2, stage3), Rf (segments, w, l) and the cmims C and Cf (w, l), and its ``stages`` are the three amplifier stages in signal order. The models (openloop, closedloop, passives, csweep, poles) and tools/tia10_views.py take the record, or a path that they read through it. Every group and key must be there, lengths and widths must be positive finite numbers and fingers and segments whole numbers of at least 1; booleans, unknown keys and unknown tables are refused. A fault stops with a ``SizesError`` that names the file, the group and the key, and the command line prints it in one line. Numbers keep their type from the file, so that the layout parameters repeat it.

Operating point
---------------

restia/bias.py finds the DC point of the stages of a sizes file with the tables. Each stage is an nmos and a pmos with a common gate and a diode-connected pmos load. A stage's output is found by bisection on the sum of currents into its output node, and the closed loop of the dark amplifier by bisection on out − in, which falls as in rises because the three stages invert. Both bisections stop after 60 halvings. The outputs are kept within the tables' drain voltages (0.06 V to vdd − 0.06 V), and a solution at that edge stops with a message.

At the operating point each stage gives gm (nmos plus pmos), g_out (both gds and the diode's gm and gds), c_gs (cgg − cgd of both devices), c_gd (cgd of both, the gate row), c_dg (cdg of both, the drain row) and c_out, which with c_gd makes the drain's diagonal: cdd and cdb of both devices and, since the diode's gate and drain share the output, its cgg − cgd + cdd − cdg + cdb. Each value is read at the stage's own finger count. Equation 2.34 of the thesis counts the diode's cgd in full, and ``twoport.inverter`` keeps that form for the thesis's Table 4.1.

cmim capacitance is taken from the kit's model: cap_carea of the cornerCAP.lib section times the area, plus 40 aF/um of perimeter.

Mismatch
--------

``python -m restia mismatch`` (``make mismatch``) measures the sigma of the threshold voltage and of the current factor of a unit finger (one finger of width w at length l, ng = 1) for sg13_lv_nmos and sg13_lv_pmos at every length and finger width of the gm/ID tables, and writes tables/mismatch.csv. The kit switches mismatch on through the sections mos_tt_mismatch and the like of cornerMOSlv.lib, in which every instance of sg13_lv_nmos or sg13_lv_pmos draws its own delvto and factuo (σ of 3.9 mV·um and 0.5 %·um for the nmos, 2.2 mV·um and 0.33 %·um for the pmos, over the square root of the area) and its own width and length (σ of 4 nm and 2 nm per instance), seeded by ``.option seed``. signoff's offset row uses the same sections, with one ngspice run per sample. restia places 1000 fingers of each width side by side in one deck instead, with one nominal finger per width whose draws are turned off by mm_ok = 0, so that one run per device and length gives every sample. The ten runs use the seeds 2801 to 2810, at tt and 27 °C, two at a time on one thread each.

Each sample's drain current is compared with the nominal finger's at VGS of 0.7 V and 1.0 V and VDS of 0.6 V, each in magnitude. To first order ln(I/I0) = ln(1 + Δβ/β) − (gm/I0)·ΔVT, with gm/I0 of the nominal finger, and the two gate voltages give ΔVT and Δβ/β. A positive ΔVT lowers the current of either device. The extraction is held to the kit's PSP model with delvto and factuo set on the instance: delvto = 5 mV and factuo = 1.02 on a 2/1 um finger read back as 4.91 mV and 1.91 % for the nmos and 4.96 mV and 1.90 % for the pmos, because velocity saturation passes on only part of a mobility change. The tests hold these cases within 3 % on ΔVT and 6 % on Δβ/β, and a square-law case in closed form within 2 %.

.. list-table:: Unit finger sigma at L = 1 um (``make mismatch`` at 9031f78, 2026-12-22)
   :header-rows: 1

   * - device
     - W (um)
     - σVT (mV)
     - σβ/β (%)
   * - sg13_lv_nmos
     - 1, 2, 4
     - 3.925, 2.839, 1.888
     - 0.658, 0.432, 0.307
   * - sg13_lv_pmos
     - 1, 2, 4
     - 2.161, 1.485, 1.060
     - 0.505, 0.341, 0.266

The whole table took 39.4 s on 2 cores, and a second build gave the same file byte for byte. A second run of the nmos at 1/2 um with seed 9001 and 600 fingers gave 2.864 mV and 0.416 %, within the 11 % that three combined standard errors allow, and the tests repeat it.

``python -m restia mismatch --offset SIZES`` predicts the 3σ of out − ref, the figure of signoff's offset row. A device of n fingers has the unit sigma over √n. Each device adds a current error of gm·σVT and I·σβ/β at its operating point from the tables, and a stage's errors, divided by its input gm (nmos plus pmos), form an input-referred error e. In the dark the loop holds in = out, so with the stage gains A1, A2, A3 and A = A1·A2·A3, out moves by e1·A/(1 + A) − e2·A2·A3/(1 + A) + e3·A3/(1 + A). Stage two's error thus reaches out divided by A1 and stage three's by A1·A2. The replica has its input tied to its output, so ref moves by eR·AR/(1 + AR). Every draw is independent, so the shares add in power. The command prints each device's share, the gains, the offset without mismatch and the device that contributes most, and ``--netlist`` adds a Monte Carlo of the netlist given: 60 copies of the cell in one deck per seed, each drawing its own mismatch, at the seeds 1, 2 and 3.

.. list-table:: Shares of out − ref at tt, 1σ in uV (``restia mismatch --offset design/tia10/sizes.toml --netlist build/tia10.spice`` at 9031f78, 2026-12-22)
   :header-rows: 1

   * - device
     - stage one
     - replica
     - stage two
     - stage three
   * - nmos
     - 396.5
     - 1106.8
     - 138.9
     - 18.9
   * - pmos
     - 100.0
     - 279.2
     - 35.1
     - 4.8
   * - diode
     - 55.7
     - 155.5
     - 19.5
     - 2.6

Each stage gain is 7.37 at tt, and the prediction is 3.697 mV at 3σ, most of it from the replica's nmos, which has 2 fingers against stage one's 20. The Monte Carlo of the schematic netlist gave 3.944, 3.503 and 3.888 mV at the three seeds and 3.764 mV over all 180 samples, with a mean of −0.07 mV, so the prediction is 0.982 of it. signoff's offset row had read 3.5 to 4.2 mV at 3σ of 60 samples at three seeds. The test holds the prediction within 20 % of the pooled Monte Carlo, whose own standard error is about 5 %. The whole command took 6 to 11 s on a shared machine, of which the prediction alone took 4 s. On the tables of the finer drain axis (the same command at 40ed7dc) each stage gain is 7.506, the replica's nmos gives 1110.2 uV at 1σ and the prediction is 3.706 mV, 0.985 of the pooled Monte Carlo. signoff's offset row on the drawn block, in the run of .ci/run at 955b6aa (30 samples of the extracted netlist), read −3.848 to 3.483 mV, a mean of −0.182 mV and a 3σ of 3.665 mV, so the prediction is 1.011 of it.

The kit draws the width and length of an instance once, whatever its finger count, while the netlist draws each stage as one instance with ng fingers. The length part of σβ/β (0.2 % at L = 1 um) therefore does not fall with √n. For stage one's nmos this puts the true σβ/β at about 0.22 % against the 0.10 % that √n gives, which moves the predicted 3σ by about 1 %. The sigmas are measured at tt and 27 °C and used at every corner, and ΔVT and Δβ are taken as uncorrelated.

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

The thesis uses one gate-drain capacitance per stage in both the gate row and the drain row, but the kit's PSP model is charge-based and not reciprocal. At tia10's operating point the nmos of stage one has an intrinsic cgd of 1.08 fF (gate row) and cdg of 106 fF (drain row), plus 16.7 fF of overlap in both (ngspice .op of that device at its bias, 2026-12-22). The dominant pole pair of Z is sensitive to this where AB is unstable: in the pole study behind 7 pF with Cf = 30 fF, restia with cdg in the drain rows predicts a decay rate of 1.573 × 10⁷ s⁻¹ against 1.572 × 10⁷ s⁻¹ fitted to ngspice's step, and with reciprocal stages 3.01 × 10⁷ s⁻¹ at the same C (Pole study report, ``make poles`` at 77b7636, 2026-12-22). A ``Stage`` therefore takes an optional c_dg, which replaces C_gd in the forward terms sC_gd − g_m and in the drain rows of restia/derive.py, and cdd takes C_gd's place on the drain diagonal through c_out. The polynomials, the Nyquist count and the complete noise model carry it too. Left unset, c_dg equals c_gd and every form is the thesis's. The tests hold the closed forms to the derivation with c_dg unequal to c_gd as well. The gm/ID tables carry cdg and cdd, so restia's table-based stages carry them too. In the same pole study the stages from the tables give a decay rate of 1.184 × 10⁷ s⁻¹, 1.020 times the step's, where the tables without cdg gave 2.904 × 10⁷ s⁻¹ (Pole study report, ``make poles`` at f0e7067 and at 750e6f8, 2026-12-22).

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
     - 52.526 dB
     - 48.570 MHz
     - 0.5162 V
   * - ngspice
     - 52.529 dB
     - 48.539 MHz
     - 0.5162 V
   * - ratio
     - 1.000
     - 1.001
     -

The figures are from ``python -m restia openloop design/tia10/sizes.toml`` (2026-12-22, at 40ed7dc). tests/test_openloop.py holds both ratios within 3 % and each node voltage within 2 mV. With the earlier tables of four drain voltages restia read 52.04 dB and 43.64 MHz.

Loop gain and transimpedance
----------------------------

restia/loop.py closes the loop around an amplifier two-port of restia/twoport.py by the Z-method of section 2.4 of the thesis. A ``Tia`` holds the three stages, C, the feedback, the photodiode capacitance C_PD and the load C_load. The feedback is Rf with Cf in parallel, and Rf is either an ideal series element (``segments = 0``) or the RC chain of ``twoport.rc_chain`` with its total capacitance C_R. The source admittance is s(C_PD + c_gs1), because the amplifier two-port leaves stage one's gate-source capacitance out, and the load admittance is s·C_load.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - function
     - equations
     - result
   * - feedback_two_port
     - 2.59 to 2.61
     - Y matrix of Rf and Cf
   * - z_method, loop_gain, transimpedance
     - 2.69 to 2.72
     - Z_in, Z_out, AB and Z on a frequency grid
   * - port_admittances, port_impedances
     - A.13
     - the summed 2×2 admittance matrix of in and out, and its inverse
   * - polynomials
     - A.7 to A.10
     - 1 + AB as a ratio of polynomials, poles of Z and of AB
   * - nyquist, nyquist_rational
     - A.20, A.21
     - Nyquist count of AB

Z is v_out/i_in with i_in injected into in, so it is close to −Rf at low frequency. The amplifier model is an argument of the grid functions (``twoport.three_inverter`` unless given), while the polynomials and the Nyquist count of a ``Tia`` always use the full model of equations 2.41 to 2.44. The tests hold Z to entry [1, 0] of the inverse of the summed matrix at random complex frequencies, to a relative 1e-9, and a one-segment chain to the ideal Rf up to 1 kHz, to a relative 1e-3.

Poles
~~~~~

``polynomials`` builds the amplifier's nodal matrix G + sC from restia/derive.py with the numbers in place and works on polynomials in x = s/10⁹ rad/s, since the coefficients of an eight-segment chain in s itself come near 1e-290. Every entry of the summed two-port is p_ij over a common denominator, the amplifier's own denominator times the chain's B. Then AB = −p12·p21/(p11·p22), and 1 + AB is that denominator times the determinant of the whole circuit's nodal matrix, over p11·p22. The poles of Z are the roots of that determinant (Z = −p21 over it), and the poles of AB are the roots of p11 and p22, which are the circuit's natural frequencies with out and with in grounded. The common denominator has its roots in the left half-plane for non-negative element values. They are zeros of 1 + AB that cancel in Z and change no verdict.

Equation A.10 of the thesis differs from this in two points. Its last step drops the minus sign of Z. Written with the factors of equation A.9, its D_AB + N_AB carries the amplifier's denominator and B as a factor, so not every root of it is a pole of Z. restia keeps that factor apart. The tests hold the polynomial form to the Z-method at random complex frequencies (relative 1e-9), and the poles to the generalized eigenvalues of the nodal matrix of the whole circuit, chain nodes included, for chains of 0, 1 and 8 segments (relative 1e-7).

With Table 4.1, C_PD = 7 pF, Cf = 30 fF, C_load = 60 fF and an ideal Rf of 150 kΩ, Z has four poles and AB six, as in the thesis's Figures 3.2 and 3.3.

Nyquist count
~~~~~~~~~~~~~

P is the number of right-half-plane poles of AB, and N the net number of counter-clockwise encirclements of −1 by AB(jω) as ω runs from −∞ to +∞. Z then has P − N right-half-plane poles. AB is stable when P = 0, and Z is stable when P − N = 0. This is the convention of equation A.20, over the whole axis rather than half of it.

N is counted from the phase of 1 + AB(jω) on a grid from ω = 0 to 10⁴ times the largest root, 40 points per decade from 10⁻⁴ times the smallest root. A step in which the phase turns by more than π/8 is halved, at most 30 times. For a ``Tia``, AB on the grid comes from the Z-method and the roots from the polynomials, so that each checks the other. The count fails, and never passes, when:

- a pole of AB or a zero of 1 + AB lies within 1e-9 of its magnitude from the imaginary axis,
- AB comes within the set distance of −1 (1e-3 unless given),
- a step still turns by more than π/8 after the last halving,
- the phase change from 0 to the end of the grid is not a whole multiple of π,
- N differs from P minus the right-half-plane zeros of 1 + AB.

At the three values of the thesis's Figure 3.4 (Table 4.1 as above), the count gives P = 0 and N = 0 at 70 fF, P = 2 and N = 2 at 120 fF (AB unstable, Z stable), and P = 2 and N = 0 at 205 fF (Z unstable), as the thesis reads from its plot.

Stability limits
----------------

restia/limits.py holds the closed forms of section 3.2 and the noise optimum of section 3.3.3, and finds both limits numerically from the poles.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - function
     - equation
     - with the thesis's values
   * - closed_loop_limit
     - 3.15
     - 207.1 fF (thesis: 207 fF)
   * - loop_gain_limit
     - 3.25
     - 95.14 fF (thesis: 95.1 fF)
   * - a2_condition
     - 3.26
     - C > −1665 fF with R2 = R3 = 2 kΩ and C_load = 60 fF (thesis: −1665 fF)
   * - noise_coefficients, noise_optimum
     - 3.55 to 3.59
     - equal to 3.25 without the resistor term

The thesis's values are Cf = 30 fF, C_PD = 7 pF, C_I = 1 pF, A0 = −316 and A_C = A1·A2 = 84.4. ``noise_optimum`` is equation 3.57 with ξ0 and ξ2 of equation 3.55. Written out, its second term has 16π² in the denominator where equation 3.58 prints 8π², and restia follows 3.55 and 3.57. The thesis drops that term (equation 3.59), which makes the optimum equal to the loop-gain limit.

``numerical_loop_gain_limit`` and ``numerical_closed_loop_limit`` search a range of C for the least C at which AB, or Z, has a right-half-plane pole. The range is first scanned in ``scan`` equal steps (16 unless given), and the first step that turns unstable is then halved ``steps`` times (12 unless given). The result is the last stable and the first unstable C. A range that is unstable at its low end, or stable throughout, stops with a message. An unstable window narrower than one scan step can be missed.

On the Table 4.1 case with an ideal Rf of 150 kΩ, 20 to 400 fF scanned in 16 steps and halved 12 times, the limits and the Nyquist counts 1 fF on either side are:

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Cf
     - loop-gain limit
     - (P, N) below, above
     - closed-loop limit
     - (P, N) below, above
   * - 30 fF
     - 112.93 fF
     - (0, 0), (2, 2)
     - 201.36 fF
     - (2, 2), (2, 0)
   * - 0 fF
     - 112.57 fF
     - (0, −2), (2, 0)
     - 96.06 fF
     - (0, 0), (0, −2)

With Cf = 30 fF the loop gain goes unstable first, and between the two limits AB is unstable while Z is stable. The thesis reads about 112 and 200 fF from its pole plots, against 95.1 and 207 fF from the closed forms. With Cf = 0 the order reverses, and Z goes unstable while AB is still stable. The Nyquist count is taken 1 fF away from each limit because within about 0.1 fF of the closed-loop limit AB passes within 1e-3 of −1 and the count is undecided. These figures are from tests/test_limits.py with the case tests/cases/loop/table_4_1.toml, and the search and counts of both cases take about 0.5 s.

Closed loop against ngspice
---------------------------

``python -m restia closedloop design/tia10/sizes.toml NETLIST`` builds the closed loop of tia10 at a corner of the specification and compares it with ngspice on the netlist of the same sizes. restia takes the stages from the tables at their operating point, C and Cf from the kit's cmim model, and Rf as an RC chain of the drawn segment count, whose resistance and substrate capacitance come from one ngspice run of a single rppd segment (restia/passives.py). The photodiode and the load are the corner's cpd and cload. The transimpedance follows from the Z-method and the output noise from the complete model of restia noise. ngspice runs .ac and .noise on the cell with the same photodiode and load, as the ac and noise benches do.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - tt, schematic
     - transimpedance at 10 kHz
     - −3 dB frequency
     - output noise at 1 MHz
   * - restia
     - 53.784 kΩ
     - 19.832 MHz
     - 61.589 nV/√Hz
   * - ngspice
     - 53.784 kΩ
     - 19.837 MHz
     - 61.534 nV/√Hz
   * - ratio
     - 1.000
     - 1.000
     - 1.002 in power

The figures are from ``python -m restia closedloop design/tia10/sizes.toml build/tia10.spice`` (2026-12-22, at 40ed7dc). tests/test_closedloop.py holds each of the three within 3 %. The drawn rppd segment of 0.5 × 13 um reads 6.742 kΩ and 1.342 fF at typ, and tests/test_passives.py holds a segment to the kit's sheet resistance, contact resistance and area and edge capacitances within 2 %.

Parasitics
----------

``python -m restia parasitics NETLIST SIZES --out design/tia10/parasitics.toml`` (``make parasitics``) reads the wiring capacitances of the nets in, n1, n2, out and ref from the netlist that ``signoff extract signoff/tia10.toml tia10`` writes to build/extracted/tia10.spice. With parasitics = "rc" a net is split into pieces joined by wire resistors, and signoff names every piece but the first NET__*, so each piece is counted with the net before the double underscore. A capacitor is read as two nodes and a value, and the order of its nodes does not matter. A capacitor line without two nodes and a value in farad, or a netlist in which one of the five nets carries no capacitance, stops the command with a message that names the line or the net.

Nodes that are none of the five nets and no supply are Rf's inner nodes between rppd segments and floating pieces, which Magic ties to node 0 through 1e15 Ω. A net's capacitance to any such node is added to its capacitance to ground, which overstates it by at most 0.28 fF on in and 0.10 fF on out. The capacitance of Rf's inner nodes to the supplies joins the RC chain's own capacitance C_R. The floating pieces' capacitance to the supplies and the couplings among these nodes reach the five nets only through the couplings already counted, and are recorded but left out of the model.

The file records the sizes it was extracted from and a sha256 digest of their values, so that a change of comments or order does not count as a change. When the model is given other sizes, every value is scaled and the result is marked as an estimate. A net's capacitance to ground follows the transistor width on it, fingers counted (stage one's gates on in, stage one's drains and stage two's gates on n1, and so on). The couplings follow the array's length in fingers over stage one, the replica and stages two and three, and Rf's inner wiring follows its segment count.

``loop.Tia`` and ``noise.Receiver`` take the result as ``parasitics`` and add it to the elements below, so that the transimpedance, the poles and both noise models see it. ref is held by the replica at a low impedance, so a coupling to ref counts as one to ground.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - wiring
     - element of the model
   * - in to ground
     - the source admittance, beside C_PD and c_gs1
   * - n1, n2 to ground
     - c_out of stages one and two
   * - out to ground
     - the load
   * - in to n1, n1 to n2, n2 to out
     - c_gd and c_dg of stages one, two and three alike, since a wiring capacitor is reciprocal
   * - in to n2
     - C
   * - in to out
     - Cf
   * - n1 to out
     - a capacitor between nodes a and c of the nodal matrix of restia/derive.py
   * - Rf's inner nodes to ground
     - C_R of the RC chain; an ideal Rf takes half at each end

The thesis's closed forms have no element from n1 to out, so a Tia that holds such a coupling takes the amplifier two-port that sympy derives from the nodal matrix, and a closed form other than equations 2.41 to 2.44 stops with a message. The thesis's noise forms 3.40, 3.47 and 3.50 see every parasitic but that one.

The extraction of the sizes of design/tia10/sizes.toml, made by ``make parasitics`` at 40a075a (2026-12-22), gave the following in fF.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - net
     - to vdd
     - to vss
     - to other nodes
     - to n1
     - to n2
     - to out
   * - in
     - 16.95
     - 33.16
     - 0.28
     - 5.86
     - 0.60
     - 1.02
   * - n1
     - 18.67
     - 7.70
     - 0
     -
     - 1.01
     - 0
   * - n2
     - 7.55
     - 7.35
     - 0
     -
     -
     - 1.00
   * - out
     - 4.59
     - 5.90
     - 0.10
     -
     -
     -
   * - ref
     - 12.47
     - 8.53
     - 0
     - 5.59
     - 0
     - 0

in couples to ref by 5.81 fF. Rf's inner nodes have 1.93 fF to the supplies. The floating pieces have 9.98 fF to the supplies and 2.69 fF lies among the nodes outside the five nets, both left out. Every net but out has four pieces, out two.

At tt the closed loop with and without the parasitics was compared with ngspice on the extracted netlist:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - tt, extracted netlist
     - transimpedance at 10 kHz
     - −3 dB frequency
     - output noise at 1 MHz
   * - restia with parasitics
     - 53.78 kΩ
     - 20.41 MHz
     - 61.66 nV/√Hz
   * - restia without
     - 53.78 kΩ
     - 19.83 MHz
     - 61.59 nV/√Hz
   * - ngspice
     - 53.96 kΩ
     - 20.39 MHz
     - 62.44 nV/√Hz
   * - ratio with parasitics
     - 0.997
     - 1.001
     - 0.975 in power
   * - ratio without
     - 0.997
     - 0.973
     - 0.973 in power

The figures are from ``restia.closedloop.predict`` with and without the parasitics read from signoff's RC extraction of the drawn layout, and ``restia.closedloop.simulate`` on that extracted netlist, on the tables of the finer drain axis (2026-12-22, at 40ed7dc). On the schematic netlist ngspice reads 19.84 MHz, so the wiring raises the bandwidth by 2.8 % in ngspice and by 2.9 % in restia. With the earlier tables of four drain voltages restia read 19.40 and 18.90 MHz (``python -m restia closedloop`` at bb1c99c). tests/test_parasitics.py extracts the layout in the session (``make schematic layout``, then ``signoff extract``) and holds restia with the parasitics to ngspice on that extraction within 3 % on each figure and within 1 % on the bandwidth, and asks the parasitics to bring the bandwidth at least five times closer than restia without them.

C sweep
-------

``python -m restia sweep`` (``make sweep``) runs the study of the case files in tests/cases/c_sweep: tia10 as drawn behind 50 pF at 15 MHz, and the same amplifier behind 7 pF at 20 MHz, where 0 to 160 fF moves the input capacitance many times over (design review R8). For each C from 0 to 160 fF in 20 fF steps, restia re-tunes the length of Rf's segments until its predicted bandwidth equals the case's, by 40 halvings of the length range. The segment's resistance and substrate capacitance are straight lines in its length, read from two ngspice runs of one segment at the ends of the range. ngspice then runs the schematic netlist with that C and that length for the bandwidth and both noise figures, and once more with the length re-tuned against ngspice's own bandwidth to within 0.5 %, at most 16 halvings, for the noise minima (design review R19). The noise figures are the specification's (1 kHz to 10 MHz over the 10 kHz transimpedance) and the thesis's (equation 2.88, 1 Hz to 10 GHz over the transimpedance at 1 Hz).

The study passes when, with the complete noise model, every figure is within 20 % of ngspice's first run at every step, and each noise figure's least C is within one step of ngspice's re-tuned curve. Equation 3.40 is judged the same way and reported. tests/test_c_sweep_study.py runs both cases in CI. After the gated range, a wider sweep goes on in the same steps until restia's Nyquist count finds Z unstable, and a step of photocurrent in ngspice checks each point.

The C sweep report (in studies/c_sweep, written by ``make sweep`` at 5d93ac2 on 2026-12-22, on the tables with the drain-row capacitances cdg and cdd) holds the figures, the CSV files and a plot of each case. The complete model passes both cases. restia's bandwidth is within 0.2 % and its noise within 1.7 % of ngspice at every step, and its least C equals ngspice's for every noise figure. Every noise curve has its least value at an end of the gated sweep, and both in-band curves are flat within the tolerance (0.5 % and 3.3 % deep). The wider sweep puts the least noise of equation 2.88 at 760 fF in restia and 780 fF in ngspice behind 50 pF, and at 520 fF in both behind 7 pF. Behind 7 pF the loop gain is unstable from 180 fF while Z stays stable up to 620 fF. Behind 50 pF ngspice's step runs stop settling from 1280 fF, below restia's limit of 1360 fF (design review B5). The run at caede6b, on tables without cdg and cdd, gave 5.0 % and 14.3 %, and restia's limit at 1380 fF.

The report also gives, for each case, the time of restia's prediction of its nine steps, re-tuning of Rf included, against the time of ngspice's first run (.ac and .noise at restia's Rf) of the same steps. Because the study runs its steps in a pool of workers, both are timed in a separate pass of the same run, serially in one worker process started for it, with time.perf_counter for wall time and the CPU time beside it. The pass must reproduce each step's length and figures, and its time is not judged. In the run above (1-minute load averages of 2.1 and 2.9), restia took 1.12 s against ngspice's 1.58 s behind 50 pF (a ratio of 0.71), and 1.40 s against 1.40 s behind 7 pF (1.00). Of restia's time, 0.64 s and 0.90 s are its first step, which includes the one-time derivation of the symbolic noise model, so the ratio moves with that one cost. Every ngspice run there had one thread (design review B7).

Pole study
----------

``python -m restia poles tests/cases/poles/tia10_7pf.toml`` (``make poles``) takes tia10's amplifier and Rf behind 7 pF with Cf of 45 fF (design review R3). With Rf of 20 µm segments the case had Cf of 30 fF. With the 13 µm segments of the mended sizes that window closes, Z turning unstable at 121.5 fF and AB at 153.5 fF, and 45 fF keeps the product Rf·Cf of 2.5 ns. At 40 fF restia's Nyquist count stops with an error, because 1 + AB turns by 1.6 rad between two points of its frequency grid near 75 MHz. restia is given each stage's small-signal values from ngspice's operating point of the same netlist, drain-row cdg included, so that the comparison tests the model and not the tables. Its numerical limits give the window of C in which AB is unstable and Z stable, and within it, ends left out by 5 %, the C where the decay rate of Z's dominant pole pair is least sensitive to gm1 (by 1 % steps of gm1). ngspice then runs a 10 nA step of photocurrent on the netlist with that C, and restia/fit.py fits a damped sinusoid to out from half a period after the edge. restia/abdeck.py simulates the loop gain after thesis Figure A.3 and counts the phase change of 1 + AB from 1 kHz to 10 GHz (equation A.20). Its break holds the feedback side at DC, so its AB shares the zeros of 1 + AB with equation 2.71 but not its poles, and restia's AB for the same break is counted beside it.

The study passes when the damped frequency and the decay rate are each within 20 % of restia's pair, restia finds AB unstable and Z stable, and the simulated count equals restia's for the same break. In the Pole study report (studies/poles, ``make poles`` at caede6b, 2026-12-22) the window is 153.8 to 169.4 fF and the chosen C 154.6 fF, where restia predicts 77.28 MHz and 1.180 × 10⁷ s⁻¹ and the step gives 77.30 MHz and 1.162 × 10⁷ s⁻¹. AB has two right-half-plane poles and Z none, and both counts are 2. With the tables' values restia's window is 161.2 to 192.2 fF, so at 154.6 fF it finds AB stable. The first run, at 77b7636 with Cf of 30 fF and Rf of 20 µm segments, gave 61.79 MHz and 1.573 × 10⁷ s⁻¹ against the step's 61.85 MHz and 1.572 × 10⁷ s⁻¹. tests/test_poles_study.py runs the study in CI.

Models at the corners
---------------------

``python -m restia models SIZES NETLIST ...`` (``make models``) runs the open-loop and the closed-loop comparison above at the seven corners of the specification (tt, ss_hot, ss_cold, ff_hot, ff_cold, sf and fs, with their process, vdd, temperature, cmim and rppd corners, C_PD and C_load). Each sizes file is followed by its schematic netlist. ``make models`` takes the drawn sizes with build/tia10.spice and tests/cases/sizes/tia10_l2.toml, the same sizes with L = 2 um in every stage and the replica, with a netlist written from its own schematic under build/models. The open loop is loaded by the corner's C_load. Every corner of every sizes file is one task with its own run folders, and the tasks are spread over ``--jobs`` workers.

A figure passes when restia over ngspice lies within 0.97 to 1.03, the ends included. The five figures are the open-loop gain at 1 kHz (its ratio taken as 10^(ΔdB/20)), its −3 dB frequency, the transimpedance at 10 kHz, its −3 dB frequency and the output noise density at 1 MHz in V/√Hz. A figure that either side cannot compute fails with the message, and counts as the worst. The report gives each figure, its ratio and a verdict for each sizes file and for the whole run, and models.csv holds the same figures in SI units. The study is not a gate and exits 0 whatever its verdict. The report also compares the gds of stage one's nmos at ff_hot from the tables, at restia's operating point, with ngspice's .op of the drawn netlist.

The first run (Models against ngspice report, ``make models JOBS=2`` at 569b4aa, 2026-12-22, 13 s on two workers) has restia's figures from the tables last changed at 7385548. It misses 3 % on 37 of 70 figures. The transimpedance is within 0.09 % and the noise density within +1.8 % at every corner of both sizes files. The transimpedance at 10 kHz is close to Rf, whose resistance restia takes from ngspice runs of one rppd segment. restia's gain and both −3 dB frequencies are low everywhere. For the drawn sizes the gain ratio is 0.935 to 0.987, the open-loop −3 dB frequency 0.957 to 0.987 and the closed-loop one 0.943 to 0.986, except at ff_hot, where the gain ratio is 0.836 and the closed-loop bandwidth 0.844. With L = 2 um the ratios are 0.936 to 0.986, 0.943 to 0.982 and 0.917 to 0.952, and 0.758 and 0.795 at ff_hot. At ff_hot the tables give 197.6 uS for stage one's nmos gds where ngspice's .op gives 155.3 uS, 27 % high, at nodes that agree within 0.2 mV. Stage one sits near 0.57 V there, between the tables' drain voltages of 0.3 and 0.6 V.

The run on the tables of the finer drain axis, with cdg, cdd and the finger-count terms (Models against ngspice report, ``make models JOBS=2`` at c081a92, 2026-12-22, 20 s on two workers), meets 3 % on all 70 figures. For the drawn sizes the ratios are 0.9994 to 1.0006 on the gain, 1.0003 to 1.0009 on the open-loop −3 dB frequency, 0.9993 to 1.0005 on the closed-loop one and 1.0005 to 1.0013 on the noise density. With L = 2 um they are 0.9999 to 1.0004, 1.0006 to 1.0008, 1.0001 to 1.0004 and 1.0022 to 1.0042. At ff_hot the tables give 155.32 uS for stage one's nmos gds against ngspice's 155.33 uS.

Prediction at every point
-------------------------

``python -m restia predict SIZES`` predicts every row of the configuration (signoff/tia10.toml by default) at every point that ``make crossings`` runs: the configuration's corners, then each point of the product of the ranges that none of them holds, named and ordered as tools/crossings.py names them, 63 points for tia10. restia/predict.py takes the points from that tool's ``new_points``, so that both lists are one. Rf is the rppd chain at the point's res corner and temperature, from one ngspice run of a segment for each pair of them (at most nine), C and Cf are the cmim at its cap corner, cpd and cload come from its params, and the wiring is that of design/tia10/parasitics.toml carried to the sizes. A point whose process has no tables, or whose temperature lies outside them, stops the command with a message that names the point, and so does a configuration that cannot be read. ``--out DIR`` writes predicted.csv, in the columns of signoff's spec/values.csv without the netlist, and states.csv with the three ac figures of every point and state.

The operating point is solved in the dark and in the eight lit states of the ac bench, 0.5, 1, 1.5 and 2 uA drawn out of in or pushed into it. Photocurrent drawn out of in is sourced by stage three through Rf, so out − in equals the current times Rf's DC resistance, and stage three's output carries that current. All points of one process and temperature are solved at once, in every state, by Newton steps on the four node voltages. The slopes come from the derivative of the same id spline that the lookups read (``gmid.Table.drain_current``), and a step is cut to 0.1 V. The replica's ref is found by Newton steps kept inside a bisection bracket. tests/test_predict.py holds the nodes to the bisections of restia/bias.py within 1 µV, in the dark and in two lit states with Rf's term added to the bisection.

Each state's transimpedance at 10 kHz, −3 dB frequency and peaking are read from ``loop.transimpedance`` at that state's small-signal values on the ac bench's grid (100 points a decade from 1 kHz to 1 GHz), as in ``closedloop.predict``. The ac bench marks a state unstable, with a peaking of 99 dB, when its response to a 5 ns kick from 0.5 to 0.6 us is above a tenth of its first swing. restia computes that response, and the step bench's tail, from the poles and residues of the whole closed loop's nodal matrix G + sC, whose poles equal those of ``loop.polynomials``. The tail is out's peak-to-peak from 1.5 to 2 us after a step at 100 ns, over the settled step, for 1 and 2 uA in either sense at that state's operating point. The noise figures are those of the noise bench in the dark: the output noise from 1 kHz to 10 MHz over the magnitude of Z at 10 kHz (``noise.specification_noise``), and the input-referred density integrated over the same band at 200 points a decade. The offset at every corner is out − ref in the dark, the supply current sums the pmos and diode currents of the three stages and the replica, and the decision swing is the smaller of the rise of out under 1 uA drawn and its fall under 1 uA pushed. The offset's 3σ is predicted at tt alone, by ``mismatch.predict_offset`` at the operating point solved here.

.. list-table:: Rows formed from the states
   :header-rows: 1

   * - Figure
     - Rows
     - Value at a point
   * - ac.zt_dbohm
     - transimpedance
     - the lesser of the dark state and 1 uA drawn
   * - ac.bw_mhz
     - bandwidth
     - the lesser of the dark state and 1 uA drawn
   * - ac.peaking_db
     - peaking
     - the greater of the dark state and 1 uA drawn
   * - ac.bw_lit_mhz
     - bandwidth_lit
     - the least of the eight lit states
   * - ac.peaking_lit_db
     - peaking_lit
     - the greatest of the eight lit states
   * - step.tail_pct
     - stability
     - the greatest of the four steps

The command prints, for each row, the worst point, its value, the limit and the margin in the row's unit and in percent of the limit, the first of equal values winning. A row with both bounds is judged against the nearer one. The area row is measured on the layout and is printed as not predicted.

On one core (``taskset``, one BLAS thread, at 4f473a0, 2026-12-22) the command took 4.0 s over the 63 points and nine states, 5.0 s with Python's start. Of that, reading the tables of the five processes took 1.7 s and the first use of the symbolic noise model about 0.7 s, both once in a process. A second evaluation in the same process took 1.4 s, of which the DC solve took 0.26 s, the ac figures 0.32 s, the poles and time responses 0.24 s and the noise 0.53 s. On the same core ``bias.closed_loop`` took 1.07 s for the dark state of one point, which puts its bisections at about 10 minutes for the 567 states.

Against signoff
~~~~~~~~~~~~~~~

``restia predict SIZES --out DIR --against VALUES --states STATES`` holds the prediction to signoff's spec/values.csv of a crossings run and to the table of its light states that ``tools/crossings.py states`` writes from the ac bench's logs, and writes report.md and compared.csv into DIR (restia/against.py). Every figure is paired point by point and state by state. The transimpedance must lie within 0.5 dB, the bandwidth of every light level, both noise figures and the supply current within 10 %, the peaking within 0.2 dB wherever either figure is above 0.1 dB, the offset at the corners within 0.5 mV and the offset's 3σ within 25 %. Each row's worst point must be the same in both, or signoff's figure at restia's worst point must lie within 2 % of signoff's worst, and the same is asked of the worst light level of the transimpedance, the bandwidth and the peaking. A missing point or state, a garbled number, an unknown row or a unit that disagrees stops the comparison with a message that names the file and line. The command exits with 1 on a miss.

tests/test_predict_study.py runs the comparison in CI against the crossings run at 5d93ac2 committed in tests/cases/predict. On the drawn sizes all 2458 figures lie within their tolerance, and 11 of the 13 rows and all three light-level searches find signoff's worst point.

.. list-table:: Largest error of each row against the crossings run at 5d93ac2 (tests/test_predict_study.py, 2026-12-22)
   :header-rows: 1

   * - Row
     - Largest error
     - Where
     - Worst point, restia and signoff
   * - transimpedance
     - −0.033 dB
     - x_sf_132_t85_bcs
     - x_ss_108_m40_bcs in both
   * - bandwidth
     - −0.56 %
     - x_ss_108_m40_bcs
     - x_ff_132_t85_wcs in both
   * - bandwidth, every light level
     - −1.55 %
     - x_ss_108_m40_bcs, drawn_2u0
     - x_ff_108_t85_wcs, pushed_2u0 in both
   * - peaking_lit
     - +0.104 dB
     - x_ss_108_m40_bcs, drawn_2u0
     - x_ss_108_m40_bcs in both
   * - noise
     - −4.27 %
     - x_ff_132_m40_wcs
     - x_ss_108_t85_bcs in both
   * - noise_input
     - −4.38 %
     - x_ff_132_m40_wcs
     - x_ss_108_t85_bcs in both
   * - supply_current
     - +2.03 %
     - ff_cold
     - ff_cold in both
   * - offset (3σ)
     - +1.11 %
     - tt
     - tt
   * - offset_corners
     - +0.126 mV
     - x_sf_132_t85_wcs
     - x_sf_132_t85_typ and x_sf_132_t85_wcs (listed miss)
   * - decision_swing
     - −0.38 %
     - x_fs_132_t85_bcs
     - x_ss_108_m40_bcs in both
   * - stability
     - not held
     -
     - tt and x_ss_108_m40_typ (listed miss)

Two worst points miss, and both stay in the test as listed misses. restia's DC model carries no leakage, so it puts out − ref at 0 to 1e-12 mV at every point and its worst point of offset_corners is arbitrary, while signoff reads −0.02 to −0.13 mV. signoff's figure at restia's worst point is −0.1225 mV against −0.1262 mV at its own worst, 2.9 % apart. The op bench's log of that run splits it at x_sf_132_t85_wcs into out − in of −0.04 mV, a current through Rf, and in − ref of −0.085 mV, stage one's trip point against the replica's. restia's tables carry no gate or junction leakage, and their drain current per um does not depend on the finger count, so it predicts neither part. Neither cause was traced further. signoff's stability tails, 8e-8 to 3.2e-7 %, are ngspice's numerical floor, which no linear model reproduces (restia gives 4.5e-71 %). restia:predict stays on signoff/pending with both.

``make predict`` runs signoff's spec group over the 63 points with ``-j 1`` and then the comparison on its figures, with the time of both and the section below, and writes studies/predict. In its run at 6976be8 (2026-12-22) the comparison gave the same verdict and errors as the test, and restia predict took 5.0 s against 1512 s for signoff's spec run, 0.0033 of signoff's time, each on one core.

Peaking against C
~~~~~~~~~~~~~~~~~

C is set by the peaking margin at the worst lit crossing, x_ss_108_m40_bcs. ``make cedge`` runs the ac bench there on signoff's RC extraction with only C changed, as a square cap_cmim from 0 to 160 fF in 20 fF steps, and writes studies/predict/c_edge.csv and c_edge.md (restia/cedge.py). restia's peaking at the same point on a 2 fF grid is held to it in the report of ``make predict``. Its 1 dB edges lie 3.8 to 6.2 fF below ngspice's in the five states that reach 1 dB within the sweep (dark 144.6 against 148.4 fF, drawn_2u0 41.1 against 47.3 fF), so restia's margin in C errs on the safe side. With twice the drawn C (54.16 fF at cap_bcs) restia predicts peaking_lit at 1.214 dB and ngspice's sweep gives 1.115 dB, interpolated between its steps, and both break peaking_lit and not peaking (``make cedge`` at 52bb6dd and restia at fd46e38, 2026-12-22).

Behind 50 pF the C sweep's wider run, on the tables with cdg and cdd, puts restia's closed-loop limit at 1360 fF and ngspice's first unsettled step at 1280 fF, 80 fF apart where it was 100 fF (design review B5, ``make sweep`` at 5d93ac2).

Sizing
------

``python -m restia size SPEC`` chooses every size of the block and writes a sizes file (design/tia10/sizes.toml unless ``--out`` names another), whose first lines name the command. The spec, design/tia10/spec.toml, gives the photodiode capacitance, the bandwidth, the current budget, the load, the supply and temperature ranges and the largest photocurrent, and names the configuration. The rows, their limits and the points come from that configuration. The photodiode and load must equal every point's cpd and cload, the ranges must equal the span of the points, and the photocurrent must lie within predict's light states, or the command stops. The bandwidth rows are held to the greater of their minimum and the spec's bandwidth, and the supply row to the lesser of its maximum and the budget. Every figure is restia predict's, with the parasitics file carried to the candidate's sizes.

Each row keeps a margin of restia predict's largest error for it against signoff's crossings run, a percentage being taken of the row's bound (``size.ERRORS``, from the comparison above), and C keeps a further 6.2 fF below restia's 1 dB edge of peaking at the worst lit point, the largest distance of restia's edge from ngspice's in the C sweep above. Stretch rows and rows measured on the layout are not held.

The variables are the tables' lengths and finger widths of the unit from which every stage is built, the finger counts (stage one even), the rppd width, segment count and segment length, and C and Cf as square cap_cmim. Cf's side runs from 2 to 30 um, the kit generator's range, and C's from 2 to 16 um, because C sits under stage two's n2 strap, which a larger side reaches with the least arrays. The segment length runs from 2 to 40 um. These limits come from the Layout ranges report (studies/layout_ranges), which builds and checks the layout one variable at a time. The search runs in steps:

#. Each unit is self-biased from the tables at every point. Every stage sits at that point in the dark, so the budget less its margin fixes each unit's largest finger count.
#. Each unit takes the three largest even stage-one counts that fit beside one finger of each other stage, and every such pair is evaluated once at six points where the drawn sizes' rows bind.
#. The quietest pairs are solved with the splits of the other stages that draw least. Cf is the least side that holds the peaking rows' margins and the segment length the longest that holds the bandwidth rows', twice in turn, and then C the largest side that keeps both the dB margins and the 6.2 fF below the edge. Each is a bisection on its step grid.
#. The quietest solved designs are solved again with every rppd width and segment count, and the best of the quietest groups of L and stage-one fingers are evaluated at every point. A design that misses a row there is solved again with that point added.
#. The pick has the least noise_input at its worst point. Designs within restia's noise error (4.38 %) of it count as equal, and among them the largest C at the worst lit point is taken (design review R23). The next best is chosen by the same rule among the designs that differ in L or stage-one fingers.

The command prints the margins of each row at its worst point for the pick and the next best, every confirmed design, and the evaluations spent. A spec with a key missing, a capacitance, bandwidth or budget that is not positive, a configuration point whose process has no tables, or a budget that no design meets stops the command with a message that names the input, and nothing is written. When no design meets every row, the message names the binding row and by how much: supply_current when no unit fits the budget, else the row that the nearest design missed. tests/test_size.py holds the budget on one unit of the tables, the pick in both orders of its candidates, and the solve of C against stand-in figures with the dark and the lit peaking binding. On the full grid the search took 354 s on 2 cores (restia size on tia10, which gives the pick, the next best and every confirmed design). That run, at 40302b7, let C reach 30 um and the segment length 1 um; its pick (C side 3.95 um, segments 13.75 um) lies inside the narrower ranges. The committed sizes file is still the drawn design and not restia size's output (restia:sizing on signoff/pending).

The pick was drawn once in a scratch copy of the tree at d596d22, with restia size's output (the same pick, from a rerun with the narrower ranges, 354 s on 2 cores) in place of design/tia10/sizes.toml. ``make`` drew and extracted it clean in DRC, LVS and extraction, and signoff's spec check passed at the 12 corners of the configuration. ``make crossings`` then met every row at all 63 points: noise 17.53 nA and noise_input 16.86 nA at their worst, against 18.57 and 18.88 nA for the drawn sizes, the supply current 1.349 mA at ff_cold, and bandwidth_lit 10.80 MHz at x_ff_132_t85_wcs and peaking_lit 0.901 dB at x_ss_108_m40_bcs, both within 10 % of their limits (2026-12-22). restia predict held to that run, with the wiring scaled from the drawn layout, kept all 2458 figures within their tolerance (bandwidth within 6.9 %, noise within 7.1 %, peaking_lit 0.090 dB low) and missed the same two worst points as on the drawn sizes. The sizes were not committed: the committed LEF, the double_c and halve_stage1_nmos patches and the parasitics record must follow them, and the C sweep's 7 pF case, which reads design/tia10/sizes.toml, missed its thesis noise at 20 fF by +291 % on them. On those sizes behind 7 pF restia puts a pair of Z's poles near 62 MHz at −9.2e6 /s at 0 fF and in the right half-plane from 20 fF (+1.1e6 /s at 20 fF, +9.3e6 /s at 40 fF), while ngspice's thesis noise stays near restia's at 0 and 40 fF. Whether that pair is real was not checked with a transient run.
