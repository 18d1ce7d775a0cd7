* thermo_core start-up: an enable from power-down, and a start from the zero-current state with en_a high
* iptat runs into a copy of the subtractor's input diode and cascode, the bias outputs into diodes as in
* offset_ref and relax_osc.
.option klu method=gear
.param en_on=0
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 {vdd * en_on} 10u {vdd * en_on} 10.002u {vdd})
Ren en_src en_a 1k
xcore vdd 0 en_a iptat_core ibias_ref ibias_osc thermo_core
Viptat iptat_core iptat 0

* subtractor input
XPTAT_D_M0 ptat_gate ptat_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=128 ad=18.56 as=18.85 pd=165.12 ps=167.7 mult=1 m=1
XPTAT_D_M1 ptat_gate ptat_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=128 ad=18.56 as=18.85 pd=165.12 ps=167.7 mult=1 m=1
XPTAT_D_C iptat iptat ptat_gate 0 sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 mult=1 m=1

* bias loads
XBIAS_REF ibias_ref ibias_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XBIAS_OSC ibias_osc ibias_osc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1

* zero-current state for the second run: every mirror gate at its off rail and the start-up released
.ic v(xcore.ref_p)={vdd} v(xcore.d1_p)={vdd} v(xcore.d2_p)={vdd} v(xcore.out_p)={vdd}
+ v(xcore.peak_b)=0 v(xcore.rb_bot)=0 v(xcore.rb_top)=0 v(xcore.peak_a)=0 v(xcore.sense)=0

.control
set num_threads=1
save i(Viptat) v(xcore.sense)
let results = vector(4)

* enable from power-down at 10 us
tran 10n 100u
meas tran enable_final avg i(Viptat) from=90u to=100u
let error = abs(i(Viptat) / enable_final - 1)
meas tran enable_settle when error=0.01 cross=last
let results[0] = enable_final
let results[1] = enable_settle - 10e-6

* en_a high from the start, from the zero-current state
alterparam en_on=1
reset
tran 10n 100u
meas tran rest_final avg i(Viptat) from=90u to=100u
let error = abs(i(Viptat) / rest_final - 1)
meas tran rest_settle when error=0.01 cross=last
let results[2] = rest_final
let results[3] = rest_settle

let enable_na = results[0] * 1e9
let enable_us = results[1] * 1e6
let rest_na = results[2] * 1e9
let rest_us = results[3] * 1e6
let ok = (results[0] gt 50e-9) * (results[2] gt 50e-9) * (abs(results[2] / results[0] - 1) lt 0.01) * (enable_us lt 50) * (rest_us lt 50)
echo "enable_na = $&enable_na"
echo "enable_us = $&enable_us"
echo "rest_na = $&rest_na"
echo "rest_us = $&rest_us"
echo "ok = $&ok"
.endc
.end
