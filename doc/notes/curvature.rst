Curvature of I_PTAT and of the corrected I_OSC
==============================================

The sweep bench holds the oscillator's capacitor node at 0.25 V and runs the core, the offset reference and the
subtractor at every 5 C from -40 to 125 C. Each temperature is a 35 us transient from its operating point, and
the currents are averaged over its last 5 us. δ (the mean of |local slope / average slope − 1|) came out as
follows on the schematic, from ``signoff sim`` runs of the sweep bench on the present circuit, with the figures of
the earlier DC sweep beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - δ of I_OSC, earlier circuit, DC sweep in CI
     - δ of I_OSC, present circuit
     - δ of I_PTAT alone, present circuit
   * - tt
     - 1.64 %
     - 1.22 %
     - 4.40 %
   * - ss_cold
     - 1.33 %
     - 1.32 %
     - 4.92 %
   * - ff_hot
     - 2.14 %
     - 1.65 %
     - 3.28 %

I_PTAT bends less than the plain (T − T0)/R(T) of the design review (6.24 % for that curve in
``tests/test_delta.py``), because the core's output is a copy of I_REF whose loop holds u nearly, not
exactly, constant over temperature. With the subtractor's first PTAT-squared share (I_CC ≈ 0.29 I_PTAT at 27 C,
tuned against an ideal T/R(T) input) the real core gave 2.6 % at tt, an over-correction. The share was retuned
against the real core at tt (the I_CC device went from 34.5 to 14 fingers, and the gain and offset mirrors were
resized to keep I_OSC at 0.250 and 0.748 uA at -40 and 125 C).

Convergence noise and wrong states
----------------------------------

The bench used to be a DC sweep. ngspice solves every temperature of a DC sweep afresh, and for this circuit
each point failed Newton from the last one and fell back to source stepping, which is a quasi-static supply
ramp. Those fresh solutions scattered by about 0.05 % of I_OSC, which is 1 to 2 % on a 5 C slope. At ff below
-20 C, on the present circuit, some of them landed on states that the circuit leaves at once in a transient
(I_OSC of 0.28 uA at -30 C, where a wake-up transient at ff and -30 C settles at 0.346 uA), and δ read 57 to
81 %. Tighter tolerances in the DC sweep made such jumps more frequent. The transient from each operating point
moves off any such state, and reading the settled current removes the scatter, so the present bench measures
the circuit. It takes about 1.5 minutes a corner.

The local slope of I_OSC runs about 1 % below average from -40 to 90 C and rises steeply above that, to 11 %
above average over 120 to 125 C at ff_hot. That hot-end upturn, and not the parabolic bow, sets both δ at
ff_hot and the error after trim at 125 C.

Hot-end upturn
--------------

The upturn comes into the subtractor with I_PTAT, from junction leakage in the core's peaking output. We ran
the sweep bench's circuit at ff_hot from its operating point (a 35 us transient, mid codes) at 90, 100, 110,
115, 120 and 125 C, and printed the drain and junction currents of every device of the subtractor:

.. list-table::
   :header-rows: 1

   * - Branch at ff_hot
     - 100 C
     - 125 C
     - Local slope, 90 to 100 C
     - Local slope, 120 to 125 C
   * - I_PTAT from the core
     - 673.0 nA
     - 711.4 nA
     - 1.48 nA/C
     - 1.61 nA/C
   * - I_CC
     - 100.7 nA
     - 113.5 nA
     - 0.46 nA/C
     - 0.55 nA/C
   * - fixed and mid-code offset legs
     - 304.8 nA
     - 300.6 nA
     - -0.16 nA/C
     - -0.17 nA/C
   * - subtraction diode
     - 470.6 nA
     - 525.6 nA
     - 2.11 nA/C
     - 2.29 nA/C
   * - I_OSC
     - 738.9 nA
     - 826.6 nA
     - 3.34 nA/C
     - 3.69 nA/C

I_PTAT itself turns up by 9 %, and I_CC, which goes as I_PTAT², by twice that. The offset legs stay straight,
and the gain mirror's ratio moves by 0.16 % from 100 to 125 C. The subtractor's own junctions leak 0.1 to
0.7 nA a device at 125 C. Most of that leakage lands on the sink side and takes I_OSC down, not up.

The same runs at 100 and 125 C with the junction areas of chosen devices set to zero, in a scratch copy of
the netlist, gave:

.. list-table::
   :header-rows: 1

   * - Junctions removed
     - Rise of I_PTAT, 100 to 125 C
     - Rise of I_OSC, 100 to 125 C
   * - none
     - 38.44 nA
     - 87.73 nA
   * - every device of the subtractor
     - 38.44 nA
     - 87.77 nA
   * - every device of the core
     - 36.19 nA
     - 83.12 nA
   * - every NMOS of the core
     - 36.13 nA
     - 83.05 nA
   * - every PMOS of the core
     - 38.47 nA
     - 87.80 nA
   * - the core's peaking devices (Mp1, Mp2, MpC0, Vcn, VcnLow)
     - 36.08 nA
     - 82.96 nA
   * - the five peaking output units Mp2 and their cascode MpC0
     - 35.22 nA
     - 81.21 nA

With every junction of the core removed, the local slope of I_PTAT stays within 0.1 % of its 90 to 100 C
value up to 125 C, and that of I_OSC rises by 2.0 % instead of 10.5 %. The other groups of the core (the PTAT
pair, sink and R_b side, the translinear loop, the start-up and the clamps) changed the rise by less than
0.1 nA.

So the upturn is the junction leakage of the node between the core's peaking output devices and their
cascode (mp2_d). Five drains and one source sit on it, and at ff and 125 C it leaks about 1.3 nA, against
0.2 nA at 100 C. That current is drawn through the cascode from ref_p, so it adds to I_REF and to every copy of
it, and I_OSC gains about 5 nA at 125 C. The ramp node of the oscillator leaks 0.3 nA out at 125 C in a
running front end (reset switch 0.19 nA, its dummy 0.05 nA, the power-down hold 0.02 nA), which is 0.03 % of
I_OSC.

The fix belongs in the core: less junction area on mp2_d (units that share their drains), or a dummy junction
of equal area where it cancels in the loop. It has not been made yet, and it is not trimmed around.

Error after trim at ff_hot
--------------------------

The first trim model took every leg as a fixed frequency step read at -10 C. That put the trimmed ff_hot part
0.20 % high at -10 C and 0.67 % high at 100 C against its prediction, because the offset legs follow 1/R(T)
and because the dead time makes the frequency less than proportional to I_OSC. Together with the upturn the
part read 4.27 C off at 125 C. ``scripts/trim.py`` now works on periods, with the legs read at both
temperatures, a fitted dead time and one correction count at 100 C (``doc/trim.rst``). In the trim bench at
ff_hot, with the gain word as now built, the fit gave t_d = 12.4 ns, the correction count at 100 C came within
0.14 % of its prediction, and the checks read -0.62 C at -40 C, -0.65 C at 27 C and +2.05 C at 125 C. What
is left at 125 C is the upturn.
