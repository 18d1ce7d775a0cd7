// Self-checking testbench of thermo_ctrl
`timescale 1ns / 1ps

module thermo_ctrl_tb;

    localparam real CLK_PERIOD_NS = 100.0;
    localparam int FAST_CYCLES = 4096;
    localparam int FINE_CYCLES = 16384;
    localparam int COUNT_START = 259;   // clk edges from en to COUNT: reset release, IDLE, WAKE
    localparam int TIMEOUT = 20000;
    localparam longint FULL_SCALE = 16383;

    logic        clk = 1'b0;
    logic        en = 1'bx;
    logic        range = 1'b0;
    logic        osc = 1'b0;
    logic [13:0] count;
    logic        done;
    logic        en_a;

    int failures = 0;
    int checks = 0;

    thermo_ctrl dut (.*);

    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    // behavioural oscillator
    // It runs only while the analog part is on, as in the circuit. It steps on a 10 ns grid that sits 7 ns
    // off the clk edges, and every period is a multiple of 10 ns, so no oscillator edge meets a clk edge.
    real  osc_period_ns = 0.0;   // 0 holds the oscillator still
    logic osc_stuck_high = 1'b0;

    initial begin
        #7;
        forever begin
            if (osc_stuck_high) begin
                osc = 1'b1;
                #10;
            end else if (osc_period_ns > 0.0 && en_a) begin
                osc = 1'b1;
                #10;
                osc = 1'b0;
                #(osc_period_ns - 10.0);
            end else begin
                osc = 1'b0;
                #10;
            end
        end
    end

    // periods the testbench sees in the window
    // An oscillator edge that follows clk edge n is counted at edge n + 3, after the synchroniser and the
    // edge detect, and COUNT takes edges COUNT_START + 1 to COUNT_START + window_cycles.
    int     edges;           // clk rising edges since en rose
    int     window_cycles;
    longint periods_seen;

    always @(en) begin
        edges = 0;
        periods_seen = 0;
    end

    always @(posedge clk) if (en === 1'b1) edges++;

    always @(posedge osc)
        if (en === 1'b1 && edges >= COUNT_START - 2 && edges <= COUNT_START + window_cycles - 3)
            periods_seen++;

    task automatic check(input string what, input logic [63:0] got, input longint low, input longint high);
        checks++;
        if ($isunknown(got) || got < low || got > high) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d to %0d", what, got, low, high);
        end
    endtask

    // Because no oscillator edge meets a clk edge, the count must equal the periods seen with no tolerance.
    // A steady oscillator also gives window_cycles * 100 ns / period, which we allow to round either way.
    task automatic check_count(input string what, input real period_ns);
        longint expected;
        real periods;
        expected = periods_seen > FULL_SCALE ? FULL_SCALE : periods_seen;
        check({what, ": count against periods seen"}, count, expected, expected);
        if (period_ns > 0.0) begin
            periods = window_cycles * CLK_PERIOD_NS / period_ns;
            check({what, ": count against period"}, count,
                  longint'($floor(periods)) > FULL_SCALE ? FULL_SCALE : longint'($floor(periods)),
                  longint'($ceil(periods)) > FULL_SCALE ? FULL_SCALE : longint'($ceil(periods)));
        end
    endtask

    task automatic start(input logic fine);
        @(negedge clk);
        range = fine;
        window_cycles = fine ? FINE_CYCLES : FAST_CYCLES;
        #(CLK_PERIOD_NS * 0.3);
        en = 1'b1;
    endtask

    // Returns the clk edges from the last rise of en to done.
    task automatic wait_done(output int cycles_to_done);
        do begin
            @(posedge clk);
            #1;
        end while (!done && edges < TIMEOUT);
        cycles_to_done = edges;
    endtask

    task automatic convert(input logic fine, output int cycles_to_done);
        start(fine);
        wait_done(cycles_to_done);
    endtask

    task automatic at_edge(input int n);
        wait (en === 1'b1 && edges >= n);
        #1;
    endtask

    task automatic disable_part();
        #(CLK_PERIOD_NS * 3.7);
        en = 1'b0;
        #(CLK_PERIOD_NS * 2.2);
    endtask

    int cycles;
    int cycles_active;
    logic [13:0] held;

    initial begin
        // en comes up low, as the chip's power-on reset holds it
        #1 en = 1'b0;
        #(CLK_PERIOD_NS * 5.2);
        check("done low in reset", done, 0, 0);
        check("en_a low in reset", en_a, 0, 0);

        // fast window, 1 MHz
        osc_period_ns = 1000.0;
        convert(1'b0, cycles);
        check("fast 1 MHz: cycles from en to done", cycles, 4355, 4355);
        check_count("fast 1 MHz", osc_period_ns);
        check("fast 1 MHz: en_a low when done", en_a, 0, 0);
        held = count;
        repeat (100) @(posedge clk);
        #1;
        check("fast 1 MHz: done held", done, 1, 1);
        check("fast 1 MHz: count held", count, held, held);
        disable_part();
        check("done falls with en", done, 0, 0);

        // fine window, 1.37 MHz
        osc_period_ns = 730.0;
        convert(1'b1, cycles);
        check("fine 1.37 MHz: cycles from en to done", cycles, 16643, 16643);
        check_count("fine 1.37 MHz", osc_period_ns);
        disable_part();

        // ends of the range
        osc_period_ns = 2000.0;
        convert(1'b0, cycles);
        check_count("fast 0.5 MHz", osc_period_ns);
        disable_part();
        osc_period_ns = 670.0;
        convert(1'b0, cycles);
        check_count("fast 1.5 MHz", osc_period_ns);
        disable_part();
        osc_period_ns = 2000.0;
        convert(1'b1, cycles);
        check_count("fine 0.5 MHz", osc_period_ns);
        disable_part();
        osc_period_ns = 650.0;
        convert(1'b1, cycles);
        check_count("fine 1.54 MHz", osc_period_ns);
        disable_part();

        // range is read when en rises, not later
        osc_period_ns = 1000.0;
        fork
            convert(1'b0, cycles);
            begin
                at_edge(100);
                range = 1'b1;
            end
        join
        check("range raised in WAKE: cycles", cycles, 4355, 4355);
        check_count("range raised in WAKE", osc_period_ns);
        disable_part();
        fork
            convert(1'b1, cycles);
            begin
                at_edge(2000);
                range = 1'b0;
            end
        join
        check("range dropped in COUNT: cycles", cycles, 16643, 16643);
        check_count("range dropped in COUNT", osc_period_ns);
        disable_part();

        // dead oscillator reads full scale, which reads hot
        osc_period_ns = 0.0;
        convert(1'b0, cycles);
        check("oscillator stuck low: cycles", cycles, 4355, 4355);
        check("oscillator stuck low: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();
        osc_stuck_high = 1'b1;
        convert(1'b0, cycles);
        check("oscillator stuck high: count", count, FULL_SCALE, FULL_SCALE);
        osc_stuck_high = 1'b0;
        disable_part();

        // an oscillator that starts after the wake-up check window
        fork
            convert(1'b0, cycles);
            begin
                at_edge(300);
                osc_period_ns = 1000.0;
            end
        join
        check("oscillator starting at cycle 300: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();

        // one that starts inside the check window still counts
        osc_period_ns = 0.0;
        fork
            convert(1'b0, cycles);
            begin
                at_edge(140);
                osc_period_ns = 1000.0;
            end
        join
        check_count("oscillator starting at cycle 140", osc_period_ns);
        disable_part();

        // COUNT watchdog
        // The oscillator passes the wake-up check in every case below, so only the watchdog can catch them.
        fork
            convert(1'b0, cycles);
            begin
                at_edge(COUNT_START - 20);
                osc_period_ns = 0.0;
            end
        join
        check("stopped before COUNT: periods in the window", periods_seen, 0, 0);
        check("stopped before COUNT: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();

        osc_period_ns = 1000.0;
        fork
            convert(1'b0, cycles);
            begin
                at_edge(2000);
                osc_period_ns = 0.0;
            end
        join
        check("stopped mid-window: cycles", cycles, 4355, 4355);
        check("stopped mid-window: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();

        osc_period_ns = 1000.0;
        fork
            convert(1'b1, cycles);
            begin
                at_edge(2000);
                osc_period_ns = 0.0;
                at_edge(2150);
                osc_period_ns = 1000.0;
            end
        join
        check("stopped for 15 us mid-window: periods in the window", periods_seen, 1622, 1625);
        check("stopped for 15 us mid-window: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();

        // watchdog limit: periods of exactly 64 cycles count, 65 do not
        osc_period_ns = 1000.0;
        fork
            convert(1'b0, cycles);
            begin
                at_edge(COUNT_START - 20);
                osc_period_ns = 6400.0;
            end
        join
        check_count("slowed to 6.4 us in COUNT", 0.0);
        check("slowed to 6.4 us in COUNT: count", count, 64, 64);
        disable_part();

        osc_period_ns = 1000.0;
        fork
            convert(1'b0, cycles);
            begin
                at_edge(COUNT_START - 20);
                osc_period_ns = 6500.0;
            end
        join
        check("slowed to 6.5 us in COUNT: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();

        // en low for three cycles mid-window, then a clean restart
        osc_period_ns = 1000.0;
        fork
            convert(1'b0, cycles);
            begin
                at_edge(1000);
                @(negedge clk);
                #(CLK_PERIOD_NS * 0.3);
                en = 1'b0;
                #(CLK_PERIOD_NS * 3);
                check("en low mid-window: en_a", en_a, 0, 0);
                check("en low mid-window: done", done, 0, 0);
                en = 1'b1;
            end
        join
        check("restart: cycles from the second rise to done", cycles, 4355, 4355);
        check_count("restart", osc_period_ns);
        disable_part();

        // en falling mid-window and staying low ends the conversion
        start(1'b1);
        at_edge(3000);
        en = 1'b0;
        cycles_active = 0;
        repeat (FINE_CYCLES) begin
            @(posedge clk);
            #1;
            if (done !== 1'b0 || en_a !== 1'b0)
                cycles_active++;
        end
        check("en low mid-window: cycles with done or en_a high", cycles_active, 0, 0);

        // saturation: one period every clk cycle
        osc_period_ns = 100.0;
        convert(1'b1, cycles);
        check("saturation: periods in the window", periods_seen, FINE_CYCLES, FINE_CYCLES);
        check_count("saturation", osc_period_ns);
        check("saturation: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();

        // two conversions back to back, en low for one clk cycle between them
        osc_period_ns = 1000.0;
        convert(1'b0, cycles);
        check_count("first of two", osc_period_ns);
        @(negedge clk);
        #(CLK_PERIOD_NS * 0.3);
        en = 1'b0;
        osc_period_ns = 730.0;
        convert(1'b1, cycles);
        check("second of two: cycles", cycles, 16643, 16643);
        check_count("second of two", osc_period_ns);
        disable_part();

        $display("%0d passed, %0d failed", checks - failures, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
