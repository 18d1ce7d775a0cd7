Oscillator toggle flop left unknown after power-up
==================================================

The first version of the controller reset the oscillator's toggle flop on a falling edge of en. In the
testbench en came up low with no edge, as it does behind the chip's power-on reset, and the flop stayed
unknown through the first conversion. Its inversion is unknown too, so no period was seen and the count read
16383. Silicon would have toggled from whatever state it powered up in, but the simulation could not show it,
and every later run from a cold start would have depended on that.

The toggle flop is now held in reset by en_a, which comes from the state register. It is released as wake-up
starts, while the oscillator is still powered down, so the release needs no synchroniser, and every wake-up
starts from a known state. The reset testbench starts with en low and no edge on it, and checks every output
for unknowns on every cycle.
