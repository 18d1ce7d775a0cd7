Crossings of the corner ranges
==============================

The sign-off corners pair slow process with cold and low supply, and fast process with hot and high supply.
The specification's ranges also allow the crossings, so the shortest bench of each block was run once at four
more corners, outside CI, with ``signoff sim`` and a scratch configuration in ``build/`` that holds only those
corners and benches:

=================  =======  ======  ======  ============================
Corner             Process  Temp    vdd     Passives
=================  =======  ======  ======  ============================
ss_cold_hv         ss       -40 C   1.95 V  res and cap high, as ss_cold
ff_hot_lv          ff       125 C   1.6 V   res and cap low, as ff_hot
ss_cold_rc_low     ss       -40 C   1.6 V   res and cap low
ff_hot_rc_high     ff       125 C   1.95 V  res and cap high
=================  =======  ======  ======  ============================

The core, the offset reference and the subtractor were run as drawn and extracted for the core, with the
subtractor's present gain word. The oscillator bench holds relax_osc alone, on its schematic.

Results
-------

.. list-table::
   :header-rows: 1

   * - Block and bench
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Limit
   * - thermo_core, core_start: enable and rest start (us), ok
     - 15.1, 15.8, 1
     - 13.4, 14.0, 1
     - 14.5, 17.8, 1
     - 18.6, 17.7, 1
     - ok = 1
   * - offset_ref, stability: phase margin
     - 73.6 deg
     - 79.8 deg
     - 73.1 deg
     - 79.6 deg
     - 45 deg
   * - trim_subtractor, sweep: δ of I_OSC
     - 0.83 %
     - 0.89 %
     - 0.86 %
     - 1.30 %
     - 2 %
   * - relax_osc, charged_enable: edges
     - 9
     - 11
     - 11
     - 8
     - 5

Every block works at every crossing and meets its row, so no crossing was added as a row.

One miss was met on the way and mended. Before the peaking output of the core was drawn with shared drains,
the sweep at ff_hot_rc_high gave δ = 2.37 %, because the leakage of the peaking output's drain junction grows
against the smaller I_PTAT of a high-resistance corner (``doc/notes/thermo_core.rst``). The table's figure
is from the mended core. The other crossings were also run once on the core's schematic before it was drawn,
with the earlier gain word, and met their rows there too.

Not run at the crossings: the whole-circuit benches (conversion, resolution, trim), the mismatch bench and
the start-up ramps, each of which takes minutes to an hour a corner.
