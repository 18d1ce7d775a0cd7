Design failures of offset_ref and trim_subtractor
=================================================

Each was met in block runs with stand-in currents for the core unless it says otherwise.

Mirror ratios wrong at small sizes
   The models gave inconsistent currents below W = 8 um or nf = 8, and refused nf near 1000. Mirrors use 1 um
   fingers, and large devices are split into copies of at most 200 fingers.

Geometries with no valid model
   nfet 0.42/20 and pfet 0.42/20 at ss, nfet 0.5 um fingers at L = 0.5, lvt at L = 30, a mirror of
   W/nf = 0.5 and a 4-finger nfet at L = 0.25 either had no model or stopped the simulator on a BSIM4 parameter.
   We keep 1 um fingers at L of 0.5 um or more and check every leaf with an operating point at each corner.

Negative DIBL bin
   4-finger nfets at L = 0.5 fall in a bin with negative DIBL parameters. Trim bit 2 came out 40 % short and
   the gain trim was not monotonic. Each 4-finger leg is now two 2-finger instances.

Low-voltage cascodes collapsed at 125 C
   At ff and 125 C the subthreshold legs run at V_GS of about 0.13 V, too little for a low-voltage cascode's
   input, and δ was 5.9 %. The cascodes on ioff, the subtraction node and iptat are now stacked. The PMOS mirrors
   stay low-voltage cascodes.

Leakage of I_PTAT at 125 C
   About 0.8 % of I_PTAT leaked away at 125 C, because the junction areas of multi-finger devices were
   overstated. They now follow the kit's multi-finger formulas.

OTA pair near triode at 125 C
   The follower's gate sat too high and the loop gain was 24 dB at ff. The follower's body is tied to its
   source, which needs an isolated p-well in the layout, and the pair is 1/8 as wide.

Headroom of the PTAT-leg cascodes at ss_cold
   They had 40 mV. The translinear PMOS is at L = 1 and twice as wide, and the iptat mirror family at L = 0.5.

Standard pfet headroom at ss_cold
   A pfet_01v8 needs V_SG of about 1.06 V there. Those devices are lvt, behind a high-Vt header for power-down,
   with their wells on vdd, because lvt wells on the switched rail let drains forward-bias and iosc sank 15 nA.

Supply sensitivity
   DIBL in L = 0.18 legs moved I_OSC by 0.39 % from 1.6 to 1.95 V. At L = 0.5 it moves 0.14 %.

Slow wake-up and surge
   I_OSC took 27.6 us to settle at ss_cold, and with the real oscillator it surged to 20 times its final value.
   I_CC = I_PTAT² / I_X divides by a copy of I_OFF, and I_OFF came up last: the OTA slewed across its
   compensation and the follower gate (about 3 us), then I_OFF charged about 17 pF of mirror gates (8 us more).
   The mirrors now use a quarter of the fingers (two-finger trim units), the follower is half as wide, the
   offset cascodes are lvt, the cascode bias is pulled down twice as hard, and a timed boost on the translinear
   cell's input ends one PMOS threshold below vdd so that it cannot lead I_X. A clamp holds the output mirror
   gate at vdd in power-down. With an ideal core I_OSC now settles in 7.75 us at ss_cold, 6.3 us at tt and
   4.8 us at ff_hot. The smaller trim legs have 2.8 times the step mismatch, which the measured leg weights of
   the trim procedure take out.

Gain range short at ss_cold
   With a fixed gain leg of 170 units against 64 for the mid code, the gain word spanned 0.73 to 1.27 of the
   mid gain, and the part at ss_cold needed 1.285. After the oscillator changes it needs 1.324. The fixed
   leg went to 116 units and the subtraction diode to 115, so the word spanned 0.64 to 1.36 of a mid gain
   that was 0.3 % above the old one, which left it off centre (see below).

Output mirror ratio at 125 C
   At ff and 125 C the input cascode of the output mirror had 47 mV across it, so the mirror's input device
   sat about 90 mV nearer its source than the output device. The ratio rose by 0.35 % from -40 to 125 C and put
   an upturn on I_OSC at the hot end (local slope 12 % above average over 120 to 125 C). The mirror devices
   are now L = 16 instead of 8, which took δ at ff_hot from 1.88 to 1.60 % in a block run with a
   tight-tolerance DC sweep.

