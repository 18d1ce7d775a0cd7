Core wake-up and the 1 us supply ramp
=====================================

The core misses two rows of the specification after four recorded attempts: wake-up from enable to I_OSC
within 1 % of final (at most 10 us at ss_cold), and start-up on a 1 us supply ramp (I_PTAT within 1 % of its
final value 20 us after the ramp) at tt and ss_cold. Both stand in ``signoff/pending`` with their best figures.
The start-up on a 1 ms ramp passes at every corner, also with three-sigma pair offset of both signs.

The figures below come from block runs of the core in the designers' own decks (gear integration, iptat into
the real subtractor or a diode load, vdd already up for wake-up).

First attempt
   Start-up by an injector on the peaking output gates, a weak stack into the R_b branch against the
   high-current state, and a sense on a copy of I_REF. Wake-up took 50 us at tt and 138 us at ss_cold. The
   1 us ramp failed at every corner. The supply change of I_PTAT from 1.6 to 1.95 V was 4.2 % at tt and 12.4 %
   at ss_cold, far over what a 1 C shift allows.

Second attempt
   Every PMOS mirror and cascode moved to pfet_01v8_lvt for headroom at ss_cold, the peaking output got an NMOS
   cascode, and the translinear output and the pair's drains got lvt cascodes. The supply change fell to
   0.049, 0.086 and 0.040 % (tt, ss_cold, ff_hot), which meets the need. Wake-up became 43.1, 22.9 and 30.3 us,
   and I_PTAT still peaked at 11 to 24 uA, over 20 times its final value. The 1 us ramp still failed. This is
   the core in the project.

Third attempt
   An injector on the peaking input, a slew boost on the reference mirror gate, clamping the mirror gates to vdd
   in power-down, removing the node between the peaking output and its cascode, and an earlier release of the
   start-up were each tried. None beat the second attempt, and the leaf was left as it was.

Fourth attempt
   The injector is gone. The start-up now places the large gates near their final levels at once and lets go
   when the peaking output carries a fraction of the start-up current. A long pfet stack sets a start-up current
   that tracks the final I_REF within a factor of two over corners. It runs through a short replica of the
   reference mirror input and a follower gate drop, and pfet followers on ref_p, d1_p, d2_p and out_p pull
   those gates down hard until they near the replica level, where they fade. An nfet replica of the peaking
   output drives nfet followers on peak_b and rb_bot in the same way. The cascode bias is clamped to vss in
   power-down and held near its level by a copy of the start-up current, so it no longer collapses with I_REF.
   The sense threshold is a copy of the start-up current that is switched off once started. It also holds the
   sense high on a slow ramp, so the coupling capacitor is now 32 fF. The start-up parts are off in steady
   state: I_PTAT moves by less than 0.03 % at tt from -40 to 125 C, and the core takes 0.1 nA in power-down
   at ff_hot.

   In the CI run of this revision the wakeup bench settles to 1 % in 17.1 us at ss_cold. Runs of the same
   bench at tt and ff_hot, before the subtractor's last changes, gave 12.5 and 9.6 us, with I_OSC within
   0.2 % of final from 16.3, 18.4 and 11.7 us after enable (tt, ss_cold, ff_hot). The 1 us ramp leaves I_PTAT
   2.3 % above, 1.6 % above and 1.1 % below its final value 20 us after the ramp (tt, ss_cold, ff_hot, CI
   run). At ss_cold the loop keeps rising while the sense node slews, so it is released at about 1.5 times
   its final current and needs another 6 us to settle, and the subtractor alone needs 7.75 us. The 10 us row
   needs the core final within about 2 us of enable.

Precharge variant of the fourth attempt
   In a parallel block run the injector was replaced by replica-driven followers on ref_p and peak_b only,
   released by a wider sense. The burst fell from 9.7 to 1.4 uA at tt, and the wakeup bench gave 17.2, 26.8
   and 16.1 us (tt, ss_cold, ff_hot). At ss_cold the translinear gates still took about 8 us to rise and
   I_OSC dipped to zero when the start-up released, so this variant was not taken.

Cause
   The start-up injection is followed by a burst of 10 to 40 times the final current and then a slow collapse
   and crawl back. The cascode biases are made from I_REF, so they collapse with it at low current and starve
   the mirrors, and releasing the start-up earlier lets the core fall back to zero. At ss_cold the peaking output
   gate alone (about 1000 um² of gate area, sized for the mismatch row) takes about 5 us to charge before the
   peaking output conducts, which uses the whole budget.

What the next attempt needs
   Cascode biases that do not collapse at low current, a bounded start-up current that switches off as I_REF
   approaches its final value, and a precharge of the large matched gates at enable. The mismatch row leaves
   about 0.4 % of margin for smaller gates.

Effect on the whole circuit
   The controller checks for oscillator periods between 12.8 and 25.6 us after enable and then counts. With
   the second attempt's core still starting then, the whole-circuit conversion at tt saw no periods and read
   16383, as the dead-oscillator rule requires. With the fourth attempt's core the fast conversion at tt reads
   361, 0.71 counts from its own periods (``signoff sim`` of the conversion bench).

Fifth attempt, in block runs only
   The re-size of the plan's wake-up section was tried on the core's schematic, with ``signoff sim`` of each
   bench on a copy of the project whose core was changed and nothing else. Its layout was not redrawn in
   time, so it is not in the project, and the rows below stand as they are on the landed core.

   The I_REF family became eight input units, two R_b units, five iptat units and one translinear feed unit
   of pfet_01v8_lvt at W = 1.8, L = 18 (strong inversion, against W = 10, L = 10 before), with cascodes of
   W = 6, L = 1 and a cascode bias diode of W = 1.15, L = 20. iptat is then five eighths of I_REF. The peaking
   pair went to three units of W = 75, L = 5 for Mp2 against Mp1 (W = 74, L = 5), so peak_b carries less gate
   area at more current, and the D1, D2 and loop-output mirrors went to W = 4.8, L = 4.8 and W = 5.6, L = 4.2.
   The start-up senses a copy of I_REF against a small reference current and drives followers on the large
   gates, with no coupling capacitor.

   .. list-table::
      :header-rows: 1

      * - Bench (schematic of the re-sized core)
        - tt
        - ss_cold
        - ff_hot
      * - wakeup, settle to 1 % (limit 10 us at ss_cold)
        - 6.63 us
        - 11.1 us
        - 4.78 us
      * - core_start, enable and rest start (ok = 1 at each)
        - 3.6 us, 2.5 us
        - 9.5 us, 6.4 us
        - 3.9 us, 4.0 us
      * - core_start with 100 fF on the start-up's sense node (ok = 1 at each)
        - 5.5 us, 5.3 us
        - 9.9 us, 9.0 us
        - 7.1 us, 7.1 us
      * - pair_offset, shift and settle
        - 0.94 %, 4.85 us
        - 4.61 %, 10.5 us
        - 2.37 %, 4.47 us
      * - supply_shift
        -
        -
        - 0.949 C
      * - powerdown_current
        -
        -
        - 14.4 nA
      * - active_current (front end and controller)
        - 19.6 uA
        -
        -

   untrimmed_spread with seeds 1, 101 and 202 (30 samples each) gave 1.86, 1.71 and 1.07 %, which pools to
   1.59 % over the 90 samples, against 1.60 % for the landed core's schematic. The wake-up at ss_cold fell
   from 28.1 us to 11.1 us, which still misses the 10 us row; the subtractor, which alone needed 7.75 us, is
   what is left. The pair-offset shift at ss_cold (4.61 %) and the supply shift at ff_hot (0.949 C) are thin.
