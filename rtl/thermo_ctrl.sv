// Conversion controller of fosse-thermo.
//
// When en rises the analog part is powered up for a 256-cycle wake-up, and the oscillator periods are then
// counted over a window of 4096 (fast) or 16384 (fine) clk cycles, chosen by range as en rises. The count is
// held with done high and the analog part powered down until en falls. Periods arrive as edges of a toggle
// flop in the oscillator's own domain, through a two-flop synchroniser. The count reads full scale, which
// reads hot, when wake-up saw fewer than two periods in its last 128 cycles or when a watchdog in the window
// sees more than 64 cycles pass without a period. A core that stops in the last 64 cycles of the window is
// not seen, and its count is short by those cycles' periods (10 at most at 1.5 MHz).
`timescale 1ns / 1ps

module thermo_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic        range,
    input  logic        osc,
    output logic [13:0] count,
    output logic        done,
    output logic        en_a
);

    localparam int unsigned WAKE_CYCLES = 256;
    localparam int unsigned CHECK_CYCLES = 128;
    localparam int unsigned FAST_CYCLES = 4096;
    localparam int unsigned FINE_CYCLES = 16384;
    localparam logic [6:0]  GAP_LIMIT = 7'd64;
    localparam logic [13:0] FULL_SCALE = 14'h3fff;

    // Gray-coded so that en_a and done come glitch-free straight from the state register.
    typedef enum logic [1:0] {
        IDLE  = 2'b00,
        WAKE  = 2'b01,
        COUNT = 2'b11,
        DONE  = 2'b10
    } state_t;

    // reset release
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // oscillator toggle, own domain
    // It is held in reset whenever the analog part is off, so every wake-up starts from a known state.
    // The oscillator is dead while en_a is low, so its release needs no synchroniser.
    logic osc_toggle;

    always_ff @(posedge osc or negedge en_a) begin
        if (!en_a) osc_toggle <= 1'b0;
        else       osc_toggle <= ~osc_toggle;
    end

    // synchroniser and edge detect
    logic toggle_meta, toggle_sync, toggle_last, period_seen;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
        end else begin
            toggle_meta <= osc_toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
        end
    end

    assign period_seen = toggle_sync ^ toggle_last;

    // sequencer
    state_t      state;
    logic [13:0] cycles;
    logic        fine;
    logic [1:0]  wake_periods;
    logic [6:0]  gap;
    logic        window_end;

    assign window_end = fine ? (cycles == 14'(FINE_CYCLES - 1)) : (cycles == 14'(FAST_CYCLES - 1));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            cycles       <= '0;
            fine         <= 1'b0;
            wake_periods <= '0;
            gap          <= '0;
            count        <= '0;
        end else begin
            case (state)
                IDLE: begin
                    fine   <= range;
                    cycles <= '0;
                    state  <= WAKE;
                end

                WAKE: begin
                    // Periods are checked only in the last 128 cycles, once the core has settled.
                    if (cycles >= 14'(WAKE_CYCLES - CHECK_CYCLES) && period_seen && wake_periods != 2'd2)
                        wake_periods <= wake_periods + 2'd1;
                    if (cycles == 14'(WAKE_CYCLES - 1)) begin
                        cycles <= '0;
                        gap    <= '0;
                        count  <= '0;
                        state  <= COUNT;
                    end else begin
                        cycles <= cycles + 14'd1;
                    end
                end

                COUNT: begin
                    if (period_seen && count != FULL_SCALE)
                        count <= count + 14'd1;

                    // gap watchdog
                    // At 64 the next period can come no sooner than 65 cycles after the last one (or after
                    // COUNT began). The count stops at full scale, so no sticky flag is needed.
                    if (period_seen)
                        gap <= '0;
                    else if (gap != GAP_LIMIT)
                        gap <= gap + 7'd1;
                    if (gap == GAP_LIMIT)
                        count <= FULL_SCALE;

                    if (window_end) begin
                        if (wake_periods != 2'd2)
                            count <= FULL_SCALE;
                        state <= DONE;
                    end else begin
                        cycles <= cycles + 14'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    assign en_a = state[0];
    assign done = state[1] & ~state[0];

endmodule
