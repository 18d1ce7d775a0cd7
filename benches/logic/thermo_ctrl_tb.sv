// Self-checking testbench of thermo_ctrl: window lengths, counts, the dead-oscillator rule and resets
`timescale 1ns / 1ps

module thermo_ctrl_tb;

    localparam real CLK_PERIOD_NS = 100.0;

    logic        clk = 1'b0;
    logic        en = 1'bx;
    logic        range = 1'b0;
    logic        osc = 1'b0;
    logic [13:0] count;
    logic        done;
    logic        en_a;

    int failures = 0;
    int checks = 0;

    real osc_period_ns = 0.0;   // 0 holds the oscillator still
    logic osc_stuck_high = 1'b0;
    real osc_start_ns = 0.0;

    thermo_ctrl dut (.*);

    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    // The oscillator runs only while the analog part is on, as in the circuit.
    initial begin
        forever begin
            if (osc_stuck_high) begin
                osc = 1'b1;
                #10;
            end else if (osc_period_ns > 0.0 && en_a && $realtime >= osc_start_ns) begin
                osc = 1'b1;
                #(8.0);
                osc = 1'b0;
                #(osc_period_ns - 8.0);
            end else begin
                osc = 1'b0;
                #10;
            end
        end
    end

    task automatic check(input string what, input longint got, input longint low, input longint high);
        checks++;
        if (got < low || got > high) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d to %0d", what, got, low, high);
        end
    endtask

    // One conversion from en rising; returns the cycles from en to done.
    task automatic convert(input logic fine, output longint cycles_to_done);
        @(negedge clk);
        range = fine;
        #(CLK_PERIOD_NS * 0.3);
        en = 1'b1;
        cycles_to_done = 0;
        while (!done && cycles_to_done < 20000) begin
            @(posedge clk);
            cycles_to_done++;
        end
        #1;
    endtask

    task automatic disable_part();
        #(CLK_PERIOD_NS * 3.7);
        en = 1'b0;
        #(CLK_PERIOD_NS * 2.2);
    endtask

    longint cycles;
    longint expected;

    initial begin
        // en comes up low, as the chip's power-on reset holds it
        #1 en = 1'b0;
        #(CLK_PERIOD_NS * 5.2);
        check("done low in reset", done, 0, 0);
        check("en_a low in reset", en_a, 0, 0);

        // fast window, 1 MHz
        osc_period_ns = 1000.0;
        convert(1'b0, cycles);
        check("fast: cycles from en to done", cycles, 4355, 4356);
        expected = 4096 * 100 / 1000;
        check("fast: count at 1 MHz", count, expected - 1, expected + 1);
        check("fast: en_a low when done", en_a, 0, 0);
        disable_part();
        check("done falls with en", done, 0, 0);

        // fine window, 1.37 MHz
        osc_period_ns = 730.0;
        convert(1'b1, cycles);
        check("fine: cycles from en to done", cycles, 16643, 16644);
        expected = 16384 * 100 / 730;
        check("fine: count at 1.37 MHz", count, expected - 1, expected + 1);
        disable_part();

        // slowest and fastest oscillator of the range
        osc_period_ns = 2000.0;
        convert(1'b0, cycles);
        check("fast: count at 0.5 MHz", count, 204, 206);
        disable_part();
        osc_period_ns = 650.0;
        convert(1'b1, cycles);
        expected = 16384 * 100 / 650;
        check("fine: count at 1.54 MHz", count, expected - 1, expected + 1);
        disable_part();

        // range is read when en rises, not later
        osc_period_ns = 1000.0;
        fork
            convert(1'b0, cycles);
            begin
                #(CLK_PERIOD_NS * 100);
                range = 1'b1;
            end
        join
        check("range held from en: cycles", cycles, 4355, 4356);
        disable_part();

        // dead oscillator reads full scale, which reads hot
        osc_period_ns = 0.0;
        convert(1'b0, cycles);
        check("oscillator stuck low: count", count, 16383, 16383);
        disable_part();
        osc_stuck_high = 1'b1;
        convert(1'b0, cycles);
        check("oscillator stuck high: count", count, 16383, 16383);
        osc_stuck_high = 1'b0;
        disable_part();

        // an oscillator that starts after the wake-up check window
        osc_period_ns = 1000.0;
        osc_start_ns = $realtime + CLK_PERIOD_NS * 300;
        convert(1'b0, cycles);
        check("oscillator starting late: count", count, 16383, 16383);
        disable_part();

        // one that starts inside the check window still counts
        osc_start_ns = $realtime + CLK_PERIOD_NS * 140;
        convert(1'b0, cycles);
        check("oscillator starting at cycle 140: count", count, 408, 410);
        disable_part();
        osc_start_ns = 0.0;

        // en dropped mid-window restarts cleanly
        fork
            convert(1'b0, cycles);
            begin
                #(CLK_PERIOD_NS * 1000);
                en = 1'b0;
                #(CLK_PERIOD_NS * 3);
                check("en low mid-window: en_a", en_a, 0, 0);
                check("en low mid-window: done", done, 0, 0);
                en = 1'b1;
            end
        join
        check("restart: cycles to done counted from the first rise", cycles, 5358, 5360);
        check("restart: count", count, 408, 410);
        disable_part();

        // saturation: an oscillator far above the range
        osc_period_ns = 20.0;
        convert(1'b1, cycles);
        check("saturation: count", count, 16383, 16383);
        disable_part();

        $display("%0d passed, %0d failed", checks - failures, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
