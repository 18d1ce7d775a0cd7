Slow whole-circuit conversion run
=================================

The first fast-range conversion deck, run with stand-in analog blocks, took 5.5 minutes for 460 us. Two
causes were found. The ``tran 2n`` step capped the internal step at 2 ns, so the run took at least 230,000
points. The fourteen count pins also each had a kit buffer and a kit load, about 150 BSIM4 devices that were
evaluated at every point, for pins that change only while counting.

The deck now uses ``tran 20n`` and lets the step follow the edges, which took the whole run from 332 s to
256 s. The count and done pins come straight from the bridges, which stand for the synthesised controller's
own output drivers. The kit cells stay where they matter to the analog part, on the controller's inputs and on
en_a. A 100 us stretch then took 16 s instead of 52 s.

CI time of the benches
----------------------

The whole CI run took 351 to 370 CPU-minutes against a budget of 150. Most of it went to the two
whole-circuit conversions, the resolution bench, the trim and the active-current bench. The cost came from
three places: the clock's edges, Newton iterations that a figure does not need, and operating points that
ngspice found only with its last method.

The times below are the user time of one single-threaded ngspice run at tt (``/usr/bin/time``). The other
benches of the project were running on the same machine, so the times scatter by 10 to 20 %. Timepoint and
iteration counts are from ``rusage all`` and do not scatter.

Clock and solver of the whole-circuit decks
   We ran the first 60 us of the fast conversion (vdd ramp, enable at 20 us, wake-up and the first periods of
   the window) as a copy of ``conversion_bench.spice`` that reads the eight-period time T8 from 45 us on.

   ==============================  ========  ========  ==========  =======  ========  ========
   Deck                            Accepted  Rejected  Iterations  CPU (s)  T8 (us)   Reversed
   ==============================  ========  ========  ==========  =======  ========  ========
   pulse clock, default solver     25,785                          322      9.870799  0
   pulse clock, KLU                25,838    5,733     170,339     276      9.871604  0
   squared sine, KLU               12,735    6,833     145,563     241      9.870719  12
   as above, itl4 = 40             12,735    6,833     145,563     291      9.870719  12
   as above, 5 ns step limit       20,279    5,607     147,140     217      9.871357  0
   squared sine, KLU, reltol 2e-3  6,543                           108      9.873415  0
   ==============================  ========  ========  ==========  =======  ========  ========

   A clock made as ``V = vdd/2 · (1 + tanh(20 · sin(2π · 10 MHz · (t − 26 ns))))`` behind the same
   1 kOhm has edges of 1.7 ns from 10 to 90 % (the pulse has 1.6 ns) and sets no breakpoints, which
   halves the timepoints. With d_cosim in the circuit it can't be used. After an edge, ngspice rejects
   steps that the Icarus shim has already been advanced past, and the shim reports each as "time
   reversal" (the last column). The full fast conversion at tt with that clock and KLU printed done_us
   435.432, count 332 and count_error 0.006, but with 344 such errors, so ``signoff`` voided the run. The
   conversion decks keep the pulse clock and take KLU alone, which gave no reversal. The active-current
   deck has no d_cosim and takes the squared sine.

   A larger itl4 changed nothing, so the rejected points are truncation-error rejections and not failed
   Newton loops. A 5 ns step limit gave no gain.

   reltol = 2e-3 cut the run by a further 1.7 to 2.2 times, but it is not used. Over 110 us, with T8 read
   from 45, 60, 75 and 90 us, the squared-sine deck with reltol = 2e-3 gave 9.8734, 9.8746, 9.8705 and
   9.8751 us, and the same deck at the default 1e-3 gave 9.8707, 9.8713, 9.8709 and 9.8717 us. That scatter
   of 0.03 % is 0.1 counts of a fast conversion at tt, 0.27 counts at ff_hot and 0.4 counts of a fine
   conversion, against a tenth of the margin of 0.13, 0.11 and 0.11 counts.

Active-current bench
   The squared-sine clock and KLU went into ``active.sp``, which keeps gear integration for the ammeters.
   The whole 60 us run at tt took 1291 s and read 11.57 uA (front end 4.94, controller 6.63 uA). With
   reltol = 2e-3 as well it took 1081 s and read 11.46 uA, but the split moved to 5.65 and 5.81 uA, so
   the bench keeps the default tolerance.

