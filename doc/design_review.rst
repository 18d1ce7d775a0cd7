Design review
=============

The plan was reviewed before any circuit was designed, and the review's findings were fixed in the plan.
A second review of the plan added three cases. Each line below gives the failing case, its severity, what the
design does about it and the test or run that covers it. "Not built yet" means the test or run is planned but
does not exist in the project today, and the item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The R·C corners scale the frequency by 0.77 (ss_cold) and 1.30 (ff_hot). With the gain trim ahead of
       the subtraction, the offset trim would have to follow it and cannot, leaving ±4.5 to ±5.4 C.
     - serious
     - The gain trim (7 bits, 0.64 to 1.36 of the mid gain) acts after the subtraction. The offset trim keeps ±20 C of T0.
     - ``tests/test_trim.py`` (scaled by 0.77 and 1.34 trims within 0.7 C, 0.60 is refused). The trim bench
       (``trim_error``) at every corner. With a fixed gain leg of 170 units the word reached only 1.263 of
       the mid gain, and the part at ss_cold needed 1.285. The fixed leg is now 116 units (0.64 to 1.36 of mid).
   * - 2
     - res_high_po bends the subtracted current as (T − T0)/R(T): δ of about 6 % and 2.8 C of bow. No kit
       resistor pair cancels it.
     - serious
     - A PTAT² current I_CC = I_PTAT²/I_X, about 0.36 I_PTAT at 27 C, is added at the subtraction node.
     - ``tests/test_delta.py`` known answers. The sweep bench (``nonlinearity``) at every corner, which also
       prints δ of the core's I_PTAT alone. The note ``doc/notes/curvature.rst``.
   * - 3
     - A model with slope and offset only cannot agree with transistors that bow from curvature and dead time.
     - serious
     - The model takes I_OSC at mid codes as a quartic fitted to a sweep, the trim words from sweeps and leg
       reads at both trim temperatures, C·V_TH and t_d from the oscillator alone, and the wake-up time.
     - ``model_agreement`` at every corner, met at tt and ss_cold and missed at ff_hot (in
       ``signoff/pending``, three fits in ``doc/notes/model.rst``).
   * - 4
     - With en high while vdd ramps, the state register comes up at random and can land in DONE.
     - serious
     - en must be low while vdd ramps. It resets the controller asynchronously and is released through two
       flops.
     - The reset test in Icarus (``logic_reset``). The conversion benches ramp vdd with en low.
   * - 5
     - A dead core or a stuck comparator gives count 0, which reads -122 C, a cold die.
     - moderate
     - Fewer than two oscillator periods in the last 128 wake-up cycles make the count read 16383 (hot).
     - The controller testbench (``logic_bench``): oscillator stuck low, stuck high, starting late.
   * - 6
     - A pfet_01v8 input pair at ss and -40 C leaves the OTA and comparator tails 10 to 50 mV of headroom at
       1.6 V, so the OTA offset moves with supply.
     - moderate
     - pfet_01v8_lvt input pairs with the well at the source. Tails keep 150 mV beyond V_DSsat.
     - The supply bench prints the OTA offset at both supplies (``supply_shift``).
   * - 7
     - Only the core had a power-down switch. The oscillator's kit cells leak 47 to 88 nA at ff and 125 C.
     - serious
     - Kit cells in relax_osc sit behind a long-L pfet_01v8_hvt header with their outputs clamped low.
     - The powerdown bench at ff_hot with one supply per block (``powerdown_current``).
   * - 8
     - At ff_hot 2 ns of dead-time change is a 1 C shift. Kit-cell delays change 25 to 30 % with supply.
     - moderate
     - t_d under 10 ns and its supply change under 1 ns. The one-shot is a current-starved delay.
     - The supply bench prints t_d at 1.6 and 1.95 V (``supply_shift``).
   * - 9
     - The error budget left out tc2 and understated dead time, lattice and quantisation: 2.5 C in all.
     - serious
     - With the PTAT² correction and t_d under 10 ns the budget is ±1.7 C.
     - ``trim_error`` at every corner. ``model_error`` at every corner, over -40 to 125 C in 5 C steps.
   * - 10
     - The plan's CPU estimate came to 245 CPU-min, over the 30-minute aim on 8 cores.
     - serious
     - A budget of 150 CPU-min. The fast conversion is timed first.
     - The time per bench of the last whole CI run, in the README's results. The CI runs over its budget,
       which stands in ``signoff/pending``.
   * - 11
     - 1.5 % of I_PTAT spread needs very large gates, whose capacitance threatens the 10 us wake-up.
     - moderate
     - The pair runs at u ≈ 1 to 1.5, so its mismatch enters as σ(ΔV_T)/ΔV. The start-up cell boosts the core
       during wake-up.
     - The mismatch bench (``untrimmed_spread``) and the wakeup bench at ss_cold, on the same sizing. The
       wake-up still misses at ss_cold (17.1 us, ``doc/notes/core_wakeup.rst``). Again after extraction: not
       built yet.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - What the design does
     - Test or run
   * - 1
     - Trim codes chosen from mid-code readings with nominal leg weights carry the legs' mismatch into the
       error, up to 1.8 C at three sigma at 125 C.
     - ``scripts/trim.py`` takes the counts read with each trim bit flipped at the first trim temperature and
       uses the measured leg weights.
     - ``tests/test_trim.py::test_measured_legs_take_out_leg_mismatch``. The trim bench reads the legs
       (``--legs``), and the own row ``trim_error_mismatch`` repeats the whole trim at tt with five fixed
       mismatch seeds.
   * - 2
     - An edge-fired capacitor reset has a dead state: a capacitor charged above vth by leakage during a long
       power-down gives no edge at the next enable, and the count reads 16383.
     - The reset is a latch that the comparator sets and holds while its output is high, and a timer clears it
       only after the comparator has fallen, so the reset is the comparator's output or the one-shot. The
       capacitor is clamped to 0 V while en_a is low.
     - The own row ``charged_enable_edges`` (``benches/charged_enable.sp``): relax_osc enabled from a
       capacitor at vdd, with vth at 0 V for 2 us after en_a and rising to 0.5 V by 4 us, must give at least
       five oscillator edges between 5 and 25 us. ``signoff sim`` gave 10, 9 and 11 edges at tt, ss_cold and
       ff_hot on the schematic.
   * - 3
     - With a pair offset that opposes ΔV, the core has a second, high-current state past the peak of the
       reference, which a start-up cell that senses only the all-off state does not see.
     - The start-up cell places the large gates near their final levels from replicas of a bounded start-up
       current and lets go once a copy of I_REF passes a fraction of that current. The difference branch
       sinks 0.8 I_D1, so its current stays positive under any pair offset, and a weak stack into the R_b branch
       clears the high-current state while the start-up is on.
     - The own rows ``pair_offset_shift`` and ``pair_offset_settle`` (``benches/pair_offset.sp``): wake-up
       with D2's threshold moved by ±2.5 mV, three sigma of the pair. ``signoff sim`` gave a shift of 1.17,
       2.29 and 0.30 % and a worst settling of 10.5, 13.5 and 8.5 us at tt, ss_cold and ff_hot. The 1 ms ramp
       with that offset passed in six block runs of the core and is not in the configuration
       (``signoff/pending``).

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed from its netlists, benches, pending list and a clean-clone CI run, and the
revised plan was reviewed again. Findings R come from the circuit, findings P from the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The start-up is armed only by power-down, so from an operating point with en_a high the core can rest
       at zero current, and a supply dip would leave it dead until the next enable.
     - serious
     - A rest current re-arms the start-up whenever the peaking output carries no current while en_a is high
       (``doc/notes/thermo_core.rst``).
     - ``core_start`` in ``signoff/thermo_core.toml``, on the extracted core at every corner: an enable from
       power-down and a start from the zero-current state forced by .ic.
   * - R2
     - The trim and resolution benches repeated a run that landed at rest as a wake-up, which hid R1, and
       the stability bench biased the OTA from ideal sources for the same reason.
     - serious
     - The fallbacks are gone. A resolution run whose first edge comes late reads zero and fails every row
       of its bench, a trim read that lands at rest fails the trim bench, and the stability bench is biased
       by the core at each corner.
     - Every bench from its own operating point in the clean-clone CI run.
   * - R3
     - After trim the ff_hot part read 4.27 C high at 125 C, because the trim model took every leg as a
       fixed frequency step read at -10 C, and I_OSC turns up above 100 C.
     - serious
     - The legs are read at both trim temperatures and the trim is solved on periods, and the upturn is
       traced to its branch (``doc/trim.rst``, ``doc/notes/curvature.rst``).
     - ``trim_error`` at every corner, ``trim_error_mismatch``, and the ``tests/test_trim.py`` case with offset
       legs that follow 1/R(T).
   * - R4
     - The first whole CI took 92 to 97 of its 120 minutes and about 370 CPU-minutes before the drawn core.
     - serious
     - KLU in the transient decks, a breakpoint-free clock in the active bench, and operating points that go
       straight to source stepping (``doc/notes/conversion_runtime.rst``). A breakpoint-free clock in the
       conversions sent time backwards in d_cosim's Icarus shim, and reltol = 2e-3 moved their counts by
       more than a tenth of the margin, so neither is used there. Every front-end read starts Newton from an
       operating point of its own corner and a nearby temperature, so none takes the 60 us transient
       (``doc/notes/bench_fixes.rst``). The controller's clock is a digital node made by XSPICE's
       ``d_osc``, so its edges no longer cut the analog step, which took the fast conversions 2 to 6 times
       less CPU and brought the fine conversion back into CI. The start-up bench's 1 ms ramp at ff_hot, which
       crawled, runs with a 10 uV node tolerance and is back in CI too. Forty runs start at once. The CI
       stays over its CPU budget, which stands in ``signoff/pending``.
     - The recorded clean-clone CI run, in the README.
   * - P1
     - The period is C·V_TH / I + t_d, so frequency steps do not add, and summed leg steps miss by 0.2 to
       0.7 C wherever the legs are read.
     - serious
     - ``scripts/trim.py`` works on periods, with I_OSC linear in the legs and t_d fitted from the
       binary-weighted legs, and takes one correction count at 100 C.
     - The ``tests/test_trim.py`` case with 13 ns of dead time at 1.75 MHz. ``trim_error`` at ff_hot.
   * - P2
     - Once every bench simulates the extracted core, devices are renamed, so an alter of D2 by name finds
       nothing and a fault that patches only the leaf is no longer caught.
     - serious
     - The pair-offset bench finds every D2 unit by its nets in the netlist that it simulates and stops when
       it finds fewer than the leaf holds, because the extraction numbers the devices and keeps no names.
       startup_open patches the layout script as well as the leaf.
     - ``tests/test_pair_offset.py``. ``signoff sim`` of the pair-offset bench on the extracted core at tt
       (shift 0.95 %, settling 14.0 us), and in the clean-clone run of 9145fac with the extracted core in the
       whole circuit (shift 0.98 %, settling 13.8 us at tt). The landed whole-circuit configuration runs the
       core's schematic with the wire loads of its layout (``signoff/pending``), so there the units are found
       by name.
   * - P3
     - KLU alone brings the CI to about 260 CPU-minutes, and the drawn core, the model and the flow add to a
       97-minute run.
     - serious
     - As R4. The whole-circuit benches simulate the core's schematic with the wire loads of its layout
       lumped to vss, and only the core's own configuration simulates its extraction.
     - The recorded clean-clone CI runs: 3111 s and 342 CPU-minutes on the loaded schematic (98d0fa2), 4335 s
       and 521 CPU-minutes with the extracted core (9145fac, not landed).
   * - P4
     - The gain word spans 0.644 to 1.35 of its mid code, and a part three sigma low needs 1.40.
     - moderate
     - The word is centred on the need, 0.75 to 1.40 of the typical part's gain.
     - ``tests/test_trim.py`` cases scaled by 0.75 and 1.40.
   * - P5
     - A core that stops during COUNT gives a short count with done high, which reads cold.
     - moderate
     - A watchdog in COUNT makes the count read 16383 after a gap of more than 64 clock cycles.
     - The logic bench's cases with an oscillator that stops mid-window, stops for 15 us and restarts,
       never starts in COUNT, and periods of 6.4 us (counted) and 6.5 us (16383). A core that stops in the
       window's last 64 cycles is not seen and reads short by up to 10 counts at 1.5 MHz.
   * - P6
     - Trim codes read with a misordered word go unnoticed, because a trim from measured legs takes any leg
       order in its stride.
     - moderate
     - ``scripts/trim.py`` refuses a word in which a leg, as read, steps no more than the leg two bits below.
     - The planted fault trim_bits_reversed, caught by ``model_error``. ``tests/test_trim.py`` cases with a
       reversed offset word and a gain leg at a quarter of its weight.
   * - P7
     - The window's length is set by one compare, and a window one cycle short reads 0.024 % low in the fast
       range, less than a count at the cold end.
     - moderate
     - The controller testbench checks the cycles from en to done and every count against the periods that it
       sees in the window.
     - The planted fault window_off_by_one, caught by ``logic_bench``.

