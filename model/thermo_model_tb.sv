// Conversions of the real-number model through the controller, one a line of a list
//
// Each line of the file named by the plusarg conversions is "temp_c gain_code offset_code range". For each,
// the model is set to that temperature and those codes, en rises with range held, and the count is printed
// when done rises as "count temp_c gain_code offset_code range count". en then falls for 10 clk cycles.
`timescale 1ns / 1ps

module thermo_model_tb;

    localparam real CLK_PERIOD_NS = 100.0;
    localparam int TIMEOUT_CYCLES = 20000;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        range = 1'b0;
    logic [6:0]  trim_gain = 7'd64;
    logic [5:0]  trim_offset = 6'd32;
    real         temp_c = 27.0;
    logic        osc;
    logic [13:0] count;
    logic        done;
    logic        en_a;

    thermo_ctrl ctrl (.clk, .en, .range, .osc, .count, .done, .en_a);
    thermo_model model (.en_a, .temp_c, .trim_gain, .trim_offset, .osc);

    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    initial begin
        string path;
        int fd, fields, gain_code, offset_code, range_bit, cycles;
        real t;
        if (!$value$plusargs("conversions=%s", path)) begin
            $display("thermo_model_tb: no +conversions=FILE");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("thermo_model_tb: cannot open %s", path);
            $fatal(1);
        end
        repeat (4) @(negedge clk);
        forever begin
            fields = $fscanf(fd, "%f %d %d %d\n", t, gain_code, offset_code, range_bit);
            if (fields != 4) break;
            temp_c = t;
            trim_gain = gain_code[6:0];
            trim_offset = offset_code[5:0];
            range = range_bit[0];
            @(negedge clk);
            en = 1'b1;
            cycles = 0;
            while (!done && cycles < TIMEOUT_CYCLES) begin
                @(negedge clk);
                cycles++;
            end
            if (!done) begin
                $display("thermo_model_tb: no done in %0d cycles at %f C", TIMEOUT_CYCLES, t);
                $fatal(1);
            end
            $display("count %f %0d %0d %0d %0d", t, gain_code, offset_code, range_bit, count);
            en = 1'b0;
            repeat (10) @(negedge clk);
        end
        if (!$feof(fd)) begin
            $display("thermo_model_tb: %s has a line that is not \"temp_c gain offset range\"", path);
            $fatal(1);
        end
        $fclose(fd);
        $finish;
    end

endmodule
