restia noise
============

restia/noise.py predicts the noise of the closed loop of the three-inverter TIA: the amplifier of restia/derive.py, Rf with Cf across it, the photodiode at the input and a load at the output. Every stage and every resistor of Rf is an independent noise current source. Each source drives noise currents into both ports of its two-port, and the closed loop carries both to the output. This complete model is the default. The forms of Negative capacitances in TIA applications, section 3.3, are kept as named variants, and the worked example below shows where they fail.

Noise sources
-------------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - source
     - PSD
     - from
   * - stage k, drain current into its output node
     - ``StageNoise(thermal, flicker)``, thermal + flicker/f in A²/Hz
     - ``from_tables``: sid and sfl of the nmos, the pmos and the diode load, each at its own bias, summed by ``bias.drain_noise``
   * - stage k, the thesis's values
     - 4kT·(2/3)·(g_m + g_out), flicker given as a number at 1 Hz
     - ``thesis_stage_noise``, equations 3.33 to 3.36
   * - ideal Rf
     - 4kT/Rf, from out to in
     - ``resistor_noise``, equation 3.37
   * - Rf as an RC chain
     - 4kT/R of each of the N + 1 resistors (R/2N, R/N, …, R/2N)
     - ``Feedback(segments=N, chain=C_R)``

The tables give the flicker noise at 1 Hz only. The kit's PSP models have a flicker exponent (efo) of 1.0 for both devices, so 1/f is exact for them. The thesis's g_k is g_m + g_out, because g_out holds g_ds of both devices and g_m and g_ds of the diode. The temperature of the resistor noise is that of ``Feedback`` and must be set to the corner's.

The port noise currents of the chain's resistors add up to 4kT·Re(Y) of the chain, as they must for a passive network at one temperature, and the tests hold them to that at 1 and 10 segments.

Complete model
--------------

A unit current at the output of stage one or two is carried to the shorted ports of the amplifier through the nodal matrix of restia/derive.py, eliminated in sympy. This gives the short-circuit noise currents (h_in, h_out) of the source. Stage three's output is port 2, so its source is (0, 1). The chain's resistors are carried to its ports by a nodal solution at each frequency. An ideal Rf is (−1, 1).

The closed loop is the sum of admittances

::

   Y_T = Y_A + Y_F + diag(s(C_PD + C_gs1), s·C_load)

and the output per injected current is the second row of its inverse. The transimpedance is Z = (Y_T⁻¹)₂₁, the transfer of the Z-method (Negative capacitances in TIA applications, section 2.4 and Appendix A.1.2). A source of PSD S reaches the output as

::

   S_out = |(Y_T⁻¹)₂₁·h_in + (Y_T⁻¹)₂₂·h_out|² · S

so the two port currents of one source stay correlated. The output PSDs of the sources add, and the input-referred PSD is S_out over the squared magnitude of Z. The PSD means something only where the closed loop is stable, which restia/loop.py decides.

Forms
-----

``spectrum(receiver, frequency, form)`` returns the output PSD of each source, the transimpedance and the input-referred PSD. The thesis's input-referred forms are carried to the output by the squared magnitude of the closed loop's Z, as its equation 2.88 does.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - form
     - equations
     - carries
   * - complete
     -
     - both port noise currents of the three stages and of each resistor of Rf
   * - 3.40
     - 3.27 to 3.29, 3.40
     - the output short-circuit noise current of the three stages, and Rf as one source
   * - 3.47
     - 3.41 to 3.47
     - stage one through ``|1 + sR_f(C_f + C̃_T(f))|²/(R_f·g_m1)²``, and Rf
   * - 3.50
     - 3.48 to 3.50
     - stage one through (2πf(C_f + C̃_T))²/g_m1² with the DC gains, and Rf

C_T is C_PD + C_gs1 in every form. The 3.40 form uses Y_DPI1 and Y_DPI2 with the gate-drain capacitances (equations 2.38 and 2.39), as printed. Equation 3.28 prints the resistor's factor as 1 − Z_in(Y21A + Y21F). The resistor's noise current leaves one port and enters the other, so the nodal solution gives 1 + Z_in(Y21A + Y21F), and the code uses that. The two differ by 12 % at 100 MHz on the case below and little in the band.

Integrals
---------

.. list-table::
   :header-rows: 1
   :widths: 22 20 16 42

   * - function
     - range
     - divided by
     - check
   * - ``specification_noise``
     - 1 kHz to 10 MHz
     - abs(Z(10 kHz))
     - none, the range is the specification's
   * - ``thesis_noise``
     - 1 Hz to 10 GHz
     - abs(Z(0))
     - the part above 10 GHz must be under 0.1 % of the integral

Both return the RMS input noise in A, the output RMS in V, each source's share and the largest source. The grid has 100 points per decade, log-spaced with both ends included, and the integral is the trapezoid rule in ln f. On the Table 4.1 case below, 1000 points per decade move the band figure by less than 0.012 % and the thesis figure by less than 1e-8. The thesis's figure follows equation 2.88 and its simulations, which ran from 1 Hz to 10 GHz (section 4.3). The lower limit keeps the flicker noise finite.

