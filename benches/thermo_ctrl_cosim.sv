// thermo_ctrl with one input and one output vector, for ngspice's d_cosim
`timescale 1ns / 1ps

module thermo_ctrl_cosim (
    input  logic [3:0]  digital_in,
    output logic [15:0] digital_out
);

    thermo_ctrl controller (
        .clk   (digital_in[0]),
        .en    (digital_in[1]),
        .range (digital_in[2]),
        .osc   (digital_in[3]),
        .count (digital_out[13:0]),
        .done  (digital_out[14]),
        .en_a  (digital_out[15])
    );

endmodule
