* the analog front end on a supply ramp, en_a tied high, osc loaded by the controller's input cell
.include $ROOT/spice/thermo_afe.spice
.include $ROOT/benches/include/afe_pins.spice
Vdd vdd 0 pwl(0 0 1u {vdd})
Ren vdd en_a 1k
xafe vdd 0 en_a vth osc tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 thermo_afe
xload osc 0 0 vdd vdd osc_load sky130_fd_sc_hd__buf_1
