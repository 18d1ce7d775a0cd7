Trim procedure
==============

Every part is trimmed at two temperatures so that its count follows the nominal line

   f = 0.5 MHz + (T + 40 C) · 1 MHz / 165 C

which reads back as T = -40 C + 165 C · (count / W − 0.5 MHz) / 1 MHz, with W = 1638.4 us in the fine range.
The gain word scales the whole subtracted current, so it sets the slope. The offset word moves the zero of
that current, T0, by about 0.75 C a code in a trimmed part.

.. list-table::
   :header-rows: 1

   * - Word
     - Bits
     - Read at
     - Reaches
     - Step
   * - trim_gain
     - 7
     - 64
     - 0.66 to 1.41 of the tt part's gain, which sits near code 57
     - 0.59 % of that gain
   * - trim_offset
     - 6
     - 32
     - codes 0 to 63 move T0 over about 47 C
     - about 0.75 C

The gain word has a fixed leg of 113 units beside its binary legs of 1 to 64 units, after a subtraction diode
of 104 units. Relative to the tt part, the ff_hot part needs about 0.75 of the gain and the ss_cold part 1.27,
and three sigma of mismatch adds 6 % either way, so the word must reach 0.70 to 1.35. The tt part needs about
170 units (code 57), and the word reaches 113/170 = 0.66 and 240/170 = 1.41 of that, in steps of 1/170. In the
clean-clone run of c8fbdbc the trim bench chose gain codes 57, 103 and 14 at tt, ss_cold and ff_hot, so the
ff_hot part has 14 codes below it and the ss_cold part 24 above it, against the 11 that three sigma of gain
mismatch takes.

