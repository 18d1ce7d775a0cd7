* fosse-thermo stability: the offset reference loop opened at the OTA's feedback gate
* A 1 GH inductor closes the loop at DC, so the operating point is the real one, and a 1 F capacitor drives
* the opened gate at AC. The loop gain is T = -v(fb) / v(fb_gate). The core's bias currents come from
* ideal sources at their typical values, because a DC operating point of the self-biased core can land in
* another state at ff_hot. The subtractor stays as the offset reference's load.
.include $ROOT/build/offset_ref_open.spice
.include $ROOT/benches/include/afe_pins.spice
Vdd vdd 0 {vdd}
Ren vdd en_a 1k
Ibias_ref ibias_ref 0 0.25u
Iptat vdd iptat 0.5u
xref vdd 0 en_a vth ibias_ref ioff fb fb_gate offset_ref_open
xsub vdd 0 en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc trim_subtractor
Vout iosc 0 0.25
Lbreak fb fb_gate 1G
Cinject fb_gate inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
ac dec 40 10 1e9
let loop_gain = -v(fb) / v(fb_gate)
let magnitude = db(loop_gain)
let margin = 180 + 180 / pi * cph(loop_gain)
meas ac unity_hz when magnitude=0 fall=1
meas ac pm_deg find margin at=unity_hz
meas ac dc_gain_db find magnitude at=10
.endc
.end
