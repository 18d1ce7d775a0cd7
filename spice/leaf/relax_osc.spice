* relax_osc: MIM ramp, two-stage comparator, timed reset and gated output
.subckt relax_osc vdd vss en_a vth iosc ibias osc
* ramp capacitor, 1 pF including the 0.15 um edge bias of the model
Xramp_cap iosc vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 mult=1 m=1
* enable complement pull-up, long L for low leakage
Xen_pullup en_n en_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* enable complement pull-down, long L for low leakage
Xen_pulldown en_n en_a vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* bias diode, lvt so the pin stays above 0.6 V at ss and -40 C
Xbias_diode ibias ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* bias rail header, opens in power-down because the lvt mirror legs leak tens of nA at ff and 125 C
Xbias_header vdd_bias en_n vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* bias pulled to vdd in power-down
Xbias_off ibias en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* comparator tail, unit legs of the bias diode
Xtail0 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail1 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail2 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail3 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail4 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail5 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail6 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail7 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail8 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail9 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail10 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail11 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail12 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail13 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtail14 tail ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* ramp input, lvt with the well on the source because the ramp starts at 0 V
Xin_ramp mirror iosc tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* threshold input, matched to the ramp input
Xin_vth stage1 vth tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* mirror load diode, lvt for pair headroom at ff and 125 C
Xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt L=0.42 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* mirror load output
Xload_out stage1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt L=0.42 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* Second stage at the current density of the first-stage load, so it trips at balance however little gain the first stage has at ff and 125 C.
Xgain0 gain_drain stage1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.42 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 mult=1 m=1
* second stage cascode on a fixed bias, keeps the gain device drain off the supply
Xgain_cascode compare_n cascode_bias gain_drain vss sky130_fd_pr__nfet_01v8_lvt L=0.42 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* second stage load
Xstage2_load0 stage2_top ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* load switch, opens in power-down so the held-high output cannot leak back into the bias rail
Xstage2_switch compare_n en_n stage2_top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* recovery boost legs
Xboost0 boost ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xboost1 boost ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xboost2 boost ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xboost3 boost ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* boost switch, on only while the pulse is high
Xboost_switch stage2_top pulse_n boost vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* comparator output held high in power-down, so an enable with an empty ramp starts without a reset
Xcompare_off compare_n en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* header of the gated rail, sized for the reset edge current
Xheader vdd_gated en_n vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1
* gated rail decoupling
Xgated_cap vdd_gated vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 mult=1 m=1
* sink bias feed
Xsink_feed cascode_bias ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* cascode bias diode stacked on the sink diode
Xcascode_diode cascode_bias cascode_bias bias_n vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* sink bias diode
Xsink_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* pulse set, trips a fixed threshold below vdd
Xpulse_set pulse compare_n vdd_gated vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* pulse hold switch
Xpulse_hold pulse pulse_n hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* hold current, sets how far compare_n must fall before the pulse sets
Xhold_source hold bias_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* keeper current, holds the pulse high while the timer runs
Xkeeper0 keep ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xkeeper1 keep ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* keeper switch, turns the keeper on once the pulse has set so the pulse latches
Xkeep_switch pulse pulse_n keep vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* timer end, trips where it overcomes the keeper current
Xpulse_clear pulse timer clear vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* clear only once the comparator has fallen, so a high comparator keeps the reset on
Xclear_enable clear compare_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* pulse inverter pull-up
Xpulse_inv_p pulse_n pulse vdd_gated vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* pulse inverter pull-down
Xpulse_inv_n pulse_n pulse vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* timer charge current
Xtimer_source0 timer ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xtimer_source1 timer ibias vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* timer held at 0 V between pulses
Xtimer_reset timer pulse_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* reset driver pull-up
Xreset_drv_p reset pulse_n vdd_gated vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* reset driver pull-down
Xreset_drv_n reset pulse_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* dummy driver pull-up, the dummy turns on after the switch opens
Xdummy_drv_p reset_n reset vdd_gated vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* dummy driver pull-down
Xdummy_drv_n reset_n reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* Reset switch, wide enough to empty the ramp within the short pulse at ff and 125 C.
Xreset_switch iosc reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* half-size dummy takes back the channel charge of the switch
Xreset_dummy iosc reset_n iosc vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* output cell on the gated rail
Xosc_inv pulse_n vss vss vdd vdd_gated osc sky130_fd_sc_hd__inv_1
* ramp held at 0 V in power-down
Xhold_ramp iosc en_n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* reset clamp for power-down
Xclamp_reset reset en_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* output clamp for power-down
Xclamp_osc osc en_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* pulse clamp for power-down
Xclamp_pulse pulse en_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* estimated wire load
Cw_stage1 stage1 vss 1f
* estimated wire load
Cw_compare_n compare_n vss 2f
* estimated wire load
Cw_pulse pulse vss 2f
* estimated wire load
Cw_timer timer vss 1f
* estimated wire load
Cw_reset reset vss 3f
* estimated wire load
Cw_osc osc vss 3f
.ends
