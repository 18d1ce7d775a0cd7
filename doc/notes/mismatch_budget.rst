Mismatch budget of the front end
================================

``make mismatch-budget`` runs ``scripts/mismatch_budget.py``. It takes the leaf netlists in ``build/``, moves the
threshold of one device of thermo_core, offset_ref or trim_subtractor by that device's own sigma, reads the
currents again, and puts the device back before it moves the next one. Each unit of a split device is moved
alone, because moving a matched group together cancels (the iptat and R_b legs move alike and the pair's u
holds) and reads near zero. The sigma is the kit's: A_VT / sqrt(W L) with the constants of the combined models
(models_global.spice), times the size factor that the kit applies to the whole threshold shift of nfet_01v8.
Each res_high_po has its body moved by 2.06 % um / sqrt(W L) and its heads by 6.3 % sqrt(um) / sqrt(W),
separately. MIM capacitors carry no DC current and are left out.

Two currents are read at tt and 1.8 V, with the capacitor node held at 0.25 V as in the sweep bench:

* I_PTAT at 27 C, the untrimmed_spread row's figure.
* I_OSC at the mid codes at -40 C, where an error of the core reaches I_OSC about 3.7 times larger and where
  the offset word must take out what is left.

Each read first settles the front end by a transient from its operating point, as the sweep bench does, and
every moved operating point starts Newton from that settled state through nodesets. A moved read that lands
more than 20 % from the settled current, or a base operating point more than 0.1 % from it, stops the run.
The sum is sigma² = Σ S_i² sigma_i², with S_i sigma_i the relative change of the current for device i.

Before the re-size
------------------

Run on 8a2ba05's circuit (the leaf schematics of eb5c240), schematic netlists, 347 devices and resistor
pieces. ``budget.csv`` in the run folder has every device.

.. list-table:: I_PTAT at 27 C, sigma/mean 1.72 %
   :header-rows: 1

   * - Group
     - Devices
     - Sigma
     - Share of sigma²
   * - I_REF mirror input (XRefInM0, XRefInM1)
     - 2
     - 1.07 %
     - 38.8 %
   * - iptat leg (XOutM0 to XOutM4)
     - 5
     - 0.70 %
     - 16.5 %
   * - D1, D2 and loop-output mirrors
     - 11
     - 0.69 %
     - 16.1 %
   * - peaking pair (XMp1, XMp2 units)
     - 6
     - 0.60 %
     - 12.4 %
   * - translinear loop (M1 to M6 and tails)
     - 9
     - 0.58 %
     - 11.4 %
   * - R_b leg, translinear feed, cascode bias feed
     - 4
     - 0.26 %
     - 2.3 %
   * - D1/D2 pair and the 0.8 I_D1 sink
     - 14
     - 0.26 %
     - 2.2 %
   * - R_b and R_p segments and heads
     - 66
     - 0.09 %
     - 0.2 %
   * - everything else of the core (cascodes, start-up, switches)
     - 104
     - 0.02 %
     - 0.0 %

Single devices: XRefInM0 and XRefInM1 -0.76 % each, XMp1 +0.55 %, XD2DifM0 -0.34 %, each XOutM unit +0.31 %,
XLoopInM0 -0.29 %.

The sampled spread of the same circuit (``signoff sim ... mismatch --samples 30`` with seeds 1, 101 and 202)
was 1.42, 1.95 and 1.38 %, which pools to 1.60 % over 90 samples, with a sampling error of about 7.5 % of
that. The budget's 1.72 % is 1.0 of those errors above it, so the linear sum accounts for the sampled spread.

The input of the I_REF mirror is the largest single share, not the iptat leg against the R_b leg as the plan
estimated, and the D1, D2 and loop-output mirrors together weigh as much as the iptat leg, although they reach
I_REF only in second order at the peak of the reference. The pair itself is small (2.2 %), as the choice of u
near 1 to 1.5 intended.

.. list-table:: I_OSC at the mid codes at -40 C, sigma/mean 14.1 %
   :header-rows: 1

   * - Group
     - Devices
     - Sigma
     - Share of sigma²
   * - subtractor: PTAT-squared loop and its PTAT copies (XLOOP_*, XPTAT_A, XPTAT_C)
     - 11
     - 8.30 %
     - 34.5 %
   * - offset_ref: output mirror (XMIR_*)
     - 4
     - 5.62 %
     - 15.8 %
   * - subtractor: PTAT input diode and push
     - 8
     - 4.16 %
     - 8.7 %
   * - core: D1, D2 and loop-output mirrors
     - 11
     - 4.14 %
     - 8.6 %
   * - core: I_REF mirror input
     - 2
     - 3.86 %
     - 7.5 %
   * - core: translinear loop
     - 9
     - 3.45 %
     - 6.0 %
   * - subtractor: offset legs
     - 26
     - 3.17 %
     - 5.0 %
   * - core: iptat leg
     - 5
     - 2.56 %
     - 3.3 %
   * - subtractor: diff diode, gain legs, output mirror
     - 30
     - 2.53 %
     - 3.2 %
   * - core: peaking pair
     - 6
     - 2.23 %
     - 2.5 %
   * - offset_ref: OTA, follower, R_off
     - 19
     - 2.15 %
     - 2.3 %
   * - the rest of the core
     - 178
     - 1.65 %
     - 1.4 %

At -40 C the untrimmed I_OSC spreads far more than I_PTAT, because it is the difference of currents about three
times its size and because the PTAT-squared loop (LOOP_A at W = 32, L = 1, pfet_01v8, and the PTAT copies at
L = 0.5) and offset_ref's output mirror (pfet_01v8_lvt, W = 4, L = 8) are small devices. A code of the offset
word moves I_OSC at -40 C by about 0.76 % (0.63 C at 0.5 MHz), so the word's ±32 codes span about ±24 % of
the mid-code I_OSC, which is 1.7 sigma of this spread. Part of each error is a slope that the gain word takes
out, so the offset codes spread less than this, but a part 2 sigma off can run out of offset codes (the
extracted run of 9145fac refused one of its five mismatch seeds at offset code -4.8). The subtractor's
PTAT-squared loop and offset_ref's mirror are where area buys the most.
