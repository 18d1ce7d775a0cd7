Real-number model
=================

``model/thermo_model.sv`` is the analog front end as a few equations, so that the controller and the trim can
be run over the whole temperature range in Icarus instead of in ngspice. The oscillator's period is the charge
time of the ramp capacitor plus the dead time of the comparator and the reset:

.. math::

   \frac{1}{f} = \frac{C V_{TH}(T)}{I_{OSC}} + t_d(T), \qquad
   I_{OSC} = G \, \bigl(I_{MID}(T) - I_{OFF}\bigr)

.. math::

   G = 1 + W_G(T) \sum_i (g_i - g_{i,mid})\, s^G_i(T), \qquad
   I_{OFF} = W_O(T) \sum_i (o_i - o_{i,mid})\, s^O_i(T)

:math:`I_{MID}` is I_OSC at the mid codes (64 and 32), :math:`W_G` is the weight of gain leg 6 and :math:`W_O`
the current of offset legs 0 to 4. The shares :math:`s_i` give each leg against those, and run on straight
lines between the two trim temperatures, -10 and 100 C. The oscillator is still for the wake-up time after
en_a rises and then starts with an empty capacitor. It runs with ``rtl/thermo_ctrl.sv``, which counts its
periods as it counts the part's.

Parameters
----------

``scripts/model_bench.py`` fits the parameters at each corner from transistor runs of the same corner and
writes them as ``name value`` lines, which the model reads from the file named by ``+model_params``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - Fit
   * - :math:`I_{MID}`, :math:`W_G`, :math:`W_O`
     - sweeps of I_OSC at codes (64, 32), (0, 32) and (64, 63), capacitor node held at 0.25 V, -40 to 125 C in
       5 C steps
     - a quartic for :math:`I_{MID}` and cubics for the two words, in T − 27 C
   * - :math:`C V_{TH}`, :math:`t_d`
     - the oscillator alone on two ideal ramp currents, 0.8 and 1.25 times the current of a part on the nominal
       line, biased by the core, at -40, 27 and 125 C
     - slope and intercept of period against 1/I at each temperature, then a quadratic through the three
   * - shares
     - the 28 reads of the trim at -10 and 100 C (mid codes and each bit flipped)
     - each read's charge current :math:`C V_{TH}/(T_{period} - t_d)`, each leg's step over that of gain leg 6
       or of offset legs 0 to 4
   * - wake-up time
     - en_a step at the corner's temperature (the wake-up bench)
     - time for I_OSC to first reach half its final value

The model takes the oscillator's wake-up as a start at full frequency. At ss_cold I_OSC first reached half its
final value 8.1 us after en_a, overshot, and was within 1 % at 28.1 us. A model held still until the 1 % point
read full scale there, because the controller wants two periods in the last 12.8 us of its 25.6 us wake-up.

The model bench
---------------

The bench trims the model with ``scripts/trim.py`` on the model's own counts, the same 28 reads and one
correction count as on a part, and reads it over -40 to 125 C in 5 C steps in the fine range
(``model.error_max_degc``). It trims the transistors with the same procedure as the trim bench, reads them at
-40, 27 and 125 C, and prints the worst difference between the model's trimmed reading and the transistors'
(``model.agree_max_degc``). It also prints the model's counts at the transistors' codes. Its log names the view
of the transistors on every transistor line.

``trim.py`` refuses a word in which a leg, as read, steps no more than the leg two bits below it, which in a
binary word is a quarter of its step. That screens a part with an open leg or a word wired out of order, which
a trim from measured legs would otherwise take in its stride. A part that the trim refuses keeps the mid
codes, and the model bench reads the model there. The planted fault trim_bits_reversed wires the model's offset
word in reversed bit order. In a ``signoff sim`` of a patched copy at tt the trim refused the model and
model_error read 53.6 C.

The first screen compared each leg with its neighbour and wanted 1.4 to 2.8 times its step. In the
clean-clone run of d88099d it refused three of the five trims with mismatch at tt, where the neighbours' ratio
came out 1.25 and 1.33 (offset bits 1 and 0) and 2.80 (gain bits 1 and 0) at -10 C, so trim_error_mismatch
had no figure for those seeds. Bit 0 steps the count by only 7 to 9 at -10 C at tt, so its mismatch and a
count of rounding move that ratio far. A leg is four times the leg two bits below it, and no mismatch seen
here comes near that.

Agreement at ff_hot
-------------------

Three fits were run at all three corners, and the third is built. Figures are ``model.agree_max_degc`` from
``signoff sim`` of the model bench, the third refitted from the same runs:

.. list-table::
   :header-rows: 1

   * - Fit
     - tt
     - ss_cold
     - ff_hot
   * - I_MID from the sweep, scaled to meet the mid reads at both trim temperatures. Legs as read through the
       oscillator. C V_TH and t_d about the mid-code current. Wake-up at the 1 % point
     - 0.403 C
     - no count (full scale)
     - 1.108 C
   * - As the first, with each word bent by its own sweep, C V_TH and t_d about the nominal line's current and
       the wake-up at half of I_OSC
     - 1.108 C
     - 0.604 C
     - 1.511 C
   * - Currents from the sweeps and only the legs' shares from the reads (built)
     - 0.201 C
     - 0.302 C
     - 0.806 C

At the transistors' own codes the built model came within 2 counts at tt and 3 at ss_cold, at -40, 27 and
125 C. At ff_hot the part trims to gain code 3, near the bottom of the gain word, and there the model read
10 counts (0.47 %) high at 100 and 125 C. Reads of the transistors at 100 C showed why. Code 0 against the
mid code gave the same current ratio through the oscillator as in the sweep (0.66492 and 0.66493), so the
word's top leg is right. Gain bits 0 and 1 step the current by 0.0190 of the mid-code current when they are
read on top of the mid code, as the trim reads them, but by 0.0176 on top of code 0, and their nominal weight
is 0.0157. The gain word does not add up leg by leg, and a model built from steps at the mid code cannot know
it. A run of the oscillator alone at 125 C showed its period straight in 1/I within 0.06 ns from 0.5 to
1.25 uA, so the dead time is not the cause.

One gain code moves the reading at 125 C by about a degree at ff_hot, so a model a few counts off at the hot
trim temperature takes the next pair of codes (2 and 43 against the part's 3 and 44) and reads 0.8 C from the
part at 125 C. model_agreement stays in ``signoff/pending`` at ff_hot. The next step is in the subtractor:
legs whose steps do not depend on the rest of the word, which the trim procedure assumes as well.
