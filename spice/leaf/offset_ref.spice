* offset reference, I_OFF = V_TH / R_off
.subckt offset_ref vdd vss en_a vth ibias ioff
* enable complement
XEN_P en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* enable complement
XEN_N en_b en_a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* The lvt devices leak tens of nA at ff and 125 C with the gate at the source, so a high-Vt header cuts their rail in power-down.
XHEAD rail en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* bias input diode, lvt to keep the pin above 0.6 V at ss and -40 C
XBIAS ibias ibias rail vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* tail, copy of ibias
XTAIL tail ibias rail vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* input pair, well at source
XIN_REF load vth tail tail sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* input pair, well at source
XIN_FB ota_out fb tail tail sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* load mirror, long L
XLOAD_D load load vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* load mirror, long L
XLOAD_O ota_out load vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* dominant pole
XCOMP ota_out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1
* Follower body is tied to its source, in its own deep-nwell p-well, so its gate stays inside the OTA output range at 125 C.
XFOLLOW follow ota_out fb fb sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 mult=1 m=1
* R_off, same body as the core R_b
XROFF_A fb roff_mid vss sky130_fd_pr__res_high_po w=0.35 l=880 mult=1 m=1
* R_off, same body as the core R_b
XROFF_B roff_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=880 mult=1 m=1
* output mirror input, low-voltage cascode
XMIR_D mirror_mid follow rail vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* output mirror input cascode
XMIR_DC follow bias_cp mirror_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* output mirror leg
XMIR_O out_mid follow rail vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* output mirror leg cascode
XMIR_OC ioff bias_cp out_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* Small W/L in strong inversion sets the cascode gate low enough for the mirror devices.
XCASC_B bias_stack bias_cp rail vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* second half of the series pair, as one device of twice the length
XCASC_B2 bias_cp bias_cp bias_stack vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* cascode bias current from the load mirror
XCASC_S bias_cp load vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* power-down clamps
XOFF_OUT ota_out en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* power-down clamps
XOFF_LOAD load en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
* estimated wire load
Cw_ota_out ota_out vss 3f
* estimated wire load
Cw_fb fb vss 3f
* estimated wire load
Cw_follow follow vss 2f
* estimated wire load
Cw_tail tail vss 2f
* estimated wire load
Cw_bias_cp bias_cp vss 2f
.ends