Operating points of the temperature loops
   The resolution and sweep benches start a transient from the operating point at each of 34 temperatures.
   At every temperature, ngspice's direct Newton loop and both gmin ladders failed and source stepping found
   the point, or failing that the transient operating point. In the sweep those failed attempts took three
   quarters of each temperature's iterations (5108 against 1454 at 125 C), and in the resolution bench about
   a fifth (17,074 against 13,378). Both decks now set ``noopiter gminsteps=0``, which goes straight to
   source stepping. The result is the same operating point, which we checked in two ways:

   - The resolution deck cut to six temperatures (-40, -35, 40, 45, 120 and 125 C) gave the same eight-period
     times to ten digits with and without the options.
   - A deck that only solves the operating point at all 34 temperatures, with the default options, saw gmin
     stepping fail at every one of them, for the sweep's circuit and for the front end, at ss_cold with
     1.6 V and at ff_hot with 1.95 V. Source stepping found 28 to 33 of the 34 points and the transient
     operating point the rest, which is the same path that the new options take.

   The sweep deck also uses KLU now. Its ``itl1=400`` was left from a DC form of the bench, and the sweep
   at tt converged at every temperature without it, with I_OSC unchanged to 1e-5 and delta_pct 1.0480 %
   against 1.0481 %. The whole sweep took 64 s instead of 202 s.

Options that were not taken
   KLU in the start-up bench saved 5 % (174 against 183 s at tt) and moved I_PTAT of the 1 us ramp copy,
   which has not settled 20 us after the ramp, from 509.9 to 501.2 nA. The bench keeps its own solver.
   In the resolution bench reltol = 2e-3 took 17 % fewer iterations but moved single eight-period times by
   up to 0.11 %, which is a count in a 5 C step against a tenth of the monotonic margin of one count. A
   50 ns step limit there read the eight-period time at 125 C as 4.27 us in place of 5.93 us.

Full runs at tt
   ``signoff sim`` of the changed benches at tt, one run at a time, on the shared machine:

   ==========  ========  ===========================================================
   Bench       CPU       Figures
   ==========  ========  ===========================================================
   sweep       68 s      delta_pct 1.0481 %, iosc 0.2255 to 0.6960 uA
   resolution  11.9 min  min_rise_counts 10.21, res_fast 0.490 C, res_fine 0.122 C,
                         late_starts 0 (nominal supply only)
   active      21.5 min  idd 11.57 uA (the deck run directly with ngspice)
   conversion  34.8 min  done_us 435.428, count 332, count_error 0.053, no time reversal
   ==========  ========  ===========================================================

   The resolution run at tt and 1.6 V gave no figures. From -20 C on, source stepping failed and the
   transient operating point left the oscillator without an edge in the window, so the measures failed
   and ngspice stopped with errors. The default options take the same path there (gmin stepping and
   source stepping both failed at -20, -15 and -10 C), so it is not caused by the options above.

   The fine conversion was not run through with the final deck. From the 60 us copies, KLU alone takes
   the conversion decks to about 0.86 of their former time, so the fine conversion stays near 70 minutes.

