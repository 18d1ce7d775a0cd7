* fosse-thermo start-up on 1 us and 1 ms supply ramps, en_a tied to the supply
* Two copies of the circuit run side by side, one on each ramp.
.subckt ramped vdd iptat_probe tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 vth
xcore vdd 0 vdd iptat_core ibias_ref ibias_osc thermo_core
Viptat iptat_core iptat_probe 0
xref vdd 0 vdd vth ibias_ref ioff offset_ref
xsub vdd 0 vdd iptat_probe ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc trim_subtractor
Vout iosc 0 0.25
xbias_osc ibias_osc ibias_osc vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
.ends ramped
.include $ROOT/benches/include/afe_pins.spice

Vfast vdd_fast 0 pwl(0 0 1u {vdd})
Vslow vdd_slow 0 pwl(0 0 1m {vdd})
xfast vdd_fast ip_fast tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 vth ramped
xslow vdd_slow ip_slow tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 vth ramped

.control
set num_threads=1
save i(xfast.Viptat) i(xslow.Viptat)
tran 100n 1.1m
meas tran fast_20us find i(xfast.Viptat) at=21u
meas tran fast_end avg i(xfast.Viptat) from=1.09m to=1.1m
meas tran slow_20us find i(xslow.Viptat) at=1.02m
meas tran slow_end avg i(xslow.Viptat) from=1.09m to=1.1m
let ok_1us = (fast_20us gt 50e-9) * (abs(fast_20us / fast_end - 1) lt 0.01)
let ok_1ms = (slow_20us gt 50e-9) * (abs(slow_20us / slow_end - 1) lt 0.01)
let iptat_1us_na = fast_20us * 1e9
let iptat_1ms_na = slow_20us * 1e9
echo "ok_1us = $&ok_1us"
echo "ok_1ms = $&ok_1ms"
echo "iptat_1us_na = $&iptat_1us_na"
echo "iptat_1ms_na = $&iptat_1ms_na"
.endc
.end
