Design failures of thermo_core
==============================

Each was met in block runs of the core, loaded as in the whole circuit, at the corner named.

No way out of the zero state for the cascode bias
   The cascode bias sink mirrored I_REF, so it too had a zero state. The start-up cell now pulls the cascode
   bias down during its boost, and the sink mirrors the bias branch instead.

Injection through the reference mirror gate
   Injecting about 0.6 uA through the reference mirror's gate set u to about 7, the loop output went to zero and
   the injector stayed on. The injector now charges the peaking output gates, with only a weak stack into the
   R_b branch.

Oscillating translinear tail loops
   The feedback loops that hold the translinear tails oscillated. A 0.5 pF MIM capacitor from each tail gate to
   its drain compensates them.

Slow and mismatched output mirror
   A ×15 mirror from the 30 nA loop output had a time constant of about 11 us and about 1 % mismatch a device.

High-current lock on a 1 ms ramp
   With the pair's difference current near zero, the loop's division made I_PTAT surge and a 1 ms ramp at tt
   locked with I_REF near 1 nA. The difference branch now sinks 0.8 I_D1, so I_D2 minus the sink stays positive
   under any pair offset, and a weak stack into the R_b branch clears the state while the sense sees no I_REF.

Long pfet stacks without a model at ss
   pfet W = 0.42, L = 20 fails the model's check at ss (negative Pclm). Long stacks use W = 1.

Half-on start-up latch
   The sense latch sat at mid-rail with about 0.7 uA of shoot-through and the injector half on. The sense
   pull-down is now sized well above the pull-ups.

Peaking reference pushed past its peak
   Pulling the loop output mirror's gate down during the boost drove the reference past its peak, where the
   core locked. That pull-down was removed.

Slow cascode bias
   The cascode bias took about 50 us to fall from vdd (2 pF on a 40 nA diode). The start-up boost now pulls it
   down.

Sense node lost at ff_hot on a slow ramp
   On a 1 ms ramp at ff_hot, 0.24 nA of leakage beat 0.1 nA of capacitive coupling on the sense node. The
   pull-down is stacked and the coupling capacitor is 288 fF, which slowed wake-up at ss_cold.

Slow start-up replicas
   The first replica of the reference mirror input had the mirror's own L = 10 and took 5 us to charge from
   a 0.1 uA start-up current. The replicas are now L = 2. The pfet replica matches the L = 10 mirror within
   10 mV, while an nfet at L = 2 reads about 30 mV high, which the peaking follower's width absorbs.

Shrinking the loop mirrors
   Shorter adder, subtractor and translinear devices charged faster but moved I_PTAT by 0.3 to 3 %, so the
   loop path keeps its sizes, and the adder and subtractor mirror gates and the loop output get followers
   instead.

Cascode bias lifted by the switched supply
   With the cascode bias clamped to vss in power-down, the rising switched supply still coupled it up to
   about 1.5 V through the cascode gates, and a small start-up sink took 6 us to bring it down. The sink is now
   the full start-up current.

Start-up latched on
   With the sense threshold close to the copy of the final I_REF, the core settled at twice its current with
   the followers on. The threshold is now well below that copy, and the sense pull-down is twice as wide.

Rest state with en_a high
   The start-up was armed only by the sense node's preset in power-down, and its threshold is switched off
   once started. From a DC operating point with en_a already high, the core could therefore rest at zero
   current with the start-up released. It stayed there for 110 us in a trim-bench run at tt and -10 C, and
   the core_start bench, forced into that state by .ic, rested at 17 pA at tt and 7 pA at ss_cold for
   100 us. At ff_hot leakage started it after 86 us. The benches had repeated such a run as a wake-up.

   A rest current now re-arms the start-up. A stack of six pfets (W = 1, L = 20, gates at vss) sets 80 to
   250 nA over corners into an nfet diode, and a copy of about 1/24 (3.0, 7.3 and 11.2 nA at ss_cold, tt and
   ff_hot) pulls the node idle down. A fifth of an I_REF mirror unit (14.5, 19.4 and 29.6 nA) pulls idle up
   while the core runs, so idle sits within 30 mV of the rail and the arming switch is off. With no current in the peaking output, idle falls and a small pfet pulls the sense node
   high, which starts the core as an enable does. The core_start bench now starts from the zero-current state
   in 11.5, 16.0 and 8.2 us (tt, ss_cold, ff_hot, schematic) and settles at the same I_PTAT as after an
   enable, and the enable runs are unchanged to within 1 us. The stack adds 0.08 to 0.25 uA to the supply
   current. The currents are from operating points of the core alone at each corner.

