* fosse-thermo analog front end: core, offset reference, subtractor and oscillator
.subckt thermo_afe vdd vss en_a vth osc tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5
xcore vdd vss en_a iptat ibias_ref ibias_osc thermo_core
xref vdd vss en_a vth ibias_ref ioff offset_ref
xsub vdd vss en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc trim_subtractor
xosc vdd vss en_a vth iosc ibias_osc osc relax_osc

* estimated wire loads of the block-to-block nets
Cw_iptat iptat vss 5f
Cw_ioff ioff vss 5f
Cw_iosc iosc vss 5f
Cw_ibias_ref ibias_ref vss 5f
Cw_ibias_osc ibias_osc vss 5f
Cw_en_a en_a vss 10f
.ends thermo_afe
