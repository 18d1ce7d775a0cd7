fosse-thermo datasheet
======================

fosse-thermo is a duty-cycled die temperature sensor for a power-management chip. It is built from SKY130
1.8 V devices, runs from 1.6 to 1.95 V and reads -40 to 125 C as a 14-bit count. A subthreshold PTAT core
makes a current proportional to the thermal voltage. An offset subtractor removes an offset current, adds a
small PTAT² current that straightens the resistor's bend, and applies the gain and offset trim. The result
charges a 1 pF MIM capacitor up to the 0.5 V threshold of the chip's bandgap, where a two-stage comparator
fires a short reset, so the oscillator runs near 0.5 MHz at -40 C and 1.5 MHz at 125 C. A SystemVerilog
controller counts oscillator periods in a window of the 10 MHz reference clock and keeps the analog part
powered down between conversions.

::

                        vth (0.5 V)
                            │
                     ┌──────┴─────┐ ioff
                     │ offset_ref ├──────┐
                     └──────▲─────┘      v
    ┌─────────────┐ iptat   │     ┌───────────────┐ iosc ┌────────────┐ osc ┌─────────────┐
    │ thermo_core ├─────────┼────>│trim_subtractor├─────>│ relax_osc  ├────>│ thermo_ctrl ├──> count[13:0]
    │ PTAT, peak  │ ibias   │     │ PTAT², trims  │      │ MIM, 2-st. │     │             ├──> done
    │ ref, start  ├─────────┴────>│               ├─────>│ comparator │     │             │<── clk, en, range
    └──────▲──────┘               └───────▲───────┘      └─────▲──────┘     └──────┬──────┘
           │                  trim_gain, trim_offset          vth                  │
           └──────────── en_a (analog enable, to every analog block) ──────────────┘

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.6 to 1.95 V
   * - en
     - input
     - Enable, active high. Low resets the controller and powers the analog part down. It must be low while
       vdd ramps.
   * - clk
     - input
     - 10 MHz reference clock
   * - vth
     - input
     - 0.5 V threshold from the bandgap, DC load below 1 nA
   * - range
     - input
     - 0 for a 4096-cycle window (fast), 1 for 16384 cycles (fine), read when en rises
   * - tg[6:0]
     - input
     - Static gain trim word (trim_gain)
   * - to[5:0]
     - input
     - Static offset trim word (trim_offset)
   * - count[13:0]
     - output
     - Oscillator periods in the window, valid while done is high
   * - done
     - output
     - High from the end of the window until en falls

Conversion
----------

A conversion starts when en rises and ends when done rises. The controller releases its reset two clock
cycles after en, spends one cycle in IDLE, where it samples range, and then asserts en_a for the wake-up and
the window. When the window ends, en_a falls, done is asserted and count holds its value until en falls. To
start the next conversion, en is taken low and high again.

.. list-table::
   :header-rows: 1

   * - Event
     - Fast range, clock cycles after en rises
     - Fine range, clock cycles after en rises
   * - reset released, IDLE
     - 2 (0.2 us)
     - 2 (0.2 us)
   * - en_a asserted, wake-up starts
     - 3 (0.3 us)
     - 3 (0.3 us)
   * - window starts
     - 259 (25.9 us)
     - 259 (25.9 us)
   * - window ends, en_a low, done high
     - 4355 (435.5 us)
     - 16643 (1664.3 us)

The time from en to done depends on where en rises within a clock period, so it can be up to one cycle
shorter than the table gives. The count is read after trim as

   T = -40 C + 165 C · (count / W − 0.5 MHz) / 1 MHz

with W = 409.6 us in the fast range and 1638.4 us in the fine range. A trimmed part counts about 205 to 614
in the fast range and 819 to 2458 in the fine range.

The controller checks the oscillator twice. If the last 128 cycles of the wake-up see fewer than two
oscillator periods, or if more than 64 clock cycles (6.4 us) pass in the window without a period, count reads
16383. That reads hot, which is the safe side for a thermal-shutdown comparator on the count.

The plot below shows the fast-range count of the front end at mid trim codes (trim_gain = 64, trim_offset =
32) at the three corners. Each point is 409.6 us divided by one period, where the period is the mean of eight
periods that the resolution bench reads at every 5 C. The untrimmed counts differ between corners mostly by
the spread of the kit's resistor and MIM capacitor, which the trim removes.

.. figure:: datasheet/count.png

   Fast-range count against temperature at mid trim codes, from the resolution bench in the clean-clone run
   of c8fbdbc (the core on its extraction, the other leaves on their schematics).

Trim
----

