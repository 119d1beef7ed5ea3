`timescale 1ns / 1ps

// Self-checking testbench of the wake-up sequencer around the macro model
module sequencer_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;
    localparam real SAMPLE_DELAY = 100.0;
    localparam real MS = 1.0e6;

    localparam int CHARGE_CYCLES = 120;
    localparam int SETTLE_FAST_CYCLES = 32;
    localparam int SETTLE_CYCLES = 150;
    localparam int SYNC_EDGES = 2;
    localparam real BIAS_LEAD = 1.0 * MS;
    localparam real WAKEUP_LIMIT = 10.0 * MS;

    // outputs {BIAS_ON, RELEASE, BOOST, READY} of each state
    localparam logic [3:0] OFF = 4'b0000;
    localparam logic [3:0] CHARGE = 4'b1010;
    localparam logic [3:0] SETTLE_FAST = 4'b1110;
    localparam logic [3:0] SETTLE = 4'b1100;
    localparam logic [3:0] ON = 4'b1101;

    localparam int MAX_RUNS = 16;
    localparam int ON_HOLD = 8;
    localparam int TRACE_EDGES = SYNC_EDGES + CHARGE_CYCLES + SETTLE_FAST_CYCLES + SETTLE_CYCLES + 40;
    localparam real WATCHDOG = 2000.0 * MS;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic EN = 1'b0;
    wire BIAS_ON;
    wire RELEASE;
    wire BOOST;
    wire READY;
    wire [3:0] outputs = {BIAS_ON, RELEASE, BOOST, READY};

    bit clock_running = 1'b1;
    bit armed = 1'b0;
    int checks = 0;
    int failures = 0;
    realtime sequence_start;
    realtime bias_rise;
    realtime ready_delay;

    logic [3:0] run_state [MAX_RUNS];
    int run_length [MAX_RUNS];
    int run_count;

    wake_sequencer dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .BIAS_ON(BIAS_ON),
        .RELEASE(RELEASE),
        .BOOST(BOOST),
        .READY(READY)
    );

    macro_model model (
        .BIAS_ON(BIAS_ON),
        .RELEASE(RELEASE),
        .BOOST(BOOST)
    );

    // 32.768 kHz clock, stopped at its present level
    always begin
        #(PERIOD / 2.0);
        if (clock_running)
            CLK = !CLK;
    end

    function automatic string name_of(input logic [3:0] code);
        case (code)
            OFF: return "OFF";
            CHARGE: return "CHARGE";
            SETTLE_FAST: return "SETTLE_FAST";
            SETTLE: return "SETTLE";
            ON: return "ON";
            default: return $sformatf("outputs %b", code);
        endcase
    endfunction

    function automatic bit is_state(input logic [3:0] code);
        return code === OFF || code === CHARGE || code === SETTLE_FAST || code === SETTLE || code === ON;
    endfunction

    // the states after OFF in their order, and where in each EN is dropped
    function automatic logic [3:0] awake_state(input int index);
        case (index)
            0: return CHARGE;
            1: return SETTLE_FAST;
            2: return SETTLE;
            default: return ON;
        endcase
    endfunction

    function automatic int drop_cycle(input int index, input int position);
        int dwell;
        case (index)
            0: dwell = CHARGE_CYCLES;
            1: dwell = SETTLE_FAST_CYCLES;
            2: dwell = SETTLE_CYCLES;
            default: return (position == 0) ? 0 : (position == 1) ? 1 : 100;
        endcase
        return (position == 0) ? 0 : (position == 1) ? dwell / 2 : dwell - 1;
    endfunction

    function automatic void check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %.4f ms: %s", $realtime / MS, message);
        end
    endfunction

    // stimulus helpers
    // Every change of EN or RST_N is made a quarter period after a rising
    // edge, so the synchroniser's latency is exact.
    task automatic quarter_after_edge();
        @(posedge CLK);
        #(PERIOD / 4.0);
    endtask

    task automatic raise_enable();
        EN = 1'b1;
        sequence_start = $realtime;
    endtask

    task automatic sample_edge();
        @(posedge CLK);
        #(SAMPLE_DELAY);
    endtask

    task automatic expect_off(input int cycles, input string label);
        repeat (cycles) begin
            sample_edge();
            check(outputs === OFF, $sformatf("%s: %s where every output should be low", label, name_of(outputs)));
        end
    endtask

    // EN low from a quarter period after an edge; every output low from the third edge
    task automatic drop_enable(input string label);
        EN = 1'b0;
        repeat (SYNC_EDGES) begin
            sample_edge();
            check(is_state(outputs), $sformatf("%s: %s", label, name_of(outputs)));
        end
        expect_off(10, $sformatf("%s, EN low", label));
    endtask

    task automatic power_down(input string label);
        quarter_after_edge();
        drop_enable(label);
        quarter_after_edge();
    endtask

    // state runs at each edge until ON has held for ON_HOLD edges
    task automatic trace();
        run_count = 0;
        for (int edge_index = 0; edge_index < TRACE_EDGES; edge_index++) begin
            sample_edge();
            if (run_count > 0 && outputs === run_state[run_count - 1]) begin
                run_length[run_count - 1]++;
            end else if (run_count < MAX_RUNS) begin
                run_state[run_count] = outputs;
                run_length[run_count] = 1;
                run_count++;
            end
            if (outputs === ON && run_length[run_count - 1] >= ON_HOLD)
                break;
        end
    endtask

    // The trace must end in CHARGE, SETTLE_FAST, SETTLE and ON with their
    // dwells, and CHARGE must start at the third edge after EN rose. Before
    // it only OFF may stand, or on a restart the state that EN left and OFF.
    task automatic check_sequence(input string label, input bit restart);
        int first;
        int lead;
        string seen;

        seen = "";
        for (int index = 0; index < run_count; index++)
            seen = {seen, " ", name_of(run_state[index]), $sformatf("(%0d)", run_length[index])};

        first = run_count - 4;
        if (first < 1 || run_state[first] !== CHARGE || run_state[first + 1] !== SETTLE_FAST
                || run_state[first + 2] !== SETTLE || run_state[first + 3] !== ON) begin
            check(1'b0, $sformatf("%s: sequence out of order:%s", label, seen));
            return;
        end

        lead = 0;
        for (int index = 0; index < first; index++)
            lead += run_length[index];
        check(lead == SYNC_EDGES, $sformatf("%s: CHARGE at edge %0d after EN, not %0d:%s",
                                            label, lead + 1, SYNC_EDGES + 1, seen));
        check(run_state[first - 1] === OFF, $sformatf("%s: no OFF before CHARGE:%s", label, seen));
        check(first == 1 || (restart && first == 2),
              $sformatf("%s: unexpected states before CHARGE:%s", label, seen));

        check(run_length[first] == CHARGE_CYCLES,
              $sformatf("%s: CHARGE held %0d cycles, not %0d", label, run_length[first], CHARGE_CYCLES));
        check(run_length[first + 1] == SETTLE_FAST_CYCLES,
              $sformatf("%s: SETTLE_FAST held %0d cycles, not %0d", label, run_length[first + 1], SETTLE_FAST_CYCLES));
        check(run_length[first + 2] == SETTLE_CYCLES,
              $sformatf("%s: SETTLE held %0d cycles, not %0d", label, run_length[first + 2], SETTLE_CYCLES));
    endtask

    // from EN's rise to cycle `offset` of state `code`, then a quarter period on
    task automatic run_until(input logic [3:0] code, input int offset, input string label);
        int held;
        held = 0;
        for (int edge_index = 0; edge_index < TRACE_EDGES + offset && held <= offset; edge_index++) begin
            sample_edge();
            held = (outputs === code) ? held + 1 : 0;
        end
        check(held > offset, $sformatf("%s: %s never reached", label, name_of(code)));
        #(PERIOD / 4.0 - SAMPLE_DELAY);
    endtask

    // monitors
    always @(outputs) begin
        #1;
        if (armed)
            check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
    end

    always @(posedge BIAS_ON)
        bias_rise = $realtime;

    always @(posedge RELEASE) begin
        #1;
        check(BIAS_ON === 1'b1 && $realtime - bias_rise >= BIAS_LEAD,
              $sformatf("RELEASE %.3f ms after BIAS_ON", ($realtime - bias_rise) / MS));
        check(model.bias_settled(), "RELEASE before the model's bias settled");
    end

    always @(posedge READY) begin
        #1;
        ready_delay = $realtime - sequence_start;
        check(model.settled(), $sformatf("READY with the model %.3f mV off", model.error_mv()));
        check(ready_delay <= WAKEUP_LIMIT, $sformatf("READY %.3f ms after EN", ready_delay / MS));
    end

    always @(posedge CLK) begin
        #(SAMPLE_DELAY);
        if (READY === 1'b1)
            check(model.settled(), $sformatf("READY high with the model %.3f mV off", model.error_mv()));
    end

    initial begin
        #(WATCHDOG);
        $display("Error: the bench did not finish within %.0f ms of simulated time", WATCHDOG / MS);
        $fatal(1);
    end

    // scenarios
    initial begin
        int misuses;

        // reset at power-up, then power-down
        #10;
        RST_N = 1'b0;
        #1;
        armed = 1'b1;
        check(outputs === OFF, $sformatf("at reset: %s", name_of(outputs)));
        expect_off(6, "during reset");
        quarter_after_edge();
        RST_N = 1'b1;
        expect_off(10, "after reset with EN low");

        // whole wake-up
        quarter_after_edge();
        raise_enable();
        trace();
        check_sequence("wake-up", 1'b0);
        $display("wake-up: READY %.3f ms after EN and %.3f ms after the model settled",
                 ready_delay / MS, (sequence_start + ready_delay - model.settles_at()) / MS);
        power_down("wake-up");

        // EN dropped in each state, in its first, a middle and its last cycle
        for (int state_index = 0; state_index < 4; state_index++) begin
            for (int position = 0; position < 3; position++) begin
                string label;
                label = $sformatf("EN dropped in cycle %0d of %s",
                                  drop_cycle(state_index, position), name_of(awake_state(state_index)));
                raise_enable();
                run_until(awake_state(state_index), drop_cycle(state_index, position), label);
                drop_enable(label);
                quarter_after_edge();
            end
        end

        // EN held high through a reset taken in each state
        for (int state_index = 0; state_index < 4; state_index++) begin
            string label;
            label = $sformatf("reset in %s with EN high", name_of(awake_state(state_index)));
            raise_enable();
            run_until(awake_state(state_index), 10, label);
            RST_N = 1'b0;
            #1;
            check(outputs === OFF, $sformatf("%s: %s at reset", label, name_of(outputs)));
            expect_off(20, label);
            quarter_after_edge();
            RST_N = 1'b1;
            sequence_start = $realtime;
            trace();
            check_sequence($sformatf("%s, after the reset", label), 1'b0);
            power_down(label);
        end

        // clock stopped in ON, low and high, then EN dropped while it stands
        raise_enable();
        run_until(ON, 2, "clock stopped in ON");
        for (int level = 0; level < 2; level++) begin
            string label;
            label = $sformatf("clock stopped %s in ON", level ? "high" : "low");
            wait (CLK === level[0]);
            #(PERIOD / 8.0);
            clock_running = 1'b0;
            repeat (100) begin
                #(0.1 * MS);
                check(outputs === ON, $sformatf("%s: %s", label, name_of(outputs)));
            end
            clock_running = 1'b1;
            repeat (10) begin
                sample_edge();
                check(outputs === ON, $sformatf("%s, restarted: %s", label, name_of(outputs)));
            end
        end
        wait (CLK === 1'b0);
        clock_running = 1'b0;
        EN = 1'b0;
        repeat (50) begin
            #(0.1 * MS);
            check(outputs === ON, $sformatf("EN low with the clock stopped: %s", name_of(outputs)));
        end
        clock_running = 1'b1;
        repeat (SYNC_EDGES) @(posedge CLK);
        expect_off(10, "EN low with the clock stopped, restarted");
        quarter_after_edge();

        // EN pulses shorter than a period, one between edges and some across an edge
        @(negedge CLK);
        #(PERIOD / 8.0);
        EN = 1'b1;
        #(PERIOD / 4.0);
        EN = 1'b0;
        expect_off(10, "EN pulse between edges");
        for (int width_index = 0; width_index < 3; width_index++) begin
            real width;
            int bias_edges;
            width = (width_index == 0) ? 1.0 : (width_index == 1) ? PERIOD / 2.0 : 0.9 * PERIOD;
            @(negedge CLK);
            #(PERIOD / 2.0 - width / 2.0);
            EN = 1'b1;
            #(width);
            EN = 1'b0;
            bias_edges = 0;
            repeat (SYNC_EDGES) begin
                sample_edge();
                check(RELEASE === 1'b0 && READY === 1'b0,
                      $sformatf("EN pulse of %.0f ns: %s", width, name_of(outputs)));
                bias_edges += (BIAS_ON === 1'b1);
            end
            check(bias_edges <= 1, $sformatf("EN pulse of %.0f ns: BIAS_ON high for %0d cycles", width, bias_edges));
            expect_off(10, $sformatf("EN pulse of %.0f ns", width));
        end
        for (int pulse = 0; pulse < 20; pulse++) begin
            @(negedge CLK);
            #(PERIOD / 4.0);
            EN = 1'b1;
            #(PERIOD / 2.0);
            EN = 1'b0;
            @(negedge CLK);
            check(RELEASE === 1'b0 && READY === 1'b0, $sformatf("train of EN pulses: %s", name_of(outputs)));
        end
        repeat (SYNC_EDGES) @(posedge CLK);
        expect_off(10, "train of EN pulses");
        quarter_after_edge();

        // EN low for one and a half periods in each state, then high again
        for (int state_index = 0; state_index < 4; state_index++) begin
            string label;
            label = $sformatf("EN toggled in %s", name_of(awake_state(state_index)));
            raise_enable();
            run_until(awake_state(state_index), 5, label);
            EN = 1'b0;
            #(1.5 * PERIOD);
            raise_enable();
            trace();
            check_sequence(label, 1'b1);
            power_down(label);
        end

        // EN toggled twice in CHARGE
        raise_enable();
        run_until(CHARGE, 10, "EN toggled twice");
        EN = 1'b0;
        #(1.5 * PERIOD);
        EN = 1'b1;
        #(3.0 * PERIOD);
        EN = 1'b0;
        #(2.5 * PERIOD);
        raise_enable();
        trace();
        check_sequence("EN toggled twice", 1'b1);
        power_down("EN toggled twice");

        // EN low between two edges during CHARGE, which the sequence must ride through
        raise_enable();
        fork
            trace();
            begin
                repeat (20) @(negedge CLK);
                #(PERIOD / 8.0);
                EN = 1'b0;
                #(PERIOD / 4.0);
                EN = 1'b1;
            end
        join
        check_sequence("EN low between edges in CHARGE", 1'b0);
        power_down("EN low between edges in CHARGE");

        misuses = model.misuses;
        check(misuses == 0, $sformatf("%0d misuses of the macro's controls", misuses));
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
