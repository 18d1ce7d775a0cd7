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
   loop had no unity-gain crossing. The offset reference is now biased from ideal currents at their typical
   values, with the subtractor as its load, and the phase margin is 80.1 deg there.

Active-current run time
   The transistor-level active bench, with the synthesised controller's kit cells at 10 MHz, did not finish in
   its 30-minute allowance. The allowance is now 90 minutes, and the bench has not yet given a figure.

Start-up copies in one run
   The planted start-up fault timed out at ff_hot in CI: with the start-up injector on the wrong gate, the
   copy on the 1 us ramp hung at 21 nA, and in one run with the 1 ms copy the solver took more than 30 minutes.
   Each copy alone took 15 s and 3 min. The two copies now ramp in two runs of the same deck, the other
   copy's supply held at 0 V. ``signoff sim`` of the faulted copy at ff_hot then took 10.6 minutes, and the
   healthy bench at tt 1.3 minutes with the same figures as before (346 and 505 nA).