Every part is trimmed at -10 C and 100 C, close to the two Chebyshev points of the range, so that its count
follows the nominal line f = 0.5 MHz + (T + 40 C) · 1 MHz / 165 C. The gain word scales the whole
subtracted current, which sets the slope. The offset word moves the temperature at which that current is
zero, by about 0.75 C a code in a trimmed part.

.. list-table::
   :header-rows: 1

   * - Word
     - Bits
     - Mid code
     - Reaches
     - Step
   * - trim_gain
     - 7
     - 64
     - 0.66 to 1.41 of the tt part's gain, which sits near code 57
     - 0.59 % of that gain
   * - trim_offset
     - 6
     - 32
     - codes 0 to 63 span about 47 C of the zero
     - about 0.75 C

The offset step is a code's current, I_OFF/203 times the gain, over the slope of a trimmed I_OSC. I_OFF goes
as 1/R(T) and falls with temperature while that slope rises, so the step is a little larger at the cold end
than at the hot end. Both offset figures come from the sizing of the words and the tt trim of the clean-clone
run of c8fbdbc, not from a run of the offset word itself; the Trim procedure gives the derivation.

The procedure, in short:

1. At -10 C, read a fine-range count at the mid codes, and one more with each of the 13 trim bits flipped
   from its mid-code value.
2. At 100 C, read the same 14 counts.
3. Run ``python3 scripts/trim.py part.toml`` on the 28 counts. It fits the oscillator's dead time and prints
   trim_gain, trim_offset and the predicted worst error.
4. Still at 100 C, read one count with those codes, add it to the part file as ``[correction]`` and run
   ``trim.py`` again. The codes that it prints now are the part's codes.

``trim.py`` refuses a part whose codes fall outside the words' ranges, whose count does not rise with
temperature, or whose flipped bits leave the count unchanged or move it the wrong way. The Trim procedure
document gives the part file's format and how the codes are chosen.

Worked example
~~~~~~~~~~~~~~

The trim bench runs the procedure on the front end at each corner. At tt, on the core's extraction, the mid
codes counted 1210 at -10 C and 2341 at 100 C. The fit gave a dead time of 8.89 ns and the codes
trim_gain = 57 and trim_offset = 38, with a predicted worst error of 0.23 C. With those codes the part counted
2210 at 100 C against 2210.7 predicted, and the corrected search kept the same codes.
The trimmed part then read:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Fine-range count
     - Reads
   * - -40 C
     - 818
     - -40.12 C
   * - 27 C
     - 1490
     - 27.56 C
   * - 125 C
     - 2461
     - 125.34 C

For example, at 27 C the count of 1490 in 1638.4 us is 0.9094 MHz, and -40 C + 165 C · 0.4094 gives
27.56 C. The worst error is 0.56 C, at 27 C. These figures come from the trim bench at tt in the clean-clone
run of c8fbdbc.

Power-down and wake-up
----------------------

While en is low, or once done is high, en_a is low and every analog block is off. The core's start-up carries
the power-down switch, the oscillator's kit cells sit behind a high-threshold header, the ramp capacitor is
held at 0 V and the oscillator's output is clamped low. The power-down current of the analog blocks is
specified at ff and 125 C, where leakage is largest, and is in the table below.

en must be low while vdd ramps, and the chip's power-on reset is expected to hold it there. The core's
start-up re-arms whenever the peaking output carries no current while en_a is high, so the core leaves any
zero-current state, not only a power-down. The start-up rows in the table check it on 1 us and 1 ms supply
ramps with en_a high.

When en_a rises, the core needs to settle before the count can be trusted. The controller waits 256 cycles
(25.6 us) and checks for oscillator periods in the last 128 of them. The specification allows 10 us at ss_cold
from enable until I_OSC is within 1 % of its final value, and the design does not meet that yet. At ss_cold
I_OSC settles in about 28 us (the table below gives the figure), so the first 2.5 us of the window sees a
current that is not yet within 1 %. The core is slow because its matched mirrors have large gates and carry
tens to a few hundred nA. A re-size of the core to a shorter L at a higher current is planned, and until then
the wake-up row stands as not met.

The wake-up bench also writes I_OSC on a 50 ns grid from 5 us before en_a rises, divided by its final value
(the mean from 45 to 50 us after the edge). The plot below is made from those samples. The lower panel zooms
in on the ±1 % band, and the dashed line marks where I_OSC enters it for the last time.

.. figure:: datasheet/wakeup.png

   I_OSC over its final value after en_a rises at ss_cold, from the wake-up bench in the clean-clone run of
   c8fbdbc.

Electrical characteristics
--------------------------

Every figure in the table comes from a transistor bench at the corners of the specification:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.6 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.95 V
     - 125 C
     - low

