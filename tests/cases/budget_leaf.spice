* a small leaf for the mismatch budget tests
.subckt thermo_core vdd vss en_a iptat ibias_ref ibias_osc
XD2_0 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XRefInM0 refin_mid ref_p vddi vddi sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ mult=1 m=1
XRb_0 rb_top rb_1 vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XCc2 tl_n2 tl_s23 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1 m=1
.ends
.subckt offset_ref vdd vss en_a vth ibias ioff
XD1 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1
.ends
