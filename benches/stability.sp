* fosse-thermo stability: the offset reference loop opened at the OTA's feedback gate
* A 1 GH inductor closes the loop at DC, so the operating point is the real one, and a 1 F capacitor drives
* the opened gate at AC. The loop gain is T = -v(fb) / v(fb_gate). The core biases the OTA at each corner,
* and the subtractor stays as the offset reference's load. iptat_na shows that the operating point is the
* running one.
.include $ROOT/build/offset_ref_open.spice
.include $ROOT/benches/include/afe_pins.spice
Vdd vdd 0 {vdd}
Ren vdd en_a 1k
xcore vdd 0 en_a iptat_core ibias_ref ibias_osc thermo_core
Viptat iptat_core iptat 0
xbias_osc ibias_osc ibias_osc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xref vdd 0 en_a vth ibias_ref ioff fb fb_gate offset_ref_open
xsub vdd 0 en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc trim_subtractor
Vout iosc 0 0.25
Lbreak fb fb_gate 1G
Cinject fb_gate inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let iptat_na = i(Viptat) * 1e9
echo "iptat_na = $&iptat_na"
ac dec 40 10 1e9
let loop_gain = -v(fb) / v(fb_gate)
let magnitude = db(loop_gain)
let margin = 180 + 180 / pi * cph(loop_gain)
meas ac unity_hz when magnitude=0 fall=1
meas ac pm_deg find margin at=unity_hz
meas ac dc_gain_db find magnitude at=10
.endc
.end
