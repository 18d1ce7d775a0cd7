* trim subtractor, I_OSC = G (I_PTAT + I_CC - O I_OFF)
.subckt trim_subtractor vdd vss en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc
* enable complement
XEN_P en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* enable complement
XEN_N en_b en_a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* The lvt devices leak tens of nA at ff and 125 C with the gate at the source, so a high-Vt header cuts their rail in power-down.
XHEAD rail en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* iptat input diode, cascode stacked on it
XPTAT_D_M0 ptat_gate ptat_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=128 ad=18.56 as=18.85 pd=165.12 ps=167.7 mult=1 m=1
XPTAT_D_M1 ptat_gate ptat_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=128 ad=18.56 as=18.85 pd=165.12 ps=167.7 mult=1 m=1
XPTAT_D_C iptat iptat ptat_gate vss sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 mult=1 m=1
* PTAT copies into the translinear loop
XPTAT_A_M ptat_a_b ptat_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 mult=1 m=1
XPTAT_A_C loop_a iptat ptat_a_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 mult=1 m=1
XPTAT_C_M ptat_c_b ptat_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 mult=1 m=1
XPTAT_C_C loop_b iptat ptat_c_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 mult=1 m=1
* Plain leg without cascode, so the cascode bias starts on its own.
XPTAT_B_M bias_cp ptat_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 mult=1 m=1
XPTAT_L_M bias_cpl ptat_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 mult=1 m=1
* lvt cascode bias, small W/L in strong inversion
XCASCL_D bias_stack bias_cpl rail vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* second half of the series pair, as one device of twice the length
XCASCL_D2 bias_cpl bias_cpl bias_stack vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* cascode bias, small W/L in strong inversion
XCASCP_D bias_cp bias_cp vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* At ff and 125 C these legs run near 0.1 V of V_GS, too little for a low-voltage cascode, so the cascode is stacked on the diode and every bottom device sits at the diode V_DS.
XOFF_D_M0 off_gate off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=102 nf=102 ad=14.79 as=15.08 pd=131.58 ps=134.16 mult=1 m=1
XOFF_D_M1 off_gate off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=101 nf=101 ad=14.79 as=14.79 pd=131.58 ps=131.58 mult=1 m=1
XOFF_D_C ioff ioff off_gate vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=51 nf=51 ad=7.54 as=7.54 pd=67.08 ps=67.08 mult=1 m=1
* I_X for the translinear loop
XOFF_X_M off_x_b off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=61 nf=61 ad=8.99 as=8.99 pd=79.98 ps=79.98 mult=1 m=1
XOFF_X_C loop_fb ioff off_x_b vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64 mult=1 m=1
* fixed offset leg
XOFF_F_M off_f_b off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=167 nf=167 ad=24.36 as=24.36 pd=216.72 ps=216.72 mult=1 m=1
XOFF_F_C diff ioff off_f_b vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=42 nf=42 ad=6.09 as=6.38 pd=54.18 ps=56.76 mult=1 m=1
* offset trim legs, binary
XOFF_0_M off_0_b off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XOFF_0_S off_0_s to0 off_0_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XOFF_0_C diff ioff off_0_s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XOFF_1_M off_1_b off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 m=1
XOFF_1_S off_1_s to1 off_1_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XOFF_1_C diff ioff off_1_s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XOFF_2_M0 off_2_b off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 m=1
XOFF_2_M1 off_2_b off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 m=1
XOFF_2_S off_2_s to2 off_2_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XOFF_2_C diff ioff off_2_s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XOFF_3_M off_3_b off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XOFF_3_S off_3_s to3 off_3_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XOFF_3_C diff ioff off_3_s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XOFF_4_M off_4_b off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 mult=1 m=1
XOFF_4_S off_4_s to4 off_4_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XOFF_4_C diff ioff off_4_s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XOFF_5_M off_5_b off_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 mult=1 m=1
XOFF_5_S off_5_s to5 off_5_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XOFF_5_C diff ioff off_5_s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
* translinear loop, I_CC = I_PTAT^2 / I_X, common well at vdd
XLOOP_A loop_a_mid loop_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 mult=1 m=1
* translinear loop input cascode
XLOOP_AC loop_a bias_cp loop_a_mid vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
* translinear loop
XLOOP_B loop_fb loop_a loop_x vdd sky130_fd_pr__pfet_01v8 L=1 W=128 nf=128 ad=18.56 as=18.85 pd=165.12 ps=167.7 mult=1 m=1
* translinear loop
XLOOP_C loop_b loop_b loop_x vdd sky130_fd_pr__pfet_01v8 L=1 W=160 nf=160 ad=23.2 as=23.49 pd=206.4 ps=208.98 mult=1 m=1
* translinear loop output, I_CC
XLOOP_D loop_d_mid loop_b vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=14 nf=14 ad=2.03 as=2.32 pd=18.06 ps=20.64 mult=1 m=1
* I_CC cascode
XLOOP_DC diff bias_cp loop_d_mid vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
* The common source node is held by this device, whose gate is driven from LOOP_B drain, so LOOP_B carries exactly I_X.
XLOOP_X loop_x loop_fb rail vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* local loop compensation, MIM
XLOOP_COMP loop_fb vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1
* I_PTAT copy into the subtraction node, four units of LOOP_A
XPUSH_0 push_mid loop_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 mult=1 m=1
XPUSH_1 push_mid loop_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 mult=1 m=1
XPUSH_2 push_mid loop_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 mult=1 m=1
XPUSH_3 push_mid loop_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 mult=1 m=1
* I_PTAT copy cascode
XPUSH_C diff bias_cp push_mid vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 mult=1 m=1
* Subtraction node diode of 104 units, against which the tt part needs about 170 units of gain (code 57).
XDIFF_D_M diff_gate diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=104 nf=104 ad=15.08 as=15.37 pd=134.16 ps=136.74 mult=1 m=1
XDIFF_D_C diff diff diff_gate vss sky130_fd_pr__nfet_01v8 L=0.5 W=26 nf=26 ad=3.77 as=4.06 pd=33.54 ps=36.12 mult=1 m=1
* Fixed gain leg of 113 units, so the word reaches 0.66 to 1.41 of the tt part's gain in steps of 0.59 %.
XGAIN_F_M gain_f_b diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=113 nf=113 ad=16.53 as=16.53 pd=147.06 ps=147.06 mult=1 m=1
XGAIN_F_C gain diff gain_f_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=28 nf=28 ad=4.06 as=4.35 pd=36.12 ps=38.7 mult=1 m=1
* gain trim legs, binary
XGAIN_0_M gain_0_b diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XGAIN_0_S gain_0_s tg0 gain_0_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XGAIN_0_C gain diff gain_0_s vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XGAIN_1_M gain_1_b diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 m=1
XGAIN_1_S gain_1_s tg1 gain_1_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XGAIN_1_C gain diff gain_1_s vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XGAIN_2_M0 gain_2_b diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 m=1
XGAIN_2_M1 gain_2_b diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 m=1
XGAIN_2_S gain_2_s tg2 gain_2_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XGAIN_2_C gain diff gain_2_s vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XGAIN_3_M gain_3_b diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XGAIN_3_S gain_3_s tg3 gain_3_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XGAIN_3_C gain diff gain_3_s vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XGAIN_4_M gain_4_b diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 mult=1 m=1
XGAIN_4_S gain_4_s tg4 gain_4_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XGAIN_4_C gain diff gain_4_s vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XGAIN_5_M gain_5_b diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 mult=1 m=1
XGAIN_5_S gain_5_s tg5 gain_5_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XGAIN_5_C gain diff gain_5_s vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XGAIN_6_M gain_6_b diff_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 mult=1 m=1
XGAIN_6_S gain_6_s tg6 gain_6_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XGAIN_6_C gain diff gain_6_s vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 mult=1 m=1
* output mirror input, low-voltage cascode
XOUT_D gain_mid gain rail vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* output mirror input cascode
XOUT_DC gain bias_cpl gain_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* output source
XOUT_O out_mid gain rail vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* output cascode, keeps I_OSC flat over the ramp
XOUT_OC iosc bias_cpl out_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* Wake-up timer, charged to vdd in power-down and run down by a PTAT leg after enable.
XTIMER_P timer en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* timer discharge leg, enable device in series against leakage
XTIMER_N timer_b ptat_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
XTIMER_S timer en_a timer_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* timer capacitor, MIM
XTIMER_C timer vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1
* The boost ends once the timer has fallen by one PMOS threshold, so its length follows the loop_a swing.
XCTL_P boost_ctl timer vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* holds boost_ctl low while the timer is high
XCTL_N boost_ctl ptat_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 mult=1 m=1
* boost enable, inverted boost_ctl
XBOOST_INV_P boost_on boost_ctl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XBOOST_INV_N boost_on boost_ctl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* extra PTAT leg on loop_a while boost_on is high
XBOOST_M boost_b ptat_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=96 ad=13.92 as=14.21 pd=123.84 ps=126.42 mult=1 m=1
XBOOST_S loop_a boost_on boost_b vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* power-down clamps
XPD_IPTAT iptat en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XPD_PTAT_GATE ptat_gate en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XPD_IOFF ioff en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XPD_OFF_GATE off_gate en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XPD_DIFF diff en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XPD_DIFF_GATE diff_gate en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* power-down clamps
XPD_LOOP_A loop_a en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XPD_LOOP_B loop_b en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XPD_BIAS_CP bias_cp en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XPD_GAIN gain en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XPD_BOOST_CTL boost_ctl en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* estimated wire load
Cw_iptat iptat vss 3f
* estimated wire load
Cw_ioff ioff vss 4f
* estimated wire load
Cw_diff diff vss 4f
* estimated wire load
Cw_gain gain vss 4f
* estimated wire load
Cw_loop_x loop_x vss 2f
* estimated wire load
Cw_loop_fb loop_fb vss 2f
* estimated wire load
Cw_loop_a loop_a vss 2f
* estimated wire load
Cw_loop_b loop_b vss 2f
* estimated wire load
Cw_bias_cp bias_cp vss 3f
.ends