Hot-end upturn is not in the subtractor
   With L = 16 the local slope of I_OSC still rose 10.5 % from 90 to 125 C at ff_hot. Every branch current of
   the subtractor at 90 to 125 C, from the sweep bench's circuit, showed that it comes in with I_PTAT, and I_CC
   doubles it. From 100 to 125 C the gain mirror's ratio moves by 0.16 % and the offset legs stay straight.
   With the junction areas of every subtractor device set to zero the upturn was unchanged, and with those of
   the core's peaking output node (mp2_d) set to zero it was gone. The runs are in
   ``doc/notes/curvature.rst``. No subtractor device was changed for it.

Gain word off centre
   With a fixed leg of 116 units the word spanned 0.644 to 1.35 of the gain at its mid code, so about 15 codes
   at the bottom were never used while a slow part could be refused. A first re-centring (fixed leg 136 units,
   diode 118) assumed that the tt part still needed the mid-code gain of the old word. The trim bench then
   chose gain code 18 at ff_hot and 126 at ss_cold, one code from the top, and the mid-code counts at tt
   (1080 at -10 C and 2139 at 100 C, with t_d of about 13 ns) gave a tt need of code 70. Against the tt part
   that is 0.75 at ff_hot and 1.27 at ss_cold, because the dead time, 23 ns at ss_cold and 14 ns at ff_hot,
   compresses the frequency as well. With three sigma of mismatch the word must reach 0.70 to 1.35. The fixed
   leg is now 127 units and the diode 104, so the tt part sits near code 54, the word reaches 0.70 to 1.40 of
   its gain, and a code is 0.55 % of gain. At the mid code the gain is 5 % above the tt part's, so the
   mid-code I_OSC is that much higher in the benches that run at mid codes, and 17 % higher than with the
   old word (180 units over 115). In the sweep bench at ff_hot it runs from 0.327 to 0.969 uA, and δ reads
   1.70 %.

Peaking output junction mended in the core
   The mp2_d junction of the core is now halved by drawing the peaking output as two fingers on a shared drain
   (``doc/notes/thermo_core.rst``). δ of I_OSC at ff_hot in the sweep bench is 0.99 % on the extracted core.

