Bench failures of the first whole CI run
========================================

Four benches failed in the first whole CI run for reasons of the bench, not of the circuit. Each was fixed and
rerun alone with ``signoff sim``.

Supply window too short at ss_cold
   At -40 C on the slow corner the oscillator runs at 0.37 MHz, so eleven rising edges did not fit in 30 us and
   the eight-period measure found nothing. The window is now 45 us, and the shift reads 0.55 C there.

Mismatch taken during start-up
   The mismatch bench read I_PTAT 25 to 30 us after a 1 us supply ramp, while the core was still starting, and
   the spread came out at 30 %. It now takes the DC operating point, which is the running state, and the spread
   over 30 seeds is 1.69 %.

Stability at ff_hot
   The AC run needs a DC operating point, and at ff_hot the self-biased core landed in another state, so the
   loop had no unity-gain crossing. The offset reference was then biased from ideal currents at their typical
   values. With the core's start-up re-armed, its operating point is the running one at every corner, and the
   bench is biased from the core again (see below).

Active-current run time
   The transistor-level active bench, with the synthesised controller's kit cells at 10 MHz, did not finish in
   its 30-minute allowance. The allowance is now 90 minutes, and the bench has not yet given a figure.

Start-up copies in one run
   The planted start-up fault timed out at ff_hot in CI: with the start-up injector on the wrong gate, the
   copy on the 1 us ramp hung at 21 nA, and in one run with the 1 ms copy the solver took more than 30 minutes.
   Each copy alone took 15 s and 3 min. The two copies now ramp in two runs of the same deck, the other
   copy's supply held at 0 V. ``signoff sim`` of the faulted copy at ff_hot then took 10.6 minutes, and the
   healthy bench at tt 1.3 minutes with the same figures as before (346 and 505 nA).

Bench failures of the second whole circuit
------------------------------------------

Transient operating point left unsettled
   In the trim and resolution benches, direct Newton, gmin stepping and often source stepping fail, and
   ngspice then takes its default transient operating point of 10 us. At tt and -10 C that left a read with
   gain bit 6 flipped 1.46 % from its settled eight-period time (15.28 against 15.06 us with a 60 or 100 us
   transient). The trim's dead-time fit then came out at 81 ns, the part was trimmed several degrees off, and
   its check at -40 C had too few edges in its window. The benches that read periods from the operating point
   now fall back to 60 us of transient (``optran``), which agreed with a 100 us transient to 0.01 %. The trim
   at tt then fitted t_d = 7.5 ns and met its row (0.56 C, ``signoff sim`` on the extracted core).

Operating points that did not converge
   With that fallback most front-end runs took a transient operating point, and a run at ff_hot took 60 to
   100 CPU-seconds, which put the whole CI far over 120 minutes. The front end's nodes now get the running
   state at tt and 27 C as nodesets (``benches/include/afe_nodeset.spice``, written by ``scripts/nodesets.py``
   from a run of the resolution deck), and the operating point takes Newton's iteration, then source stepping,
   and only then the transient. A read at ff_hot and -10 C then converged by source stepping in 15 CPU-seconds
   and gave 7.2571 us for eight periods, against 7.2562 us after a 60 us transient, and a read at tt and
   -10 C took 22 CPU-seconds and gave 15.060 us against 15.061 us.

   From those nodesets alone, Newton settled at tt and 100 C on a DC state with the one-shot's reset held
   mid-pulse, so the first edge came 2.4 periods late and the trim bench took the read for one at rest. The
   one-shot's pulse, reset and timer nodes now get 0 V as nodesets too, and the same read then had its first
   edge after one period, with the eight-period time within 0.02 %.

