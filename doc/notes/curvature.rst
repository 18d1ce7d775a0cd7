Curvature of I_PTAT and of the corrected I_OSC
==============================================

The sweep bench holds the oscillator's capacitor node at 0.25 V and sweeps the core, the offset reference and
the subtractor over -40 to 125 C in 5 C steps (DC). In the whole CI run of this revision, on the schematic, δ
(the mean of |local slope / average slope − 1|) came out as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - δ of the core's I_PTAT alone
     - δ of I_OSC, with the PTAT-squared correction
   * - tt
     - 4.37 %
     - 1.64 %
   * - ss_cold
     - not printed separately
     - 1.33 %
   * - ff_hot
     - not printed separately
     - 2.14 %

I_PTAT bends less than the plain (T − T0)/R(T) of the design review (6.24 % for that curve in
``tests/test_delta.py``), because the core's output is a copy of I_REF whose loop holds u nearly, not
exactly, constant over temperature. With the subtractor's first PTAT-squared share (I_CC ≈ 0.29 I_PTAT at 27 C,
tuned against an ideal T/R(T) input) the real core gave 2.6 % at tt, an over-correction. The share was retuned
against the real core at tt (the I_CC device went from 34.5 to 14 fingers, and the gain and offset mirrors were
resized to keep I_OSC at 0.250 and 0.748 uA at -40 and 125 C). The δ at ff_hot still misses the 2 % limit and
stands in ``signoff/pending``.

The DC points carry convergence noise of about 0.05 % at ngspice's default reltol, which enters δ through the
5 C slopes. Tighter tolerances were tried and let some points of this self-biased circuit jump to another
solution, so the sweep keeps the default tolerance with more iterations allowed. A sweep of the same circuit in
a separate deck gave 1.24 % at tt, which shows the size of that noise.
