// Reset test of thermo_ctrl: every flop starts unknown and en is low from time zero, with no edge on it
`timescale 1ns / 1ps

module thermo_ctrl_reset_tb;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        range = 1'b0;
    logic        osc = 1'b0;
    logic [13:0] count;
    logic        done;
    logic        en_a;

    int unknown_outputs = 0;
    int samples = 0;

    thermo_ctrl dut (.*);

    always #50 clk = ~clk;

    always #700 if (en_a) begin
        osc = 1'b1;
        #8 osc = 1'b0;
    end

    // Outputs are sampled on every falling clock edge from the fourth cycle on.
    always @(negedge clk) if ($realtime > 350) begin
        samples++;
        if ($isunknown({count, done, en_a})) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("unknown output at %0t ns: count=%b done=%b en_a=%b", $realtime, count, done, en_a);
        end
    end

    initial begin
        #1000 en = 1'b1;
        wait (done);
        #1000;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