Gain word at the fast end
   With the 127-unit fixed leg the parts trimmed to gain codes 46 (tt), 94 (ss_cold) and 3 (ff_hot) in the
   clean-clone sign-off run of 98d0fa2, on the core's schematic, so a part at ff_hot with 2 sigma of gain
   mismatch fell off the word. Mid-code reads of the extracted core at 038b58f, at -10 and 100 C at each
   corner, put the needs at about 170, 217 and 127 units of gain, three to four codes below that run. The
   fixed leg is now 113 units with a 28-finger cascode (the diode's ratio of 4), and the diode stays at 104
   units, so the subtraction node and the offset word are untouched. The trim bench then chose these codes
   (``signoff sim signoff/fosse_thermo.toml trim --corner C --samples 0`` at 2573f41, without the five
   mismatch samples of the tt row):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gain code
        - Offset code
        - trim.error_max_degc
      * - tt
        - 57
        - 38
        - 0.555 C
      * - ss_cold
        - 103
        - 32
        - 0.454 C
      * - ff_hot
        - 14
        - 43
        - 0.947 C

   The ff_hot part now has 14 codes below it and the ss_cold part 24 above it, against the 11 that three sigma
   of gain mismatch takes.

Gain steps that seemed not to add
   Through the trim reads at ff_hot and 100 C, gain bits 0 and 1 stepped I_OSC by 0.0190 of the mid-code
   current on top of the mid code and by 0.0176 on top of code 0, and the model built from steps at the mid
   code read 10 counts high for the part at code 3 (see "Real-number model"). We read the steps as operating
   points of the held-output circuit (``benches/include/held_output.spice``, ramp node at 0.25 V, offset
   code 32) at ff_hot and 125 C, with reltol = 1e-6 so that two solutions can be subtracted. Each figure is
   the step over the mid-code current of the same leaf.

   .. list-table::
      :header-rows: 1

      * - Leaf
        - Base code
        - Bit 0
        - Bit 1
        - Bit 2
        - Bits 0 and 1
      * - 038b58f (127 units)
        - 0
        - 0.00606
        - 0.01134
        - 0.02253
        - 0.01740
      * -
        - 64
        - 0.00608
        - 0.01137
        - 0.02260
        - 0.01745
      * -
        - 127
        - 0.00610
        - 0.01141
        - 0.02268
        - 0.01751
      * - 2573f41 (113 units)
        - 0
        - 0.00654
        - 0.01223
        - 0.02431
        - 0.01877
      * -
        - 64
        - 0.00656
        - 0.01226
        - 0.02437
        - 0.01882
      * -
        - 127
        - 0.00658
        - 0.01230
        - 0.02446
        - 0.01888

   At DC the legs add to within 0.7 % over the whole word, not 8 %. Each leg's own current into the gain node
   (6.36, 11.89 and 23.64 nA for bits 0 to 2) stays within 0.03 % whatever the rest of the word. The switches
   and mirrors of the small legs keep their V_DS (0.44, 0.41 and 0.38 V), the diode does not see the gain
   word at all, and an off leg leaks 23 pA. The 0.7 % that is left is the output mirror. Its input cascode
   has only 58 to 75 mV across it at the bottom of the word, so the mirror's incremental ratio rises from
   1.000 at code 0 to 1.003 at code 64 and 1.006 to 1.007 at code 127.

   The 8 % came from the reads. A read is eight periods of a transient at the default reltol of 1e-3. At
   ff_hot and 100 C (038b58f, reads of codes 0, 1, 2, 64, 65 and 66 built as the trim bench builds them) the
   periods moved by 0.06 to 0.11 % when reltol went to 1e-4, unevenly from read to read, and by 0.01 % more at
   1e-5. A bit 0 step is 0.6 % of the period, so it came out up to 7 % high. Steps of bits 0 and 1 from these
   reads, taken as currents with a dead time of 9 ns, compare with the operating points as follows:

   .. list-table::
      :header-rows: 1

      * - Read
        - On code 0
        - On code 64
      * - Transient, reltol 1e-3 (as the trim bench reads)
        - 0.01767
        - 0.01830
      * - Transient, reltol 1e-4
        - 0.01748
        - 0.01754
      * - Operating point, 100 C
        - 0.01749
        - 0.01753

   Rounding to counts adds up to one count to a bit 0 step of about 20 counts at the mid code, another 5 %. No
   device was changed for this, and the model bench still takes the small legs' shares from these reads. The small legs do carry more than their units at 125 C
   (bit 0 reads 1.16 units of the fixed leg, bit 2 4.33 units, against 1.03 and 4.07 at tt), because their
   eight-finger cascodes hold a one-unit mirror at 0.44 V against the diode's 0.29 V. That is the same at
   every code, and the trim reads it at both temperatures.

   The model bench at ff_hot (``signoff sim signoff/fosse_thermo.toml model --corner ff_hot`` at 2573f41,
   with ``FOSSE_SHARED_RUNS`` set so that its 32 trim reads were copied from the ff_hot trim run above) gave
   model.agree_max_degc = 0.403 C, model.error_max_degc = 0.717 C and model.transistor_error_degc = 0.947 C.
   The model trimmed itself to codes 13 and 42 against the transistors' 14 and 43. Read at the transistors'
   codes it is still 11 counts high at 125 C (2478 against 2467) and 5 counts high at 27 C. Its gain leg shares
   at 100 C come from the reads and sit above those of operating points at 100 C (leg step over the step of
   leg 6, 2573f41), so the remaining error is in how the small legs are read and not in the leaf.

   .. list-table::
      :header-rows: 1

      * - Gain bit
        - Share from the reads
        - Share from operating points
      * - 0
        - 0.0202
        - 0.0182
      * - 1
        - 0.0359
        - 0.0340
      * - 2
        - 0.0685
        - 0.0676
      * - 3
        - 0.1300
        - 0.1283
      * - 4
        - 0.2552
        - 0.2530
      * - 5
        - 0.5058
        - 0.5007

Sizing
   I_OSC = G (I_PTAT + I_CC − O I_OFF), formed in units of the mirror fingers (W = 1, L = 0.5). The offset side
   mirrors I_OFF from a 203-unit diode into a fixed leg of 167 units and binary legs of 1 to 32 units, so
   O = (167 + code) / 203, which moves T0 by about 0.63 C a code. The gain side mirrors the subtraction node's
   104-unit diode into a fixed leg of 113 units and binary legs of 1 to 64 units, so G = (113 + code) / 104.
   The typical part needs about 170 units (code 57), and the word covers 0.66 to 1.41 of that in steps of
   0.59 %. I_CC = I_PTAT² / I_X comes from a four-transistor loop of pfets (L = 1) with I_X a copy of I_OFF,
   sized for I_CC near 0.36 I_PTAT at 27 C, inside the broad optimum of 0.30 to 0.42 that the first-order
   calculation with the kit's tc1 and tc2 gives. The output mirror devices are L = 16 so that the mirror
   ratio holds at 125 C.

Time constants of the wake-up
-----------------------------

These are the rows of offset_ref and the subtractor from the run that gave the core's table (``make
time-constants`` at commit 72a6ce3, ss_cold, read 50 us after enable). The method and the core's rows are in
Design failures of thermo_core, section Time constants of the wake-up. The upper node of a stacked diode moves
with the lower one, so iptat counts in the ptat_gate row as well, ioff in off_gate and diff in diff_gate. The
ibias row carries the core's ibias_ref wiring. ota_out closes the OTA's follower loop, so its g is the g_m of
one input device, and its τ is that of the closed loop.

