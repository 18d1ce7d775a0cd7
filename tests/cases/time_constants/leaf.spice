* a mirror with its gate node, in the forms that xschem and Magic write
.subckt thermo_core vdd vss en_a iptat ibias_ref ibias_osc
XIn gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ mult=1 m=1
X7 vdd gate out vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 as=2.9 l=10 pd=20.58 ps=20.58 w=10 mult=2 m=2
XCas out cas top vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XRtop top bot vss sky130_fd_pr__res_high_po w=0.69 l=38.85 mult=1 m=1
XComp gate vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1
Cw0 gate out 2.5f
Cw1 gate vss 1.5e-15
Cw2 out top 1f
.ends
.subckt offset_ref vdd vss en_a vth ibias ioff
XBIAS ibias ibias rail vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
.ends
