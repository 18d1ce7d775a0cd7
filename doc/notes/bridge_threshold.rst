Split bridge thresholds doubled the clock
=========================================

With ``in_low=0.6`` and ``in_high=1.2`` on the adc_bridge, a test conversion ended 125 cycles early. Between
the two thresholds the bridge gives an unknown, and Verilog takes both 0 to X and X to 1 as a rising edge, so
some slow edges clocked the controller twice.

The bridge now has one threshold at half the supply (``in_low = in_high``), so each edge gives exactly one
event. The input is a kit buffer's output, so its edges are sharp and the threshold's place does not matter.
