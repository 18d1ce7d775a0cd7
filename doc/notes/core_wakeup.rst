Core wake-up and the 1 us supply ramp
=====================================

The core misses two rows of the specification after three recorded attempts: wake-up from enable to I_PTAT
within 1 % of final (at most 10 us at ss_cold), and start-up on a 1 us supply ramp (I_PTAT within 1 % of its
final value 20 us after the ramp). Both stand in ``signoff/pending`` with their best figures. The start-up on a
1 ms ramp passes at every corner, also with three-sigma pair offset of both signs.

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
   The controller checks for oscillator periods between 12.8 and 25.6 us after enable. With the core still
   starting then, the whole-circuit conversion at tt saw no periods and read 16383, as the dead-oscillator rule
   requires, so the conversion rows miss.
