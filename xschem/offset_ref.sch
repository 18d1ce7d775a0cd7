v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_ref: offset reference, I_OFF = V_TH / R_off (typed out from spice/leaf/offset_ref.spice by xschem/typeout.py)} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=en_a}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=vth}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=ioff}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=EN_P L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_XEN_P_0 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l_XEN_P_1 lab=en_a}
C {lab_pin.sym} 20 -30 0 1 {name=l_XEN_P_2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_XEN_P_3 lab=vdd}
T {enable complement} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=EN_N L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l_XEN_N_0 lab=en_b}
C {lab_pin.sym} 400 0 0 0 {name=l_XEN_N_1 lab=en_a}
C {lab_pin.sym} 440 30 0 1 {name=l_XEN_N_2 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l_XEN_N_3 lab=vss}
T {enable complement} 470 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 0 0 0 {name=HEAD L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l_XHEAD_0 lab=rail}
C {lab_pin.sym} 820 0 0 0 {name=l_XHEAD_1 lab=en_b}
C {lab_pin.sym} 860 -30 0 1 {name=l_XHEAD_2 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l_XHEAD_3 lab=vdd}
T {The lvt devices leak tens of nA at ff and 125 C with the gate at the source, so a high-Vt header cuts their rail in power-down.} 890 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=BIAS L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l_XBIAS_0 lab=ibias}
C {lab_pin.sym} 1240 0 0 0 {name=l_XBIAS_1 lab=ibias}
C {lab_pin.sym} 1280 -30 0 1 {name=l_XBIAS_2 lab=rail}
C {lab_pin.sym} 1280 0 0 1 {name=l_XBIAS_3 lab=vdd}
T {bias input diode, lvt to keep the pin above 0.6 V at ss and -40 C} 1310 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=TAIL L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l_XTAIL_0 lab=tail}
C {lab_pin.sym} 1660 0 0 0 {name=l_XTAIL_1 lab=ibias}
C {lab_pin.sym} 1700 -30 0 1 {name=l_XTAIL_2 lab=rail}
C {lab_pin.sym} 1700 0 0 1 {name=l_XTAIL_3 lab=vdd}
T {tail, copy of ibias} 1730 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=IN_REF L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l_XIN_REF_0 lab=load}
C {lab_pin.sym} 2080 0 0 0 {name=l_XIN_REF_1 lab=vth}
C {lab_pin.sym} 2120 -30 0 1 {name=l_XIN_REF_2 lab=tail}
C {lab_pin.sym} 2120 0 0 1 {name=l_XIN_REF_3 lab=tail}
T {input pair, well at source} 2150 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=IN_FB L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l_XIN_FB_0 lab=ota_out}
C {lab_pin.sym} -20 260 0 0 {name=l_XIN_FB_1 lab=fb}
C {lab_pin.sym} 20 230 0 1 {name=l_XIN_FB_2 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l_XIN_FB_3 lab=tail}
T {input pair, well at source} 50 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=LOAD_D L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l_XLOAD_D_0 lab=load}
C {lab_pin.sym} 400 260 0 0 {name=l_XLOAD_D_1 lab=load}
C {lab_pin.sym} 440 290 0 1 {name=l_XLOAD_D_2 lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l_XLOAD_D_3 lab=vss}
T {load mirror, long L} 470 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=LOAD_O L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l_XLOAD_O_0 lab=ota_out}
C {lab_pin.sym} 820 260 0 0 {name=l_XLOAD_O_1 lab=load}
C {lab_pin.sym} 860 290 0 1 {name=l_XLOAD_O_2 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l_XLOAD_O_3 lab=vss}
T {load mirror, long L} 890 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 260 0 0 {name=COMP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l_XCOMP_0 lab=ota_out}
C {lab_pin.sym} 1260 290 0 0 {name=l_XCOMP_1 lab=vss}
T {dominant pole} 1310 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 260 0 0 {name=FOLLOW L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l_XFOLLOW_0 lab=follow}
C {lab_pin.sym} 1660 260 0 0 {name=l_XFOLLOW_1 lab=ota_out}
C {lab_pin.sym} 1700 290 0 1 {name=l_XFOLLOW_2 lab=fb}
C {lab_pin.sym} 1700 260 0 1 {name=l_XFOLLOW_3 lab=fb}
T {Follower body is tied to its source, in its own deep-nwell p-well, so its gate stays inside the OTA output range at 125 C.} 1730 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=ROFF_A W=0.35 L=880 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 290 0 0 {name=l_XROFF_A_0 lab=fb}
C {lab_pin.sym} 2100 230 0 0 {name=l_XROFF_A_1 lab=roff_mid}
C {lab_pin.sym} 2080 260 0 0 {name=l_XROFF_A_2 lab=vss}
T {R_off, same body as the core R_b} 2150 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=ROFF_B W=0.35 L=880 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 550 0 0 {name=l_XROFF_B_0 lab=roff_mid}
C {lab_pin.sym} 0 490 0 0 {name=l_XROFF_B_1 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l_XROFF_B_2 lab=vss}
T {R_off, same body as the core R_b} 50 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=MIR_D L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l_XMIR_D_0 lab=mirror_mid}
C {lab_pin.sym} 400 520 0 0 {name=l_XMIR_D_1 lab=follow}
C {lab_pin.sym} 440 490 0 1 {name=l_XMIR_D_2 lab=rail}
C {lab_pin.sym} 440 520 0 1 {name=l_XMIR_D_3 lab=vdd}
T {output mirror input, low-voltage cascode} 470 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=MIR_DC L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l_XMIR_DC_0 lab=follow}
C {lab_pin.sym} 820 520 0 0 {name=l_XMIR_DC_1 lab=bias_cp}
C {lab_pin.sym} 860 490 0 1 {name=l_XMIR_DC_2 lab=mirror_mid}
C {lab_pin.sym} 860 520 0 1 {name=l_XMIR_DC_3 lab=vdd}
T {output mirror input cascode} 890 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 520 0 0 {name=MIR_O L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l_XMIR_O_0 lab=out_mid}
C {lab_pin.sym} 1240 520 0 0 {name=l_XMIR_O_1 lab=follow}
C {lab_pin.sym} 1280 490 0 1 {name=l_XMIR_O_2 lab=rail}
C {lab_pin.sym} 1280 520 0 1 {name=l_XMIR_O_3 lab=vdd}
T {output mirror leg} 1310 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 520 0 0 {name=MIR_OC L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l_XMIR_OC_0 lab=ioff}
C {lab_pin.sym} 1660 520 0 0 {name=l_XMIR_OC_1 lab=bias_cp}
C {lab_pin.sym} 1700 490 0 1 {name=l_XMIR_OC_2 lab=out_mid}
C {lab_pin.sym} 1700 520 0 1 {name=l_XMIR_OC_3 lab=vdd}
T {output mirror leg cascode} 1730 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 520 0 0 {name=CASC_B L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l_XCASC_B_0 lab=bias_stack}
C {lab_pin.sym} 2080 520 0 0 {name=l_XCASC_B_1 lab=bias_cp}
C {lab_pin.sym} 2120 490 0 1 {name=l_XCASC_B_2 lab=rail}
C {lab_pin.sym} 2120 520 0 1 {name=l_XCASC_B_3 lab=vdd}
T {Small W/L in strong inversion sets the cascode gate low enough for the mirror devices.} 2150 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=CASC_B2 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l_XCASC_B2_0 lab=bias_cp}
C {lab_pin.sym} -20 780 0 0 {name=l_XCASC_B2_1 lab=bias_cp}
C {lab_pin.sym} 20 750 0 1 {name=l_XCASC_B2_2 lab=bias_stack}
C {lab_pin.sym} 20 780 0 1 {name=l_XCASC_B2_3 lab=vdd}
T {second half of the series pair, as one device of twice the length} 50 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=CASC_S L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l_XCASC_S_0 lab=bias_cp}
C {lab_pin.sym} 400 780 0 0 {name=l_XCASC_S_1 lab=load}
C {lab_pin.sym} 440 810 0 1 {name=l_XCASC_S_2 lab=vss}
C {lab_pin.sym} 440 780 0 1 {name=l_XCASC_S_3 lab=vss}
T {cascode bias current from the load mirror} 470 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=OFF_OUT L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l_XOFF_OUT_0 lab=ota_out}
C {lab_pin.sym} 820 780 0 0 {name=l_XOFF_OUT_1 lab=en_b}
C {lab_pin.sym} 860 810 0 1 {name=l_XOFF_OUT_2 lab=vss}
C {lab_pin.sym} 860 780 0 1 {name=l_XOFF_OUT_3 lab=vss}
T {power-down clamps} 890 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=OFF_LOAD L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l_XOFF_LOAD_0 lab=load}
C {lab_pin.sym} 1240 780 0 0 {name=l_XOFF_LOAD_1 lab=en_b}
C {lab_pin.sym} 1280 810 0 1 {name=l_XOFF_LOAD_2 lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l_XOFF_LOAD_3 lab=vss}
T {power-down clamps} 1310 730 0 0 0.2 0.2 {}
C {capa.sym} 1680 780 0 0 {name=Cw_ota_out value=3f m=1}
C {lab_pin.sym} 1680 750 0 0 {name=l_Cw_ota_out_0 lab=ota_out}
C {lab_pin.sym} 1680 810 0 0 {name=l_Cw_ota_out_1 lab=vss}
T {estimated wire load} 1730 730 0 0 0.2 0.2 {}
C {capa.sym} 2100 780 0 0 {name=Cw_fb value=3f m=1}
C {lab_pin.sym} 2100 750 0 0 {name=l_Cw_fb_0 lab=fb}
C {lab_pin.sym} 2100 810 0 0 {name=l_Cw_fb_1 lab=vss}
T {estimated wire load} 2150 730 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=Cw_follow value=2f m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l_Cw_follow_0 lab=follow}
C {lab_pin.sym} 0 1070 0 0 {name=l_Cw_follow_1 lab=vss}
T {estimated wire load} 50 990 0 0 0.2 0.2 {}
C {capa.sym} 420 1040 0 0 {name=Cw_tail value=2f m=1}
C {lab_pin.sym} 420 1010 0 0 {name=l_Cw_tail_0 lab=tail}
C {lab_pin.sym} 420 1070 0 0 {name=l_Cw_tail_1 lab=vss}
T {estimated wire load} 470 990 0 0 0.2 0.2 {}
C {capa.sym} 840 1040 0 0 {name=Cw_bias_cp value=2f m=1}
C {lab_pin.sym} 840 1010 0 0 {name=l_Cw_bias_cp_0 lab=bias_cp}
C {lab_pin.sym} 840 1070 0 0 {name=l_Cw_bias_cp_1 lab=vss}
T {estimated wire load} 890 990 0 0 0.2 0.2 {}