The whole-circuit configuration simulates the core's extraction, with its parallel units merged, and the other
leaves as their schematics, and the table below is from its clean-clone run of c8fbdbc. The view column is the
label that signoff gives each row's netlist. In that run the core's own configuration passed DRC, LVS and
the start-up row core_start at every corner on its extraction, with an area of 86,365 um². A row marked as an
open item is listed in ``signoff/pending`` and is not signed off. The pair-offset rows come from ``signoff
sim`` runs of the mended bench at each corner, and the active current has no figure, because the synthesised
controller reset itself in that bench (``doc/notes/bench_fixes.rst``). Stretch rows are printed and gate
nothing.

.. include:: datasheet/electrical.rst

untrimmed_spread is the σ/mean of the core's I_PTAT at 27 C. The untrimmed I_OSC spreads several times more:
the mismatch budget puts it at 14.1 % σ/mean at the mid codes and -40 C, against 1.72 % for I_PTAT at 27 C, on
the schematic of 8a2ba05 (``doc/notes/mismatch_budget.rst``). The offset word reaches about ±1.7 sigma of that
spread, so not every untrimmed part can be trimmed (trim_error_mismatch, an open item).

The nonlinearity δ of I_OSC is the mean of \|local slope / average slope − 1\| over the 5 C steps from -40
to 125 C. The plot shows each step's term. At ff_hot the local slope rises steeply above 100 C, which is
the hot-end upturn of I_OSC. The two-point trim cannot remove it, and it sets most of the error after trim
at ff_hot. How much of it is left at 125 C depends on which of several nearly equal code pairs the trim
procedure picks from a part's counts: the trim_error figure at ff_hot holds for the codes of the run above
(14 and 43), neighbouring codes leave a larger error at 125 C, and trim_error_stretch at ff_hot is not met by
every trim.

.. figure:: datasheet/nonlinearity.png

   Local slope of I_OSC against its average slope, from the sweep bench in the clean-clone run of c8fbdbc
   (output held at 0.25 V, mid trim codes).

The model rows come from the real-number model (``model/thermo_model.sv``), which the model bench fits to
the transistors at each corner. The model is trimmed by ``scripts/trim.py`` from its own counts, as a part
would be, and then read in the fine range every 5 C from -40 to 125 C. The plot shows each reading less the
true temperature, with the limit of the model_error row drawn on both sides.

.. figure:: datasheet/model_error.png

   Error of the real-number model after the two-point trim, from the model bench in the clean-clone run of
   c8fbdbc.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the figures in this section
are an estimate. The deck ``benches/noise.sp`` takes small-signal noise at a fixed operating point and turns
it into period jitter and count noise. It holds the front end at mid codes with the subtractor's output at
0.25 V, and the comparator with its ramp input held at vth. It is not part of CI, because at ss_cold its
operating point was still not found after 8 CPU-minutes, and that run was stopped. The figures below come from
one ``signoff sim`` run of it at tt in a working tree of commit 46fb250, on the schematic with the core's
layout wire loads, from a copy of the whole-circuit configuration with the noise bench added. The run took 23
s of CPU.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value at tt
   * - I_PTAT
     - 505.7 nA
   * - I_OSC at mid codes
     - 0.534 uA, a period of 0.936 us (dead time left out)
   * - Noise of I_PTAT at 1 kHz
     - 2.16 pA/√Hz
   * - Noise of I_OSC at 1 kHz
     - 8.40 pA/√Hz
   * - Comparator input noise, 1 kHz to 1 GHz
     - 0.73 mV rms (first stage's output over its gain of 13.1)
   * - kT/C of the 1 pF ramp capacitor
     - 64 uV rms
   * - Period jitter from I_OSC
     - 4.28 ns rms
   * - Period jitter from the threshold
     - 1.37 ns rms
   * - Period jitter, noise from 1 Hz up
     - 4.49 ns rms (0.48 % of a period)
   * - Count noise of a fast conversion (438 periods)
     - 0.39 counts rms

The count is the charge that I_OSC delivers in the window divided by C·V_TH, so the current's noise is
weighted by sin²(πfW)/(πf)², integrated from 1 Hz, and it adds up over the whole window. The threshold noise
and the kT/C left by the reset do not carry from one period to the next, because the reset empties the
capacitor, so they add as the root of the number of periods and are small. Near 27 C the fast range has
about 0.37 C a count at tt (the resolution bench's reads at 25 and 30 C in the signoff run of commit 98d0fa2),
so 0.39 counts rms is about 0.14 C rms, well inside the resolution. A count also differs from the ideal by the
quantisation of the window, up to one count.

Layout of the core
------------------

.. figure:: thermo_core_layout.png

   thermo_core as drawn by the core's layout script. The D1/D2 pair and its sink are interleaved about a
   common centroid, the mirrors and the peaking pair are common-centroid arrays with dummies, and R_b and R_p
   are equal res_high_po segments interleaved in one block.
