Layout of thermo_core
=====================

The core is drawn by ``layout/thermo_core.tcl``, a Magic script that places the kit's own device cells
(sky130_fd_pr__nfet_01v8, the lvt and pfet variants, res_high_po_0p69 and cap_mim_m3_1) and joins them with
straight wires. ``make layout`` runs it and writes ``build/layout/thermo_core.gds``, which is what
``signoff/thermo_core.toml`` checks. The picture in ``doc/thermo_core_layout.png`` is made from that GDS by
``doc/thermo_core_layout.py``.

How it is drawn
---------------

Every device is a line of the table at the top of the script, with its model, W, L, the number of pieces it
is drawn in, and its nets in the schematic's order. A device of the schematic that is already split into
units (XD2_0 to XD2_4, XRb_0 to XRb_12) keeps its units and their names. A large single device is drawn in
equal pieces of W / pieces with a letter added to its name, so XIbRef becomes XIbRefa to XIbReff at W = 9.
LVS merges the pieces back into one device.

Below the table, each row of the floor plan lists its cells from left to right, and the rows are stacked from
the bottom up. Under every row runs a channel with one horizontal metal3 track for each net that the row
uses. Each pin drops straight down to its net's track on metal2 (the MIM plates on metal4), and a net that
meets in more than one channel gets a vertical metal4 spine to the right of the rows. The resistor row also
has a channel above it, and every second segment of a series chain is drawn upside down, so that both ends of
every inner node of R_b and R_p land in the same channel.

A MOS pin is taken at the centre of its diffusion contact strip (source on the left, drain on the right), at
the centre of the lower gate contact, and at the middle of the guard ring's left side, which carries metal1
(viagl = 100). Every pfet sits in its own n-well inside its guard ring, so XEnP and XHdr (body vdd) are apart
from the vddi wells by the 1.4 um gap between cells. The ports are labelled on the tops of their spines, and
every other net on its first track.

To re-size the core, edit the table. To add a device, add its line to the table and its name to a row,
normally one of the start-up rows. A device on sense belongs in the sense row (see below). The script stops
with "... is in no row" if a device of the table is not placed, so that a device is never dropped silently.

Rows and matching
-----------------

======================  ====================================================================================
Row                     Contents
======================  ====================================================================================
resistors               R_b and R_p, 33 segments of W = 0.69, L = 38.85 um, interleaved and mirror-symmetric
                        about the centre segment, with a dummy segment at each side, then XCc2 and XCc4
pair                    XD1, XD2 and XD1Sub units in 15 places with a common centroid, a dummy at each end and
                        one in the centre
sinks                   XIbRef, XIbOsc (6 × W = 9), XMb (5 × W = 8), XVcpN (2 × W = 8)
peaking, peaking2       XMp1 and XMp2_0 to XMp2_4 in halves of W = 10, L = 10, each half two fingers on a
                        shared drain, the a halves in one row and the b halves in reverse order in the next,
                        so the pair has a common centroid in both directions, dummies at the row ends
loop                    XM1 to XM6 in halves of W = 8, pairs side by side, mirror-symmetric about the centre,
                        with dummies, then the loop tails, the cascodes XM6c, XD1c, XD2c, XMpC0 and the
                        cascode bias diodes
reference               the I_REF mirror in L = 10 units with dummies (order Rb In Out Out Tl Out Vcn Out Out In Rb)
refcasc                 the cascodes of the reference row in the same order, and XVcp
mirrors                 the D1 and D2 mirrors in halves of W = 4, L = 8, mirror-symmetric, dummies
mircasc                 their cascodes, then the loop output mirror and the peaking reference legs
startn, sense, startp,  start-up, power-down switches and the enable inverter, outside the matched arrays.
stack1, stack2, stack3  The sense row holds every device on the sense node with XSuCap, so that sense needs no
                        spine. stack3 is the rest-current stack that re-arms the start-up
======================  ====================================================================================

