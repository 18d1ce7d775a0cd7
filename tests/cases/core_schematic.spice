* thermo_core as netlisted from the leaf, cut to the pair and its neighbours
.subckt thermo_core vdd vss en_a iptat ibias_ref ibias_osc
XD1_0 d1_c rb_bot vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.0875
+ nrs=0.0875 sa=0 sb=0 sd=0 mult=1 m=1
XD2_0 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.0875
+ nrs=0.0875 sa=0 sb=0 sd=0 mult=1 m=1
XD2_1 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD2_2 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
* a comment between the units
XD2_3 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD2_4 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
XD2c d2_p vcn d2_c vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
.ends
.subckt other vdd vss
XD2_9 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 mult=1 m=1
.ends
