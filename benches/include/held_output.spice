* core, offset reference and subtractor, with the oscillator's capacitor node held at 0.25 V
* Viptat and Vout measure I_PTAT and I_OSC.
.include $ROOT/benches/include/afe_pins.spice
xcore vdd 0 en_a iptat_core ibias_ref ibias_osc thermo_core
Viptat iptat_core iptat 0
xref vdd 0 en_a vth ibias_ref ioff offset_ref
xsub vdd 0 en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc trim_subtractor
Vout iosc 0 0.25

* the oscillator's bias input: a diode-connected PMOS as in relax_osc
xbias_osc ibias_osc ibias_osc vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