Runs of the drawn core's revision
   The split units, the rest stack and the resistor segments took the core to 155 MOSFETs and 33 resistors,
   and the front end to 388 devices and 1974 circuit equations. Device evaluation is three quarters of the
   time. In a 60 us copy of the fine conversion at tt ngspice took 25,624 accepted and 5622 rejected
   timepoints, 5.3 Newton iterations each and 1.2 ms an iteration, 195 CPU-seconds in all, so the fine
   conversion is about 90 CPU-minutes or more. What was tried on that copy or on a 20 us front-end read at ff_hot
   and 125 C:

   - The breakpoint-free clock halved the accepted timepoints but tripled the rejected ones, and saved 8 %.
     ngspice then printed 15 time reversals in d_cosim's Icarus shim, one at each oscillator edge, so the
     conversions keep the pulse clock.
   - The count pins off their bridges changed nothing (166,701 against 166,632 iterations), so the count's
     edges cost nothing.
   - reltol = 2e-3 took 20 % fewer iterations on the front-end read. A whole trim at tt with it read
     2.64 C after trim against 0.56 C, because single reads scattered by up to 0.4 % (a flipped gain bit 0
     read 0.9 % where it adds 0.5 %), and the resolution run at tt and 1.6 V read a step of -3.4 counts. It
     is not used.
   - reltol = 5e-3 moved the eight-period time by 6.5 %. trtol = 2 took 21 % fewer iterations and moved it
     by 0.03 %, which the trim's reads cannot carry either. Gear integration took 13 % more iterations, and
     bypass and a larger abstol changed nothing.

   What did pay was the operating point (``doc/notes/bench_fixes.rst``): each front-end read now starts
   Newton from a state of its own corner and nearby temperature, so no read takes the 60 us transient. A
   resolution run took 13.5 CPU-minutes at tt (822 s, ``signoff sim`` of 8559dd1's bench), and 17 to 20 at
   ss_cold and ff_hot in an earlier form of it with three groups, each settled from the tt state. A trim at
   ff_hot took 20.5 CPU-minutes (1228 s for the 32 reads) with 8559dd1's bench.
   The fast conversion at tt took 56 CPU-minutes in a clean-clone run of 6268206, so the fine conversion needs
   about 200, and it ran outside CI until the clock became events (below).

The clock as events
   The pulse clock behind the controller's kit buffer set four breakpoints a period, and after each edge
   ngspice cut the step and grew it again over the whole front end: about 35 of the 44 timepoints of a
   100 ns period. The controller's clock input is now a digital node. The bench makes the 10 MHz clock with
   XSPICE's ``d_osc`` (first rising edge at 26 ns), and the controller in Icarus takes it as events, so a
   clock edge costs the analog part one forced timepoint and no cut of the step. The 10 MHz clock comes from
   the chip's digital domain and feeds only flops, which are simulated in Icarus with no supply current, so
   its kit buffer drew current only from the bench's ideal supply; the oscillator's input cell, which loads
   the ramp comparator's output, stays. The active-current bench keeps its analog clock, since the
   controller's switching current is its figure.

   ==========================  ===============  ===============  ====================================
   Run (``signoff sim``)       pulse, CPU       events, CPU      figures with events
   ==========================  ===============  ===============  ====================================
   60 us copy, tt              254 s            100 s            T8 7.706577 and 7.707224 us
   fast conversion, tt         56 min (in CI)   16.7 min         done 435.427 us, count 425, error 0.31
   fast conversion, ff_hot     72 min (in CI)   37.0 min         done 435.427 us, count 930, error 0.18
   ==========================  ===============  ===============  ====================================

   The two 60 us copies ran side by side on an idle machine; the clean-clone figures of the pulse clock ran
   among forty others and are slower for that. The copy's event clock rose half a period later than the
   pulse (the bench's clock now rises at 26 ns, as the pulse did), and its eight-period time differs by
   0.008 %. No time reversal was printed in any of the runs.

The extracted core in every front-end run
   With the drawn core in the whole circuit, a front-end read took about one and a half times its time on
   the schematic. Magic writes each unit of a split device as an instance of its own, and units with their
   junctions drawn differently by name, so the extraction held 223 transistors where the schematic has 155
   and its units a few more nets. Units that share all four nets, model, size and junction geometry carry
   exactly the same current, so ``scripts/merge_parallel.py`` writes each such group as one instance with
   ``m`` and ``mult`` equal to its count, and the whole-circuit configuration takes that netlist as the
   core's extraction (``extracted`` of its cell). ``mult`` is what the kit's transistors divide their
   mismatch draw by, so one merged instance gets the spread of the sum of its independent units. The wiring
   capacitance stays as Magic wrote it. The extraction written by ``signoff extract`` has 223 transistors in
   169 instances with the resistors, the merged one 131 transistors and 38 resistors.

   The trim bench's read at the mid codes, tt and -10 C (23.48 us, one thread, ``rusage all``, netlists of
   e74306a, the machine otherwise idle):

   ==================================  =========  ========  ========  ==========  =======  =========
   Core                                Equations  Accepted  Rejected  Iterations  CPU (s)  T8 (us)
   ==================================  =========  ========  ========  ==========  =======  =========
   extraction as Magic writes it       2316       3911      488       20566       44.7     10.0424
   extraction, parallel units merged   1846       3860      468       20248       28.9     10.0431
   as above, without its wiring        1846       3837                20065       24.6     10.0437
   schematic                           1974       3931                21091       28.7     10.1427
   ==================================  =========  ========  ========  ==========  =======  =========

   The merged netlist is the same circuit, and the 0.007 % between the first two eight-period times is the
   solver's path through different timepoints, 0.01 C at that read. The powerdown bench at tt read
   4.7227 pA of core current on the one and 4.7226 pA on the other. The trim bench at tt (``signoff sim``
   of 038b58f, once with the merged netlist and once with Magic's as it is) trimmed both to gain code 43
   and offset code 38 and read error_max_degc = 0.555 on both. Their mid reads differ by 0.018 % at -10 C
   and 0.023 % at 100 C, and the fitted dead time by 0.5 ns (5.08 against 4.54 ns), which moved the
   predicted error from 0.222 to 0.183 C.

Runs shared between benches
   The trim and model benches trim the same part at each corner from the same 32 reads, the planted fault
   trim_bits_reversed runs the model bench again at every corner with the same transistor reads, and
   ``signoff`` asks the resolution bench for two supplies whose decks are the same (ss_cold against
   ss_cold at 1.6 V, ff_hot against ff_hot at 1.95 V). The command benches run ngspice through
   ``scripts/ngspice_run.py``, which keys each run by the text that ngspice reads: the deck with its comment
   lines dropped, each include replaced by the key of the file it names. Inside one ``make test`` the
   Makefile points ``FOSSE_SHARED_RUNS`` at an empty folder, and a run whose key was simulated already by
   another bench copies that run's log and output files in place of simulating, under a lock per key, and
   says so in its folder's ``shared_runs.txt`` and in the bench's line ``runs copied from another bench's
   identical run``. Nothing is kept from one ``make test`` to the next, and a run outside ``make test``
   simulates every deck. Since a shared run is the same deck on the same simulator, every figure is the
   one that the bench's own run gives.
