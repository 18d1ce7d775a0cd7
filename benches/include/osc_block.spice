* the oscillator alone on an ideal ramp current, biased by the core as in thermo_afe
* The subtractor's output is held at 0.25 V and its current goes to ground, so that the core and the offset
* reference run at their own operating point. The instance and net names are thermo_afe's, so the front end's
* nodesets hold. The ramp pin takes the ideal current in place of I_OSC.
.subckt osc_block vdd vss en_a vth ramp osc tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5
xcore vdd vss en_a iptat ibias_ref ibias_osc thermo_core
xref vdd vss en_a vth ibias_ref ioff offset_ref
xsub vdd vss en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc trim_subtractor
Vsub_out iosc vss 0.25
xosc vdd vss en_a vth ramp ibias_osc osc relax_osc
Cw_iptat iptat vss 5f
Cw_ioff ioff vss 5f
Cw_ramp ramp vss 5f
Cw_ibias_ref ibias_ref vss 5f
Cw_ibias_osc ibias_osc vss 5f
Cw_en_a en_a vss 10f
.ends osc_block
.option klu trtol=1
.nodeset v(xafe.xosc.pulse)=0 v(xafe.xosc.reset)=0 v(xafe.xosc.timer)=0
* the ramp starts empty, as after a reset; the deck sets it with .ic v(ramp)=0 on its own ramp net

