* thermo_core: subthreshold PTAT core with peaking reference, start-up and power-down
.subckt thermo_core vdd vss en_a iptat ibias_ref ibias_osc
* enable inverter
XEnP en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* enable inverter
XEnN en_b en_a vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* supply switch, cuts the lvt mirror leakage in power-down
XHdr vddi en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1

* narrow long diode sets the cascode gates about 150 mV beyond the mirror gates
XVcp vcp vcp vddi vddi sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* cascode bias sink, a copy of I_REF kept off the slow peaking node
XVcpN vcp rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1

* reference mirror input, I_REF from the peaking output
XRefInM0 refin_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XRefInC0 ref_p vcp refin_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* repeated unit
XRefInM1 refin_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XRefInC1 ref_p vcp refin_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* I_REF into R_b, matched to the output leg
XRefRbM0 refrb_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XRefRbC0 rb_top vcp refrb_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* repeated unit
XRefRbM1 refrb_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XRefRbC1 rb_top vcp refrb_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* iptat leg, 2.5 I_REF, matched to the R_b leg
XOutM0 out_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XOutC0 iptat vcp out_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* repeated unit
XOutM1 out_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XOutC1 iptat vcp out_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* repeated unit
XOutM2 out_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XOutC2 iptat vcp out_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* repeated unit
XOutM3 out_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XOutC3 iptat vcp out_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* repeated unit
XOutM4 out_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XOutC4 iptat vcp out_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* I_REF fraction into M5
XRefTlM0 reftl_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* cascode
XRefTlC0 tl_g5 vcp reftl_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1

* R_b sets dV between D1 and D2, 13 segments of the unit that R_p shares
XRb_0 rb_top rb_1 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_1 rb_1 rb_2 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_2 rb_2 rb_3 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_3 rb_3 rb_4 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_4 rb_4 rb_5 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_5 rb_5 rb_6 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_6 rb_6 rb_7 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_7 rb_7 rb_8 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_8 rb_8 rb_9 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_9 rb_9 rb_10 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_10 rb_10 rb_11 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_11 rb_11 rb_12 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRb_12 rb_12 rb_bot vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
* diode under R_b
XMb rb_bot rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1 m=1
* pair device D1, five units interleaved with D2 and the sink
XD1_0 d1_c rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD1_1 d1_c rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD1_2 d1_c rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD1_3 d1_c rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD1_4 d1_c rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
* pair device D2, five units
XD2_0 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD2_1 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD2_2 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD2_3 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD2_4 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
* sinks 0.8 I_D1 so the subtractor stays positive under pair offset, four units
XD1Sub_0 tl_n4 rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD1Sub_1 tl_n4 rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD1Sub_2 tl_n4 rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD1Sub_3 tl_n4 rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
* ibias_ref sink
XIbRef ibias_ref rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=54 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58 mult=1 m=1
* ibias_osc sink
XIbOsc ibias_osc rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=54 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58 mult=1 m=1

* I_D1 mirror input
XD1InM0 d1in_mid d1_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode
XD1InC0 d1_p vcp d1in_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* I_D1 into M1
XD1TlM0 d1tl_mid d1_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode
XD1TlC0 tl_g1 vcp d1tl_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* I_D1 into the adder
XD1SumM0 d1sum_mid d1_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode
XD1SumC0 tl_n2 vcp d1sum_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* I_D2 mirror input
XD2InM0 d2in_mid d2_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode
XD2InC0 d2_p vcp d2in_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* I_D2 into M3
XD2TlM0 d2tl_mid d2_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode
XD2TlC0 tl_g3 vcp d2tl_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* I_D2 into the adder
XD2SumM0 d2sum_mid d2_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode
XD2SumC0 tl_n2 vcp d2sum_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* I_D2 into the subtractor
XD2DifM0 d2dif_mid d2_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode
XD2DifC0 tl_n4 vcp d2dif_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1

