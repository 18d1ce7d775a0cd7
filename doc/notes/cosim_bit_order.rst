d_cosim maps vectors most significant bit first
===============================================

The first whole-circuit conversion ran with the controller wired to d_cosim in the order of the wrapper's
bits (clk first). Nothing happened: done never rose and en_a stayed low. d_cosim fills each Verilog vector
from its most significant bit, so the bench's clk had landed on ``digital_in[3]`` (osc) and en on
``digital_in[2]`` (range), and the controller sat in reset.

The fix lists the XSPICE ports most significant first in ``spice/fosse_thermo.spice``, both for the input
vector (osc, range, en, clk) and for the output vector (en_a, done, count13 down to count0).