Operating points at ss and ff
   From the tt state, Newton's iteration and source stepping still failed at most temperatures at ss and ff,
   and the 60 us transient that followed cost four to six times the read itself. Newton failed at ff and
   -35 C even from that temperature's own running state, but the operating point then took no transient
   step at all, and from an ff state 35 to 80 C away it converged by Newton or by source stepping. A read at
   ff and -35 C from its own state gave 9.3179 us for eight periods, against 9.3181 us after a 60 us
   transient from the tt state, in 30 instead of 180 CPU-seconds. So the resolution bench is now
   ``scripts/resolution_bench.py``. Its first five temperatures start from an operating point settled at
   -30 C from the tt state, and every later group of five from the operating point of the read before it,
   5 C away. In the trim bench the reads at mid codes start from the tt state and every later read from the
   operating point of the mid read nearest in temperature.

Start-up ramp at ff_hot that did not finish
   In two clean-clone runs the start-up bench at ff_hot ran past its time-out: its 1 ms ramp reached only
   77 us of its 1.1 ms in 45 CPU-minutes, with steps near 1 ns while the supply was below 0.2 V. The
   first 20 us of that ramp alone took 1382 accepted and 448 rejected timepoints and 48,209 Newton
   iterations, 35 a timepoint, and 160 s. A larger itl4, KLU, gear integration and rshunt = 1e12 left it
   near that (25,770 to 37,854 iterations). With the node tolerance vntol at 10 uV in place of 1 uV it took
   1854 iterations and 6 s. While the supply is a few tens of millivolts every node sits within microvolts
   of ground, so Newton's loop kept failing a 1 uV tolerance on nodes that moved by about that much from one
   iteration to the next. The bench now sets vntol = 10 uV for the 1 ms ramp alone. The 1 us ramp keeps
   1 uV: its I_PTAT is still settling 20 us after the ramp, and with 10 uV it read 507.49 nA at tt against
   506.31 nA, a change of 0.23 % in a row whose limit is 1 %. At tt the 1 ms ramp read 505.74 nA with
   either tolerance. At ff_hot the whole bench then ran in 24 CPU-minutes (``signoff sim``; both ramps
   started, 738.1 nA 20 us after the 1 us ramp and 738.9 nA after the 1 ms ramp), and it is back in the
   configuration with the fault startup_open.

   The 1 ms ramp also takes steps of up to 1 us in place of the 100 ns that ``tran 100n`` sets by default.
   Its I_PTAT read 505.74 nA at tt and 738.85 nA at ff_hot with either limit. With a 1 us limit on the 1 us
   ramp as well, the whole bench took 31 s at tt against 149 s and 744 s at ff_hot against 1437 s, but the
   1 us ramp's I_PTAT at ff_hot, still settling 20 us after the ramp, read 735.57 nA against 738.09 nA
   (0.34 %, more than a tenth of that row's margin), so that ramp keeps 100 ns.

Stability biased from the core
   With the start-up re-armed, the stability bench's operating point is the running one at every corner
   (I_PTAT of 506, 363 and 741 nA at tt, ss_cold and ff_hot), so the OTA is biased by the core. The phase
   margin is 75.5, 73.7 and 79.7 deg.

Pair offset under extraction
   The extracted core numbers its devices X0, X1 and so on, so an alter of D2 by name found nothing. The
   pair-offset bench is now ``scripts/pair_offset_bench.py``, which finds every D2 unit by its nets in the
   netlist that it simulates and stops when it finds fewer than the leaf holds.

Start-up copies in separate decks
   The start-up bench held both ramped copies of the front end in one deck and ran the two ramps one after
   the other, with the idle copy's supply at 0 V. In a ``signoff sim`` at ff_hot the two runs took 293 and
   415 s, and matrix loading took three quarters of that, half of it for the idle copy. Selecting the copy
   with ``.if`` on a parameter stopped ngspice with undefined parameters of the kit's models, so the bench is
   now ``scripts/startup_bench.py``, which writes one deck a ramp, each with its own copy, and runs the two
   side by side. Both ramps at ff_hot then finished in about 3.5 minutes of wall time. I_PTAT 20 us after the
   1 us ramp read 736.87 nA against 738.09 nA (0.17 %, within a tenth of the row's 1 % margin), and the 1 ms
   ramp read 738.85 nA as before. With startup_open applied, both rows failed at tt (16.2 and 3 nA).

Pair offset on top of the corner's threshold shift
   The kit's corners move every threshold through the device's delvto (nfet_01v8 by +17.0 mV at ss and
   -17.0 mV at ff for the D2 units' size), and the pair-offset bench set the D2 units' delvto to 0 and to
   ±2.5 mV outright. At ss_cold and ff_hot its three runs therefore held D2 about 17 mV away from D1, far past
   the three-sigma offset that the rows ask for, and the run "without offset" was one of them. That is where
   the 37.4 us (ss_cold) and 22.5 us (ff_hot) of pair_offset_settle came from. The bench now runs without an
   alter first, reads each unit's delvto after that run and adds ±2.5 mV to it. ngspice reads
   ``@$unit[delvto]`` in a foreach loop as something else (4 uV for every unit), so the deck writes
   ``@{$unit}[delvto]``. In ``signoff sim`` of the pair_offset bench on eb5c240's circuit (core schematic with
   its wire loads) the rows read 1.88 % and 18.4 us at ss_cold and 0.16 % and 15.6 us at ff_hot.

Controller resets in the active bench
   The active bench is the one deck with the synthesised controller as kit cells, and in it the controller
   reset itself. With the core's merged extraction at tt, en_a fell at 6.876 us, 1.65 us into the wake-up,
   and rose again 2.5 clock cycles later. The two flops of the reset synchroniser and the state flop that
   drives en_a fell together at that instant, while en stayed at 1.79997 V and the synchroniser's D input was
   tied high, so no input of the controller asked for it. The state machine then ran through IDLE into a
   new wake-up, and at 31.2 us it dropped en_a for good. The bench averaged 0.9 nA of front-end current over
   40 to 60 us and printed 7.08 uA in all, which met the row (CI check run of 038b58f). The same deck with
   Magic's unmerged extraction reset the controller at 32.8 us instead, a wake-up burst of the front end then
   fell into the 40 to 60 us window, and that is the likely source of the 24.0 uA that the run of 9145fac
   read (front end 16.1 uA against 11.33 uA alone). Both decks were 35 us copies of the active bench's run
   folder with en, en_a, the synchroniser and the state saved.

   The reset is an event of the solver, not of the circuit: a flop whose inputs do not change cannot fall.
   A tighter step does not cure it. The same 35 us copy with trtol = 1 took 47 CPU-minutes against 26 and
   reset the controller eight times, first at 8.57 us.
   The kit's cell netlists give no junction areas, so the latches' inner nodes carry only gate capacitance,
   and a step that ngspice cuts at a clock edge can land such a latch on its other state. The bench now
   checks that en_a stays high from 6 us to the end of the window and that the oscillator swings across
   0.8 V in it, and prints no current otherwise, so such a run gives no figure instead of a low one. What is
   not tried yet is a small shunt capacitance on every node (``cshunt``) or junction areas for the kit cells'
   devices, either of which gives the latches' inner nodes a capacitance of their own.

Pair offset on the merged extraction
   The pair-offset bench finds the D2 units by their nets and checks that it finds as many as the leaf holds.
   In the merged extraction the five units are one instance with m = 5, so the bench stopped in the clean-clone
   run of c8fbdbc with "found 1 D2 units". It now counts each instance by its multiplier, and the deck keeps one
   spare slot in its vector of threshold shifts, because ngspice does not index a vector of length one. An
   offset added to the merged instance moves all five units together, which is the offset of the pair. In
   ``signoff sim`` of the mended bench at each corner the rows read 0.98 % and 13.80 us at tt, 1.93 % and
   20.74 us at ss_cold, and 0.18 % and 16.20 us at ff_hot, as the unmerged extraction did in the run of
   c9f695b (0.98 %, 1.93 % and 0.18 %, 13.8, 20.8 and 16.2 us).