* translinear loop
XM1 tl_g1 tl_g1 tl_s61 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
* translinear loop, matched to M1
XM2 tl_n2 tl_g1 tl_s23 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
* translinear loop, matched to M1
XM3 tl_g3 tl_g3 tl_s23 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
* translinear loop, matched to M1
XM4 tl_n4 tl_g3 tl_s45 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
* translinear loop, matched to M1
XM5 tl_g5 tl_g5 tl_s45 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
* translinear loop, matched to M1
XM6 m6_d tl_g5 tl_s61 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
* narrow tail lifts the M2 drain for headroom
XM2o tl_s23 tl_n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1
* narrow tail lifts the M4 drain for headroom
XM4o tl_s45 tl_n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1
* tail diode sets the loop source level
XM6o tl_s61 tl_s61 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1
* tail loop compensation, the tail acts as a diode at high frequency
XCc2 tl_n2 tl_s23 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1 m=1
* tail loop compensation
XCc4 tl_n4 tl_s45 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1 m=1

* cascode keeps the loop output off vdd
XM6c out_p vcn m6_d vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode keeps the pair drains off vdd
XD1c d1_p vcn d1_c vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode keeps the pair drains off vdd
XD2c d2_p vcn d2_c vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1

* loop output mirror input, I_PTAT of the translinear loop
XLoopInM0 loopin_mid out_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* cascode
XLoopInC0 out_p vcp loopin_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* peaking reference input leg, wide enough to put the loop on top of the peak
XPkM0 pk_mid out_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
* cascode
XPkC0 peak_a vcp pk_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
* repeated unit
XPkM1 pk_mid out_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
* cascode
XPkC1 peak_a vcp pk_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
* repeated unit
XPkM2 pk_mid out_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=8 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
* cascode
XPkC2 peak_a vcp pk_mid vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1

