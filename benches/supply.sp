* fosse-thermo supply shift: the front end at 1.6 V and at 1.95 V side by side, eight periods each
.include $ROOT/spice/thermo_afe.spice
.include $ROOT/benches/include/afe_pins.spice
* the die temperature as a node, to turn the frequency shift into degrees
Btemp temp_c 0 V=temper
* Both copies start from the operating point with their capacitors empty (see afe_front.spice). The
* operating point goes to source stepping and falls back to 60 us of transient, as in the resolution bench.
.option klu trtol=1
.ic v(xlow.iosc)=0 v(xhigh.iosc)=0
Vlow vdd_low 0 1.6
Vhigh vdd_high 0 1.95
Ren_low vdd_low en_low 1k
Ren_high vdd_high en_high 1k
xlow vdd_low 0 en_low vth osc_low tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 thermo_afe
xhigh vdd_high 0 en_high vth osc_high tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 thermo_afe
xload_low osc_low 0 0 vdd_low vdd_low load_low sky130_fd_sc_hd__buf_1
xload_high osc_high 0 0 vdd_high vdd_high load_high sky130_fd_sc_hd__buf_1

.control
set num_threads=1
optran 0 0 1 500n 60u 0
save v(xlow.xref.fb) v(xhigh.xref.fb) v(temp_c) v(osc_low) v(osc_high) v(xlow.iosc) v(xhigh.iosc) v(vth)
tran 10n 45u
meas tran eight_low trig v(osc_low) val=0.8 rise=3 targ v(osc_low) val=0.8 rise=11
meas tran eight_high trig v(osc_high) val=0.975 rise=3 targ v(osc_high) val=0.975 rise=11
meas tran ramp_low trig v(xlow.iosc) val=0.05 rise=6 targ v(xlow.iosc) val=0.45 rise=6
meas tran ramp_high trig v(xhigh.iosc) val=0.05 rise=6 targ v(xhigh.iosc) val=0.45 rise=6
let f_low = 8 / eight_low
let f_high = 8 / eight_high
meas tran die_c find v(temp_c) at=1u
meas tran fb_low avg v(xlow.xref.fb) from=30u to=45u
meas tran fb_high avg v(xhigh.xref.fb) from=30u to=45u
meas tran vth_avg avg v(vth) from=30u to=45u
* f is proportional to T - T0, with T0 = -122.5 C at mid codes
let shift_degc = abs(f_high / f_low - 1) * (die_c + 122.5)
let td_ns_1v6 = (eight_low / 8 - ramp_low / 0.8) * 1e9
let td_ns_1v95 = (eight_high / 8 - ramp_high / 0.8) * 1e9
echo "shift_degc = $&shift_degc"
echo "td_ns_1v6 = $&td_ns_1v6"
echo "td_ns_1v95 = $&td_ns_1v95"
let ota_offset_mv_1v6 = (fb_low - vth_avg) * 1e3
let ota_offset_mv_1v95 = (fb_high - vth_avg) * 1e3
echo "ota_offset_mv_1v6 = $&ota_offset_mv_1v6"
echo "ota_offset_mv_1v95 = $&ota_offset_mv_1v95"
.endc
.end
