* fosse-thermo power-down: en_a low, one supply source per block
* gear integration: trapezoidal rings on the ammeters of ideal sources
.option method=gear
.include $ROOT/benches/include/afe_pins.spice
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Vref vdd_ref 0 {vdd}
Vsub vdd_sub 0 {vdd}
Vosc vdd_osc 0 {vdd}
Ven en_src 0 0
Ren en_src en_a 1k

xcore vdd_core 0 en_a iptat ibias_ref ibias_osc thermo_core
xref vdd_ref 0 en_a vth ibias_ref ioff offset_ref
xsub vdd_sub 0 en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc trim_subtractor
xosc vdd_osc 0 en_a vth iosc ibias_osc osc relax_osc
* the controller's input cell loads osc
xload osc 0 0 vdd vdd osc_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save i(Vcore) i(Vref) i(Vsub) i(Vosc)
tran 100n 200u
meas tran core avg i(Vcore) from=150u to=200u
meas tran ref avg i(Vref) from=150u to=200u
meas tran sub avg i(Vsub) from=150u to=200u
meas tran osc avg i(Vosc) from=150u to=200u
let core_na = -core * 1e9
let ref_na = -ref * 1e9
let sub_na = -sub * 1e9
let osc_na = -osc * 1e9
let idd_na = core_na + ref_na + sub_na + osc_na
echo "core_na = $&core_na"
echo "offset_ref_na = $&ref_na"
echo "subtractor_na = $&sub_na"
echo "oscillator_na = $&osc_na"
echo "idd_na = $&idd_na"
.endc
.end