The fall-off check extends the output PSD above 10 GHz at the slope of the last two grid points. It fails when the PSD falls no faster than 1/f there, or when the extended part exceeds 0.1 % of the integral. The complete form falls as 1/f² above a few GHz. The forms 3.47 and 3.50 rise as f² while Z falls only as 1/f through Cf, so their integral over all frequencies does not converge and ``thesis_noise`` stops on them. With ``tail=None`` it returns their figure up to 10 GHz, as the thesis computed it, with the tail reported as infinite.

Where the thesis's form fails
-----------------------------

The case is the amplifier of Negative capacitances in TIA applications, Table 4.1, behind a 7 pF photodiode (section 3.2.1), with an ideal Rf of 275 kΩ (the 10 MHz design at C = 0, section 4.1), Cf of 30 fF and a 60 fF load (chapter 4). The stage noise is the thermal noise of equations 3.34 to 3.36 at 27 °C.

Take stage one's drain noise current i at node a, with both ports shorted and no gate-drain capacitances. Then v_a = i/Y1 and v_b = −g_m2·v_a/(Y2 + sC). Stage three drives h_out = −g_m3·v_b into the output short, and C drives h_in = sC·v_b into the input short, so h_in = −sC·h_out/g_m3. With the loop closed, v_out = ((Y_T)₁₁·h_out − (Y_T)₂₁·h_in)/det(Y_T) and Z = −(Y_T)₂₁/det(Y_T), which refers the source to the input as

::

   i_eq = h_in − h_out·(Y_T)₁₁/(Y_T)₂₁ = −(h_out/(Y_T)₂₁)·((Y_T)₁₁ + sC·(Y_T)₂₁/g_m3)

Let A_b = (g_m1·g_m2 + sC·Y1)/(Y1·(Y2 + sC)) be the gain from in to b with the output shorted. The amplifier's Y11A is sC(1 − A_b) and its Y21A is g_m3·A_b (equations 2.49 and 2.51), so

::

   (Y_T)₁₁ + sC·(Y_T)₂₁/g_m3 = G_f + s(C_T + C_f + C) − sC·(G_f + sC_f)/g_m3

The negative Miller capacitance −C·A_b in the input admittance is cancelled by the noise that stage one drives into the input through C. The front-end noise is therefore referred to the input through the physical capacitance C_T + C_f + C. Equations 3.27 to 3.29 keep h_out alone, i_eq = −h_out·(Y_T)₁₁/(Y_T)₂₁, and refer it through C_T + C_f + C(1 − A_b) instead. The load drops out of both.

At 10 MHz with C = 70 fF, and S₁ = 4kT·(2/3)·(g_m1 + g_out1) = 1.622e-22 A²/Hz:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - quantity
     - value
   * - Y1, Y2 + sC
     - 626.2 + j28.6 µS, 503.9 + j18.3 µS
   * - A_b
     - 83.89 − j6.89
   * - h_out per unit i
     - 11.30 − j0.93
   * - (Y_T)₂₁
     - 158.8 − j13.0 mS
   * - (Y_T)₁₁
     - −26.6 + j137.9 µS, an effective 2.19 pF
   * - (Y_T)₁₁ + sC·(Y_T)₂₁/g_m3
     - 3.6 + j506.9 µS, that is 8.067 pF
   * - input-referred PSD of stage one, complete
     - 0.2111 pA²/Hz
   * - input-referred PSD of stage one, 3.40
     - 0.01621 pA²/Hz

The complete form gives 13.0 times the thesis's PSD at this frequency. restia's two forms equal the two expressions above to a relative 1e-9, and the case and its two figures are in tests/cases/noise/worked_10mhz.toml.

ngspice settles the same question on the full small-signal circuit. tests/test_noise.py writes Table 4.1 as a linear netlist (voltage-controlled current sources, the g_out of each stage as a resistor whose thermal noise stands for the stage's noise, the gate-drain capacitances, C, Cf and Rf as a chain of four segments) and runs .noise at 0.1, 1, 10 and 100 MHz. The complete form equals ngspice's output noise of every source to 1e-4 at C = 0 and at C = 70 fF, while the 3.40 form misses stage one at 10 MHz by more than 20 % in both.

At C = 0 the same cancellation acts through stage one's gate-drain capacitance. Equation 3.40 keeps the Miller part of C_gd1 in (Y_T)₁₁ but not the noise that node a drives back through C_gd1, and it is up to 34 % high in the output PSD on Table 4.1. Without gate-drain capacitances and at C = 0 the two forms are the same expression. The figures of the case, from ``specification_noise`` and ``thesis_noise``:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - case
     - band, complete (nA)
     - band, 3.40 (nA)
     - 2.88, complete (nA)
     - 2.88, 3.40 (nA)
   * - C = 0, no C_gd
     - 0.986
     - 0.986
     - 10.72
     - 10.72
   * - C = 0
     - 0.974
     - 1.055
     - 9.08
     - 10.09
   * - C = 70 fF, no C_gd
     - 1.072
     - 0.770
     - 13.58
     - 11.76
   * - C = 70 fF
     - 1.063
     - 0.808
     - 11.15
     - 10.46
   * - C = 150 fF
     - 1.154
     - 0.840
     - 16.81
     - 15.62

Rf is held at 275 kΩ in these rows, so the bandwidth grows with C. The thesis reports 10.8 nA from its simulation at C = 0 (section 4.3, Figure 4.5a).