Resistor segments for the drawn core
   Magic's res_high_po cells come only in fixed widths, so R_b and R_p moved from w = 0.7 to 0.69 and into
   equal segments, 13 for R_b and 20 for R_p, as they are drawn. At the first segment length (40.46 um, the
   old R_b in 13 pieces) the 0.69 width and the twelve extra heads left R_b 4 % high, I_OSC at ss_cold fell
   10 % and the wake-up at ss_cold grew from 17.1 to 20.0 us. The segment is now 38.85 um, which gives the old
   R_b at 27 C with its heads. R_p is then 0.47 % above 1.5312 R_b, a ratio that holds over temperature, and
   the heads, which have no temperature coefficient, are 2.2 % of each resistor.

Peaking output junction at 125 C
   The local slope of I_OSC rose to about 11 % above its average from 120 to 125 C at ff_hot. Runs of the
   sweep circuit with chosen junction areas set to zero traced it to the drain junction of the peaking output
   node mp2_d (the five Mp2 units and the source of their cascode MpC0), whose leakage at 125 C is drawn
   through the cascode from the I_REF mirror and so reaches iptat 2.5 times (``doc/notes/curvature.rst``).
   Mp1, Mp2 and MpC0 are now drawn as two fingers on a shared drain, with mp2_d on the inner contacts of
   MpC0, which halves the junction area of mp2_d. In ``signoff sim`` of the sweep bench at ff_hot, δ of I_OSC
   went from 1.77 % to 0.60 % on the schematic with the halved junction, and is 0.99 % on the extracted core.

Sizing
   The loop sets I_PTAT = (ηkT / qR_b) · u / (2 sinh u) with u = ΔV / ηV_T fixed by R_p / R_b and the
   peaking device ratio (five Mp2 units to one Mp1). R_b = 245 kOhm puts I_REF near 195 nA at tt, and iptat
   is 2.5 I_REF from five of the ten I_REF mirror units (W = 10, L = 10). The mirror and pair units are long
   for mismatch: the budget is 0.8 % of I_PTAT from the pair and 0.6 % from the mirrors (σ over mean), and
   the pair's threshold mismatch enters as σ(ΔV_T) / ΔV with ΔV near 40 mV. The 0.8 I_D1 sink is four of the
   five D1 units' size, so I_D2 minus the sink stays positive under three sigma of pair offset.

Time constants of the wake-up
-----------------------------

On the way from enable to I_OSC most nodes settle in first order: a gate or bias node of capacitance C is
driven by a diode, a cascode source or a resistor of conductance g, so τ = C / g. The budget in the Wake-up
section of the fosse-thermo architecture asks τ ≤ 0.6 us for every such node at ss_cold and 1.6 V, and the
subtractor and offset_ref settled within 2 us of the core.

We read the table with ``make time-constants`` (``scripts/time_constants.py --corner ss_cold``) at commit
72a6ce3. It simulates the merged extraction of the core with offset_ref and the subtractor, the
oscillator's capacitor node held at 0.25 V as in the wakeup bench, at ss, 1.6 V, -40 C and high resistor and
capacitor corners. en_a rises at 1 us and the devices are read 50 us later, in the running state and not from
an operating point. I_OSC and I_PTAT move by less than 0.001 % over the last 5 us (254.45 nA and 363.45 nA).

C is the self capacitance of every device terminal on the node, taken from the intrinsic capacitance matrix,
the overlaps and the junctions that ngspice reports for each device, plus the core's extracted wiring and the
other leaves' wire loads and MIM capacitors. Coupling to another net counts in full, as if that net stood
still. g is g_m + g_ds of a diode, g_m + g_mbs + g_ds of a cascode source, and 1/R for a node behind a
resistor, with R taken from the voltage across it and its current in the running state (R_p = 410 kOhm,
R_b = 267 kOhm).

