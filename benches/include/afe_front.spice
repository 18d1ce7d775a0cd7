* the analog front end already enabled, osc loaded by the controller's input cell; the trim pins come apart
* Each run starts from the operating point with the capacitor empty, which is the running state of the core,
* and KLU with trtol=1 keeps every reset pulse resolved, so the periods do not depend on the step.
.include $ROOT/spice/thermo_afe.spice
.option klu trtol=1
* the one-shot at rest, since Newton otherwise can settle on a reset held mid-pulse and a late first edge
.nodeset v(xafe.xosc.pulse)=0 v(xafe.xosc.reset)=0 v(xafe.xosc.timer)=0
.ic v(xafe.iosc)=0
Vdd vdd 0 {vdd}
Ren vdd en_a 1k
xafe vdd 0 en_a vth osc tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 thermo_afe
xload osc 0 0 vdd vdd osc_load sky130_fd_sc_hd__buf_1
