Slow whole-circuit conversion run
=================================

The first fast-range conversion deck, run with stand-in analog blocks, took 5.5 minutes for 460 us. Two
causes were found. The ``tran 2n`` step capped the internal step at 2 ns, so the run took at least 230,000
points. The fourteen count pins also each had a kit buffer and a kit load, about 150 BSIM4 devices that were
evaluated at every point, for pins that change only while counting.

The deck now uses ``tran 20n`` and lets the step follow the edges, which took the whole run from 332 s to
256 s. The count and done pins come straight from the bridges, which stand for the synthesised controller's
own output drivers. The kit cells stay where they matter to the analog part, on the controller's inputs and on
en_a. A 100 us stretch then took 16 s instead of 52 s. KLU was tried and failed the transient operating point with the XSPICE bridges, so the runs keep the
default solver.
