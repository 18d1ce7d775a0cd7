v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {relax_osc: relax_osc: MIM ramp, two-stage comparator, timed reset and gated output (typed out from spice/leaf/relax_osc.spice by xschem/typeout.py)} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=en_a}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=vth}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=iosc}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=osc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=ramp_cap W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_Xramp_cap_0 lab=iosc}
C {lab_pin.sym} 0 30 0 0 {name=l_Xramp_cap_1 lab=vss}
T {ramp capacitor, 1 pF including the 0.15 um edge bias of the model} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=en_pullup L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l_Xen_pullup_0 lab=en_n}
C {lab_pin.sym} 400 0 0 0 {name=l_Xen_pullup_1 lab=en_a}
C {lab_pin.sym} 440 -30 0 1 {name=l_Xen_pullup_2 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l_Xen_pullup_3 lab=vdd}
T {enable complement pull-up, long L for low leakage} 470 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=en_pulldown L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l_Xen_pulldown_0 lab=en_n}
C {lab_pin.sym} 820 0 0 0 {name=l_Xen_pulldown_1 lab=en_a}
C {lab_pin.sym} 860 30 0 1 {name=l_Xen_pulldown_2 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l_Xen_pulldown_3 lab=vss}
T {enable complement pull-down, long L for low leakage} 890 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=bias_diode L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l_Xbias_diode_0 lab=ibias}
C {lab_pin.sym} 1240 0 0 0 {name=l_Xbias_diode_1 lab=ibias}
C {lab_pin.sym} 1280 -30 0 1 {name=l_Xbias_diode_2 lab=vdd_bias}
C {lab_pin.sym} 1280 0 0 1 {name=l_Xbias_diode_3 lab=vdd}
T {bias diode, lvt so the pin stays above 0.6 V at ss and -40 C} 1310 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 0 0 0 {name=bias_header L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l_Xbias_header_0 lab=vdd_bias}
C {lab_pin.sym} 1660 0 0 0 {name=l_Xbias_header_1 lab=en_n}
C {lab_pin.sym} 1700 -30 0 1 {name=l_Xbias_header_2 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l_Xbias_header_3 lab=vdd}
T {bias rail header, opens in power-down because the lvt mirror legs leak tens of nA at ff and 125 C} 1730 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=bias_off L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l_Xbias_off_0 lab=ibias}
C {lab_pin.sym} 2080 0 0 0 {name=l_Xbias_off_1 lab=en_a}
C {lab_pin.sym} 2120 -30 0 1 {name=l_Xbias_off_2 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l_Xbias_off_3 lab=vdd}
T {bias pulled to vdd in power-down} 2150 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=tail0 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l_Xtail0_0 lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l_Xtail0_1 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l_Xtail0_2 lab=vdd_bias}
C {lab_pin.sym} 20 260 0 1 {name=l_Xtail0_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 50 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=tail1 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l_Xtail1_0 lab=tail}
C {lab_pin.sym} 400 260 0 0 {name=l_Xtail1_1 lab=ibias}
C {lab_pin.sym} 440 230 0 1 {name=l_Xtail1_2 lab=vdd_bias}
C {lab_pin.sym} 440 260 0 1 {name=l_Xtail1_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 470 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 260 0 0 {name=tail2 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l_Xtail2_0 lab=tail}
C {lab_pin.sym} 820 260 0 0 {name=l_Xtail2_1 lab=ibias}
C {lab_pin.sym} 860 230 0 1 {name=l_Xtail2_2 lab=vdd_bias}
C {lab_pin.sym} 860 260 0 1 {name=l_Xtail2_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 890 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 260 0 0 {name=tail3 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l_Xtail3_0 lab=tail}
C {lab_pin.sym} 1240 260 0 0 {name=l_Xtail3_1 lab=ibias}
C {lab_pin.sym} 1280 230 0 1 {name=l_Xtail3_2 lab=vdd_bias}
C {lab_pin.sym} 1280 260 0 1 {name=l_Xtail3_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 1310 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 260 0 0 {name=tail4 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l_Xtail4_0 lab=tail}
C {lab_pin.sym} 1660 260 0 0 {name=l_Xtail4_1 lab=ibias}
C {lab_pin.sym} 1700 230 0 1 {name=l_Xtail4_2 lab=vdd_bias}
C {lab_pin.sym} 1700 260 0 1 {name=l_Xtail4_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 1730 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 260 0 0 {name=tail5 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l_Xtail5_0 lab=tail}
C {lab_pin.sym} 2080 260 0 0 {name=l_Xtail5_1 lab=ibias}
C {lab_pin.sym} 2120 230 0 1 {name=l_Xtail5_2 lab=vdd_bias}
C {lab_pin.sym} 2120 260 0 1 {name=l_Xtail5_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 2150 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=tail6 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l_Xtail6_0 lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l_Xtail6_1 lab=ibias}
C {lab_pin.sym} 20 490 0 1 {name=l_Xtail6_2 lab=vdd_bias}
C {lab_pin.sym} 20 520 0 1 {name=l_Xtail6_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 50 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=tail7 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l_Xtail7_0 lab=tail}
C {lab_pin.sym} 400 520 0 0 {name=l_Xtail7_1 lab=ibias}
C {lab_pin.sym} 440 490 0 1 {name=l_Xtail7_2 lab=vdd_bias}
C {lab_pin.sym} 440 520 0 1 {name=l_Xtail7_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 470 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=tail8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l_Xtail8_0 lab=tail}
C {lab_pin.sym} 820 520 0 0 {name=l_Xtail8_1 lab=ibias}
C {lab_pin.sym} 860 490 0 1 {name=l_Xtail8_2 lab=vdd_bias}
C {lab_pin.sym} 860 520 0 1 {name=l_Xtail8_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 890 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 520 0 0 {name=tail9 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l_Xtail9_0 lab=tail}
C {lab_pin.sym} 1240 520 0 0 {name=l_Xtail9_1 lab=ibias}
C {lab_pin.sym} 1280 490 0 1 {name=l_Xtail9_2 lab=vdd_bias}
C {lab_pin.sym} 1280 520 0 1 {name=l_Xtail9_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 1310 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 520 0 0 {name=tail10 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l_Xtail10_0 lab=tail}
C {lab_pin.sym} 1660 520 0 0 {name=l_Xtail10_1 lab=ibias}
C {lab_pin.sym} 1700 490 0 1 {name=l_Xtail10_2 lab=vdd_bias}
C {lab_pin.sym} 1700 520 0 1 {name=l_Xtail10_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 1730 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 520 0 0 {name=tail11 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l_Xtail11_0 lab=tail}
C {lab_pin.sym} 2080 520 0 0 {name=l_Xtail11_1 lab=ibias}
C {lab_pin.sym} 2120 490 0 1 {name=l_Xtail11_2 lab=vdd_bias}
C {lab_pin.sym} 2120 520 0 1 {name=l_Xtail11_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 2150 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=tail12 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l_Xtail12_0 lab=tail}
C {lab_pin.sym} -20 780 0 0 {name=l_Xtail12_1 lab=ibias}
C {lab_pin.sym} 20 750 0 1 {name=l_Xtail12_2 lab=vdd_bias}
C {lab_pin.sym} 20 780 0 1 {name=l_Xtail12_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 50 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 780 0 0 {name=tail13 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l_Xtail13_0 lab=tail}
C {lab_pin.sym} 400 780 0 0 {name=l_Xtail13_1 lab=ibias}
C {lab_pin.sym} 440 750 0 1 {name=l_Xtail13_2 lab=vdd_bias}
C {lab_pin.sym} 440 780 0 1 {name=l_Xtail13_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 470 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 780 0 0 {name=tail14 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l_Xtail14_0 lab=tail}
C {lab_pin.sym} 820 780 0 0 {name=l_Xtail14_1 lab=ibias}
C {lab_pin.sym} 860 750 0 1 {name=l_Xtail14_2 lab=vdd_bias}
C {lab_pin.sym} 860 780 0 1 {name=l_Xtail14_3 lab=vdd}
T {comparator tail, unit legs of the bias diode} 890 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 780 0 0 {name=in_ramp L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l_Xin_ramp_0 lab=mirror}
C {lab_pin.sym} 1240 780 0 0 {name=l_Xin_ramp_1 lab=iosc}
C {lab_pin.sym} 1280 750 0 1 {name=l_Xin_ramp_2 lab=tail}
C {lab_pin.sym} 1280 780 0 1 {name=l_Xin_ramp_3 lab=tail}
T {ramp input, lvt with the well on the source because the ramp starts at 0 V} 1310 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 780 0 0 {name=in_vth L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l_Xin_vth_0 lab=stage1}
C {lab_pin.sym} 1660 780 0 0 {name=l_Xin_vth_1 lab=vth}
C {lab_pin.sym} 1700 750 0 1 {name=l_Xin_vth_2 lab=tail}
C {lab_pin.sym} 1700 780 0 1 {name=l_Xin_vth_3 lab=tail}
T {threshold input, matched to the ramp input} 1730 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 780 0 0 {name=load_diode L=0.42 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l_Xload_diode_0 lab=mirror}
C {lab_pin.sym} 2080 780 0 0 {name=l_Xload_diode_1 lab=mirror}
C {lab_pin.sym} 2120 810 0 1 {name=l_Xload_diode_2 lab=vss}
C {lab_pin.sym} 2120 780 0 1 {name=l_Xload_diode_3 lab=vss}
T {mirror load diode, lvt for pair headroom at ff and 125 C} 2150 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=load_out L=0.42 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l_Xload_out_0 lab=stage1}
C {lab_pin.sym} -20 1040 0 0 {name=l_Xload_out_1 lab=mirror}
C {lab_pin.sym} 20 1070 0 1 {name=l_Xload_out_2 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l_Xload_out_3 lab=vss}
T {mirror load output} 50 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1040 0 0 {name=gain0 L=0.42 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.254545 nrs=0.254545 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l_Xgain0_0 lab=gain_drain}
C {lab_pin.sym} 400 1040 0 0 {name=l_Xgain0_1 lab=stage1}
C {lab_pin.sym} 440 1070 0 1 {name=l_Xgain0_2 lab=vss}
C {lab_pin.sym} 440 1040 0 1 {name=l_Xgain0_3 lab=vss}
T {Second stage at the current density of the first-stage load, so it trips at balance however little gain the first stage has at ff and 125 C.} 470 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1040 0 0 {name=gain_cascode L=0.42 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l_Xgain_cascode_0 lab=compare_n}
C {lab_pin.sym} 820 1040 0 0 {name=l_Xgain_cascode_1 lab=cascode_bias}
C {lab_pin.sym} 860 1070 0 1 {name=l_Xgain_cascode_2 lab=gain_drain}
C {lab_pin.sym} 860 1040 0 1 {name=l_Xgain_cascode_3 lab=vss}
T {second stage cascode on a fixed bias, keeps the gain device drain off the supply} 890 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1040 0 0 {name=stage2_load0 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l_Xstage2_load0_0 lab=stage2_top}
C {lab_pin.sym} 1240 1040 0 0 {name=l_Xstage2_load0_1 lab=ibias}
C {lab_pin.sym} 1280 1010 0 1 {name=l_Xstage2_load0_2 lab=vdd_bias}
C {lab_pin.sym} 1280 1040 0 1 {name=l_Xstage2_load0_3 lab=vdd}
T {second stage load} 1310 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1040 0 0 {name=stage2_switch L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l_Xstage2_switch_0 lab=compare_n}
C {lab_pin.sym} 1660 1040 0 0 {name=l_Xstage2_switch_1 lab=en_n}
C {lab_pin.sym} 1700 1010 0 1 {name=l_Xstage2_switch_2 lab=stage2_top}
C {lab_pin.sym} 1700 1040 0 1 {name=l_Xstage2_switch_3 lab=vdd}
T {load switch, opens in power-down so the held-high output cannot leak back into the bias rail} 1730 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1040 0 0 {name=boost0 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l_Xboost0_0 lab=boost}
C {lab_pin.sym} 2080 1040 0 0 {name=l_Xboost0_1 lab=ibias}
C {lab_pin.sym} 2120 1010 0 1 {name=l_Xboost0_2 lab=vdd_bias}
C {lab_pin.sym} 2120 1040 0 1 {name=l_Xboost0_3 lab=vdd}
T {recovery boost legs} 2150 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=boost1 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l_Xboost1_0 lab=boost}
C {lab_pin.sym} -20 1300 0 0 {name=l_Xboost1_1 lab=ibias}
C {lab_pin.sym} 20 1270 0 1 {name=l_Xboost1_2 lab=vdd_bias}
C {lab_pin.sym} 20 1300 0 1 {name=l_Xboost1_3 lab=vdd}
T {recovery boost legs} 50 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1300 0 0 {name=boost2 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l_Xboost2_0 lab=boost}
C {lab_pin.sym} 400 1300 0 0 {name=l_Xboost2_1 lab=ibias}
C {lab_pin.sym} 440 1270 0 1 {name=l_Xboost2_2 lab=vdd_bias}
C {lab_pin.sym} 440 1300 0 1 {name=l_Xboost2_3 lab=vdd}
T {recovery boost legs} 470 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1300 0 0 {name=boost3 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l_Xboost3_0 lab=boost}
C {lab_pin.sym} 820 1300 0 0 {name=l_Xboost3_1 lab=ibias}
C {lab_pin.sym} 860 1270 0 1 {name=l_Xboost3_2 lab=vdd_bias}
C {lab_pin.sym} 860 1300 0 1 {name=l_Xboost3_3 lab=vdd}
T {recovery boost legs} 890 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=boost_switch L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=l_Xboost_switch_0 lab=stage2_top}
C {lab_pin.sym} 1240 1300 0 0 {name=l_Xboost_switch_1 lab=pulse_n}
C {lab_pin.sym} 1280 1270 0 1 {name=l_Xboost_switch_2 lab=boost}
C {lab_pin.sym} 1280 1300 0 1 {name=l_Xboost_switch_3 lab=vdd}
T {boost switch, on only while the pulse is high} 1310 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=compare_off L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 1 {name=l_Xcompare_off_0 lab=compare_n}
C {lab_pin.sym} 1660 1300 0 0 {name=l_Xcompare_off_1 lab=en_a}
C {lab_pin.sym} 1700 1270 0 1 {name=l_Xcompare_off_2 lab=vdd}
C {lab_pin.sym} 1700 1300 0 1 {name=l_Xcompare_off_3 lab=vdd}
T {comparator output held high in power-down, so an enable with an empty ramp starts without a reset} 1730 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1300 0 0 {name=header L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l_Xheader_0 lab=vdd_gated}
C {lab_pin.sym} 2080 1300 0 0 {name=l_Xheader_1 lab=en_n}
C {lab_pin.sym} 2120 1270 0 1 {name=l_Xheader_2 lab=vdd}
C {lab_pin.sym} 2120 1300 0 1 {name=l_Xheader_3 lab=vdd}
T {header of the gated rail, sized for the reset edge current} 2150 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=gated_cap W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l_Xgated_cap_0 lab=vdd_gated}
C {lab_pin.sym} 0 1590 0 0 {name=l_Xgated_cap_1 lab=vss}
T {gated rail decoupling} 50 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1560 0 0 {name=sink_feed L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l_Xsink_feed_0 lab=cascode_bias}
C {lab_pin.sym} 400 1560 0 0 {name=l_Xsink_feed_1 lab=ibias}
C {lab_pin.sym} 440 1530 0 1 {name=l_Xsink_feed_2 lab=vdd_bias}
C {lab_pin.sym} 440 1560 0 1 {name=l_Xsink_feed_3 lab=vdd}
T {sink bias feed} 470 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1560 0 0 {name=cascode_diode L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l_Xcascode_diode_0 lab=cascode_bias}
C {lab_pin.sym} 820 1560 0 0 {name=l_Xcascode_diode_1 lab=cascode_bias}
C {lab_pin.sym} 860 1590 0 1 {name=l_Xcascode_diode_2 lab=bias_n}
C {lab_pin.sym} 860 1560 0 1 {name=l_Xcascode_diode_3 lab=vss}
T {cascode bias diode stacked on the sink diode} 890 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=sink_diode L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l_Xsink_diode_0 lab=bias_n}
C {lab_pin.sym} 1240 1560 0 0 {name=l_Xsink_diode_1 lab=bias_n}
C {lab_pin.sym} 1280 1590 0 1 {name=l_Xsink_diode_2 lab=vss}
C {lab_pin.sym} 1280 1560 0 1 {name=l_Xsink_diode_3 lab=vss}
T {sink bias diode} 1310 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1560 0 0 {name=pulse_set L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 1 {name=l_Xpulse_set_0 lab=pulse}
C {lab_pin.sym} 1660 1560 0 0 {name=l_Xpulse_set_1 lab=compare_n}
C {lab_pin.sym} 1700 1530 0 1 {name=l_Xpulse_set_2 lab=vdd_gated}
C {lab_pin.sym} 1700 1560 0 1 {name=l_Xpulse_set_3 lab=vdd}
T {pulse set, trips a fixed threshold below vdd} 1730 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=pulse_hold L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l_Xpulse_hold_0 lab=pulse}
C {lab_pin.sym} 2080 1560 0 0 {name=l_Xpulse_hold_1 lab=pulse_n}
C {lab_pin.sym} 2120 1590 0 1 {name=l_Xpulse_hold_2 lab=hold}
C {lab_pin.sym} 2120 1560 0 1 {name=l_Xpulse_hold_3 lab=vss}
T {pulse hold switch} 2150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=hold_source L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l_Xhold_source_0 lab=hold}
C {lab_pin.sym} -20 1820 0 0 {name=l_Xhold_source_1 lab=bias_n}
C {lab_pin.sym} 20 1850 0 1 {name=l_Xhold_source_2 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l_Xhold_source_3 lab=vss}
T {hold current, sets how far compare_n must fall before the pulse sets} 50 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1820 0 0 {name=keeper0 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1850 0 1 {name=l_Xkeeper0_0 lab=keep}
C {lab_pin.sym} 400 1820 0 0 {name=l_Xkeeper0_1 lab=ibias}
C {lab_pin.sym} 440 1790 0 1 {name=l_Xkeeper0_2 lab=vdd_bias}
C {lab_pin.sym} 440 1820 0 1 {name=l_Xkeeper0_3 lab=vdd}
T {keeper current, holds the pulse high while the timer runs} 470 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1820 0 0 {name=keeper1 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1850 0 1 {name=l_Xkeeper1_0 lab=keep}
C {lab_pin.sym} 820 1820 0 0 {name=l_Xkeeper1_1 lab=ibias}
C {lab_pin.sym} 860 1790 0 1 {name=l_Xkeeper1_2 lab=vdd_bias}
C {lab_pin.sym} 860 1820 0 1 {name=l_Xkeeper1_3 lab=vdd}
T {keeper current, holds the pulse high while the timer runs} 890 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1820 0 0 {name=keep_switch L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1850 0 1 {name=l_Xkeep_switch_0 lab=pulse}
C {lab_pin.sym} 1240 1820 0 0 {name=l_Xkeep_switch_1 lab=pulse_n}
C {lab_pin.sym} 1280 1790 0 1 {name=l_Xkeep_switch_2 lab=keep}
C {lab_pin.sym} 1280 1820 0 1 {name=l_Xkeep_switch_3 lab=vdd}
T {keeper switch, turns the keeper on once the pulse has set so the pulse latches} 1310 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1820 0 0 {name=pulse_clear L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.166667 nrs=0.166667 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l_Xpulse_clear_0 lab=pulse}
C {lab_pin.sym} 1660 1820 0 0 {name=l_Xpulse_clear_1 lab=timer}
C {lab_pin.sym} 1700 1850 0 1 {name=l_Xpulse_clear_2 lab=clear}
C {lab_pin.sym} 1700 1820 0 1 {name=l_Xpulse_clear_3 lab=vss}
T {timer end, trips where it overcomes the keeper current} 1730 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=clear_enable L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.166667 nrs=0.166667 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l_Xclear_enable_0 lab=clear}
C {lab_pin.sym} 2080 1820 0 0 {name=l_Xclear_enable_1 lab=compare_n}
C {lab_pin.sym} 2120 1850 0 1 {name=l_Xclear_enable_2 lab=vss}
C {lab_pin.sym} 2120 1820 0 1 {name=l_Xclear_enable_3 lab=vss}
T {clear only once the comparator has fallen, so a high comparator keeps the reset on} 2150 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=pulse_inv_p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l_Xpulse_inv_p_0 lab=pulse_n}
C {lab_pin.sym} -20 2080 0 0 {name=l_Xpulse_inv_p_1 lab=pulse}
C {lab_pin.sym} 20 2050 0 1 {name=l_Xpulse_inv_p_2 lab=vdd_gated}
C {lab_pin.sym} 20 2080 0 1 {name=l_Xpulse_inv_p_3 lab=vdd}
T {pulse inverter pull-up} 50 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2080 0 0 {name=pulse_inv_n L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l_Xpulse_inv_n_0 lab=pulse_n}
C {lab_pin.sym} 400 2080 0 0 {name=l_Xpulse_inv_n_1 lab=pulse}
C {lab_pin.sym} 440 2110 0 1 {name=l_Xpulse_inv_n_2 lab=vss}
C {lab_pin.sym} 440 2080 0 1 {name=l_Xpulse_inv_n_3 lab=vss}
T {pulse inverter pull-down} 470 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2080 0 0 {name=timer_source0 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2110 0 1 {name=l_Xtimer_source0_0 lab=timer}
C {lab_pin.sym} 820 2080 0 0 {name=l_Xtimer_source0_1 lab=ibias}
C {lab_pin.sym} 860 2050 0 1 {name=l_Xtimer_source0_2 lab=vdd_bias}
C {lab_pin.sym} 860 2080 0 1 {name=l_Xtimer_source0_3 lab=vdd}
T {timer charge current} 890 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2080 0 0 {name=timer_source1 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 1 {name=l_Xtimer_source1_0 lab=timer}
C {lab_pin.sym} 1240 2080 0 0 {name=l_Xtimer_source1_1 lab=ibias}
C {lab_pin.sym} 1280 2050 0 1 {name=l_Xtimer_source1_2 lab=vdd_bias}
C {lab_pin.sym} 1280 2080 0 1 {name=l_Xtimer_source1_3 lab=vdd}
T {timer charge current} 1310 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2080 0 0 {name=timer_reset L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l_Xtimer_reset_0 lab=timer}
C {lab_pin.sym} 1660 2080 0 0 {name=l_Xtimer_reset_1 lab=pulse_n}
C {lab_pin.sym} 1700 2110 0 1 {name=l_Xtimer_reset_2 lab=vss}
C {lab_pin.sym} 1700 2080 0 1 {name=l_Xtimer_reset_3 lab=vss}
T {timer held at 0 V between pulses} 1730 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2080 0 0 {name=reset_drv_p L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2110 0 1 {name=l_Xreset_drv_p_0 lab=reset}
C {lab_pin.sym} 2080 2080 0 0 {name=l_Xreset_drv_p_1 lab=pulse_n}
C {lab_pin.sym} 2120 2050 0 1 {name=l_Xreset_drv_p_2 lab=vdd_gated}
C {lab_pin.sym} 2120 2080 0 1 {name=l_Xreset_drv_p_3 lab=vdd}
T {reset driver pull-up} 2150 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=reset_drv_n L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l_Xreset_drv_n_0 lab=reset}
C {lab_pin.sym} -20 2340 0 0 {name=l_Xreset_drv_n_1 lab=pulse_n}
C {lab_pin.sym} 20 2370 0 1 {name=l_Xreset_drv_n_2 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l_Xreset_drv_n_3 lab=vss}
T {reset driver pull-down} 50 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2340 0 0 {name=dummy_drv_p L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.166667 nrs=0.166667 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l_Xdummy_drv_p_0 lab=reset_n}
C {lab_pin.sym} 400 2340 0 0 {name=l_Xdummy_drv_p_1 lab=reset}
C {lab_pin.sym} 440 2310 0 1 {name=l_Xdummy_drv_p_2 lab=vdd_gated}
C {lab_pin.sym} 440 2340 0 1 {name=l_Xdummy_drv_p_3 lab=vdd}
T {dummy driver pull-up, the dummy turns on after the switch opens} 470 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2340 0 0 {name=dummy_drv_n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2310 0 1 {name=l_Xdummy_drv_n_0 lab=reset_n}
C {lab_pin.sym} 820 2340 0 0 {name=l_Xdummy_drv_n_1 lab=reset}
C {lab_pin.sym} 860 2370 0 1 {name=l_Xdummy_drv_n_2 lab=vss}
C {lab_pin.sym} 860 2340 0 1 {name=l_Xdummy_drv_n_3 lab=vss}
T {dummy driver pull-down} 890 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2340 0 0 {name=reset_switch L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 1 {name=l_Xreset_switch_0 lab=iosc}
C {lab_pin.sym} 1240 2340 0 0 {name=l_Xreset_switch_1 lab=reset}
C {lab_pin.sym} 1280 2370 0 1 {name=l_Xreset_switch_2 lab=vss}
C {lab_pin.sym} 1280 2340 0 1 {name=l_Xreset_switch_3 lab=vss}
T {Reset switch, wide enough to empty the ramp within the short pulse at ff and 125 C.} 1310 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2340 0 0 {name=reset_dummy L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l_Xreset_dummy_0 lab=iosc}
C {lab_pin.sym} 1660 2340 0 0 {name=l_Xreset_dummy_1 lab=reset_n}
C {lab_pin.sym} 1700 2370 0 1 {name=l_Xreset_dummy_2 lab=iosc}
C {lab_pin.sym} 1700 2340 0 1 {name=l_Xreset_dummy_3 lab=vss}
T {half-size dummy takes back the channel charge of the switch} 1730 2290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 2340 0 0 {name=Xosc_inv prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vdd VPWR=vdd_gated}
C {lab_pin.sym} 2060 2340 0 0 {name=l_Xosc_inv_0 lab=pulse_n}
C {lab_pin.sym} 2140 2340 0 1 {name=l_Xosc_inv_1 lab=osc}
T {output cell on the gated rail} 2150 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=hold_ramp L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l_Xhold_ramp_0 lab=iosc}
C {lab_pin.sym} -20 2600 0 0 {name=l_Xhold_ramp_1 lab=en_n}
C {lab_pin.sym} 20 2630 0 1 {name=l_Xhold_ramp_2 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l_Xhold_ramp_3 lab=vss}
T {ramp held at 0 V in power-down} 50 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2600 0 0 {name=clamp_reset L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=l_Xclamp_reset_0 lab=reset}
C {lab_pin.sym} 400 2600 0 0 {name=l_Xclamp_reset_1 lab=en_n}
C {lab_pin.sym} 440 2630 0 1 {name=l_Xclamp_reset_2 lab=vss}
C {lab_pin.sym} 440 2600 0 1 {name=l_Xclamp_reset_3 lab=vss}
T {reset clamp for power-down} 470 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2600 0 0 {name=clamp_osc L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2570 0 1 {name=l_Xclamp_osc_0 lab=osc}
C {lab_pin.sym} 820 2600 0 0 {name=l_Xclamp_osc_1 lab=en_n}
C {lab_pin.sym} 860 2630 0 1 {name=l_Xclamp_osc_2 lab=vss}
C {lab_pin.sym} 860 2600 0 1 {name=l_Xclamp_osc_3 lab=vss}
T {output clamp for power-down} 890 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2600 0 0 {name=clamp_pulse L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 1 {name=l_Xclamp_pulse_0 lab=pulse}
C {lab_pin.sym} 1240 2600 0 0 {name=l_Xclamp_pulse_1 lab=en_n}
C {lab_pin.sym} 1280 2630 0 1 {name=l_Xclamp_pulse_2 lab=vss}
C {lab_pin.sym} 1280 2600 0 1 {name=l_Xclamp_pulse_3 lab=vss}
T {pulse clamp for power-down} 1310 2550 0 0 0.2 0.2 {}
C {capa.sym} 1680 2600 0 0 {name=Cw_stage1 value=1f m=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l_Cw_stage1_0 lab=stage1}
C {lab_pin.sym} 1680 2630 0 0 {name=l_Cw_stage1_1 lab=vss}
T {estimated wire load} 1730 2550 0 0 0.2 0.2 {}
C {capa.sym} 2100 2600 0 0 {name=Cw_compare_n value=2f m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l_Cw_compare_n_0 lab=compare_n}
C {lab_pin.sym} 2100 2630 0 0 {name=l_Cw_compare_n_1 lab=vss}
T {estimated wire load} 2150 2550 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=Cw_pulse value=2f m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l_Cw_pulse_0 lab=pulse}
C {lab_pin.sym} 0 2890 0 0 {name=l_Cw_pulse_1 lab=vss}
T {estimated wire load} 50 2810 0 0 0.2 0.2 {}
C {capa.sym} 420 2860 0 0 {name=Cw_timer value=1f m=1}
C {lab_pin.sym} 420 2830 0 0 {name=l_Cw_timer_0 lab=timer}
C {lab_pin.sym} 420 2890 0 0 {name=l_Cw_timer_1 lab=vss}
T {estimated wire load} 470 2810 0 0 0.2 0.2 {}
C {capa.sym} 840 2860 0 0 {name=Cw_reset value=3f m=1}
C {lab_pin.sym} 840 2830 0 0 {name=l_Cw_reset_0 lab=reset}
C {lab_pin.sym} 840 2890 0 0 {name=l_Cw_reset_1 lab=vss}
T {estimated wire load} 890 2810 0 0 0.2 0.2 {}
C {capa.sym} 1260 2860 0 0 {name=Cw_osc value=3f m=1}
C {lab_pin.sym} 1260 2830 0 0 {name=l_Cw_osc_0 lab=osc}
C {lab_pin.sym} 1260 2890 0 0 {name=l_Cw_osc_1 lab=vss}
T {estimated wire load} 1310 2810 0 0 0.2 0.2 {}