============  ============  ======  ===========  ========  ========  ========
Node          Driver        C (pF)  Wiring (fF)  g (uS)    I_D (nA)  τ (us)
============  ============  ======  ===========  ========  ========  ========
ota_out       IN_FB         0.504   3            1.124     101.4     0.45
bias_cp       CASC_B2       0.103   2            0.320     40.1      0.32
follow        MIR_D         0.348   2            3.508     265.5     0.099
ibias         BIAS          0.322   103          4.113     209.3     0.078
load          LOAD_D        0.178   0            2.364     99.7      0.075
loop_a        LOOP_A        0.737   2            1.864     90.6      0.40
bias_cpl      CASCL_D2      0.121   0            0.348     45.9      0.35
bias_cp       CASCP_D       0.269   3            0.797     85.8      0.34
gain          OUT_D         0.613   4            2.690     254.3     0.23
diff_gate     DIFF_D_M      0.914   4            4.461     138.6     0.21
loop_b        LOOP_C        0.382   2            2.052     90.6      0.19
off_gate      OFF_D_M0/1    1.129   4            8.549     265.5     0.13
ptat_gate     PTAT_D_M0/1   1.357   76           11.683    363.5     0.12
diff          DIFF_D_C      0.257   4            4.521     138.6     0.057
ioff          OFF_D_C       0.253   4            9.348     265.5     0.027
iptat         PTAT_D_C      0.269   76           11.825    363.5     0.023
============  ============  ======  ===========  ========  ========  ========

The first five rows are offset_ref's and the rest the subtractor's. Every row meets 0.6 us, and the slowest
are ota_out (0.45 us) and loop_a (0.40 us). Whether the two blocks settle within 2 us of the core is not shown
by the table. The time constants from iptat to gain add up to 1.21 us, while the subtractor needed 7.75 us
with an ideal core (Slow wake-up and surge, above). Most of its settling therefore lies in what the table
leaves out: the slewing of offset_ref's OTA, the boost timer and the PTAT² loop's own node loop_fb, none of
which settles in first order.

We checked diff_gate against a direct step (``scripts/time_constants.py --corner ss_cold --step diff_gate
--step-current 2e-9 --step-window 3e-6``, same commit), since it sits in no loop. 2 nA moved it by
0.4455 mV, which gives g = 4.49 uS against 4.46 uS in the table. The response reached 63 % at 0.217 us against
τ = 0.205 us, and a fit from 20 to 80 % gives 0.243 us. The first 5 % of the rise sees 0.753 pF of the
0.914 pF, because diff joins only through DIFF_D_C (0.057 us), and this second pole is why the fit lies
between τ and the sum of the two rows (0.26 us).
