Oscillator periods that depended on the time step
=================================================

At ngspice's default settings, about one period in ten of the front end came out between 0.58 and 1.66 times
its true length, and the mean of eight periods at 27 C moved from -0.5 % to +5.6 % with the run. The reset pulse
is only 3.5 ns wide and was covered by two or three steps of 3 to 4 ns, so the ramp restarted anywhere from
-0.13 V to +0.13 V. A run at reltol = 1e-4 gave every period the same length to 0.035 ns.

The plain oscillator benches now run with ``.option klu trtol=1``, which stayed within 0.03 % of the
reltol = 1e-4 periods at -40, 27 and 125 C (tt). Looser trtol values failed at 125 C. The d_cosim decks get
trtol = 1 from ngspice itself, which sets it when XSPICE devices are present.

The same runs showed why the oscillator benches were slow. Newton fails two or three times a period while the
comparator trips and the one-shot latch flips, and the step is then cut and retried. Starting each run from a
supply ramp added 40 us of start-up. The benches now start from the operating point with the capacitor held
empty (``.ic v(iosc)=0``), which converges to the running state of the core, so an eight-period run at one
temperature takes 6 to 10 s of CPU. A longer reset pulse, with the dummy switch's timing well inside it, would
make the period independent of the step, and is left to the next revision of relax_osc.
