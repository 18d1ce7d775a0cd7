// Self-checking testbench of thermo_ctrl around the real-number model of the front end
`timescale 1ns / 1ps

module thermo_ctrl_tb;

    localparam real CLK_PERIOD_NS = 100.0;
    localparam int FAST_CYCLES = 4096;
    localparam int FINE_CYCLES = 16384;
    localparam int COUNT_START = 259;   // clk edges from en to COUNT: reset release, IDLE, WAKE
    localparam int FAST_DONE = COUNT_START + FAST_CYCLES;
    localparam int FINE_DONE = COUNT_START + FINE_CYCLES;
    localparam int TIMEOUT = 20000;
    localparam longint FULL_SCALE = 16383;

    logic        clk = 1'b0;
    logic        en = 1'bx;
    logic        range = 1'b0;
    real         temp_c = 27.0;
    logic [6:0]  trim_gain = 7'd46;
    logic [5:0]  trim_offset = 6'd39;
    wire         osc;
    logic [13:0] count;
    logic        done;
    logic        en_a;

    int failures = 0;
    int checks = 0;

    thermo_ctrl dut (.clk, .en, .range, .osc, .count, .done, .en_a);
    thermo_model model (.en_a, .temp_c, .trim_gain, .trim_offset, .osc);

    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    // forced clock for saturation
    // Pulses of 10 ns every 100 ns, 7 ns after the rising clk edges, so none meets a clk edge.
    logic fast_clock = 1'b0;

    initial begin
        #7;
        forever begin
            fast_clock = 1'b1;
            #10 fast_clock = 1'b0;
            #90;
        end
    end

    // periods the testbench sees in the window
    // An oscillator edge that follows clk edge n is counted at edge n + 3, after the synchroniser and the
    // edge detect, and COUNT takes edges COUNT_START + 1 to COUNT_START + window_cycles. The model puts its
    // edges at real times on a 1 fs grid, so they miss the clk edges in practice. One that met a clk edge
    // exactly would race this counter against the synchroniser and could be miscounted by one.
    int     edges;           // clk rising edges since en rose
    int     window_cycles;
    longint periods_seen;
    int     edges_while_off;
    realtime last_osc_edge = 0;
    real    period_measured = 0.0;

    always @(en) begin
        edges = 0;
        periods_seen = 0;
    end

    always @(posedge clk) if (en === 1'b1) edges++;

    always @(posedge osc) begin
        if (en === 1'b1 && edges >= COUNT_START - 2 && edges <= COUNT_START + window_cycles - 3)
            periods_seen++;
        if (en_a !== 1'b1)
            edges_while_off++;
        period_measured = $realtime - last_osc_edge;
        last_osc_edge = $realtime;
    end

    // model period at the present codes in ns, 0 when the ramp never trips
    function automatic real model_period_ns(input real temperature);
        real charge;
        charge = model.charge_ns(temperature);
        return charge > 0.0 ? charge + model.dead_ns(temperature) : 0.0;
    endfunction

    // Below -40 C the period rises steadily until the core current reaches zero, near -120 C at tt.
    function automatic real cold_temperature_for(input real period_ns);
        real cold = -140.0;
        real warm = -40.0;
        real middle, period;
        repeat (50) begin
            middle = (cold + warm) / 2.0;
            period = model_period_ns(middle);
            if (period == 0.0 || period > period_ns) cold = middle;
            else warm = middle;
        end
        return warm;
    endfunction

    task automatic check(input string what, input logic [63:0] got, input longint low, input longint high);
        checks++;
        if ($isunknown(got) || got < low || got > high) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d to %0d", what, got, low, high);
        end
    endtask

    task automatic check_real(input string what, input real got, input real low, input real high);
        checks++;
        if (got < low || got > high) begin
            failures++;
            $display("FAIL %s: %0.6f, expected %0.6f to %0.6f", what, got, low, high);
        end
    endtask

    function automatic longint clamp(input longint value);
        return value > FULL_SCALE ? FULL_SCALE : value;
    endfunction

    // Because no oscillator edge meets a clk edge, the count must equal the periods seen with no tolerance.
    // A steady oscillator also gives window_cycles * 100 ns / period within one count either way.
    task automatic check_count(input string what, input real period_ns);
        real periods;
        check({what, ": count against periods seen"}, count, clamp(periods_seen), clamp(periods_seen));
        if (period_ns > 0.0) begin
            periods = window_cycles * CLK_PERIOD_NS / period_ns;
            check({what, ": count against period"}, count,
                  clamp(longint'($ceil(periods - 1.0))), clamp(longint'($floor(periods + 1.0))));
        end
    endtask

    // Waits 1 ns after setting the codes, so that the model's ports follow before its functions are read.
    task automatic set_part(input real temperature, input logic [6:0] gain, input logic [5:0] offset);
        temp_c = temperature;
        trim_gain = gain;
        trim_offset = offset;
        #1;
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

    // A released variable keeps its forced value until the model next writes it, so we force osc low
    // before the release. The model's own osc is low whenever it is idle.
    task automatic release_osc();
        force model.osc = 1'b0;
        release model.osc;
    endtask

    // steady conversion
    task automatic steady(input logic fine, input real temperature, input logic [6:0] gain,
                          input logic [5:0] offset);
        string what;
        int cycles;
        real period;
        logic [13:0] held;

        what = $sformatf("%s %0.0f C, codes %0d and %0d", fine ? "fine" : "fast", temperature, gain, offset);
        set_part(temperature, gain, offset);
        period = model_period_ns(temperature);
        convert(fine, cycles);
        check({what, ": cycles from en to done"}, cycles, fine ? FINE_DONE : FAST_DONE,
              fine ? FINE_DONE : FAST_DONE);
        check_count(what, period);
        check_real({what, ": measured period against model"}, period_measured, period - 1e-3, period + 1e-3);
        check({what, ": en_a low when done"}, en_a, 0, 0);

        held = count;
        repeat (100) @(posedge clk);
        #1;
        check({what, ": done held"}, done, 1, 1);
        check({what, ": count held"}, count, held, held);
        disable_part();
        check({what, ": done falls with en"}, done, 0, 0);
    endtask

    real temperatures[5] = '{-40.0, -10.0, 27.0, 85.0, 125.0};
    real wake_fitted;
    real slow_temperature;
    int cycles;
    int cycles_active;

    initial begin
        // en comes up low, as the chip's power-on reset holds it
        #1 en = 1'b0;
        wake_fitted = model.t_wake;
        #(CLK_PERIOD_NS * 5.2);
        check("done low in reset", done, 0, 0);
        check("en_a low in reset", en_a, 0, 0);
        check("count zero in reset", count, 0, 0);

        // both windows across temperature at the tt trim
        foreach (temperatures[i]) begin
            steady(1'b0, temperatures[i], 7'd46, 6'd39);
            steady(1'b1, temperatures[i], 7'd46, 6'd39);
        end

        // mid codes, and the codes of the slowest and the fastest oscillator
        steady(1'b0, 27.0, 7'd64, 6'd32);
        steady(1'b1, 27.0, 7'd64, 6'd32);
        steady(1'b0, -40.0, 7'd0, 6'd63);
        steady(1'b1, -40.0, 7'd0, 6'd63);
        steady(1'b0, 125.0, 7'd127, 6'd0);
        steady(1'b1, 125.0, 7'd127, 6'd0);

        // range is read when en rises, not later
        set_part(85.0, 7'd46, 6'd39);
        start(1'b0);
        at_edge(100);
        range = 1'b1;
        wait_done(cycles);
        check("range raised in WAKE: cycles", cycles, FAST_DONE, FAST_DONE);
        check_count("range raised in WAKE", model_period_ns(temp_c));
        disable_part();

        start(1'b1);
        at_edge(2000);
        range = 1'b0;
        wait_done(cycles);
        check("range dropped in COUNT: cycles", cycles, FINE_DONE, FINE_DONE);
        check_count("range dropped in COUNT", model_period_ns(temp_c));
        disable_part();

        // dead oscillator reads full scale, which reads hot
        set_part(27.0, 7'd46, 6'd39);
        force model.osc = 1'b0;
        convert(1'b0, cycles);
        check("oscillator stuck low: cycles", cycles, FAST_DONE, FAST_DONE);
        check("oscillator stuck low: count", count, FULL_SCALE, FULL_SCALE);
        release_osc();
        disable_part();

        force model.osc = 1'b1;
        convert(1'b0, cycles);
        check("oscillator stuck high: count", count, FULL_SCALE, FULL_SCALE);
        release_osc();
        disable_part();

        // At -200 C the model's core current is not positive, so its ramp never trips.
        set_part(-200.0, 7'd46, 6'd39);
        check_real("no current at -200 C: model period", model_period_ns(temp_c), 0.0, 0.0);
        convert(1'b1, cycles);
        check("no current at -200 C: cycles", cycles, FINE_DONE, FINE_DONE);
        check("no current at -200 C: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();

        // late starts
        // At 27 C a period is 11 clk cycles. Wake-up counts edges that follow clk edges 129 to 256, and the
        // oscillator starts t_wake after en_a rises at edge 3, then trips one charge time later.
        set_part(27.0, 7'd46, 6'd39);
        model.t_wake = 30.0e-6;
        convert(1'b0, cycles);
        check("wake-up of 30 us: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();

        model.t_wake = 14.0e-6;
        convert(1'b0, cycles);
        check_count("wake-up of 14 us", model_period_ns(temp_c));
        disable_part();

        // first periods near clk edges 239 and 250, both in the check window
        model.t_wake = 22.5e-6;
        convert(1'b0, cycles);
        check_count("wake-up of 22.5 us", model_period_ns(temp_c));
        disable_part();

        // first periods near clk edges 251 and 262, so wake-up sees only one and COUNT sees a steady oscillator
        model.t_wake = 23.7e-6;
        convert(1'b0, cycles);
        check("wake-up of 23.7 us: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();
        model.t_wake = wake_fitted;

        // COUNT watchdog
        // The oscillator passes the wake-up check in every case below, so only the watchdog can catch them.
        // The model runs on under the force, and its edges come back on their old schedule at the release.
        start(1'b0);
        at_edge(COUNT_START - 20);
        force model.osc = 1'b0;
        wait_done(cycles);
        check("stopped before COUNT: periods in the window", periods_seen, 0, 0);
        check("stopped before COUNT: count", count, FULL_SCALE, FULL_SCALE);
        release_osc();
        disable_part();

        start(1'b0);
        at_edge(2000);
        force model.osc = 1'b0;
        wait_done(cycles);
        check("stopped mid-window: cycles", cycles, FAST_DONE, FAST_DONE);
        check("stopped mid-window: count", count, FULL_SCALE, FULL_SCALE);
        release_osc();
        disable_part();

        start(1'b1);
        at_edge(2000);
        force model.osc = 1'b0;
        at_edge(2150);
        release_osc();
        wait_done(cycles);
        check("stopped for 15 us mid-window: periods in the window", periods_seen,
              longint'($ceil((FINE_CYCLES - 150) * CLK_PERIOD_NS / model_period_ns(temp_c) - 2.0)),
              longint'($floor((FINE_CYCLES - 150) * CLK_PERIOD_NS / model_period_ns(temp_c) + 2.0)));
        check("stopped for 15 us mid-window: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();

        // A stop in the last 64 cycles is not seen, and the count keeps the periods before it.
        start(1'b0);
        at_edge(FAST_DONE - 40);
        force model.osc = 1'b0;
        wait_done(cycles);
        check_count("stopped 40 cycles before the end", 0.0);
        check("stopped 40 cycles before the end: count below full scale", count, 1, FULL_SCALE - 1);
        release_osc();
        disable_part();

        // watchdog limit
        // Periods of 6395 ns come 63 or 64 cycles apart and must count, and periods of 6505 ns come 65 or 66
        // apart and must read full scale. The model is that slow only far below -40 C, so the temperature
        // drops there 20 cycles before COUNT.
        slow_temperature = cold_temperature_for(6395.0);
        check_real("period of 63.95 cycles: model period", model_period_ns(slow_temperature), 6394.0, 6396.0);
        start(1'b0);
        at_edge(COUNT_START - 20);
        temp_c = slow_temperature;
        wait_done(cycles);
        check_count("period of 63.95 cycles", model_period_ns(temp_c));
        check("period of 63.95 cycles: count below full scale", count, 1, FULL_SCALE - 1);
        disable_part();
        temp_c = 27.0;

        slow_temperature = cold_temperature_for(6505.0);
        check_real("period of 65.05 cycles: model period", model_period_ns(slow_temperature), 6504.0, 6506.0);
        start(1'b0);
        at_edge(COUNT_START - 20);
        temp_c = slow_temperature;
        wait_done(cycles);
        check("period of 65.05 cycles: count", count, FULL_SCALE, FULL_SCALE);
        disable_part();
        temp_c = 27.0;

        // en low for three cycles mid-window, then a clean restart
        set_part(-10.0, 7'd46, 6'd39);
        start(1'b0);
        at_edge(1000);
        @(negedge clk);
        #(CLK_PERIOD_NS * 0.3);
        en = 1'b0;
        #(CLK_PERIOD_NS * 3);
        check("en low mid-window: en_a", en_a, 0, 0);
        check("en low mid-window: done", done, 0, 0);
        en = 1'b1;
        wait_done(cycles);
        check("restart: cycles from the second rise to done", cycles, FAST_DONE, FAST_DONE);
        check_count("restart", model_period_ns(temp_c));
        disable_part();

        // en falling mid-window and staying low ends the conversion and stops the oscillator
        start(1'b1);
        at_edge(3000);
        en = 1'b0;
        cycles_active = 0;
        edges_while_off = 0;
        repeat (FINE_CYCLES) begin
            @(posedge clk);
            #1;
            if (done !== 1'b0 || en_a !== 1'b0)
                cycles_active++;
        end
        check("en low mid-window: cycles with done or en_a high", cycles_active, 0, 0);
        check("en low mid-window: oscillator edges", edges_while_off, 0, 0);

        // saturation
        // The model's shortest period is 413 ns over -40 to 125 C (codes 127 and 0 at 125 C) and 167 ns even
        // far outside that range, so the model cannot fill the fine window. We force a 100 ns clock onto osc.
        force model.osc = fast_clock;
        convert(1'b1, cycles);
        check("saturation: periods in the window", periods_seen, FINE_CYCLES, FINE_CYCLES);
        check_count("saturation", CLK_PERIOD_NS);
        check("saturation: count", count, FULL_SCALE, FULL_SCALE);
        release_osc();
        disable_part();

        // two conversions back to back, en low for one clk cycle between them
        set_part(27.0, 7'd46, 6'd39);
        convert(1'b0, cycles);
        check("first of two: cycles", cycles, FAST_DONE, FAST_DONE);
        check_count("first of two", model_period_ns(temp_c));
        @(negedge clk);
        #(CLK_PERIOD_NS * 0.3);
        en = 1'b0;
        temp_c = 85.0;
        convert(1'b1, cycles);
        check("second of two: cycles", cycles, FINE_DONE, FINE_DONE);
        check_count("second of two", model_period_ns(temp_c));
        disable_part();

        $display("%0d passed, %0d failed", checks - failures, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
