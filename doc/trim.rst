Trim procedure
==============

Every part is trimmed at two temperatures so that its count follows the nominal line

   f = 0.5 MHz + (T + 40 C) · 1 MHz / 165 C

which reads back as T = -40 C + 165 C · (count / W − 0.5 MHz) / 1 MHz, with W = 1638.4 us in the fine range.
The gain word moves the slope, because it scales the whole subtracted current, and the offset word moves the
zero of that current, T0, by about 0.63 C a code.

Trim temperatures
-----------------

We trim at -10 C and 100 C. For a bow that is close to a parabola over -40 to 125 C, a straight line through
the two Chebyshev points of the range (about -16 C and 101 C) leaves the smallest worst error, and -10 C and
100 C are close to them while staying easy to hold in a test handler. The trim bench
(``scripts/trim_bench.py``) uses the same pair.

Steps
-----

1. Set the mid codes, trim_gain = 64 and trim_offset = 32, and read a fine-range count at -10 C.
2. At -10 C, read one more count with each of the 13 trim bits flipped from its mid-code value. These counts
   give the weight of every leg of this part, so the mismatch of the legs that the new codes switch does not
   go into the error. They can be left out, in which case ``trim.py`` uses nominal weights.
3. Read a fine-range count at 100 C with the mid codes.
4. Write the readings into a part file and run ``python3 scripts/trim.py part.toml``. It prints trim_gain,
   trim_offset and the predicted worst error. It refuses a part whose codes would fall outside the words'
   ranges, and a part whose count does not rise with temperature.

A part file looks like this (counts are fine-range counts). These readings are those of the trim bench at
ff_hot, from a ``signoff sim`` run of the present circuit, and ``trim.py`` gives trim_gain = 27 and
trim_offset = 43 for them:

.. code-block:: toml

   [[reading]]
   temp_c = -10.0
   count = 1504
   [[reading]]
   temp_c = 100.0
   count = 2875
   [legs]
   gain = [1514, 1522, 1540, 1572, 1638, 1770, 972]     # bit 0 to 6 flipped, at -10 C
   offset = [1493, 1484, 1464, 1429, 1357, 1795]        # bit 0 to 5 flipped, at -10 C

An optional ``bow`` list of ``[temp_c, bow_c]`` pairs gives the design's own bow at mid codes (the reading error
against its chord, from the sweep of the nominal design). With it, the fit takes the bow out of the two readings
and minimises the worst error over the listed temperatures instead of at the ends of the range.

How the codes are chosen
------------------------

The two mid-code readings give the part's slope and its frequency at -10 C. The gain code is the one whose
gain, relative to the mid code, brings the slope to 1 MHz / 165 C. The offset code then shifts the line onto the
nominal one at -10 C. Both codes come from a search over all 128 × 64 pairs that minimises the predicted worst
error, so the gain and offset lattices are traded against each other.
