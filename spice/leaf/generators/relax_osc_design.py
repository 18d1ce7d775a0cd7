note("ramp capacitor, 1 pF including the 0.15 um edge bias of the model")
raw("Xramp_cap iosc vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 mult=1 m=1")

note("enable complement pull-up, long L for low leakage")
mos("en_pullup", "p", "en_n", "en_a", "vdd", "vdd", 0.42, 1)
note("enable complement pull-down, long L for low leakage")
mos("en_pulldown", "n", "en_n", "en_a", "vss", "vss", 0.42, 1)

note("bias diode, lvt so the pin stays above 0.6 V at ss and -40 C")
mos("bias_diode", K_MIR, "ibias", "ibias", "vdd_bias", "vdd", W_UNIT, L_MIR)
note("bias rail header, opens in power-down because the lvt mirror legs leak tens of nA at ff and 125 C")
mos("bias_header", "ph", "vdd_bias", "en_n", "vdd", "vdd", W_BHDR, 0.5)
note("bias pulled to vdd in power-down")
mos("bias_off", "p", "ibias", "en_a", "vdd", "vdd", 0.42, 0.5)

note("comparator tail, unit legs of the bias diode")
for i in range(N_TAIL):
    mos(f"tail{i}", K_MIR, "tail", "ibias", "vdd_bias", "vdd", W_UNIT, L_MIR)
note("ramp input, lvt with the well on the source because the ramp starts at 0 V")
mos("in_ramp", "pl", "mirror", "iosc", "tail", "tail", W_IN, L_IN)
note("threshold input, matched to the ramp input")
mos("in_vth", "pl", "stage1", "vth", "tail", "tail", W_IN, L_IN)
note("mirror load diode, lvt for pair headroom at ff and 125 C")
mos("load_diode", K_LOAD, "mirror", "mirror", "vss", "vss", W_LOAD, L_LOAD)
note("mirror load output")
mos("load_out", K_LOAD, "stage1", "mirror", "vss", "vss", W_LOAD, L_LOAD)

note("Second stage at the current density of the first-stage load, so it trips at balance however little gain the first stage has at ff and 125 C.")
for i in range(N_GAIN):
    mos(f"gain{i}", K_LOAD, GAIN_DRAIN, "stage1", "vss", "vss", W_GAIN, L_GAIN)
if CASCODE:
    note("second stage cascode on a fixed bias, keeps the gain device drain off the supply")
    mos("gain_cascode", CASC_KIND, "compare_n", "cascode_bias", "gain_drain", "vss", W_CASC, L_CASC)
note("second stage load")
for i in range(N_STAGE2):
    mos(f"stage2_load{i}", K_MIR, "stage2_top" if PD_HIGH else "compare_n", "ibias", "vdd_bias", "vdd", W_S2, L_S2)
if PD_HIGH:
    note("load switch, opens in power-down so the held-high output cannot leak back into the bias rail")
    mos("stage2_switch", "p", "compare_n", "en_n", "stage2_top", "vdd", W_S2SW, 0.15)
note("recovery boost legs")
for i in range(N_BOOST):
    mos(f"boost{i}", K_MIR, "boost", "ibias", "vdd_bias", "vdd", W_UNIT, L_MIR)
note("boost switch, on only while the pulse is high")
mos("boost_switch", "p", "stage2_top" if PD_HIGH else "compare_n", BOOST_GATE, "boost", "vdd", 0.42, 0.15)
if COMPARE_OFF or PD_HIGH:
    note("comparator output held high in power-down, so an enable with an empty ramp starts without a reset")
    mos("compare_off", "p", "compare_n", "en_a", "vdd", "vdd", 0.42, 0.5)

note("header of the gated rail, sized for the reset edge current")
mos("header", "ph", "vdd_gated", "en_n", "vdd", "vdd", W_HDR, L_HDR)
note("gated rail decoupling")
raw(f"Xgated_cap vdd_gated vss sky130_fd_pr__cap_mim_m3_1 W={W_DECAP} L={W_DECAP} mult=1 m=1")

note("sink bias feed")
mos("sink_feed", K_MIR, "cascode_bias" if CASCODE else "bias_n", "ibias", "vdd_bias", "vdd", W_UNIT, L_MIR)
if CASCODE:
    note("cascode bias diode stacked on the sink diode")
    mos("cascode_diode", "nl", "cascode_bias", "cascode_bias", "bias_n", "vss", W_CDI, L_CDI)
note("sink bias diode")
mos("sink_diode", "n", "bias_n", "bias_n", "vss", "vss", 0.5, 1)

