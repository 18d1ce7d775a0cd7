Controller through the stock flow
=================================

The controller (``rtl/thermo_ctrl.sv``) is taken from RTL to GDS by the OpenROAD flow scripts as installed
($FLOW_HOME), on the platform sky130hd, with no change to the flow itself. The project keeps only a
configuration (``flow/config.mk``), the constraints (``flow/thermo_ctrl.sdc``), a short hook that reports
slack at each corner (``flow/corner_slack.tcl``) and the script that runs it all::

    bash flow/run_flow.sh

The script writes the flow's folders into $SIGNOFF_DIR, or ``build/flow`` when that is unset, and empties
them first, so a report from an earlier run is never read. It runs the targets ``finish`` and ``drc``, and
then prints three figures for the rows flow_violations, flow_setup_slack and flow_hold_slack. If the flow
stops, or a report or a number is missing or can't be read, the script exits with 1 and says which.

Settings
--------

Yosys reads the SystemVerilog through the flow's own slang front end (``SYNTH_HDL_FRONTEND = slang``), which
calls the read_slang built into this Yosys. The flow runs on one thread (``NUM_CORES=1``). The platform's
KLayout deck asks for four threads, so the script runs a copy of it with ``threads(1)`` from the run folder.

============================  ===============================================
Setting                       Value
============================  ===============================================
Slow corner                   sky130_fd_sc_hd__ss_n40C_1v60 (ss_cold)
Fast corner                   sky130_fd_sc_hd__ff_n40C_1v95
HOLD_SLACK_MARGIN             0.1 ns
CORE_UTILIZATION              30 %, square (die 94 um a side)
Derates                       0.95 early, 1.05 late, on cells and nets
Clock uncertainty             0.2 ns setup, 0.05 ns hold
============================  ===============================================

The fast corner is taken at -40 C rather than near ff_hot, because at 1.95 V the cells are faster cold. On
the final layout the worst hold slack is 0.135 ns with ff_n40C_1v95 and 0.156 ns with ff_100C_1v95. The
derates are set in the SDC, and the flow carries them into every SDC that it writes.

The constraints are:

=========================  ==================================================================
Object                     Constraint
=========================  ==================================================================
clk                        100 ns (10 MHz)
osc                        200 ns, half the fastest oscillator period of about 0.4 us
clk and osc                asynchronous clock groups
range                      input delay 20 ns max, 0 min, driven by buf_2
en                         false path, driven by buf_2
count, done, en_a          output delay 20 ns max, 0 min, 20 fF load
=========================  ==================================================================

The osc clock times only the toggle flop's own loop. The toggle reaches clk through the two-flop
synchroniser, and en_a releases the toggle's reset while the oscillator is still stopped, so neither
crossing is timed. en is asynchronous and is released through the reset synchroniser, so it is a false path.
The reset synchroniser's output is still timed as recovery and removal at every register that it clears.

Figures
-------

violations is the sum of three counts, each of which must be present:

- the detailed router's DRC errors after its last iteration (``5_2_route.json``),
- the nets that fail the router's final antenna check (same file),
- the markers of the platform's KLayout DRC on the final GDS (``6_drc.lyrdb``).

Note that the platform's KLayout deck checks the metal, via and grid rules only (its FEOL group is off), so
it is no full DRC of the kit. setup_slack_ns and hold_slack_ns are the worst over both corners, taken from
``6_corner_slack.rpt``. The hook writes that report in the flow's final step, from report_checks at each
corner on the flow's own extraction (OpenRCX, one set of RC rules for both corners). The flow's own
``6_report.json`` gives the same worst values.

Results
-------

The last run, on the controller with the COUNT watchdog, printed::

    violations = 0
    setup_slack_ns = 76.7233
    hold_slack_ns = 0.1350

======  ==========  =========
Corner  Setup (ns)  Hold (ns)
======  ==========  =========
slow    76.72       0.308
fast    78.81       0.135
======  ==========  =========

The worst setup path runs from the state register to done, against the output delay of 20 ns, so the slack is
large at either corner. The worst hold check is the removal of reset_n at toggle_last at the fast corner, and
the tightest hold between registers is the reset synchroniser's second stage, 0.159 ns. Synthesis gave 254
cells, and the routed block holds 383 instances (taps and 28 repair buffers included) at 37 % utilisation. The
router ended with no DRC error, no antenna net and no KLayout marker, and the final report has no slew,
capacitance or fanout violation.

The last complete run took 5 minutes 27 seconds of wall time and 323 s of CPU time (313 s user, 10 s system)
in 0.6 GB, on a machine whose load average was 25 to 30 from a CI run. Two earlier runs on the same RTL took
6.0 and 6.2 minutes with the same figures. Pin access takes about a minute both in global and in detailed
routing, and the detailed router's last pass over the guides about two minutes. Everything else takes seconds.
The run leaves about 48 MB in its folder.

``make lvs`` fails on sky130hd as installed, so the script does not call it. LVS of the block would go
through Magic and netgen.
