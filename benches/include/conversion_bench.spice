* whole-circuit conversion testbench, shared by the fast and fine decks
.include $ROOT/spice/thermo_afe.spice
.include $ROOT/spice/fosse_thermo.spice

* supply ramps while en is held low
Vdd vdd_src 0 pwl(0 0 10u {vdd})
Rdd vdd_src vdd 1
Vss vss 0 0

* clk: a digital 10 MHz clock, first rising edge at 26 ns. A 60 us copy of the fast conversion at tt took
* 100 s with it, and 254 s with a pulse source behind a kit buffer, whose edges cut the step at each period.
Vclk_ctl clk_ctl 0 1
aclk clk_ctl clk clock_10mhz
.model clock_10mhz d_osc(cntl_array=[0 2] freq_array=[1e7 1e7] duty_cycle=0.5 init_phase=86.4
+ rise_delay=1n fall_delay=1n)
* the other pins: 0/vdd sources, 2 ns edges behind 1 kOhm
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
Ren en_src en 1k
Vrange range_src 0 {range_code*vdd}
Rrange range_src range 1k
Vth vth_src 0 0.5
Rth vth_src vth 10k
Vtrim trim_hi 0 {vdd}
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

* KLU at the default tolerances. reltol = 2e-3 scattered the eight-period time by 0.03 %, which is 0.4
* counts of a fine conversion.
.option klu

xdut vdd vss en clk vth range tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 done fosse_thermo