The offset word mirrors I_OFF from a 203-unit diode into a fixed leg of 167 units and binary legs of 1 to 32
units. A code moves I_OSC by I_OFF/203 times the gain, (113 + gain code)/104, about 2.3 nA for the tt part
(gain code 57 and I_OFF of about 285 nA at 27 C), and a trimmed I_OSC rises by about 3.1 nA a degree at 27 C
(1 pF·0.5 V along the nominal line, with the tt part's dead time of 8.89 ns), so a code moves the reading by
about 0.75 C and codes 0 to 63 span about 47 C. I_OFF goes as 1/R(T) and falls with temperature while the
slope rises, so the step is a little larger at the cold end than at the hot end. These figures come from the
sizing of the words and the tt trim of the clean-clone run of c8fbdbc, not from a run of the offset word
itself.

Trim temperatures
-----------------

We trim at -10 C and 100 C. For a bow that is close to a parabola over -40 to 125 C, a straight line through
the two Chebyshev points of the range (about -16 C and 101 C) leaves the smallest worst error, and -10 C and
100 C are close to them while staying easy to hold in a test handler.

Steps
-----

1. At -10 C, read a fine-range count with the mid codes (trim_gain = 64, trim_offset = 32), and one more with
   each of the 13 trim bits flipped from its mid-code value.
2. At 100 C, read the same 14 counts.
3. Run ``python3 scripts/trim.py part.toml`` on the 28 counts. It prints the fitted dead time, trim_gain,
   trim_offset and the predicted worst error.
4. Still at 100 C, read one count with those codes and add it to the part file as ``[correction]``. Run
   ``trim.py`` again, and write the codes that it prints now.

``trim.py`` refuses a part whose codes would fall outside the words' ranges, a part whose count does not rise
with temperature, and readings where a flipped bit leaves the count unchanged or moves it the wrong way.

A part file looks like this:

.. code-block:: toml

   [[reading]]
   temp_c = -10.0
   count = 1601
   gain = [1611, 1619, 1639, 1670, 1736, 1869, 1067]    # bit 0 to 6 flipped
   offset = [1589, 1578, 1554, 1514, 1429, 1943]        # bit 0 to 5 flipped
   [[reading]]
   temp_c = 100.0
   count = 3116
   gain = [3136, 3152, 3186, 3248, 3377, 3631, 2085]
   offset = [3107, 3095, 3074, 3035, 2954, 3436]
   [correction]
   gain_code = 9
   offset_code = 36
   count = 2206

How the codes are chosen
------------------------

``trim.py`` works on periods. The oscillator's period is C·V_TH / I_OSC + t_d, and I_OSC is linear in the
legs: the gain legs scale it, and the offset legs subtract from it before the gain. A gain leg takes the same
share of the gain at both temperatures, while an offset leg carries a copy of I_OFF, which goes as 1/R(T) and
so is about 6 % smaller at 100 C than at -10 C. The dead time is therefore fitted as the one value for which
every gain leg takes the same share of the gain at -10 C and at 100 C. With that t_d each count gives its
charge current exactly, and so the mid-code current and the weight of every leg at each temperature. Between
and beyond the trim temperatures these are taken on a straight line.

The codes come from a search over all 128 × 64 pairs that minimises the predicted worst error at -10 C and
100 C, so the gain and offset steps are traded against each other there. The model's current is a straight
line in temperature and the part's is not, so away from the trim temperatures the model only estimates the
error, and ``trim.py`` prints that estimate over -40 to 125 C as predicted_error_degc. A search over the
whole range traded the ends of the range against a bow that the part did not have. The correction count at
100 C then scales the model's current at 100 C so that it meets that count, and the search is run again. The
count at -10 C is not repeated, because the part has left that temperature.

Worked example
--------------

The part file above is the trim bench at ff_hot (``signoff sim`` of the trim bench on the schematic). The
fit gave t_d = 12.4 ns and first codes 9 and 36. With those codes the part counted 2206 at 100 C against 2209
predicted, 0.14 % apart, and the corrected search kept the same codes. The part then read:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Count
     - Reads
   * - -40 C
     - 813
     - -40.62 C
   * - 27 C
     - 1478
     - 26.35 C
   * - 125 C
     - 2478
     - 127.05 C

At 125 C the part is 2.05 C high. That is the hot-end upturn of I_OSC, which comes from the core
(``doc/notes/curvature.rst``). The model, whose current is a straight line in temperature, estimated at most
0.77 C off over the range.

The trim bench
--------------

``scripts/trim_bench.py`` runs the same procedure on the front end at each corner. Every count comes from its
own run, which starts from the operating point with the capacitor empty and times eight periods after the
first two. A run whose first edge comes later than two periods, or that has no eleventh rising edge, means
that the front end was at rest, and fails the bench. The window of each run is eleven periods of its
expected frequency with 5 % to spare, taken from the mid-code count at that temperature, the model, or the
nominal line for the checks. The runs go four at a time as single-threaded ngspice jobs. That is 28 counts,
the correction count and checks at -40, 27 and 125 C, 32 runs in all. The bench prints the error at the
checks as error_max_degc. At ff_hot one whole trim took 21 CPU-minutes (1274 s) on a loaded machine.

The bench on the schematic, with the gain word as now built, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - t_d fitted
     - Codes
     - Reads at -40, 27 and 125 C
     - error_max_degc
     - CPU
   * - ff_hot
     - 12.4 ns
     - 9, 36
     - -40.62, 26.35, 127.05 C
     - 2.05 C
     - 1274 s
   * - ss_cold
     - 17.4 ns
     - 104, 26
     - -41.03, 27.25, 125.75 C
     - 1.03 C
     - 925 s
   * - tt
     - not reached
     - not reached
     - not reached
     - none, a read at rest
     - not reached
   * - tt, mismatch sample 1
     - not printed
     - not printed
     - at rest, 27.86, 125.85 C
     - none, a read at rest
     - not printed
   * - tt, mismatch sample 2
     - 6.8 ns
     - 62, 17
     - -39.42, 27.56, 125.75 C
     - 0.75 C
     - 876 s

At tt and -10 C the operating point does not converge. Dynamic and true gmin stepping and source stepping all
fail, ngspice falls back to a transient operating point, and the core lands either running or in its state at
rest, since its start-up is armed only by power-down. In two runs of the bench one of the 14 reads at -10 C
came up at rest (gain bit 2 with the earlier word, gain bit 4 with the present one), so the bench failed at
tt, and in mismatch sample 1 the check at -40 C came up at rest. More iterations (itl1 up to 1000), more gmin
or source steps, a 1 TΩ shunt on every node and node sets from a running read did not make the operating point
converge in signoff's simulator settings.

