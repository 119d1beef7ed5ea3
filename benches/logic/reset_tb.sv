`timescale 1ns / 1ps

// One sequencer through power-up, reset and a wake-up, with EN and the clock
// in one of their states during reset. It counts every output bit found x or z
// from the moment RST_N first falls.
module reset_case #(
    parameter int ENABLE_MODE = 0,
    parameter int CLOCK_MODE = 0,
    parameter bit ENABLE_AFTER = 1'b0
) (
    output int unknown,
    output int wakeups
);

    localparam real PERIOD = 1.0e9 / 32768.0;

    // enable during power-up and reset
    localparam int ENABLE_LOW = 0;
    localparam int ENABLE_HIGH = 1;
    localparam int ENABLE_X = 2;
    localparam int ENABLE_Z = 3;
    localparam int ENABLE_TOGGLING = 4;
    localparam int ENABLE_WANDERING = 5;

    // clock during power-up and reset
    localparam int CLOCK_RUNNING = 0;
    localparam int CLOCK_LOW = 1;
    localparam int CLOCK_HIGH = 2;
    localparam int CLOCK_X = 3;
    localparam int CLOCK_Z = 4;

    // timeline in clock periods; changes fall a quarter period after an edge
    localparam real RESET_AT = 2.25;
    localparam real ENABLE_SET_AT = 8.25;
    localparam real RELEASE_AT = 10.25;
    localparam real CLOCK_START_AT = 14.25;
    localparam real SECOND_RESET_AT = 362.25;
    localparam real SECOND_ENABLE_AT = 368.25;
    localparam real SECOND_RELEASE_AT = 370.25;
    localparam real ENABLE_LOW_AT = 724.25;
    localparam real END_AT = 736.0;

    logic CLK;
    logic RST_N = 1'bx;
    logic EN;
    wire BIAS_ON;
    wire RELEASE;
    wire BOOST;
    wire READY;
    wire [3:0] outputs = {BIAS_ON, RELEASE, BOOST, READY};

    bit clock_running;
    bit armed = 1'b0;
    bit enable_free = 1'b1;

    wake_sequencer dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .BIAS_ON(BIAS_ON),
        .RELEASE(RELEASE),
        .BOOST(BOOST),
        .READY(READY)
    );

    function automatic void count_unknown(input string when);
        int bits;
        bits = 0;
        for (int index = 0; index < 4; index++)
            bits += (outputs[index] !== 1'b0 && outputs[index] !== 1'b1);
        if (bits > 0 && unknown == 0)
            $display("enable mode %0d, clock mode %0d, EN %b after reset: outputs %b %s at %.4f ms",
                     ENABLE_MODE, CLOCK_MODE, ENABLE_AFTER, outputs, when, $realtime / 1.0e6);
        unknown += bits;
    endfunction

    // clock
    initial begin
        unknown = 0;
        case (CLOCK_MODE)
            CLOCK_HIGH: CLK = 1'b1;
            CLOCK_X: CLK = 1'bx;
            CLOCK_Z: CLK = 1'bz;
            default: CLK = 1'b0;
        endcase
        clock_running = (CLOCK_MODE == CLOCK_RUNNING);
        if (CLOCK_MODE == CLOCK_X || CLOCK_MODE == CLOCK_Z) begin
            #(ENABLE_SET_AT * PERIOD);
            CLK = 1'b0;
            clock_running = 1'b1;
        end else if (!clock_running) begin
            #(CLOCK_START_AT * PERIOD);
            clock_running = 1'b1;
        end
    end

    always begin
        #(PERIOD / 2.0);
        if (clock_running)
            CLK = !CLK;
    end

    // enable while it runs free
    initial begin
        case (ENABLE_MODE)
            ENABLE_HIGH: EN = 1'b1;
            ENABLE_X: EN = 1'bx;
            ENABLE_Z: EN = 1'bz;
            default: EN = 1'b0;
        endcase
        while (enable_free) begin
            if (ENABLE_MODE == ENABLE_TOGGLING) begin
                #(0.37 * PERIOD);
                if (enable_free)
                    EN = !EN;
            end else if (ENABLE_MODE == ENABLE_WANDERING) begin
                #(0.29 * PERIOD);
                if (enable_free)
                    case (EN)
                        1'b0: EN = 1'bx;
                        1'bx: EN = 1'b1;
                        1'b1: EN = 1'bz;
                        default: EN = 1'b0;
                    endcase
            end else begin
                #(PERIOD);
            end
        end
    end

    // reset, the wake-up, a second reset with EN unknown, and power-down
    initial begin
        #(RESET_AT * PERIOD);
        RST_N = 1'b0;
        #1;
        armed = 1'b1;
        count_unknown("at reset");

        #(ENABLE_SET_AT * PERIOD - RESET_AT * PERIOD - 1.0);
        enable_free = 1'b0;
        EN = ENABLE_AFTER;
        #((RELEASE_AT - ENABLE_SET_AT) * PERIOD);
        RST_N = 1'b1;

        #((SECOND_RESET_AT - RELEASE_AT) * PERIOD);
        RST_N = 1'b0;
        EN = 1'bx;
        #1;
        count_unknown("at the second reset");
        #((SECOND_ENABLE_AT - SECOND_RESET_AT) * PERIOD - 1.0);
        EN = ENABLE_AFTER;
        #((SECOND_RELEASE_AT - SECOND_ENABLE_AT) * PERIOD);
        RST_N = 1'b1;

        #((ENABLE_LOW_AT - SECOND_RELEASE_AT) * PERIOD);
        EN = 1'b0;
    end

    initial
        wakeups = 0;

    always @(posedge READY)
        if (READY === 1'b1)
            wakeups++;

    // samples on every output change and four times a period
    always @(outputs) begin
        #1;
        if (armed)
            count_unknown("after a change");
    end

    always begin
        #(PERIOD / 4.0);
        if (armed && $realtime < END_AT * PERIOD)
            count_unknown("at a sample");
    end

endmodule

// Reset test: every pairing of EN and clock states during reset, with EN low
// and high after it
module reset_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;
    localparam int ENABLE_MODES = 6;
    localparam int CLOCK_MODES = 5;
    localparam int CASES = 2 * ENABLE_MODES * CLOCK_MODES;

    int unknown [CASES];
    int wakeups [CASES];

    for (genvar index = 0; index < CASES; index++) begin : cases
        reset_case #(
            .ENABLE_MODE(index % ENABLE_MODES),
            .CLOCK_MODE((index / ENABLE_MODES) % CLOCK_MODES),
            .ENABLE_AFTER(index / (ENABLE_MODES * CLOCK_MODES))
        ) unit (
            .unknown(unknown[index]),
            .wakeups(wakeups[index])
        );
    end

    // Each case with EN high after reset must wake up twice, so the counts
    // cover every state.
    initial begin
        int total;
        int woken;
        #(737.0 * PERIOD);
        total = 0;
        woken = 0;
        foreach (unknown[index]) begin
            total += unknown[index];
            woken += (index >= CASES / 2 && wakeups[index] == 2);
        end
        $display("%0d of %0d cases with EN high after reset woke up twice", woken, CASES / 2);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
