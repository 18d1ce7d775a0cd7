* the front end on its own ramped supply, en_a tied to the supply and the trim pins on that supply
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
