* fosse-thermo: analog front end and conversion controller
* The controller runs in Icarus through d_cosim. Its bits are listed most significant first, as d_cosim
* maps them onto the wrapper's vectors. Kit cells buffer the controller's analog-side inputs and its en_a
* output. The count and done pins come straight from the bridges, which stand for the synthesised
* controller's drivers. clk is a digital node: the 10 MHz clock comes from the chip's digital domain and
* feeds only flops, so it enters the controller as events, like its clock tree, and sets no analog edge.
.subckt fosse_thermo vdd vss en clk vth range tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 done
xafe vdd vss en_a vth osc tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 thermo_afe

* controller inputs
xin_en en vss vss vdd vdd en_buf sky130_fd_sc_hd__buf_1
xin_range range vss vss vdd vdd range_buf sky130_fd_sc_hd__buf_1
xin_osc osc vss vss vdd vdd osc_buf sky130_fd_sc_hd__buf_1
ain [en_buf range_buf osc_buf] [d_en d_range d_osc] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller
actrl [d_osc d_range d_en clk]
+ [d_en_a d_done d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5
+ d_count4 d_count3 d_count2 d_count1 d_count0] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/thermo_ctrl.vvp"]

* controller outputs
aout [d_en_a d_done d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8
+ d_count9 d_count10 d_count11 d_count12 d_count13]
+ [en_a_raw done count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ count12 count13] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
xout_en_a en_a_raw vss vss vdd vdd en_a sky130_fd_sc_hd__buf_4
.ends fosse_thermo
