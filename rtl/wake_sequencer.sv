`timescale 1ns / 1ns

// Wake-up sequencer of the lowpass macro. After EN is seen high through a
// two-flop synchroniser, it walks the macro through CHARGE, SETTLE_FAST and
// SETTLE for fixed numbers of clock cycles and then raises READY. EN seen low
// returns it to OFF on the next edge from any state. The state register holds
// the four outputs themselves, so every output comes straight from a flop.
// CHARGE is 120 cycles (3.66 ms), so that REF's 36 pF reaches the divider's
// level through its bypass before RELEASE. READY rises 302 cycles after the
// sequence starts, 9.28 to 9.31 ms after EN, which leaves 7% of the 10 ms for
// the clock's tolerance; the wakeup rows hold READY after the settled output.
module wake_sequencer #(
    parameter int CHARGE_CYCLES = 120,
    parameter int SETTLE_FAST_CYCLES = 32,
    parameter int SETTLE_CYCLES = 150
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic BIAS_ON,
    output logic RELEASE,
    output logic BOOST,
    output logic READY
);

    // state codes are the outputs {BIAS_ON, RELEASE, BOOST, READY}
    typedef enum logic [3:0] {
        OFF         = 4'b0000,
        CHARGE      = 4'b1010,
        SETTLE_FAST = 4'b1110,
        SETTLE      = 4'b1100,
        ON          = 4'b1101
    } state_t;

    localparam int LONGEST = (CHARGE_CYCLES > SETTLE_FAST_CYCLES)
        ? ((CHARGE_CYCLES > SETTLE_CYCLES) ? CHARGE_CYCLES : SETTLE_CYCLES)
        : ((SETTLE_FAST_CYCLES > SETTLE_CYCLES) ? SETTLE_FAST_CYCLES : SETTLE_CYCLES);
    localparam int COUNT_WIDTH = (LONGEST > 2) ? $clog2(LONGEST) : 1;

    logic en_meta;
    logic en_sync;
    state_t state;
    state_t state_next;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_next;

    // EN synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= EN;
            en_sync <= en_meta;
        end
    end

    // next state and dwell count
    // The count is loaded with the dwell minus one on entry, so a state set
    // to N cycles lasts exactly N clock periods.
    always_comb begin
        state_next = state;
        count_next = count;
        if (!en_sync) begin
            state_next = OFF;
            count_next = '0;
        end else begin
            case (state)
                OFF: begin
                    state_next = CHARGE;
                    count_next = COUNT_WIDTH'(CHARGE_CYCLES - 1);
                end
                CHARGE:
                    if (count == '0) begin
                        state_next = SETTLE_FAST;
                        count_next = COUNT_WIDTH'(SETTLE_FAST_CYCLES - 1);
                    end else begin
                        count_next = count - 1'b1;
                    end
                SETTLE_FAST:
                    if (count == '0) begin
                        state_next = SETTLE;
                        count_next = COUNT_WIDTH'(SETTLE_CYCLES - 1);
                    end else begin
                        count_next = count - 1'b1;
                    end
                SETTLE:
                    if (count == '0) begin
                        state_next = ON;
                    end else begin
                        count_next = count - 1'b1;
                    end
                ON: ;
                default: begin
                    state_next = OFF;
                    count_next = '0;
                end
            endcase
        end
    end

    // state and count registers
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    assign {BIAS_ON, RELEASE, BOOST, READY} = state;

endmodule
