* thermo_core as extracted with one D2 unit's drain on a net of its own
.subckt thermo_core vdd vss en_a iptat ibias_ref ibias_osc
X49 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X100 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X114 net@(12.3,45.6) rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X193 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X233 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
.ends
