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
   The start-up is armed by the sense node's preset in power-down, and its threshold is switched off once
   started. From a DC operating point with en_a already high, the core can therefore rest at zero current with
   the start-up released, and it stayed there for 110 us in a trim-bench run at tt and -10 C (lowest gain code,
   ngspice in its hsa mode). An enable or a supply ramp always starts it. The trim and resolution benches now
   repeat such a run as a wake-up, with en_a rising at 5 us. The fix in the circuit is a weak pull-up on the
   sense node that re-arms the start-up whenever the peaking output carries no current, and it stands in
   ``signoff/pending``.
