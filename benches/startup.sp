* fosse-thermo start-up on 1 us and 1 ms supply ramps, en_a tied to the supply
* Two copies of the circuit run side by side, one on each ramp, each with its trim pins on its own supply.
.subckt ramped vdd
Vtrim_hi trim_hi vdd 0
Rtg6 trim_hi tg6 1k
Rto5 trim_hi to5 1k
Rtg0 tg0 0 1k
Rtg1 tg1 0 1k
Rtg2 tg2 0 1k
Rtg3 tg3 0 1k
Rtg4 tg4 0 1k
Rtg5 tg5 0 1k
Rto0 to0 0 1k
Rto1 to1 0 1k
Rto2 to2 0 1k
Rto3 to3 0 1k
Rto4 to4 0 1k
Vth vth_src 0 0.5
Rth vth_src vth 10k
Ren vdd en_a 1k
xcore vdd 0 en_a iptat_core ibias_ref ibias_osc thermo_core
Viptat iptat_core iptat 0
xref vdd 0 en_a vth ibias_ref ioff offset_ref
xsub vdd 0 en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc trim_subtractor
Vout iosc 0 0.25
xbias_osc ibias_osc ibias_osc vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
.ends ramped

* The copies ramp in two separate runs, the other copy's supply held at 0 V. In one run together, a copy
* that hangs in a wrong state sets the step for the other and the run took more than 30 minutes.
.param fast_on=1 slow_on=0
Vfast vdd_fast 0 pwl(0 0 1u {vdd * fast_on})
Vslow vdd_slow 0 pwl(0 0 1m {vdd * slow_on})
xfast vdd_fast ramped
xslow vdd_slow ramped

.control
set num_threads=1
save i(v.xfast.viptat) i(v.xslow.viptat)
* made before the first run so that the second run's plot still sees them
let fast = vector(2)
tran 100n 1.1m
meas tran fast_20us find i(v.xfast.viptat) at=21u
meas tran fast_end avg i(v.xfast.viptat) from=1.09m to=1.1m
let fast[0] = fast_20us
let fast[1] = fast_end
alterparam fast_on=0
alterparam slow_on=1
reset
* Below about 0.1 V of supply every node of the slow copy sits within microvolts of ground, and at ff_hot
* Newton's loop there failed the default 1 uV node tolerance again and again: the first 20 us of the 1 ms
* ramp took 48,209 iterations and 160 s, and 1854 iterations and 6 s with 10 uV. The 1 us ramp keeps 1 uV,
* since its I_PTAT is still settling 20 us after the ramp and moved by 0.23 % with 10 uV at tt.
* The 1 ms ramp also takes steps of up to 1 us in place of the 100 ns that tran's step sets by default. Its
* I_PTAT read the same to 0.01 nA at tt and ff_hot. The 1 us ramp keeps 100 ns, because at ff_hot a 1 us
* limit moved its still-settling I_PTAT by 0.34 %.
option vntol=1e-5
tran 100n 1.1m 0 1u
meas tran slow_20us find i(v.xslow.viptat) at=1.02m
meas tran slow_end avg i(v.xslow.viptat) from=1.09m to=1.1m
let ok_1us = (fast[0] gt 50e-9) * (abs(fast[0] / fast[1] - 1) lt 0.01)
let ok_1ms = (slow_20us gt 50e-9) * (abs(slow_20us / slow_end - 1) lt 0.01)
let iptat_1us_na = fast[0] * 1e9
let iptat_1ms_na = slow_20us * 1e9
echo "ok_1us = $&ok_1us"
echo "ok_1ms = $&ok_1ms"
echo "iptat_1us_na = $&iptat_1us_na"
echo "iptat_1ms_na = $&iptat_1ms_na"
.endc
.end