Review of the whole specification built, and of the core's re-size
-------------------------------------------------------------------

The landed work was read from its leaf netlists, layout note, pending list, datasheet plots and a clean-clone
CI run, with block runs of the core alone (schematic and extraction), of the front end alone on both views,
and of the mismatch bench with two more seed sets. The plan's wake-up section was then rewritten, and the
rewrite was read again against the specification. Findings R come from the circuit, findings P from the plan.
The re-size that these findings call for is not in the landed circuit yet, so most of them stand in
``signoff/pending`` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R5
     - Wake-up at ss_cold is 28.1 us against 10 us: nothing for 8 us after en_a, a burst of I_OSC to 20 times
       final and a ringing settle. The I_REF mirror is lvt PMOS at g_m/I_D of 16 to 20 V⁻¹, so its gates are
       large for the spread and slow.
     - serious
     - The I_REF family toward strong inversion, a start-up that acts within 1 us with a bounded injection,
       τ ≤ 0.6 us at every first-order node at ss_cold. Not in the landed core.
     - wakeup at ss_cold on the extracted core (pending). Block runs of a re-sized core on its schematic are
       in ``doc/notes/core_wakeup.rst``.
   * - R6
     - The untrimmed spread has no margin: 1.42, 1.95 and 1.38 % on the schematic and 2.29, 1.89 and 1.73 % on
       the extraction over seeds 1, 101 and 202, against 2 %.
     - serious
     - A mismatch budget by device, and area where it dominates.
     - ``make mismatch-budget`` and ``doc/notes/mismatch_budget.rst``: 1.72 % by the budget against 1.60 %
       pooled over the 90 samples on the schematic. untrimmed_spread on the extracted core: 2.29 % in the
       clean-clone run of c9f695b (pending).
   * - R7
     - The start-up lifts its sense node through a 32 fF capacitor against about 30 fF of wiring on the drawn
       core.
     - serious
     - A DC start-up, a copy of I_REF against a small reference. Not in the landed core.
     - core_start on the extraction at every corner (``signoff/thermo_core.toml``). The block run with 100 fF
       on the sense node is for the DC start-up and has not been made on the landed core.
   * - R8
     - The gain word puts ff_hot at code 3, and gain bits 0 and 1 step 0.0190 of the mid current on top of the
       mid code and 0.0176 on top of code 0, so the model reads 10 counts high at 125 C for that part.
     - moderate
     - The word re-centred on a fixed leg of 113 units. The steps add up within 0.7 % at DC on top of codes
       0, 64 and 127, and the difference came from reads at the default tolerance
       (``doc/notes/trim_subtractor.rst``).
     - Trim codes 57, 103 and 14 at tt, ss_cold and ff_hot and model_agreement 0.40 C at ff_hot in the
       clean-clone run of c8fbdbc. model_agreement at tt (0.60 C) and ss_cold (0.50 C) is pending.
   * - R9
     - The whole circuit ran the core's schematic with its wiring lumped to vss, so no whole-circuit row was
       judged on the extraction, and the active bench gave 24.0 uA on the extraction against 11.33 uA of the
       front end alone.
     - moderate
     - thermo_core's layout key in the whole-circuit configuration, and the lumped wire loads, their script
       and its test removed.
     - Every whole-circuit row on the extracted core in the clean-clone run. The rise came from the
       synthesised controller resetting itself in the active bench, an event of the solver, and the bench
       now prints no current for a run without a whole conversion in its window (``doc/notes/bench_fixes.rst``,
       active_current pending).
   * - P6
     - Sized to g_m/I_D of 7 at their unit currents, the D1, D2 and loop-output mirrors would need L of 30 to
       130 um and get slower.
     - serious
     - Strong inversion only for the I_REF family.
     - The time-constant table of the re-size (block runs, ``doc/notes/core_wakeup.rst``).
   * - P7
     - A budget of 0.3 % at 5 us leaves 1.8 % after four time constants of 1 us, and peak_b (τ ≈ 1.6 us) was
       left out.
     - serious
     - τ ≤ 0.6 us at every first-order node at ss_cold, peak_b included, the subtractor and offset_ref within
       2 us of the core.
     - The time-constant table, wakeup at ss_cold.
   * - P8
     - Moving a matched group's thresholds together cancels, so a budget by group reads near zero.
     - serious
     - Each device or unit moved alone, σ² = Σ S_i² σ_i².
     - ``scripts/mismatch_budget.py`` and its tests, ``doc/notes/mismatch_budget.rst``.
   * - P9
     - Even a core that costs nothing removes at most half of the front-end reads' 190 CPU-minutes.
     - serious
     - CI time sought in the read chains: the core's parallel units merged in its extraction, and runs of
       identical decks shared between benches.
     - The clean-clone run's CPU per bench in the README (541 CPU-minutes for c8fbdbc); cpu_budget stays
       pending with its figure.
   * - P10
     - pfet_01v8 needs about 1.06 V of V_SG at ss_cold, which leaves no room below a core mirror at 1.6 V.
     - moderate
     - The core's mirrors stay lvt.
     - The headroom printout at ss_cold of the re-size (block runs).

A bench fault was found on the way. The pair-offset bench set every D2 unit's delvto outright, which erased the
kit's own corner shift of the threshold (+17.0 mV at ss, -17.0 mV at ff for that size), so at ss_cold and
ff_hot it held the pair about 17 mV apart in every run. That made the 37.4 us and 22.5 us of
pair_offset_settle. The bench now adds its offset to each unit's own value (``doc/notes/bench_fixes.rst``).

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - trim_error at ff_hot was given for one code pair, the spread row without its current, 11.33 uA as the
       active current, and the offset step of another condition.
     - moderate
     - Corrected where each stands.
     - No new run.