* R_p, 20 segments of the R_b unit, so the loop equations hold no temperature
XRp_0 peak_a rp_1 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_1 rp_1 rp_2 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_2 rp_2 rp_3 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_3 rp_3 rp_4 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_4 rp_4 rp_5 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_5 rp_5 rp_6 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_6 rp_6 rp_7 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_7 rp_7 rp_8 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_8 rp_8 rp_9 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_9 rp_9 rp_10 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_10 rp_10 rp_11 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_11 rp_11 rp_12 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_12 rp_12 rp_13 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_13 rp_13 rp_14 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_14 rp_14 rp_15 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_15 rp_15 rp_16 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_16 rp_16 rp_17 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_17 rp_17 rp_18 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_18 rp_18 rp_19 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XRp_19 rp_19 peak_b vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
* peaking input device
XMp1 peak_b peak_a vss vss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 mult=1 m=1
* peaking output, five units of Mp1 with R_p put the loop on the peak; each is drawn as two pieces of two
* fingers on a shared drain, because the drain junction of mp2_d turned I_PTAT up at 125 C
XMp2_0 mp2_d peak_b vss vss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 mult=1 m=1
* repeated unit
XMp2_1 mp2_d peak_b vss vss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 mult=1 m=1
* repeated unit
XMp2_2 mp2_d peak_b vss vss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 mult=1 m=1
* repeated unit
XMp2_3 mp2_d peak_b vss vss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 mult=1 m=1
* repeated unit
XMp2_4 mp2_d peak_b vss vss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 mult=1 m=1
* cascode keeps the peaking output drain off vdd, drawn with mp2_d on its shared inner contacts
XMpC0 mp2_d vcn ref_p vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 mult=1 m=1
* cascode bias current, a fraction of I_REF
XVcnM0 vcn_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* cascode
XVcnC0 vcn vcp vcn_mid vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* narrow long diode sets the peaking cascode gate
XVcn vcn vcn vcn_low vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* wide diode lifts the cascode gate by its own V_GS
XVcnLow vcn_low vcn_low vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* senses I_REF, a copy of the peaking output
XSuDn sense peak_b sense_mid vss sky130_fd_pr__nfet_01v8 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 m=1
* second stack device cuts the hot leakage that would beat the ramp coupling
XSuDn2 sense_mid peak_b vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 m=1
* preset high in power-down so wake-up starts with the start-up on
XSuPre sense en_a vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* keeps sense high while vdd ramps
XSuCap vddi sense sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1
* pull-up, a copy of the loop output, wins when u and so I_REF are too small
XSuUp sense out_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* sense threshold, a fraction of the start-up current
XSuHold hold_mid replica_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=12 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* threshold drops once started
XSuHoldEn sense start_n hold_mid vddi sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* sense buffer
XSuInvP start_n sense vddi vddi sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* sense buffer
XSuInvN start_n sense vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* sense buffer
XSuBufP start start_n vddi vddi sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* sense buffer
XSuBufN start start_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* long stack sets the start-up current within a factor of two over corners
XSuBias0 subias_1 start_n vddi vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuBias1 start_bias start_n subias_1 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* start-up current mirror
XSuMn start_bias start_bias vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* off once started
XSuMnOff start_bias start_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* replica branch sink
XSuSk follow_p start_bias vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* holds the cascode bias up while I_REF is still small
XSuCas vcp start_bias vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* reference mirror replica at the final current density, short for a small gate
XSuRep replica_p replica_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=6.7 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 mult=1 m=1
* follower gate drop replica
XSuFr follow_p follow_p replica_p vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
* off once started
XSuFrOff follow_p start vddi vddi sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* pulls ref_p down hard and stops near the replica level, so every mirror copy starts near its final value
XSuFol_ref_p vss follow_p ref_p vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=6.4 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 mult=1 m=1
* follower
XSuFol_d1_p vss follow_p d1_p vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* follower
XSuFol_d2_p vss follow_p d2_p vddi sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* weak follower, the loop output sits above the replica level
XSuFol_out_p vss follow_p out_p vddi sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* NMOS replica feed
XSuPs replica_feed replica_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* off once started
XSuPsEn follow_n start_n replica_feed vddi sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* follower gate drop replica
XSuNf follow_n follow_n replica_n vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* peaking output replica, short for a small gate
XSuNr replica_n replica_n vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
* off once started
XSuNfOff follow_n start_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* charges the peaking output gates and fades near the replica level
XSuFol_peak_b vddi follow_n peak_b vss sky130_fd_pr__nfet_01v8 L=1 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 mult=1 m=1
* follower
XSuFol_rb_bot vddi follow_n rb_bot vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* rest current, a long stack with its gate at vss, 80 to 250 nA over corners
XSuRest0 surest_1 vss vddi vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuRest1 surest_2 vss surest_1 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuRest2 surest_3 vss surest_2 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuRest3 surest_4 vss surest_3 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuRest4 surest_5 vss surest_4 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuRest5 rest_g vss surest_5 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* rest current diode
XSuRestD rest_g rest_g vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
* pulls idle down with about 1/40 of the rest current
XSuRestN idle rest_g vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* a fifth of an I_REF unit holds idle high while the core runs, five times the pull-down
XSuRestP idle ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* re-arms the start-up whenever the peaking output carries no current
XSuArm sense idle vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* off in power-down
XSuClrEn clr_top en_b vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* injects into R_b so u clears the pair offset and the high-current state collapses
XSuClr0 suclr_1 start_n clr_top vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr1 suclr_2 start_n suclr_1 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr2 suclr_3 start_n suclr_2 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr3 suclr_4 start_n suclr_3 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr4 suclr_5 start_n suclr_4 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr5 suclr_6 start_n suclr_5 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr6 suclr_7 start_n suclr_6 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr7 suclr_8 start_n suclr_7 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr8 suclr_9 start_n suclr_8 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr9 suclr_10 start_n suclr_9 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr10 suclr_11 start_n suclr_10 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* repeated stack unit
XSuClr11 rb_top start_n suclr_11 vddi sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* off in power-down
XSuEn lift_top en_b vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* lifts the peaking cascode gate while starting, its bias comes from I_REF
XSuVcn vcn start_n lift_top vddi sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* power-down clamp to vss
XPd_rb_bot rb_bot en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to vss
XPd_tl_g1 tl_g1 en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to vss
XPd_tl_g3 tl_g3 en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to vss
XPd_tl_g5 tl_g5 en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to vss
XPd_tl_n2 tl_n2 en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to vss
XPd_tl_n4 tl_n4 en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to vss
XPd_peak_a peak_a en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to vss
XPd_vcn vcn en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to vss, the cascodes then start fully on
XPd_vcp vcp en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to the switched supply
XPd_ref_p ref_p en_a vddi vddi sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to the switched supply
XPd_d1_p d1_p en_a vddi vddi sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to the switched supply
XPd_d2_p d2_p en_a vddi vddi sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* power-down clamp to the switched supply
XPd_out_p out_p en_a vddi vddi sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
.ends
