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

The local slope of I_OSC runs about 1 % below average from -40 to 100 C and rises steeply above that (12 %
above average over 120 to 125 C at ff_hot in the earlier circuit). That hot-end upturn, and not the parabolic
bow, sets both δ at ff_hot and the error after trim at 125 C.

Error after trim at ff_hot
--------------------------

At ff_hot and mid codes the swept I_OSC lies 1.54 C above its -10 C to 100 C chord at 125 C. The trimmed part
(gain code 27, offset code 43) reads 2.23 C above its own chord at 125 C in eight-period runs of the front end,
because the oscillator's swing also falls by about 1 mV from 100 to 125 C. The rest of the error comes from
the trim model in ``scripts/trim.py``. Against its prediction the trimmed part reads 0.20 % high at -10 C and
0.67 % high at 100 C, for two reasons:

- The swing grows with the charge current through the dead time, so the lower current of a trimmed part
  gives a swing 0.24 % smaller at -10 C and 0.36 % smaller at 100 C than at mid codes.
- The offset legs carry a copy of I_OFF, which follows 1/R(T), while the model takes each leg as a fixed
  frequency step measured at -10 C. Eleven codes above mid put, by our estimate, about 0.27 % on the
  reading at 100 C.

The DC gain ratio of the word follows the model to 0.1 % at every temperature (0.7995 at -10 C and 0.7987 at
100 C for code 27 against 0.7984 from the measured legs).