Two legs of the reference array are off its centre by one unit: the translinear feed (XRefTlM0) and the
cascode bias leg (XVcnM0). Each is a single unit, and only one unit can sit on the centre of a row. XVcnM0 is
also narrower than the others (W = 2), because the schematic gives that leg W = 2 at L = 10.

The layout measures 229.0 × 377.1 um (86,400 um² by signoff's area figure), of which the metal4 spines take
a strip about 40 um wide at the right. It holds 247 cells, 234 devices and 13 dummies.

The devices listed in ``two_fingers`` (XMp1, XMp2_0 to XMp2_4 and XMpC0) are drawn with nf = 2, source,
gate, drain, gate, source, so that the drain contact is shared. That halves the junction on mp2_d, the
peaking output, whose leakage turned I_PTAT up at 125 C (``doc/notes/thermo_core.rst``). XMpC0 is listed
with mp2_d as its drain for that reason.

Extracted device names
----------------------

``signoff extract`` flattens the GDS and numbers every device X0, X1 and so on in the order that Magic lists
them, so neither the instance names of the script nor a gate label reaches the netlist. A bench that alters a
unit must either run with ``--schematic``, where the D2 units are ``@m.xcore.xd2_0.msky130_fd_pr__nfet_01v8``
to ``xd2_4``, or find the units in ``build/extracted/thermo_core.spice`` by their nets. The D2 units are the
five sky130_fd_pr__nfet_01v8 lines with drain d2_c and gate rb_top. Their numbers change whenever the layout
changes, so the pair-offset bench finds them by those nets in the netlist that it simulates.

Failures met on the way
-----------------------

Open resistor ends
   The first LVS run found all 35 resistor segments unconnected. The resistor pins were given as metal2, so
   no via1 was drawn onto the segment's metal1 head. They are metal1 pins now.

Magic refused a cell on top of an equal one
   XCc4 has the same parameters as XCc2, so the kit's generator gave it the same cell, and Magic will not
   place a cell on an exact copy of itself at the same spot. Every cell is now generated at its own spot
   below the layout and moved into its row afterwards.

MIM plate too close to channel metal3
   Magic (capm.11, 1.34 um) and the KLayout deck (capm.2b_a, 1.2 um) found the channel tracks too close to the
   bottom plates of XCc2, XCc4 and XSuCap. A row that holds a MIM gets 1 um more clearance above and below.

Wire load estimates in the schematic
   The lvs check refused the schematic while ``spice/leaf/thermo_core.spice`` held its 17 estimated wire
   loads (Cw_ref_p to Cw_follow_n, 2 fF each), because an ideal capacitor can't be drawn. The drawn core
   has its extracted wiring instead, so the lines left the leaf. LVS then matches, and the planted fault
   mirror_unit_open is caught by lvs (``signoff run signoff/thermo_core.toml``).

Start-up held off by the wiring of sense
   In the wakeup bench at tt and ss_cold, the core with its extracted parasitics stayed off (I_OSC of 1.6 pA),
   while the same extracted netlist without its wiring capacitance woke in 14 us at tt. Keeping only the
   wiring capacitance of sense was enough to hold it off. The start-up relies on XSuCap (4 × 4 um, about
   32 fF to vddi) to lift sense when vddi comes up at enable, and the first layout put 107 fF of wiring on
   sense, because XSuCap sat in the resistor row and sense ran over a spine from there to the start-up rows.
   The devices on sense now share one row with XSuCap, and its wiring is 30 fF. The core then woke in
   11.1 us at tt, 21.3 us at ss_cold and 16.6 us at ff_hot, and the startup bench at tt gave ok_1us = 1 and
   ok_1ms = 1. The margin is thin, since the wiring is nearly as large as XSuCap.

Wake-up moved by the order of the tracks
   In the alphabetical order of the tracks and spines, the nodes of the translinear loop lie side by side,
   with up to 83 fF between tl_n2 and tl_n4. Dealing the nets out with a stride of 5 cut the largest
   coupling between two signal nets to 26 fF, but the wake-up went from 21.3 to 29.7 us at ss_cold and from
   11.1 to 14.6 us at tt, and the startup bench at tt lost ok_1us. The alphabetical order was kept. The core's
   wake-up clearly depends on its wiring, so every change of the layout should be followed by the wakeup and
   startup benches on the extracted core.

Device names from gate labels
   In a plain Magic extraction a label ending in ^ on a device's channel names the device (XXD2_0). signoff
   renames every label and numbers the devices itself, so such labels were left out.

Benches on the extracted core
-----------------------------

``signoff/thermo_core.toml`` simulates the extraction (core_start at every corner), and thermo_core has its
layout key in ``signoff/fosse_thermo.toml`` too, so every whole-circuit bench simulates the extracted core.
The wire loads that the whole circuit used to lump to vss in its place (``spice/thermo_core_wire_loads.spice``
and ``scripts/wire_loads.py``) have left the project. The extracted netlist holds 1088 capacitors and 247
devices against 191 devices in the schematic, and made the whole-circuit decks about 1.37 times slower (60 us
copies of the conversion at tt, 622 against 455 CPU-seconds).

The whole circuit on the extraction
-----------------------------------

Two clean-clone runs of ``.ci/run`` simulated the extraction in the whole circuit: 9145fac (4335 s and 521
CPU-minutes for ``make test``) and c9f695b. The later one adds the pair-offset bench's threshold fix, the new
name of the conversion decks' untrimmed reading and a refactor of the model bench that left its figures
unchanged, and it was stopped before its trim, resolution, model and fine conversion
benches had finished. The rows below moved or failed against the loaded schematic. Every other row
stayed met, and in 9145fac the three planted faults were caught.

.. list-table::
   :header-rows: 1

   * - Row
     - Loaded schematic (98d0fa2)
     - Extracted core
   * - startup_1us at tt
     - 1
     - 0: I_PTAT 498.3 nA 20 us after the 1 us ramp against 508.6 nA final (c9f695b)
   * - untrimmed_spread
     - 1.42 %
     - 2.29 % (limit 2 %, c9f695b)
   * - trim_error_mismatch
     - worst 1.03 C
     - seed 4 refused, its offset needs code -4.8 (9145fac)
   * - trim_error at ss_cold, ff_hot
     - 1.13 C, 1.55 C
     - 0.76 C, 1.85 C (9145fac)
   * - model_agreement at ss_cold, ff_hot
     - 0.30 C, 0.81 C
     - 0.91 C, 1.21 C (9145fac)
   * - wakeup at ss_cold
     - 28.1 us
     - 26.3 us (c9f695b)
   * - pair_offset_settle at ss_cold, with the bench's fix
     - 18.4 us (``signoff sim``)
     - 20.8 us (c9f695b)
   * - active_current
     - 17.2 uA
     - 24.0 uA (limit 25 uA, 9145fac and ``signoff sim`` on the same netlists)

These stand in ``signoff/pending`` with both figures. The re-size of the plan's wake-up section is what they
wait for (``doc/notes/core_wakeup.rst``).

Active current on the extraction
   In the active bench the front end draws 16.1 uA and the controller 7.9 uA on the extraction at tt, against
   11.2 and 5.9 uA on the loaded schematic. The front end alone, enabled by a source as in the active bench's
   timing and read over the same 40 to 60 us, draws 11.33 uA on the extraction (core 1.97, offset_ref 1.24,
   subtractor 2.24, oscillator 5.87 uA) both through the thermo_afe level and with the leaves placed apart,
   and 11.24 uA on the schematic with the leaves apart. With the leaves placed apart beside the synthesised controller, which drives en_a, the
   front end draws 11.38 uA and the controller 6.33 uA. The extra current therefore appears only with the
   thermo_afe level and the controller together, and its cause is not found yet. These runs were decks written
   for the purpose from the active bench's run folder, not project benches.