============  ==========  ======  ===========  ========  ========  ========
Node          Driver      C (pF)  Wiring (fF)  g (uS)    I_D (nA)  τ (us)
============  ==========  ======  ===========  ========  ========  ========
peak_b        Mp1         5.711   355          1.938     65.1      2.95
out_p         LoopInM0    0.787   178          0.413     19.2      1.90
vcp           Vcp         0.907   291          0.577     60.2      1.57
d1_p          D1InM0      0.554   152          0.449     20.9      1.23
ref_p         RefInM0/1   2.672   267          2.936     145.4     0.91
vcn           Vcn         0.361   132          0.444     19.3      0.81
tl_g1         M1          0.596   155          0.764     20.9      0.78
rb_bot        Mb          3.084   307          4.542     145.5     0.68
d2_p          D2InM0      0.771   180          1.344     66.5      0.57
peak_a        R_p         1.104   227          2.439     65.1      0.45
tl_s61        M6o         0.528   40           1.392     40.1      0.38
tl_g3         M3          0.619   176          2.205     66.5      0.28
tl_g5         M5          0.593   171          2.391     72.7      0.25
rb_top        R_b         0.332   183          3.752     145.5     0.089
mp2_d         MpC0        0.195   84           5.729     145.4     0.034
============  ==========  ======  ===========  ========  ========  ========

Eight nodes of the core miss 0.6 us: peak_b, out_p, vcp, d1_p, ref_p, vcn, tl_g1 and rb_bot. d2_p meets it
with 4 % to spare. Of the eight, ref_p (the I_REF mirror) and peak_b reach I_PTAT in first order. By the
architecture's argument the D1 and loop-output mirrors and the translinear input (d1_p, out_p, tl_g1) reach it
in second order near the final state, and vcp and vcn are cascode gates, but every one of them must travel
the whole way during a wake-up. Every node of offset_ref and the subtractor meets 0.6 us, and their rows are
in the note Design failures of offset_ref and trim_subtractor.

peak_b is the slowest node, at about five times the aim. Its 5.71 pF are Mp2 (4.06 pF), the start-up sense
pair SuDn (1.29 pF) and wiring (0.36 pF), and Mp1 carries 65.1 nA at g_m / I_D = 29.8 V⁻¹. The architecture's
estimate of 3.9 pF at 79 nA (about 1.6 us) left out the sense pair and the wiring. peak_a hangs on peak_b
through R_p, and with R_p g = 0.79 the pair acts as one pole. With the table's C_a, C_b, g and R_p the
slow root of s² C_a C_b R_p + s (C_a + C_b) + g = 0 gives 3.08 us, and the zero at R_p C_a (0.45 us) nearly
cancels the fast root.

We checked peak_b against a direct step (``scripts/time_constants.py --corner ss_cold --step peak_b
--step-window 30e-6``, same commit): 1 nA stepped into peak_b in the running state, 50 us after enable, with
reltol 1e-6. It moved peak_b by 0.488 mV, which gives g = 2.05 uS, and the first 5 % of the rise gives
C = 5.22 pF. The response reached 63 % at 2.64 us, and an exponential fitted from 20 to 80 % gives 2.46 us,
against 2.95 us for C_b / g and 3.08 us for the pair. The step is a response of the whole core, and we take
the extra 6 % of g to come from the rest of its loop. The sense pair sits in deep triode (0.56 mV across each
device at 2.1 nA, g_ds = 3.8 uS), so its channel nodes are held only through about 4 uS and probably follow
the gate for the first few hundred nanoseconds, which would explain the lower first slope. We did not run a
step without the pair to confirm this. Both ways put peak_b at four to five times the aim. A node outside
any loop agrees more closely (diff_gate, in the subtractor's note).

The table leaves out what does not settle in first order: the translinear tail loops (tl_n2 and tl_n4 with
their 0.5 pF compensation), the start-up's own nodes, which are off in the running state, and the slewing of
the wake-up itself. The cascode sources other than mp2_d (0.034 us) are left out as well, because they are
small nodes on a cascode's g_m like mp2_d. The table was read at ss_cold alone and on the extraction alone,
and no device was re-sized for it.