note("pulse set, trips a fixed threshold below vdd")
mos("pulse_set", SET_KIND, "pulse", "compare_n", SET_SRC, "vdd", W_SET, L_SET)
note("pulse hold switch")
mos("pulse_hold", "n", "pulse", "pulse_n", "hold", "vss", 0.42, 0.15)
note("hold current, sets how far compare_n must fall before the pulse sets")
mos("hold_source", "n", "hold", "bias_n", "vss", "vss", W_HOLDS, L_HOLDS)
note("keeper current, holds the pulse high while the timer runs")
for i in range(N_KEEP if KEEPER else 0):
    mos(f"keeper{i}", K_MIR, "keep" if KEEP_SWITCH else "pulse", "ibias", "vdd_bias", "vdd", W_UNIT, L_MIR)
if KEEP_SWITCH:
    note("keeper switch, turns the keeper on once the pulse has set so the pulse latches")
    mos("keep_switch", "p", "pulse", "pulse_n", "keep", "vdd", 0.42, 0.15)
note("timer end, trips where it overcomes the keeper current")
mos("pulse_clear", "n", "pulse", "timer", "clear", "vss", W_CLEAR, L_CLEAR)
note("clear only once the comparator has fallen, so a high comparator keeps the reset on")
mos("clear_enable", "n", "clear", "compare_n", "vss", "vss", W_CLEAR, 0.15)

note("pulse inverter pull-up")
mos("pulse_inv_p", "p", "pulse_n", "pulse", "vdd_gated", "vdd", 1.0, 0.15)
note("pulse inverter pull-down")
mos("pulse_inv_n", "n", "pulse_n", "pulse", "vss", "vss", 0.5, 0.15)

if TIMER_GATE:
    note("timer bias passed only while the pulse is high, the legs draw nothing between pulses")
    mos("timer_pass", "pl", "timer_bias", "pulse_n", "ibias", "vdd", 1.0, 0.35)
    note("timer legs held off between pulses")
    mos("timer_off", "p", "timer_bias", "pulse", "vdd_bias", "vdd", 0.42, 0.15)
if TIMER_SRC_GATE:
    note("timer supply switch, the timer legs draw nothing between pulses")
    mos("timer_switch", "p", "timer_supply", "pulse_n", "vdd_bias", "vdd", W_TSW, 0.15)
note("timer charge current")
for i in range(N_TIMER):
    mos(f"timer_source{i}", K_MIR, "timer", "timer_bias" if TIMER_GATE else "ibias", "timer_supply" if TIMER_SRC_GATE else "vdd_bias", "vdd", W_TIMER, L_TIMER)
note("timer held at 0 V between pulses")
mos("timer_reset", "n", "timer", "pulse_n", "vss", "vss", 0.42, 0.15)

note("reset driver pull-up")
mos("reset_drv_p", "p", "reset", "pulse_n", "vdd_gated", "vdd", 2.0, 0.15)
note("reset driver pull-down")
mos("reset_drv_n", "n", "reset", "pulse_n", "vss", "vss", W_RDN, L_RDN)
if DUMMY:
    note("dummy driver pull-up, the dummy turns on after the switch opens")
    mos("dummy_drv_p", "p", "reset_n", "reset", "vdd_gated", "vdd", 0.84, 0.15)
    note("dummy driver pull-down")
    mos("dummy_drv_n", "n", "reset_n", "reset", "vss", "vss", 0.42, 0.15)

note("Reset switch, wide enough to empty the ramp within the short pulse at ff and 125 C.")
mos("reset_switch", "n", "iosc", "reset", "vss", "vss", W_SW, 0.15)
if DUMMY:
    note("half-size dummy takes back the channel charge of the switch")
    mos("reset_dummy", "n", "iosc", "reset_n", "iosc", "vss", W_DUM, 0.15)

note("output cell on the gated rail")
raw("Xosc_inv pulse_n vss vss vdd vdd_gated osc sky130_fd_sc_hd__inv_1")

note("ramp held at 0 V in power-down")
mos("hold_ramp", "n", "iosc", "en_n", "vss", "vss", 0.42, 0.5)
note("reset clamp for power-down")
mos("clamp_reset", "n", "reset", "en_n", "vss", "vss", 0.42, 0.15)
note("output clamp for power-down")
mos("clamp_osc", "n", "osc", "en_n", "vss", "vss", 0.42, 0.15)
note("pulse clamp for power-down")
mos("clamp_pulse", "n", "pulse", "en_n", "vss", "vss", 0.42, 0.15)

note("estimated wire load")
raw("Cw_stage1 stage1 vss 1f")
note("estimated wire load")
raw("Cw_compare_n compare_n vss 2f")
note("estimated wire load")
raw("Cw_pulse pulse vss 2f")
note("estimated wire load")
raw("Cw_timer timer vss 1f")
note("estimated wire load")
raw("Cw_reset reset vss 3f")
note("estimated wire load")
raw("Cw_osc osc vss 3f")
